# rt16x16 read path

## 1. Design

The differential at sense enable is set by the replica bitline and by the delay of the SE buffer after the replica trips. In the relation of the read path,

    dV_SE = (C_RBL / C_BL) (VDD - Vtrip) / k + (I_cell / C_BL) t_SE

the first term follows the cell current over process, supply and temperature and the second does not. The first whole macro had a cell of 133 uA, so the bitline fell at 4.9 V/ns and the second term alone was about 0.7 V at tt. The read path was therefore rebuilt around a weaker cell, a stronger replica and a faster buffer, as listed below.

| Part | First macro | Re-timed | Reason |
|---|---|---|---|
| Access devices (rt_bitcell M1, M2) | 0.42 / 0.15 um | 0.42 / 0.8 um | read current about 60 uA at tt (144 uA at L = 0.15, 79 uA at 0.5, 51 uA at 1.0), bitline slew near 1.5 V/ns |
| Pull-ups (M5, M6) | 0.42 / 0.30 um | 0.42 / 1.6 um | twice the access length, so the write still wins at fs |
| Replica cells k | 6 and 10 dummies | 16, no dummies | k I_cell about 1 mA, and RWL carries exactly the 32 access gates of a wordline |
| Replica row driver | one rt_row_driver | two in parallel | RWL also carries the drawn column's strap, about three times a wordline's wire |
| SE threshold inverter (rt_se_buffer M1, M2) | 4 / 1 um | 10 / 0.42 um | trips near 0.82 V at tt, earlier in the replica fall |
| Set stack, SE driver | 8 um, 16 um | 10 um, 16 um | SE about 110 ps after the trip at tt |
| DONE | inverter on X | NAND of TRIP and RDEN, then an inverter | the wordline's end starts from the trip and does not wait behind the SE load |
| Sense latch NMOS, PMOS, footer | 6, 3, 3 um | 4, 2, 2 um | read energy, offset sigma near 7 mV on the drawn cell, whose separate fingers carry more mismatch |

A longer access device is the only lever on the cell current at the bin's minimum width, and it costs wordline capacitance: each wordline and the replica wordline now carry 10.8 um2 of access gate. The read SNM rises with the weaker access device (373 mV at sf, from 282 mV).

## 2. Differential window

The design holds dV_SE at tt between 200 and 400 mV. The lower end keeps the worst corner, crossing and mismatch sample far above both the specification's 60 mV and five sigma of the amplifier offset (35 mV). The upper end is set by read energy and by the ratio goal: every millivolt of dV_SE is also bitline swing that the precharge restores, and a larger untracked term widens the spread over the corners. The figures of the sign-off run are given in the README, and the crossings in the design note "rt16x16 crossing runs".

The read path was tuned on the whole macro at tt with one rw run per trial. The table below lists the trials that moved the design, each from `signoff sim signoff/rt16x16.toml rw --corner tt --samples 0` on its own copy of the design, or from the same deck run directly in a scratch folder with the replica wordline, replica bitline and SE buffer nodes saved (schematic netlists of every leaf unless noted). These trials ran before the rw bench forced its 20 ps time points (design failure note 13), so their dV_SE figures read about 11% high; their order and the choices made from them stand.

| Trial | Change | WL to SE (ps) | dV_SE (mV) | Lowest bitline (mV) | e_read (pJ) |
|---|---|---|---|---|---|
| 0 | first macro | 196 | 971 to 1002 | 33 | 7.25 |
| 1 | access L = 0.5 um, k = 14 | 202 | 503 to 509 | 398 | 6.35 |
| 2 | access L = 0.8 um, k = 14 | 235 | 400 to 404 | 647 | 6.34 |
| 3 | trial 2, larger DONE, SE and row drivers, DONE from its own NAND, k = 16 | 213 | 373 | 885 | 6.53 |
| 4 | trial 3 with the changes of read energy attempts 5 and 6 and the precharge, replica column and SE buffer extracted | 287 | 409 to 411 | 977 | 6.35 |
| 5 | trial 4, SE threshold PMOS 6 to 10 um | 275 | 389 to 390 | 978 | 6.39 |
| 6 | trial 5 with the sense amplifier extracted, latch 4/2 um | 292 | 400 to 402 | 999 | 7.11 |
| 7 | trial 6, two replica row drivers in parallel | 218 | 274 to 277 | 1127 | 7.15 |

Trial 4 shows the drawn replica column's own wire: the RWL strap down the 86 um column and the RBL wire together add about 45 ps to the replica trip, so the wordline-to-SE time grew from 213 to 287 ps, and in the sign-off run of trial 6 it reached 414 ps at ss, over the row's 350 ps. RWL carries about three times the wire of a wordline, so trial 7 drives it with two copies of the row driver in parallel. The replica wordline then rises about 20 ps ahead of the data wordlines, the replica trips about 75 ps sooner at tt and dV_SE falls to about 275 mV.

## 3. Wordline end

DONE gates the four PB lines and the replica line PR in the high predecoder, so the wordline falls four light stages after the replica trip: X, DONE, the PB line, the row driver's NAND2 and its inverter. SE is one stage after X, so the wordline falls about 120 ps after SE at tt and 170 ps at ss in the rw runs of the leaner read path (section 5), against the earlier 170 ps at tt through a NOR in rt_control and a line across 17 row drivers. The budget of about 50 ps would need the end gated inside every row driver, which puts DONE on 17 gates again. The row wordline_end holds the time at 200 ps at every corner, and bitline_low holds the lowest bitline at 500 mV.

