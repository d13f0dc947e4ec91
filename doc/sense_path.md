# rt16x16 sense path

## 1. Design

Each data column ends in one rt_sense, a latch-type sense amplifier, and one rt_output_latch that holds Q between reads. One rt_se_buffer watches the replica bitline and drives three lines into the 17 amplifiers: the isolation line SEI, the shared tail TAIL through one central footer, and DONE into the predecoder.

In rt_sense, the sense nodes SAO and SAOB are the drains of a cross-coupled pair of inverters whose NMOS sources sit on TAIL, a rail shared by all amplifiers. Each sense node reaches its bitline through one PMOS gated by SEI. Two 0.42 um PMOS gated by WEB hold both sense nodes at VDD in writes. The amplifier has no footer, no ISO line and no local inverter of its own, so each read switches only SEI and the tail in every column.

A read proceeds as follows:
1. In the precharge phase SEI is low, so the sense nodes are restored to VDD through the precharging bitlines, and TAIL rests one threshold below VDD.
2. The wordline rises, and SAO and SAOB follow BL and BLB through the isolation devices while the differential develops.
3. The replica bitline trips the SE buffer. SEI rises first and freezes the sense nodes, and about 25 ps later SE turns on the central footer, which pulls TAIL low so that every latch resolves. SAOB falls for a 1 and SAO falls for a 0.
4. In the next precharge phase RDEN falls, X is cleared, SE and SEI fall, and the low sense node is restored through its bitline.

In a write, WEB is low. SEI stays high from the start of the access phase through the precharge that follows, so the bitline driven to 0 V never reaches a sense node, and the WEB pull-ups hold both sense nodes at VDD. Without them a sense node isolated through a long write cycle could drift and tip its latch.

rt_output_latch has the function of a NAND set-reset latch on the sense nodes: SAOB low sets Q = 1, SAO low sets Q = 0 and both high hold. It is built as two input inverters that drive a NOR latch. The inverters present the same load in both states of Q. A NAND latch of minimum devices wired straight to SAO and SAOB was tried with the new amplifier and moved the flip point by about 46 mV between a stored 0 and 1 in the offset bench, because both sense nodes dip to about 1 V while the latch resolves and the NAND gates begin to switch and kick back.

rt_se_buffer compares RBL with the threshold of an inverter whose output is TRIP. Its PMOS is 24 times as wide as its NMOS, so it trips near 0.8 V at tt, early in the replica fall. TRIP and RDEN pull the node X low through a two-device stack, and a keeper holds X low until the precharge. X drives three stages in parallel: the SEI NAND (with WEB), the DONE inverter and the SE inverter, which is sized so that SEI leads SE. DONE ends the wordline through the gated PB lines of the predecoder. X is cleared in the precharge through two PMOS in series, gated by PCH_B and RDEN, so the clear never fights the set stack. A PMOS gated by RWL restores RBL to VDD as the replica wordline falls, which holds the replica bitline within the rails and leaves TRIP low before the precharge. DONE is held from X and not from TRIP, so a restored RBL cannot restart the wordline.

## 2. Ports

The ports are listed below in netlist order.

| Cell | Ports |
|---|---|
| rt_sense | BL BLB SEI WEB TAIL SAO SAOB VDD VSS |
| rt_output_latch | SAO SAOB Q VDD VSS |
| rt_se_buffer | RBL RWL RDEN PCH_B WEB SE SEI TAIL DONE VDD VSS |

Inner nets that benches probe are xse.trip and xse.x, the threshold stage output and the set node.

## 3. Device sizes

All devices are nfet_01v8 or pfet_01v8 with the junction areas of the kit's xschem template. Sizes are in micrometres.

