# rt16x16 read energy

The specification limits the read energy to 4 pJ per access at the typical corner. The rw bench takes it as the charge drawn from the macro's own supply over one clock period of each timed read, from the CLK crossing, times VDD. The limit is not met, and the row stands in signoff/pending with its best figure.

## 1. Where the energy goes

The split below was taken at tt from scratch copies of the rw deck in which each block group has a supply source of its own, over one clock period of each timed read. The first column of figures is the design of attempt 6 with every leaf schematic, the second the final design with the precharge, replica column, SE buffer and sense amplifier drawn and extracted, whose total equals the rw bench's figure of that design. Each group has a budget whose sum is 3.4 pJ and the lever that would move it.

| Block group | Budget (pJ) | Attempt 6, schematic (pJ) | Final, extracted core (pJ) | Lever |
|---|---|---|---|---|
| Clock buffer, 6 registers, clock gate | 0.45 | 0.65 | 0.65 | kit cells, every register clocked in every cycle |
| rt_control and its loads (PCH_B, WLEN, ISO, RDEN) | 0.60 | 1.15 | 1.33 | gate and wire loads across 17 columns |
| Decoder, wordline and replica wordline | 0.40 | 0.77 | 0.93 | 10.8 um2 of access gate on each of the two wordlines, the replica column's strap |
| SE buffer and the SE net | 0.45 | 1.02 | 1.23 | 4 um of gate and the SE rail in each of 17 amplifiers |
| Precharge (bitline restore, 17 columns) | 0.30 | 0.64 | 0.87 | bitline swing after SE, an earlier wordline end |
| Sense amplifiers (17) | 0.70 | 1.08 | 1.41 | latch area, bounded by the offset limit, and the drawn cell's wiring |
| Output latches (17) and the Q loads | 0.50 | 0.73 | 0.73 | 0.26 pJ of it charges the 10 fF loads of the 8 rising bits |
| Total | 3.40 | 6.04 | 7.16 | |

The drawn core added 1.1 pJ. The largest parts are the sense amplifier (a latch widened to 4/2 um for the offset on the extracted fingers, and 17 fF of wiring in each cell), the SE and ISO rails that now run through the amplifiers, and the replica column's strap with its second row driver.

The rw bench switches every Q bit in each timed read, which is the costliest case for the output latches.

## 2. Attempts

Each attempt is listed with what was changed and the figure that it gave. Attempts 1 to 3 were made on the first macro. Each figure is the largest of the three timed reads at tt, from `signoff sim signoff/rt16x16.toml rw --corner tt --samples 0` unless noted.

| Attempt | Change | e_read (pJ) |
|---|---|---|
| 1 | First whole macro (commit 8495c20, with the replica amplifier load added) | 9.17 |
| 2 | rt_control second cut, sense footer 8 to 3 um, SE driver halved, output latch halved, sense pull-ups 0.42 to 1 um | 7.27 |
| 3 | Row driver WLEN pull-up 0.6 to 1.2 um and wordline pull-down 1.5 to 3 um, DONE inverter doubled | 7.25 |
| 4 | Read path re-timed (design note "rt16x16 read path", section 1): cell of 60 uA, 16 replica cells, faster SE buffer, sense latch at half its area (commit 8260404) | 6.53 |
| 5 | Output latch to about 60% of its widths, clkbuf_2 and dlclkp_1 for clkbuf_4 and dlclkp_4, row driver WLEN pull-up 2.5 to 1.5 um, SE driver 20 to 16 um (commit b11b7a4) | 6.18 |
| 6 | Row driver select node lightened (wordline PMOS 6 to 4 um, NMOS 4 to 5 um, WLEN pull-up 1.5 to 2 um) so the wordline ends sooner; scratch run of the rw deck on the schematic netlists, same deck and models | 6.04 |

With the precharge, the replica column, the SE buffer and the sense amplifier drawn and extracted, and the replica wordline driven by two row drivers, the figure is 7.15 pJ (`signoff sim signoff/rt16x16.toml rw --corner tt,ss,ff --samples 0` on that design), and the sign-off run gives the figure in the README (read_energy). The best figure on the schematic is that of attempt 6.

## 3. The leaner read path

Attempts 1 to 6 sized one architecture. The read path was then rebuilt around the changes that section 4 of the first analysis named, as described in the design notes "rt16x16 sense path" and "rt16x16 decode and control":

- one isolation line SEI in place of ISO and the SE-gated series devices, one isolation PMOS a side and no ISO inverter in the amplifier;
- the amplifiers' tails joined on one rail with one central footer, so SE drives a single gate;
- the wordline ended by DONE through the four gated PB lines of the predecoder, so neither the enable nor the end loads 17 row drivers;
- the SE buffer's clear of X gated by RDEN, so it no longer fights the set stack (0.41 pJ of crowbar in the split of the earlier design);
- RBL restored as RWL falls, which also leaves TRIP low before the precharge.

