# rt16x16 decode and control

## 1. Design

The row address is split into two 2-bit fields. Each field is decoded by an rt_predecoder, a 2-to-4 AND made of a NAND2 per output and an output NOR3, with local inverters for the complements of A0 and A1. The NOR3 of the high predecoder takes the word-line enable WLEN_B and DONE, so the four PB lines carry the access window: a PB line rises only while WLEN_B is low and falls as soon as DONE rises. The low predecoder has both inputs tied to VSS. Row r = 4 B + A is driven by an rt_row_driver, a NAND2 of PA and PB and an inverter that drives the wordline. A fifth NOR3 of the high predecoder, always selected, gives PR, which drives rt_replica_driver and so the replica wordline RWL. RWL therefore starts and ends through the same stages as the selected wordline. rt_replica_driver is a row driver with PA held high and a wordline inverter of its own: RWL carries the drawn replica column's strap, about three times a wordline's wire, so its PMOS is wider, and its NMOS is narrow, so RWL falls slowly and the 16 access devices couple RBL less far below ground.

Gating the four PB lines instead of all 17 row drivers takes the enable and the end of the read off 17 NAND inputs and their wire: WLEN_B and DONE each see five NOR gates. The wordline ends four light stages after the replica trip (X, DONE, PB, the row driver's NAND2 and its inverter), where the earlier design needed a NOR in rt_control, a line across 17 row drivers and a NAND3.

rt_control builds the clock phases from the buffered clock. WLEN_B is the NAND3 of CLK, the registered CE and address_ready, and WLEN its inverse. WEN is the AND of WLEN and the registered WE. PCH_B is the OR of address_ready, WEN and RWL, so the precharge is released shortly before the wordline rises and restarts only after the write drivers are off and RWL has fallen. RDEN is the AND of CE, the complement of WE and address_ready. WEB, the complement of the registered WE, feeds only the RDEN gate inside rt_control, so its inverter is minimum.

address_ready marks the end of the address decode in every cycle, whether CE was already high or not. A dfxtp_1 of the kit, the address registers' own cell, toggles in every cycle through an inv_1 from Q to D, and its output copy_q carries about the load of an address line. A dlxtn_1 latch, open while CLK is low, holds copy_q from before the edge, and a transmission-gate XOR of copy_q and the latch passes copy_q or its complement to address_ready. It therefore rises one register clock-to-Q and one pass gate after CLK rises, and WLEN_B falls one NAND3 later, after the predecoder NAND2 outputs have settled behind their registers. address_ready falls when the latch opens after CLK falls.

RDEN waits for address_ready, which the signal contract does not ask for. CE and WE change one register clock-to-Q after CLK rises, so without this term a read followed by a write would pulse RDEN high for about 0.15 ns. With RBL at VDD that pulse cannot set X, and it is kept as margin. Because address_ready falls before PCH_B, RDEN is cleared first, and X and SE are cleared once the precharge starts.

## 2. Ports

The port order of each cell is the order of its symbol pins and netlist, as listed below.

| Cell | Ports |
|---|---|
| rt_predecoder | A0 A1 EN_B DONE P0 P1 P2 P3 PR VDD VSS |
| rt_row_driver | PA PB WL VDD VSS |
| rt_replica_driver | PR RWL VDD VSS |
| rt_control | CLK CE WE RWL PCH_B WLEN_B WEN RDEN WEB VDD VSS |

In the macro, RWL of rt_control is the output of the replica row driver, the net that also drives rt_replica_column.

## 3. Device sizes

All devices have L = 0.15 um. The sizes of the timed stages are listed below, in micrometres of total width.

| Cell | Stage | NMOS | PMOS | Reason |
|---|---|---|---|---|
| rt_predecoder | A0, A1 complement inverters | 0.5 | 1.0 | two NAND2 inputs, light on the register |
| rt_predecoder | NAND2 | 1.0 each, series | 0.84 each | output falls only on deselect |
| rt_predecoder | P output NOR3 | 1.0, 1.0, 3.0 for DONE | 4.0 each, series, EN_B nearest the output | P rise into 4 row drivers and 15 fF; DONE ends the read |
| rt_predecoder | PR output NOR3 | 1.0, 3.0 for DONE | 2.2 each, series | one replica driver; RWL 15 to 45 ps ahead of the wordline |
| rt_row_driver | NAND2 | 2.0 each, series, PB nearest the output | 0.6 for PA, 3.0 for PB | a falling PB ends the wordline |
| rt_row_driver | wordline inverter | 5.0 (nf = 2) | 4.0 (nf = 2) | WL rise into 32 access gates of L = 0.8 um and 10 fF |
| rt_replica_driver | NAND2 | 2.0 each, series, PA held on | 0.6 held off, 3.0 for PR | as rt_row_driver |
| rt_replica_driver | RWL inverter | 1.5 | 4.0 (nf = 2) | RWL ahead of the wordline with the strap; slow fall |
| rt_control | address copy | dfxtp_1, inv_1, dlxtn_1 | kit cells | the address registers' cell and about their load |
| rt_control | pass-gate XOR | 1.0 each, select inverter 0.42 | 1.0 each, select inverter 0.84 | address_ready into 4.7 um of gate |
| rt_control | WLEN_B NAND3 | 3.0 each, series | 0.42, 3.0 for CLK | five NOR gates and the WLEN inverter; CLK falling ends a write soon enough for the bitline to recover at ss |
| rt_control | WLEN inverter | 0.5 | 1.0 | WEN gate only |
| rt_control | WEN NAND2 and driver | 0.84 each; 1.0 | 0.42 each; 2.0 | 16 write driver tails and 20 fF |
| rt_control | RDEN NAND3 and driver | 0.84 each; 0.5 | 0.42 each; 1.0 | address_ready falling clears RDEN, then PCH_B clears X and SE |
| rt_control | WEB inverter | 0.42 | 0.84 | the RDEN gate only |
| rt_control | PCH_B NOR3 and driver | 1.0 for address_ready, 0.42; 4.0 | 1.5 each, series; 4.0 (nf = 2) | release after address_ready; the restart drives 17 precharge cells with their 2 um equalizers |

## 4. Timing

The timing of the decoder and control in the macro is taken from the rw bench at every corner, which prints the wordline-to-SE time, the time from SE to the wordline's fall and the lowest bitline level of each timed read. Their rows are wordline_to_se, wordline_end and bitline_low, and the figures of the sign-off run are in the README. The block benches decoder_path and control_phases of the earlier decoder drove the old ports (WLEN into 17 row drivers, ISO, DONE into rt_control) and were removed with it.
