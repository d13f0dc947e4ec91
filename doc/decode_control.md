# rt16x16 decode and control

## 1. Design

The row address is split into two 2-bit fields. Each field is decoded by an rt_predecoder, a 2-to-4 AND made of a NAND2 and an inverter per output, with local inverters for the complements of A0 and A1. Row r = 4 B + A is driven by an rt_row_driver whose NAND3 takes PA from the first predecoder, PB from the second and the shared WLEN. Its inverter drives the wordline. The replica row driver is the same cell with PA and PB tied to VDD.

rt_control builds the clock phases from the buffered clock. PCH_B is the OR of CLK, WEN and a wordline copy, so the precharge is released as soon as CLK rises and restarts only after every wordline and write driver is off. WLEN is the AND of CLK, the registered CE, the complement of DONE and address_ready. The last term is the output of a transistor copy of the address path. The copy holds the clock inverters and slave of a dfxtp_1 with the master's clock loads, an rt_predecoder wired so that its slowest output rises, and the loads of a real predecode line (four row drivers and a 15 fF MIM capacitor). WEN is the AND of WLEN and the registered WE. RDEN is the AND of CE, the complement of WE, PCH_B and address_ready, and ISO is its complement.

RDEN waits for address_ready, which the signal contract does not ask for. CE and WE change one register clock-to-Q after PCH_B rises, so without this term a read followed by a write or an idle cycle would pulse RDEN high and ISO low for about 0.15 ns.

The wordline copy in rt_control is an rt_row_driver with PA and PB tied high, loaded with 32 access-gate equivalents (one NMOS of W = 13.44 um, nf = 16) and a 10 fF MIM capacitor. Because it falls with the real wordlines, the precharge cannot overlap a wordline at any corner.

## 2. Ports

The port order of each cell is the order of its symbol pins and netlist, as listed below.

| Cell | Ports |
|---|---|
| rt_predecoder | A0 A1 P0 P1 P2 P3 VDD VSS |
| rt_row_driver | PA PB WLEN WL VDD VSS |
| rt_control | CLK CE WE DONE PCH_B WLEN WEN RDEN ISO VDD VSS |

## 3. Device sizes

All devices have L = 0.15 um. The sizes of the timed stages are listed below, in micrometres of total width.

| Cell | Stage | NMOS | PMOS | Reason |
|---|---|---|---|---|
| rt_predecoder | A0, A1 complement inverters | 0.5 | 1.0 | two NAND2 inputs, light on the register |
| rt_predecoder | NAND2 | 1.0 each, series | 0.84 each | output rises only on deselect |
| rt_predecoder | output inverter | 1.0 | 2.0 | 4 row driver inputs and 15 fF |
| rt_row_driver | NAND3 | 2.0 each, series, WLEN on top | 0.6 each | late WLEN input nearest the output |
| rt_row_driver | wordline inverter | 1.5 | 5.0 (nf = 2) | WL rise under 100 ps into 32 gates and 10 fF |
| rt_control | register copy | 0.42 to 0.65 | 0.42 to 1.0 (hvt) | as dfxtp_1, 0.42 where it has 0.36 special_nfet |
| rt_control | WLEN NAND2 | 3.0 each | 3.0 each | drives the WLEN driver |
| rt_control | WLEN driver | 6.0 (nf = 2) | 12.0 (nf = 4) | 18 NAND3 inputs and 20 fF |
| rt_control | WEN driver | 2.0 | 4.0 (nf = 2) | 16 write driver tails and 20 fF |
| rt_control | ISO driver | 2.0 | 4.0 (nf = 2) | 16 sense amplifiers and 20 fF |
| rt_control | PCH_B NOR3 | 2.0 (CLK), 1.0 | 3.0 each, series | fast release, slow and safe restart |
| rt_control | PCH_B driver | 4.0 (nf = 2) | 8.0 (nf = 4) | 17 precharge cells and 30 fF |

## 4. Decoder path timing

The bench decoder_path clocks six dfxtp_1 registers through a buf_2, steps the address from 0000 to 1111 in a read and back to 0000 in a write, and drives all 16 row drivers and the replica row driver. Each wordline is loaded with an NMOS of W = 13.44 um (nf = 32, 32 access gates) and 10 fF. The clock net carries 30 fF for the data registers, and PCH_B, WEN and ISO carry the gate widths of the present rt_precharge, rt_write_driver and rt_sense. Times are measured from the 50% point of the clock at the macro pin, and each figure is the worse of the two cycles. The results are listed below. The runs are in build/signoff/dp_CORNER/spec/decoder_path/CORNER/.

