# rt16x16 sense path

## 1. Design

Each data column ends in one rt_sense, a gate-input latch sense amplifier, and one rt_output_latch that holds Q between reads. One rt_se_buffer watches the replica bitline and drives two lines: SE into the footer and the restore devices of the 16 data amplifiers, and DONE into the predecoder.

In rt_sense, BL and BLB drive only the gates of an input pair (M1, M2), whose sources share a local tail node S on the amplifier's own footer (M7, gated by SE). The pair's drains FA and FB are the sources of a cross-coupled latch (M3, M4 with PMOS M5, M6) whose drains are the sense nodes SAO and SAOB. While SE is low, two PMOS (M8, M9) hold both sense nodes at VDD, and the pair's drains follow them up through M3 and M4. A third PMOS (M10) holds S at VDD, so the input pair is off and every read starts from the same tail level. The bitlines never reach a regenerating node, so no sense node is restored through a bitline and no line other than SE runs through the amplifiers.

A read proceeds as follows:
1. In the precharge phase SE is low, both sense nodes are at VDD, and S rests about one threshold below the bitlines.
2. The wordline rises and the differential develops on the bitlines, which load the amplifier with its input gates only.
3. The replica bitline trips the SE buffer. SE turns on the footer and turns off the restore devices, the pair discharges FA and FB at a rate set by BL and BLB, and the latch regenerates. SAOB falls for a 1 and SAO falls for a 0.
4. When X is cleared in the next precharge phase, SE falls, M8 and M9 restore the low sense node and the pair drains, and M10 restores S.

In a write, SE stays low, so both sense nodes stay at VDD and the output latch holds.

rt_output_latch has the function of a NAND set-reset latch on the sense nodes: SAOB low sets Q = 1, SAO low sets Q = 0 and both high hold. It is built as two input inverters that drive a NOR latch, so both sense nodes see the same load in both states of Q.

rt_se_buffer compares RBL with the threshold of an inverter whose output is TRIP (its PMOS is 24 times as wide as its NMOS). TRIP and RDEN pull X low through a two-device stack and a keeper holds X low until the precharge. X drives the DONE inverter, which ends the wordline through the gated PB lines, and the SE inverter. X is cleared in the precharge through two PMOS in series gated by PCH_B and RDEN. A PMOS gated by RWL restores RBL as the replica wordline falls.

## 2. Ports

The ports are listed below in netlist order.

| Cell | Ports |
|---|---|
| rt_sense | BL BLB SE SAO SAOB VDD VSS |
| rt_output_latch | SAO SAOB Q VDD VSS |
| rt_se_buffer | RBL RWL RDEN PCH_B SE DONE VDD VSS |

Inner nets that benches probe are xse.trip and xse.x of the SE buffer and xsense.s, xsense.fa and xsense.fb of the amplifier.

## 3. Device sizes

All devices are nfet_01v8 or pfet_01v8 with the junction areas of the kit's xschem template. Sizes are in micrometres.

| Cell | Device | W | L | Reason |
|---|---|---|---|---|
| rt_sense | M1, M2 input pair | 4 (nf=2) | 0.5 | 2 um2 of gate each for the offset |
| rt_sense | M7 footer | 1 | 0.15 | a weak tail keeps the pair's overdrive low, so the latch offset is divided by more gain |
| rt_sense | M3, M4 latch NMOS | 2 | 0.15 | half the pair's width |
| rt_sense | M5, M6 latch PMOS | 1 | 0.15 | restores the high node |
| rt_sense | M8, M9 restore | 1 | 0.15 | the low sense node and the pair drain back before the next wordline at ss |
| rt_sense | M10 tail restore | 0.42 | 0.15 | S at VDD before every read, so the pair is off and the bitline load is the same after a read as after an idle cycle |
| rt_output_latch | M1, M3 input inverter PMOS | 0.6 | 0.15 | drives the NOR pull-up |
| rt_output_latch | M2, M4 input inverter NMOS | 0.42 | 0.15 | holds R and S low while idle |
| rt_output_latch | M5, M6 Q pull-up stack | 1.5 | 0.15 | two in series raise 10 fF |
| rt_se_buffer | M1, M2 threshold inverter | 10 (nf=2), 0.42 | 0.15 | ratio 24 puts Vtrip near 0.8 V at tt |
| rt_se_buffer | M17 RBL restore | 2 | 0.15 | RBL back toward VDD as RWL falls |
| rt_se_buffer | M3, M4 set stack | 10 (nf=4) | 0.15 | X into the SE and DONE drivers |
| rt_se_buffer | M5, M18 clear | 4 | 0.15 | raises X in the precharge, after RDEN |
| rt_se_buffer | M19, M20 DONE driver | 10 (nf=2), 2 | 0.15 | 5 NOR gates of the predecoder |
| rt_se_buffer | M9, M10 SE driver | 20 (nf=4), 2 (nf=2) | 0.15 | 16 amplifiers, 55 um of gate and the drawn cells' wiring, within the wordline-to-SE budget at ss; the untimed fall kept light on X |