## 4. Replica bitline

RBLB is tied to VDD at the replica precharge, the replica column and the replica amplifier, because its access devices are load only and a floating RBLB was coupled to 2.55 V by RWL. RWL is driven by rt_replica_driver, whose narrow NMOS lets it fall slowly, and a 2 um PMOS in rt_se_buffer, gated by RWL, restores RBL toward VDD as RWL falls. RBL therefore no longer sits below ground until the precharge, and TRIP is low before PCH_B falls, so the clear of X never fights the set stack. DONE is held from X, so a restored RBL cannot start the wordline again. The rows replica_bitline_high and replica_bitline_low hold RBL within 0.3 V of the rails at every corner.

## 5. Leaner read path

The read path was rebuilt for read energy (design note "rt16x16 read energy", section 3). The runs below are `signoff sim signoff/rt16x16.toml rw --corner tt,ss,ff,sf,fs --samples 0` on attempt 9 of that note, with every leaf from its schematic.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| dv_se (mV) | 359 to 360 | 257 to 259 | 451 to 454 | 319 to 325 | 290 to 291 |
| dv_sense (mV) | 147 to 153 | 113 to 120 | 160 to 168 | 123 to 131 | 131 to 136 |
| t_wl_se (ps) | 253 to 255 | 338 to 340 | 196 to 198 | 302 to 308 | 295 to 296 |
| t_wl_end (ps) | 121 | 174 | 87 | 142 | 151 |
| e_read (pJ) | 5.29 to 5.54 | 4.28 to 4.48 | 6.47 to 6.82 | 4.25 to 4.49 | 4.24 to 4.44 |

The replica wordline was then given a driver of its own (section 4), which moved RWL from about 15 ps behind the wordline to 6 to 28 ps ahead of it in the wordline_skew bench, and the sense amplifier's latch NMOS was widened to 6 um and its isolation devices to 1.5 um for the offset under bitline ramps. The figures of the final design are those of the sign-off run in the README.

## 6. Gate-input amplifier

The shared tail, SEI and the isolation devices were then replaced by the gate-input amplifier of the design note "rt16x16 sense path", and rw moved to func's 5 ns clock with a read after an idle cycle. The runs below are `signoff sim signoff/rt16x16.toml rw --corner tt,ss,ff,sf,fs --samples 0` on the final design, with the precharge, replica column, SE buffer and amplifier drawn and extracted. dv_sense is no longer printed, because the amplifier's inputs are the bitlines.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| dv_se (mV) | 295 to 331 | 219 to 259 | 372 to 417 | 270 to 300 | 248 to 290 |
| t_wl_se (ps) | 252 to 264 | 346 to 374 | 197 to 203 | 313 to 325 | 299 to 320 |
| t_wl_end (ps) | 106 | 153 to 154 | 76 to 77 | 124 | 131 to 132 |
| dv_left (mV) | 0.2 to 0.6 | 0.3 to 4.4 | 0.0 to 0.4 | 0.0 to 2.0 | 0.3 to 1.7 |
| e_read (pJ) | 6.87 to 7.05 | 5.51 to 5.65 | 8.45 to 8.69 | 5.48 to 5.68 | 5.46 to 5.59 |

The largest t_wl_se at each corner is the read after the idle cycle, and the largest dv_se follows from it. The drawn amplifiers put about three times the SE load of the schematic estimate on the SE line (design failure note 23), so SE rises in about 100 ps at tt with the 12 um driver, and the wordline falls about 106 ps after it.

## 7. Address copy, precharge release and tail restore

The read after a read then had RWL about 60 ps ahead of its wordline at ss and the read after an idle cycle about 30 ps (design failure note 25), so the differential depended on the cycle before. address_ready now follows the address registers in every cycle and the PR pull-up stack is 2.2 um. PCH_B is held high by address_ready instead of CLK, so the bitlines float only shortly before the wordline (design failure note 26). A read after a read still got about 11% less differential than one after a write, because the amplifier's tail had not recovered (design failure note 27), so the amplifier holds its tail at VDD while SE is low, and the SE driver is 20 and 2 um (both cells redrawn). The runs below are `signoff sim signoff/rt16x16.toml rw --corner tt,ss,ff,sf,fs --samples 0` on this design, with the same drawn cells extracted.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| tacc (ns) | 1.91 to 1.96 | 2.84 to 2.92 | 1.41 to 1.45 | 2.39 to 2.42 | 2.31 to 2.41 |
| dv_se (mV) | 280 to 291 | 233 to 241 | 321 to 335 | 263 to 269 | 243 to 253 |
| t_wl_se (ps) | 228 to 232 | 333 to 337 | 167 to 171 | 286 to 288 | 275 to 279 |
| t_wl_end (ps) | 133 | 188 to 190 | 100 to 101 | 158 | 159 to 160 |
| dv_left (mV) | 0.1 to 0.5 | 0.1 to 0.5 | 0.1 to 0.3 | 0.2 to 0.7 | 0.1 to 0.6 |
| e_read (pJ) | 7.19 to 7.35 | 5.57 to 6.10 | 8.79 to 9.00 | 5.76 to 5.93 | 5.76 to 5.89 |

The four timed reads at each corner now spread by at most 5 ps in t_wl_se and 5% in dv_se, against 28 ps and 12% before, and the differential ratio over the corners is 1.46 (CI run of commit 0303239). The address copy costs about 160 ps of access time at ss, because WLEN_B now waits for the slowest address register in every cycle instead of only after an idle cycle, and the tail restore about 0.3 pJ of read energy at tt.
