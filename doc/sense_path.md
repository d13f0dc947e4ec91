# rt16x16 sense path

## 1. Design

Each data column ends in one rt_sense, a latch-type sense amplifier, and one rt_output_latch that holds Q between reads. One rt_se_buffer watches the replica bitline and fires SE into all 16 amplifiers.

In rt_sense, the sense nodes SAO and SAOB are the drains of a cross-coupled pair of inverters whose NMOS sources share a tail. An NMOS footer gated by SE connects the tail to VSS. Each sense node reaches its bitline through two PMOS devices in series, one gated by ISO on the bitline side and one gated by SE on the sense-node side. Series devices were chosen over a local NOR because SE turns the inner device off directly, so the bitlines are cut off as the footer turns on, with no gate delay between the two. While ISO is high, two 1 um PMOS pull-ups (driven by a local inverter of ISO) hold both sense nodes at VDD. Without them, the nodes would float between reads, leakage could tip the latch, and the output latch would take that as data.

A read proceeds as follows:
1. ISO falls at the start of the access phase. The pull-ups release and the sense nodes follow the precharged bitlines.
2. The bitline differential develops while SE is low.
3. SE rises. The isolation devices turn off, the footer discharges the tail and the latch resolves. SAOB falls for a 1 and SAO falls for a 0.
4. PCH_B falls, which clears SE. ISO rises and the pull-ups restore both sense nodes.

rt_output_latch has the function of a NAND set-reset latch on the sense nodes: SAOB low sets Q = 1, SAO low sets Q = 0 and both high hold. It is built as two input inverters that drive a NOR latch. A NAND latch wired straight to SAO and SAOB loaded the two nodes differently according to the stored state, because both sense nodes dip to about 1.0 V while the amplifier resolves and the NAND devices begin to switch. That shifted the offset by about 6 mV between Q = 0 and Q = 1. The inverters present the same load in both states, and their threshold lies below the dip.

rt_se_buffer compares RBL with the threshold of an inverter whose output is TRIP. Its PMOS is 24 times as wide as its NMOS, so it trips near 0.8 V at tt, early in the replica fall. TRIP and RDEN pull a node X low through a two-device stack, and X drives SE through an inverter. DONE comes from a NAND of its own on TRIP and RDEN and an inverter, so the wordline's end starts from the trip and does not wait behind the SE load. While PCH_B is low, a PMOS holds X high, so SE is low, and DONE is low because RDEN is. A keeper on X holds the set state after RDEN falls, and its NMOS leg is cut off by PCH_B, so clearing X does not fight it. TRIP would otherwise ramp with RBL, so a PMOS gated by X pulls TRIP up once X starts to fall. It is off while X is high and does not move the threshold.

## 2. Ports

The ports are listed below in netlist order.

| Cell | Ports |
|---|---|
| rt_sense | BL BLB SE ISO SAO SAOB VDD VSS |
| rt_output_latch | SAO SAOB Q VDD VSS |
| rt_se_buffer | RBL RDEN PCH_B SE DONE VDD VSS |

Inner nets that benches probe are xse.trip (the threshold stage output) and xsa.tail.

## 3. Device sizes

All devices are nfet_01v8 or pfet_01v8 with the junction areas of the kit's xschem template. Sizes are in micrometres.

| Cell | Device | W | L | Reason |
|---|---|---|---|---|
| rt_sense | M1, M2 latch NMOS | 4 (nf=2) | 0.25 | 1 um2 of gate for an offset sigma near 7 mV on the drawn cell, at L = 0.25 for speed |
| rt_sense | M3, M4 latch PMOS | 2 (nf=2) | 0.25 | half the NMOS area |
| rt_sense | M5 footer | 2 (nf=2) | 0.15 | small, because SE fans out to 17 amplifiers |
| rt_sense | M6, M8 isolation, ISO | 1 | 0.15 | light load on the bitline |
| rt_sense | M7, M9 isolation, SE | 1 | 0.15 | same as M6 |
| rt_sense | M10, M11 idle pull-ups | 1 | 0.15 | restore the sense node well within the precharge |
| rt_sense | M12, M13 ISO inverter | 0.84, 0.42 | 0.15 | drives two small gates |
| rt_output_latch | M1, M3 input inverter PMOS | 0.6 | 0.15 | drives the NOR pull-up |
| rt_output_latch | M2, M4 input inverter NMOS | 0.42 | 0.15 | holds R and S low while idle |
| rt_output_latch | M5, M6 Q pull-up stack | 1.5 | 0.15 | two in series raise 10 fF, with access time to spare |
| rt_output_latch | M7, M8 Q pull-down | 0.5 | 0.15 | clears Q in one stage |
| rt_output_latch | M9, M10 QB pull-up stack | 0.6 | 0.15 | QB rise is not timed |
| rt_output_latch | M11, M12 QB pull-down | 1.0 | 0.15 | drops QB fast to set Q |
| rt_se_buffer | M1, M2 threshold inverter | 10 (nf=2), 0.42 | 0.15 | ratio 24 puts Vtrip near 0.8 V at tt |
| rt_se_buffer | M3, M4 set stack | 10 (nf=4) | 0.15 | discharges about 40 fF on X |
| rt_se_buffer | M5 clear | 4 | 0.15 | raises X within the precharge |
| rt_se_buffer | M6 keeper PMOS | 0.42 | 0.5 | weak, the set stack overrides it |
| rt_se_buffer | M7, M8 keeper NMOS | 0.42 | 0.15 | holds X low after RDEN falls |
| rt_se_buffer | M9, M10 SE driver | 16 (nf=4), 4 (nf=2) | 0.15 | 17 amplifiers of 4 um gate and their SE rails |
| rt_se_buffer | M11, M12 DONE driver | 4 (nf=2), 2 | 0.15 | the DONE NOR in rt_control, 10 um of gate |
| rt_se_buffer | M14, M15 DONE NAND PMOS | 1 | 0.15 | clear DONE_B within the precharge |
| rt_se_buffer | M16, M17 DONE NAND NMOS | 2 | 0.15 | TRIP and RDEN in series, light load on TRIP |
| rt_se_buffer | M13 threshold snap | 1 | 0.15 | pulls TRIP up once X falls |