The replica amplifier has its SE on VSS, so it loads RBL with the same input gate as a data amplifier loads its bitline and never resolves.

## 4. Results

The offset bench ramps both bitlines of a column's load at about 1.5 V/ns for 150 ps before SE, the lower one starting earlier by the searched differential, and bisects the differential at SE that flips Q, once after a read of 0 and once after a read of 1. SE rises through a kit buffer loaded with 60 fF for the other amplifiers on the line. The sigma over 30 mismatch samples at tt is listed below, from `signoff sim signoff/rt_sense.toml offset --corner tt --schematic` for each schematic and from the drawn cell's configuration for the chosen one.

| Amplifier | vos sigma (mV) |
|---|---|
| pair 2/0.5 um, latch NMOS 1 um, footer 2 um, schematic | 11.97 |
| pair 4/0.5 um, latch NMOS 1 um, footer 2 um, schematic | 8.96 |
| pair 2/0.5 um, latch NMOS 2 um, footer 1 um, schematic | 7.32 |
| pair 4/0.5 um, latch NMOS 2 um, footer 2 um, schematic | 5.84 |
| pair 4/0.5 um, latch NMOS 2 um, footer 1 um, no pair-drain restore, schematic | 5.09 |
| the same, drawn and extracted (chosen), signoff/rt_sense.toml in the CI run of section 3 of the README | 4.83 |

Those figures came from a bench whose SE rose through the kit buffer into a 60 fF estimate. The bench now drives SE through a copy of the macro's SE inverter (20 and 2 um) into 153 fF, the SE load of 15 redrawn amplifiers (4.56 fF of wiring and 0.513 um2 of gate each) and the 20 fF wire estimate, so SE rises at about the macro's slope. On that bench the amplifier without its tail restore gave 7.00 mV, and the redrawn amplifier with M10 gives the figures below (the CI run of section 3 of the README).

| Configuration | vos sigma (mV) | Largest vos without mismatch (mV) |
|---|---|---|
| signoff/rt_sense.toml, tt, ss, ff | 6.43 | 0.39 |
| signoff/rt16x16.toml, every corner | 6.77 | 0.39 |

The sigma follows the SE edge: with the kit buffer driving 138 fF, an edge about eight times slower than the macro's, the amplifier without M10 gave 4.50 mV, and with the macro's driver it gave 7.00 mV. The bench also moves its current sinks with alter in place of a reset before each step and searches a bracket of 40 mV first, which cut its CPU time by about 57% with the same flip points within the 0.15 mV resolution.

## 5. Layout

rt_sense is drawn by layout/rt_sense.tcl as a mirror image about its vertical centre line, 3.90 um wide and 14.83 um high. The input pair is a cross-quad of four 2 um fingers in two rows, each device having one finger in each row, with dummy poly at the row ends tied to VSS. The latch NMOS and PMOS pairs and the restore devices are mirrored about the centre line, and the buses that cross it run at equal lengths between static metal1 shields, so that SE couples equally into both sides. The tail restore M10 straddles the centre line above the PMOS row, with its gate fed from the tops of the M8 and M9 gates and S running up the centre line to the footer. No drain or wire length is tuned. SE, VDD and VSS run across the cell as metal1 rails. rt_se_buffer is 10.86 um by 11.51 um, one PMOS row under VDD and one NMOS row over VSS, with SE and DONE at the right edge. Pictures of both cells are in doc/layout_rt_sense.png and doc/layout_rt_se_buffer.png, made by `make pictures`.