The attempts on this architecture are listed below. Each figure is the range over the three timed reads at tt from `signoff sim signoff/rt16x16.toml rw --corner tt --samples 0` on that design, with every leaf from its schematic.

| Attempt | Change | e_read (pJ) |
|---|---|---|
| 7 | First cut of the leaner read path, with a NAND set-reset output latch on the sense nodes | 5.68 to 5.82 |
| 8 | DONE gates the PB lines directly, DONE and SEI drivers widened, SEI ahead of SE | 5.68 to 5.86 |
| 9 | SE one stage from X, replica wordline from one row driver | 5.29 to 5.54 |
| 10 | Final design (replica wordline driver of its own, output latch with input inverters, latch NMOS 6 um, isolation 1.5 um, WEB and SEI write drivers widened), precharge, replica column, SE buffer and sense amplifier extracted, in the clean-clone CI run of commit 7019c8a | 6.45 to 6.93 |

The split of attempt 8, over one clock period of the first timed read at tt with each group on its own supply source (sum 5.62 pJ), is listed below.

| Group | Energy (pJ) | What sets it |
|---|---|---|
| Clock buffer, 6 registers, clock gate | 0.74 | kit cells clocked in every cycle |
| rt_control and its loads | 0.67 | PCH_B into 17 precharge cells (about 0.3 pJ), the address-ready copy, WLEN_B, RDEN, WEN |
| Decoder, wordline and replica wordline | 1.02 | 32 access gates of L = 0.8 um on each of WL and RWL (about 0.34 pJ each), the RWL strap, the PB and DONE lines |
| SE buffer and its lines | 0.84 | SEI into 34 isolation gates, DONE into 5 NOR gates, X, the footer gate |
| Precharge (bitlines, sense nodes, tail) | 1.50 | the low sense node of each amplifier, about 20 fF restored from 0 V through its bitline (about 1 pJ), and 0.5 to 0.7 V of bitline swing |
| Sense amplifiers | 0.33 | latch PMOS restoring the high node |
| Output latches and Q | 0.51 | 0.26 pJ of it charges the 10 fF loads of the 8 rising bits |
| Total | 5.62 | |

## 4. Why the limit is out of reach

The groups that no lever of this architecture moves add up as follows at tt: the kit registers and clock 0.74 pJ, the two wordlines' gate charge about 0.7 pJ (set by the access device that sets the cell current), the Q loads 0.26 pJ, and the sense nodes, each about 20 fF swinging rail to rail in every read (17 x 20 fF x 1.8 V x 1.8 V = 1.1 pJ), whose capacitance is mostly the latch NMOS gate that the 8 mV offset limit sizes. That is 2.8 pJ before PCH_B (0.3 pJ), the SE buffer's lines (0.8 pJ), the bitline swing (0.5 pJ) and the decoder and control stages (0.5 pJ), about 4.9 pJ, against the 5.3 to 5.6 pJ measured on the schematic. The drawn amplifier and SE buffer, the wider latch and isolation devices that the offset under bitline ramps needed, and the output latch with input inverters raise the final extracted figure to 6.45 to 6.93 pJ. The remaining levers are a register set clocked from negative latches (about 0.3 pJ), a replica column of 8 cells at L = 0.4 um on a lighter RWL (about 0.25 pJ, with a redrawn replica column) and a shorter wordline end (about 0.15 pJ), which together still leave about 4.5 pJ. A sense node that does not swing rail to rail, which this latch cannot give, is the change that could bring the read under 4 pJ. The row therefore stays pending with its best figure and these attempts.

## 5. The gate-input amplifier

The shared tail and the isolation line were replaced by an amplifier whose input pair takes BL and BLB on its gates, with its own 1 um footer on SE and its sense nodes restored locally while SE is low (design note "rt16x16 sense path"). No sense node is restored through a bitline any more, and SEI and TAIL are gone. The three attempts on this amplifier are listed below, each the range over the four timed reads at tt of `signoff sim signoff/rt16x16.toml rw --corner tt --samples 0`, with every leaf from its schematic (`--schematic`) for attempts 11 and 12.

| Attempt | Change | e_read (pJ) |
|---|---|---|
| 11 | First cut: input pair 4/0.5 um, latch NMOS 2 um, PMOS 1 um, 2 um footer, restore devices on the sense nodes and the pair drains, 8 um SE driver, rw on the 5 ns clock | 5.92 to 6.09 |
| 12 | Pair-drain restore devices removed, footer 1 um, SE driver 6 um | 5.57 to 5.75 |
| 13 | Final design: restore devices 1 um, equalizer 2 um, WLEN_B pull-up 3 um and PCH_B pull-down 4 um, SE driver 12 and 4 um, with the precharge, replica column, SE buffer and amplifier drawn and extracted | 6.87 to 7.05 |

