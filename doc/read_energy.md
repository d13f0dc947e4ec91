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

## 3. Why the limit is out of reach in this architecture

Attempt 4 removed most of the bitline swing, which was the only large group that did not also carry a function. What is left is spread over every group, and four of them are fixed by the specification, the kit or another row: the Q loads (0.26 pJ), the kit registers and clock (0.65 pJ), the sense amplifiers, whose gate area the 8 mV offset limit bounds (about 1.4 pJ on the drawn cell), and the two wordlines, whose gate area sets the cell current (about 0.9 pJ with the decoder). With the extracted core these sum to about 3.2 pJ, so 4 pJ would leave 0.8 pJ for rt_control, the SE net, the precharge and the output latch stages, which draw 3.9 pJ now. That needs architectural changes beyond sizing: one line for isolation and sense enable in place of ISO plus the SE-gated isolation devices, a wordline driver that DONE switches off directly, and control lines shortened by a folded floor plan. None of them was built, so the row stays pending with its best figure.