| Corner | pchb_ns | wl_ns | wl_rise_ps | margin_ps | glitch_mv | pch_gap_ps |
|---|---|---|---|---|---|---|
| tt | 0.474 | 1.039 | 94.8 | 41.9 | 2.04 | 254.6 |
| ss | 0.679 | 1.556 | 121.3 | 28.6 | 2.06 | 363.1 |
| ff | 0.377 | 0.779 | 79.7 | 34.1 | 2.39 | 187.0 |
| sf | 0.589 | 1.256 | 116.5 | 44.0 | 1.49 | 313.3 |
| fs | 0.555 | 1.275 | 100.6 | 38.2 | 1.87 | 305.7 |

The margin (WLEN rise minus the latest predecode edge), the unselected wordline peak (limit 200 mV) and the gap from WL fall to PCH_B fall hold at every corner.

The budget of 0.40 ns for PCH_B and 0.65 ns for the wordline at tt is missed. At tt the buf_2 clock buffer takes 0.27 ns and the extracted register takes 0.41 ns from its clock to a 50% Q, against the 0.28 ns assumed. At ss the register takes 0.68 ns. The predecoder adds 0.19 ns, the WLEN gate 0.05 ns and the row driver 0.11 ns.

## 5. Control phases

The bench control_phases runs rt_control alone with the loads of section 4 and 17 row driver WLEN inputs. CE and WE come from dfxtp_1 registers. The cycles are idle, write, read, write, read and idle. In the reads, DONE is set by a bench latch about 1 ns after WLEN rises and is cleared when PCH_B falls. Rise times are measured from the rising clock at the pin and fall times from the falling clock. The results are listed below. The runs are in build/signoff/cp_CORNER/spec/control_phases/CORNER/.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| pchb_rise_ns | 0.484 | 0.696 | 0.382 | 0.599 | 0.568 |
| wlen_rise_ns (write) | 0.973 | 1.469 | 0.727 | 1.196 | 1.176 |
| wen_rise_ns | 1.156 | 1.720 | 0.871 | 1.418 | 1.388 |
| wlen_fall_ns (write) | 0.523 | 0.742 | 0.392 | 0.634 | 0.611 |
| wen_fall_ns | 0.725 | 1.015 | 0.554 | 0.875 | 0.842 |
| pchb_fall_ns (write) | 1.043 | 1.473 | 0.783 | 1.274 | 1.216 |
| read_wlen_rise_ns | 0.944 | 1.405 | 0.708 | 1.134 | 1.152 |
| rden_rise_ns | 0.971 | 1.465 | 0.722 | 1.167 | 1.193 |
| iso_fall_ns | 1.080 | 1.618 | 0.809 | 1.294 | 1.323 |
| done_wlen_ps | 318 | 445 | 245 | 378 | 371 |
| read_pchb_fall_ns | 0.544 | 0.773 | 0.402 | 0.671 | 0.644 |
| iso_rise_ns | 0.879 | 1.224 | 0.666 | 1.081 | 1.021 |
| pch_gap_ps | 318 | 458 | 229 | 399 | 375 |
| wen_in_read_mv | 9.8 | 9.0 | 10.8 | 8.6 | 8.0 |
| iso_droop_mv | 0.06 | 0.06 | 0.07 | 0.09 | 0.06 |
| rden_outside_read_mv | 0.79 | 0.74 | 1.07 | 0.75 | 0.73 |
| enable_in_idle_mv | 9.9 | 9.1 | 10.9 | 8.8 | 8.1 |

WEN stays low in reads, ISO stays high and RDEN low in write and idle cycles, and WLEN and WEN stay low in idle cycles. The remaining millivolts are coupling from the clock. PCH_B falls after WLEN and WEN in every cycle.

## 6. Limits of this version

- The register copy has no layout parasitics and runs 0.12 ns (tt) to 0.21 ns (ss) ahead of the extracted dfxtp_1, so the margin rests on the WLEN gate and driver. It is 29 ps at ss.
- DONE ends WLEN through four stages, 0.32 ns at tt and 0.45 ns at ss, which lengthens the bitline swing after sensing.
- The wordline rise is 121 ps at ss against 100 ps required at tt only.
- xschem writes the rt_predecoder and rt_row_driver subcircuits into the rt_control netlist as well. ngspice ignores the second definitions with a warning.