Each sense amplifier loads SE with the 2 um footer and two 1 um PMOS gates. It loads each bitline, and therefore the replica bitline, with one 1 um by 0.15 um isolation device (M6 or M8) and, while ISO is low, the sense node behind it.

## 4. Results

Every figure below is printed by a bench under benches/. The block benches were run with `signoff sim signoff/rt16x16.toml BENCH --corner tt,ss,ff,sf,fs --samples 0` for BENCH sense_resolve and se_buffer_delay on the re-timed design (schematic netlists). The offset sigma comes from 30 mismatch samples at tt of `signoff sim signoff/rt16x16.toml offset --corner tt`, with the bitlines carrying a column's own load, and the sign-off run in the README gives the figure of the extracted amplifier.

| Figure | Value | Unit |
|---|---|---|
| vos, sigma of 30 samples, latch 6/3 um (first macro) | 4.65 | mV |
| vos, sigma of 30 samples, latch 4/2 um | 5.74 | mV |
| vos, sigma of 30 samples, latch 3/1.5 um | 6.94 | mV |
| vos, sigma of 30 samples, latch 3/1.5 um, drawn and extracted | 8.79 | mV |
| vos, sigma of 30 samples, latch 4/2 um, drawn and extracted (chosen) | 6.89 | mV |

The sense_resolve bench reads 0, 1 and 0 with a 60 mV input, and its worst polarity is listed below. resolve is from SE at 50% to the falling sense node at 10% of VDD, q is from SE at 50% to Q at 50%, and latch is from the falling sense node at 50% to Q at 50%.

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| resolve_ps | 110 | 160 | 82 | 132 | 135 | ps |
| q_ps | 273 | 384 | 204 | 341 | 320 | ps |
| latch_ps | 221 | 304 | 167 | 280 | 252 | ps |

The se_buffer_delay bench ramps RBL down at 1 V/ns into rt_se_buffer with SE loaded by 17 rt_sense and 20 fF, and DONE by 15 fF. vtrip is RBL when TRIP crosses VDD/2, and tse, tdone and tclear are measured from that instant (tclear from PCH_B falling) to SE or DONE at 50%.

| Figure | tt | ss | ff | sf | fs | Unit |
|---|---|---|---|---|---|---|
| vtrip | 0.823 | 0.682 | 1.013 | 0.678 | 0.691 | V |
| tse_ps | 111 | 158 | 59 | 132 | 152 | ps |
| tdone_ps | 126 | 173 | 78 | 145 | 166 | ps |
| tclear_ps | 319 | 387 | 272 | 359 | 343 | ps |

## 5. Layout

rt_sense and rt_se_buffer are drawn in Magic by layout/rt_sense.tcl and layout/rt_se_buffer.tcl, each with its own configuration (signoff/rt_sense.toml, signoff/rt_se_buffer.toml), zero DRC errors in Magic's full rules and the kit's KLayout deck, and an LVS match. The macro simulates both from their extracted layouts.

rt_sense is 3.86 um wide and 12.4 um high. The cross-coupled NMOS pair is one row of four fingers in the order A B B A (A = M1, B = M2) sharing the tail, with a dummy poly finger tied to VSS at each end, and the PMOS pair is a row of the same form above it, tied to VDD. The isolation devices, the idle pull-ups and the ISO inverter sit mirror-symmetric about the cell's centre line, and SAO and SAOB run down the cell on metal2 either side of a VDD column, so each has the same neighbour. The shared SAOB drain of the ABBA row is drawn longer than the outer SAO drains (saob_drain in the script) to balance the two nodes' junction and wiring capacitance (4.47 and 4.25 fF of wiring). Its row sa_offset on the extracted cell gives 6.89 mV over 30 samples at tt (at most 8 mV).

rt_se_buffer is 10.7 um by 11.5 um, one PMOS row under VDD and one NMOS row over VSS, with the devices in signal order from RBL to SE and DONE. RBL enters at the left edge and meets only the threshold gates, and SE leaves on a metal2 plate over the driver drains. Its row se_delay holds tse_ps to 215 ps at tt, ss and ff on the extracted cell (112, 165 and 54 ps with the first threshold PMOS of 6 um, from the cell's own configuration). Pictures of both cells are in doc/layout_rt_sense.png and doc/layout_rt_se_buffer.png, made by `make pictures`.