The split of attempt 13 at tt, from a scratch copy of the rw deck with each group on its own supply source, is listed below against the budget of the last round. The groups add up to the rw figure within 0.01 pJ.

| Group | Budget (pJ) | Attempt 13 (pJ) | What sets it |
|---|---|---|---|
| Clock buffer, registers, and2, clock gate | 0.55 | 0.61 to 0.74 | kit cells clocked in every cycle |
| rt_control and its lines | 0.55 | 0.82 to 0.84 | PCH_B into 17 precharge cells with the 2 um equalizer, WLEN_B into five NOR gates, RDEN, WEN |
| Predecoders, row and replica drivers, wordlines | 0.70 | 1.01 to 1.04 | 32 access gates of L = 0.8 um on each of WL and RWL, the RWL strap |
| SE buffer and its lines | 0.40 | 1.13 | SE into 16 footers and 32 restore gates with the drawn cells' wiring, DONE, X, and the replica bitline restored through M17 |
| Precharge (bitlines) | 0.80 | 0.44 to 0.58 | bitline swing to about 1.0 V |
| Sense amplifiers | 0.40 | 2.05 to 2.12 | tail node and pair drains recharged through the input pair in every read |
| Output latches and Q | 0.55 | 0.72 | 0.26 pJ charges the 10 fF loads of the 8 rising bits |
| Total | 3.95 | 6.87 to 7.05 | |

The new amplifier removed the restore through the bitlines (the precharge group fell from 1.8 to 0.5 pJ) and the SEI line, but it costs more than it saved. While SE is low, the input pair, whose gates sit on the precharged bitlines, charges its tail node to about 1.05 V at tt, and that node carries the channel capacitance of both input devices. Each input device has 2 um2 of gate (8.4 fF/um2), because the offset limit sets that area, so the tail node holds about 25 fF, and the pair drains and the low sense node about 20 fF more. About 40 fC is drawn from VDD in each read and column, which is 16 x 40 fC x 1.8 V = 1.15 pJ for the tail alone. The tail's fall at the decision also couples both bitlines down by about 0.2 V, which the precharge then restores. The estimate of 61 fJ a column in the review did not count the tail's recharge. The bench of the amplifier alone measures 113 fJ a column with the bitlines restored before SE falls (design failure note 20).

The floor of each group for this architecture is estimated as follows: clocking 0.35 pJ (latches on a shared local clock), control 0.45 pJ (PCH_B's gate load is fixed by the precharge devices), decode and wordlines 0.70 pJ (the access gates that set the cell current), SE 0.40 pJ, bitlines 0.30 pJ, amplifiers 1.5 pJ (the tail charge above, set by the gate area that the offset needs), output latches 0.45 pJ. That is about 4.2 pJ, over the limit, so 4 pJ cannot be reached with a latch whose input pair is charged from VDD in every read. The three attempts on this amplifier end the round, and the row stays pending with the best extracted figure, 6.87 pJ (the lowest read of attempt 13). The schematic figure of attempt 12, 5.57 pJ, is the best of this architecture without extraction. The shared-tail design of attempt 10 read 6.45 to 6.93 pJ extracted, so the gate-input amplifier did not lower the extracted figure; it was kept because it removes the history of Z1 and the isolation line, which the function and the model rows need.

The address copy, the precharge release by address_ready, the 2.2 um PR stack, the tail restore M10 and the 20 um SE driver (design failure notes 25 to 27) were made to remove the read's history and to hold its timing, not for energy. rw at tt gave 7.19 to 7.35 pJ on that design (design run `signoff sim signoff/rt16x16.toml rw --corner tt,ss,ff,sf,fs --samples 0`), about 0.3 pJ above attempt 13. Most of the rise is the tail S, which the restore now takes to VDD instead of about 1.05 V in every read. These changes are not counted as attempts on the energy, and the row stays pending with its best figure of 6.87 pJ from attempt 13.

The offset row, measured with the differential held at the precharge level (design failure note 29), needs an input pair of 6 um a side and a 0.42 um footer. The wider pair's drains and tail, charged from VDD in every read, and its gate on the bitlines raise the read energy at tt to 7.53 to 7.70 pJ (CI run of commit ca1d771), against 7.17 to 7.34 pJ with the 4 um pair and 1 um footer (CI run of commit 10d1197). This change is not counted as an attempt on the energy.

The offset after a read needs the pair drains FA and FB restored to VDD while SE is low (M11 and M12, design failure note 31), so they now swing from VDD in every read. The read energy at tt is 7.95 to 8.11 pJ (CI run of commit 2d4db11). This change is not counted as an attempt on the energy either.
