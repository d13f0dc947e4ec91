# rt16x16 sense path

## 1. Design

Each data column ends in one rt_sense, a gate-input latch sense amplifier, and one rt_output_latch that holds Q between reads. One rt_se_buffer watches the replica bitline and drives two lines: SE into the footer and the restore devices of the 16 data amplifiers, and DONE into the predecoder.

In rt_sense, BL and BLB drive only the gates of an input pair (M1, M2), whose sources share a local tail node S on the amplifier's own footer (M7, gated by SE). The pair's drains FA and FB are the sources of a cross-coupled latch (M3, M4 with PMOS M5, M6) whose drains are the sense nodes SAO and SAOB. While SE is low, two PMOS (M8, M9) hold both sense nodes at VDD, two more (M11, M12) hold the pair's drains at VDD, and a fifth (M10) holds S at VDD, so the input pair is off and every read on the 5 ns clock starts from the same levels as a read after a long idle. The bitlines never reach a regenerating node, so no sense node is restored through a bitline and no line other than SE runs through the amplifiers.

A read proceeds as follows:
1. In the precharge phase SE is low, and both sense nodes, both pair drains and S are at VDD.
2. The wordline rises and the differential develops on the bitlines, which load the amplifier with its input gates only.
3. The replica bitline trips the SE buffer. SE turns on the footer and turns off the restore devices, the pair discharges FA and FB at a rate set by BL and BLB, and the latch regenerates. SAOB falls for a 1 and SAO falls for a 0.
4. When X is cleared in the next precharge phase, SE falls, M8 and M9 restore the low sense node, M11 and M12 the pair drains, and M10 restores S.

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

The inner net that benches probe is xse.trip of the SE buffer.

## 3. Device sizes

All devices are nfet_01v8 or pfet_01v8 with the junction areas of the kit's xschem template. Sizes are in micrometres.

| Cell | Device | W | L | Reason |
|---|---|---|---|---|
| rt_sense | M1, M2 input pair | 6 (nf=2) | 0.5 | 3 um2 of gate each; the gain ahead of the latch divides the latch NMOS offset (section 4) |
| rt_sense | M7 footer | 0.42 | 0.15 | the least tail current keeps the pair's overdrive low at the precharge level, so the latch offset is divided by more gain |
| rt_sense | M3, M4 latch NMOS | 2 | 0.15 | a longer or wider device loads the pair drain and raises its offset's share as much as it cuts its sigma |
| rt_sense | M5, M6 latch PMOS | 1 | 0.15 | restores the high node |
| rt_sense | M8, M9 restore | 0.6 | 0.15 | the low sense node back before the next wordline at ss; the pair drain has its own restore |
| rt_sense | M10 tail restore | 0.42 | 0.15 | S at VDD before every read, so the pair is off and the bitline load is the same after a read as after an idle cycle |
| rt_sense | M11, M12 pair-drain restore | 0.42 | 0.15 | FA and FB at VDD before every read on the 5 ns clock, so the pair's gain ahead of the latch, and with it the offset, does not depend on the read before (section 4) |
| rt_output_latch | M1, M3 input inverter PMOS | 0.6 | 0.15 | drives the NOR pull-up |
| rt_output_latch | M2, M4 input inverter NMOS | 0.42 | 0.15 | holds R and S low while idle |
| rt_output_latch | M5, M6 Q pull-up stack | 1.5 | 0.15 | two in series raise 10 fF |
| rt_se_buffer | M1, M2 threshold inverter | 10 (nf=2), 0.42 | 0.15 | ratio 24 puts Vtrip near 0.8 V at tt |
| rt_se_buffer | M17 RBL restore | 2 | 0.15 | RBL back toward VDD as RWL falls |
| rt_se_buffer | M3, M4 set stack | 10 (nf=4) | 0.15 | X into the SE and DONE drivers |
| rt_se_buffer | M5, M18 clear | 4 | 0.15 | raises X in the precharge, after RDEN |
| rt_se_buffer | M19, M20 DONE driver | 10 (nf=2), 2 | 0.15 | 5 NOR gates of the predecoder |
| rt_se_buffer | M9, M10 SE driver | 20 (nf=4), 2 (nf=2) | 0.15 | 16 amplifiers, 46 um of gate and the drawn cells' wiring, within the wordline-to-SE budget at ss; the untimed fall kept light on X |

The replica amplifier has its SE on VSS, so it loads RBL with the same input gate as a data amplifier loads its bitline and never resolves.

## 4. Results

The offset bench (benches/offset.sp) loads the amplifier with a column: 16 cells, 11 fF of wire on each bitline, the precharge and the write driver. SE rises through a copy of the macro's SE inverter (20 and 2 um) into 156 fF, the SE load of the 15 other drawn amplifiers (5.46 fF of wiring and 0.432 um2 of gate each) and the 20 fF wire estimate. Each decision follows a read ahead on the same amplifier, at the macro's own SE and precharge timing at tt: the precharge turns off, a sink pulls one bitline by about 260 mV, SE rises, the precharge turns on 1.88 ns and SE falls 2.39 ns after SE's rise, the precharge turns off 4.59 ns and the measured read's SE rises 5.05 ns after it, so the amplifier starts in the state that every read on the 5 ns clock leaves, and the higher bitline sits at 1.884 V, where the precharge leaves it (1.88 V in the macro). After that precharge a current sink pulls only the lower bitline, by the searched differential, and both bitlines float from 30 ps before SE's half crossing, so the higher one stays at the precharge level and the differential is held through the decision, as in a read near its decision point. Each run measures the differential at SE's half crossing, and the search bisects it to 0.16 mV, once after a read ahead of 0 and once after a read ahead of 1.

