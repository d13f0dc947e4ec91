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

After SE the isolation devices cut the sense nodes off the bitline, which then falls faster. The wordline falls about 170 ps after SE at tt, against a budget of about 50 ps. DONE is taken from its own NAND of TRIP and RDEN, but the path from DONE through the WLEN NOR and the row driver still takes about 170 ps, because the row driver's select node is raised by one 2 um PMOS and its wordline carries 32 long access gates. The lowest bitline level is 1.13 V at tt in the sign-off run, so the bitlines swing about 0.7 V instead of the 1.8 V of the first macro. The row bitline_low holds it at 500 mV or more at every corner. A faster end needs a wordline driver that is switched off directly by DONE, which was not built.

## 4. Replica bitline

With 16 replica cells RBL falls far faster than a data bitline. In a rerun of the rw deck of the sign-off run at tt (the README's run, drawn core extracted) with RWL, RBL and the SE buffer's nodes saved, RWL crosses VDD/2 22 ps ahead of the selected wordline, and RBL falls from 1.93 V to the 0.77 V threshold in 108 ps after it, about 11 V/ns. The read cell's bitline falls by 67 mV in that time and then at about 1.5 V/ns until SE, where the differential is 275 mV. RWL's rising edge first couples RBL up to 1.97 V through the access devices' overlap.

When RWL falls, RBL is at 0 V and the channel charge and overlap of the 16 long access devices couple it below ground. In the same reruns the undershoot is -0.53 V at tt and -0.57 V at ff, where it is largest. RBL stays there until the precharge restores it in the low clock phase. At that level the drain junctions of the replica access devices are forward-biased only into the nanoampere range, the undershoot reaches no data bitline, and the SE buffer holds SE through its keeper whatever RBL does until PCH_B falls. The function bench reads and writes correctly at every corner with it, so it was kept.