| Cell | Device | W | L | Reason |
|---|---|---|---|---|
| rt_sense | M1, M2 latch NMOS | 6 (nf=2) | 0.25 | 1.5 um2 of gate, offset under bitline ramps under 8 mV on the drawn cell |
| rt_sense | M3, M4 latch PMOS | 2 (nf=2) | 0.25 | holds the high node through the decision |
| rt_sense | M6, M8 isolation, SEI | 1.5 | 0.15 | sense-node lag and its mismatch against the SEI load |
| rt_sense | M10, M11 write hold, WEB | 0.42 | 0.15 | minimum, holds an isolated node |
| rt_output_latch | M1, M3 input inverter PMOS | 0.6 | 0.15 | drives the NOR pull-up |
| rt_output_latch | M2, M4 input inverter NMOS | 0.42 | 0.15 | holds R and S low while idle |
| rt_output_latch | M5, M6 Q pull-up stack | 1.5 | 0.15 | two in series raise 10 fF |
| rt_output_latch | M7, M8, M11, M12 pull-downs | 0.5, 1.0 | 0.15 | clear Q or QB in one stage |
| rt_se_buffer | M1, M2 threshold inverter | 10 (nf=2), 0.42 | 0.15 | ratio 24 puts Vtrip near 0.8 V at tt |
| rt_se_buffer | M17 RBL restore | 2 | 0.15 | RBL back toward VDD as RWL falls |
| rt_se_buffer | M3, M4 set stack | 10 (nf=4) | 0.15 | X into three drivers |
| rt_se_buffer | M5, M18 clear | 4 | 0.15 | raises X in the precharge, after RDEN |
| rt_se_buffer | M6, M7, M8 keeper | 0.42 | 0.5, 0.15 | weak, the set stack overrides it |
| rt_se_buffer | M19, M20 DONE driver | 10 (nf=2), 2 | 0.15 | 5 NOR gates of the predecoder |
| rt_se_buffer | M11 to M14 SEI NAND | 12 (nf=2), 6; 4, 4 | 0.15 | SEI rise into 34 isolation gates, in a read from X and in a write from WEB ahead of WEN |
| rt_se_buffer | M9, M10 SE driver | 2, 1 | 0.15 | slower than the SEI NAND, so SEI leads SE |
| rt_se_buffer | M15 central footer | 16 (nf=4) | 0.15 | tail of 17 amplifiers |

Each amplifier loads its bitlines with one 1.5 um isolation device and, while SEI is low, the sense node behind it. The replica amplifier has the same load on RBL, with its RBLB input on VDD and its tail left open, so it never resolves.

## 4. Results

The offset bench ramps both bitlines of a column's load at about 1.5 V/ns for 150 ps before SEI, the lower one starting earlier by the searched differential, and bisects the differential at SEI that flips Q, once after a read of 0 and once after a read of 1. The sigma over 30 mismatch samples at tt is listed below, from `signoff sim signoff/rt_sense.toml offset --corner tt` (with `--schematic` for the schematic rows) on each design.

| Amplifier | vos sigma (mV) |
|---|---|
| latch NMOS 4 um, PMOS 2 um, isolation 1 um, settled differential of the earlier bench, schematic | 7.05 |
| the same on the ramp bench, schematic | 8.70 |
| isolation 1.5 um, schematic | 8.04 |
| latch NMOS 6 um, schematic | 7.57 |
| latch NMOS 6 um and isolation 1.5 um, drawn and extracted (chosen) | 7.93 |

The two searches after a read of 0 and of 1 agree within 0.02 mV, so the output latch loads the sense nodes alike in both states. The drawn cell's figure in the sign-off run is in the README (sa_offset).

## 5. Layout

rt_sense and rt_se_buffer are drawn in Magic by layout/rt_sense.tcl and layout/rt_se_buffer.tcl, each with its own configuration (signoff/rt_sense.toml, signoff/rt_se_buffer.toml), zero DRC errors in Magic's full rules and the kit's KLayout deck, and an LVS match. The macro simulates both from their extracted layouts.

rt_sense is 3.86 um wide and 10.92 um high. The cross-coupled NMOS pair is one row of four fingers in the order A B B A (A = M1, B = M2) sharing the tail, with a dummy poly finger tied to VSS at each end, and the PMOS pair is a row of the same form above it. The isolation and write-hold devices sit mirror-symmetric about the cell's centre line, and TAIL, SEI and WEB run across the cell as metal1 rails, so neighbouring amplifiers join them by abutment. The shared SAOB drain of the ABBA row is drawn longer than the outer SAO drains (saob_drain in the script) to balance the two nodes' capacitance.

rt_se_buffer is 13.11 um by 13.96 um, one PMOS row under VDD and one NMOS row over VSS, with the devices in signal order from RBL to the SEI, SE, DONE and TAIL outputs at the right edge. Pictures of both cells are in doc/layout_rt_sense.png and doc/layout_rt_se_buffer.png, made by `make pictures`.