A read leaves the pair drains FA and FB low. Before M11 and M12 were added they recovered only through the latch NMOS and the input pair, to about 1.14 V at the next read at tt, so the pair started near its threshold with less gain ahead of the latch, and the offset sigma with the read ahead was 9.00 mV against 5.57 mV from rest. M11 and M12 bring FA and FB to VDD while SE is low (1.800 V at the measured read's SE), and the sigma with the read ahead is 6.75 mV (design failure note 31). They delay the decision, because the pair must first pull FA and FB down from VDD before the latch NMOS conducts: in design runs of rw the access time rose from 2.10 to 2.15 ns at tt and from 3.17 to 3.27 ns at ss, and the read energy at tt from 7.53 to 7.70 pJ to 7.95 to 8.11 pJ, as FA and FB now swing from VDD in every read.

At the precharge level the input pair runs at its largest overdrive, so its gain ahead of the latch is least and the threshold mismatch of the latch NMOS reaches the input. The table below is from design runs of the offset bench at tt on the schematic without mismatch, with a 10 mV source in series with one gate, and gives the shift of the flip point for an input device and for a latch NMOS. A single latch NMOS (2/0.15 um) has a threshold sigma of 11.1 mV over 60 single-device samples, and an input device 2.7 mV at 4/0.5 um; the PMOS of the latch and the restore devices move the flip by less than 0.01 mV per 10 mV. Making the latch NMOS longer or wider raised its shift as much as it cut its sigma (2/0.3 um: 10.6 mV per 10 mV at 6.1 mV sigma), because it loads the pair drain, so the pair's gain is the lever. A wider pair and a weaker tail lower the pair's overdrive; the pair's gate also loads the bitline and the replica bitline, and the weaker tail slows the decision.

| Input pair (um) | Footer (um) | Shift, input device (mV per 10 mV) | Shift, latch NMOS (mV per 10 mV) | Bitline load (fF) | SE to Q, 100 mV held (ps) | Sigma, drawn (mV) | Wordline to SE at ss (ps) |
|---|---|---|---|---|---|---|---|
| 4/0.5 | 1 | 10.3 | 6.0 | 23.2 | 375 | 10.56 | 337 |
| 4/0.5 | 0.42 | 10.3 | 5.2 | 23.2 | 503 | not drawn | not run |
| 6/0.5 (chosen) | 0.42 | 10.3 | 3.9 | 24.9 | 546 | 5.53 | 342 |
| 8/0.5 | 0.42 | 10.2 | 3.1 | 26.2 | 585 | 4.52 | 349 |

The bitline load is the column's capacitance from the bench's calibrated slope. The sigma is that of signoff/rt_sense.toml over 30 samples, on the bench of that time, which decided from rest with an SE load of 153 fF (the earlier estimate of the other amplifiers' load), before M11 and M12, and the wordline-to-SE time that of rw at ss with the drawn cell, from design runs; the 4/0.5 um row is the amplifier before this change. The 8 um pair leaves 1 ps of the 350 ps wordline-to-SE limit, so the 6 um pair is the one drawn. Its figures on the present bench, with the read ahead and M11 and M12, from the CI run of section 3 of the README (commit 2d4db11):

| Configuration | vos sigma (mV) | Largest vos without mismatch (mV) |
|---|---|---|
| signoff/rt_sense.toml, tt, ss, ff | 6.75 | 0.12 |
| signoff/rt16x16.toml, every corner | 6.75 | 0.11 |

## 5. Layout

rt_sense is drawn by layout/rt_sense.tcl as a mirror image about its vertical centre line, 3.90 um wide and 16.83 um high. The input pair is a cross-quad of four 3 um fingers in two rows, each device having one finger in each row, with dummy poly at the row ends tied to VSS. The latch NMOS and PMOS pairs and the restore devices are mirrored about the centre line, and the buses that cross it run at equal lengths between static metal1 shields, so that SE couples equally into both sides. The tail restore M10 straddles the centre line above the PMOS row, with its gate fed from the tops of the M8 and M9 gates and S running up the centre line to the footer. The pair-drain restores M11 and M12 stand beyond the PMOS row's outer VDD columns on their own 0.42 um diffusion, their gates taking SE from the SE rail, and li takes FA and FB up to the latch NMOS row. No drain or wire length is tuned. SE, VDD and VSS run across the cell as metal1 rails. rt_se_buffer is 10.86 um by 11.51 um, one PMOS row under VDD and one NMOS row over VSS, with SE and DONE at the right edge. Pictures of both cells are in doc/layout_rt_sense.png and doc/layout_rt_se_buffer.png, made by `make pictures`.
