# rt16x16 read energy

The specification limits the read energy to 4 pJ per access at the typical corner. The rw bench takes it as the charge drawn from the macro's own supply over one clock period of each timed read, from the CLK crossing, times VDD. The limit is not met yet, and the row stands in signoff/pending.

## 1. Where the energy goes

The split below was taken at tt on the design of attempt 3, from a scratch copy of the rw deck in which each block group has a supply source of its own. The window ran over one clock period of the second timed read.

| Block group                                         | Energy (pJ) |
|-----------------------------------------------------|-------------|
| Clock buffer, 6 registers, clock gate               | 0.68        |
| rt_control and the loads that it drives             | 1.07        |
| rt_decoder (predecode lines, 17 row drivers)        | 0.59        |
| rt_se_buffer and the SE net into 17 amplifiers      | 0.96        |
| Replica column                                      | 0.20        |
| Precharge (bitline restore, 17 columns)             | 0.98        |
| Sense amplifiers (17)                               | 1.71        |
| Output latches (17) and the Q loads                 | 0.97        |
| Total                                               | 7.16        |

The bitlines of this small array carry about 16 fF, so a cell discharges its bitline at about 6 V/ns at tt. The SE buffer fires about 150 ps after the replica bitline trips, and by then the bitline has fallen by about 1 V. Every read therefore swings one bitline and one sense node of each column nearly to ground, and the precharge, the amplifiers and the output latches restore them. The rw bench switches every Q bit in each timed read, which is the costliest case for the output latches.

## 2. Attempts

Each attempt is listed with what was changed and the figure that it gave. Every figure is the largest of the three timed reads of `signoff sim signoff/rt16x16.toml rw --corner tt --samples 0` on the schematic netlists.

| Attempt | Change                                                                                                   | e_read (pJ) |
|---------|----------------------------------------------------------------------------------------------------------|-------------|
| 1       | First whole macro (commit 8495c20, with the replica amplifier load added)                                | 9.17        |
| 2       | rt_control second cut (no private wordline copy, quarter-size address copy, drivers sized to their loads); sense footer 8 to 3 um; SE driver halved; output latch halved; sense pull-ups 0.42 to 1 um | 7.27 |
| 3       | Row driver WLEN pull-up 0.6 to 1.2 um and wordline pull-down 1.5 to 3 um, DONE inverter doubled, so the wordline falls sooner after DONE | 7.25 |

Attempt 1 was measured with an energy window that opened 2.5 ns before the CLK crossing. That window was corrected before attempt 3 was measured again in the corner run (7.16 to 7.25 pJ over the three reads).

## 3. What remains

Attempt 3 shows that ending the wordline sooner saves little, because the bitline has already swung by about 1 V when SE fires. The differential at SE is set by the SE buffer's delay (about 150 ps at tt) times the bitline slew, not by the replica's trip. The next steps are a slower bitline (a longer access device, which also raises the read margin), an SE buffer with a smaller load so that t_SE falls, and a smaller amplifier at an offset sigma still under the limit.
