# rt16x16 decode and control

## 1. Design

The row address is split into two 2-bit fields. Each field is decoded by an rt_predecoder, a 2-to-4 AND made of a NAND2 and an inverter per output, with local inverters for the complements of A0 and A1. Row r = 4 B + A is driven by an rt_row_driver whose NAND3 takes PA from the first predecoder, PB from the second and the shared WLEN. Its inverter drives the wordline. The replica row driver is the same cell with PA and PB tied to VDD, and its output is the replica wordline RWL.

rt_control builds the clock phases from the buffered clock. PCH_B is the OR of CLK, WEN and RWL, so the precharge is released as soon as CLK rises and restarts only after the write drivers are off and RWL has fallen. RWL is driven from the same WLEN as the real wordlines and falls with them, so the precharge never overlaps a wordline. WLEN is the NOR of DONE and wlen_b, where wlen_b is the NAND of CLK, the registered CE and address_ready. A rising DONE therefore ends WLEN in one stage. The DONE PMOS of the NOR is placed next to WLEN, so DONE discharges WLEN alone and not the node above it. WEN is the AND of WLEN and the registered WE. RDEN is the AND of CE, the complement of WE, PCH_B and address_ready, and ISO is its complement.

address_ready is the output of a transistor copy of the address path. The copy holds the clock inverters and slave of a dfxtp_1 with the master's clock loads, and its output carries the load of a real register output. It is followed by a quarter-width copy of the slowest predecoder path (the A0 complement inverter, a NAND2 with A1 held high and the output inverter), in which widths below 0.42 um are raised to the bin minimum. address_ready drives only two gates in rt_control, about a quarter of the load of a predecode line.

RDEN waits for address_ready, which the signal contract does not ask for. CE and WE change one register clock-to-Q after PCH_B rises, so without this term a read followed by a write or an idle cycle would pulse RDEN high and ISO low for about 0.15 ns.

## 2. Ports

The port order of each cell is the order of its symbol pins and netlist, as listed below.

| Cell | Ports |
|---|---|
| rt_predecoder | A0 A1 P0 P1 P2 P3 VDD VSS |
| rt_row_driver | PA PB WLEN WL VDD VSS |
| rt_control | CLK CE WE DONE RWL PCH_B WLEN WEN RDEN ISO VDD VSS |

In the macro, RWL of rt_control is the output of the replica row driver, the net that also drives rt_replica_column.

## 3. Device sizes

All devices have L = 0.15 um. The sizes of the timed stages are listed below, in micrometres of total width.

| Cell | Stage | NMOS | PMOS | Reason |
|---|---|---|---|---|
| rt_predecoder | A0, A1 complement inverters | 0.5 | 1.0 | two NAND2 inputs, light on the register |
| rt_predecoder | NAND2 | 1.0 each, series | 0.84 each | output rises only on deselect |
| rt_predecoder | output inverter | 1.0 | 2.0 | 4 row driver inputs and 15 fF |
| rt_row_driver | NAND3 | 2.0 each, series, WLEN on top | 0.6, 2.0 for WLEN | late WLEN input nearest the output, fast wordline end |
| rt_row_driver | wordline inverter | 5.0 (nf = 2) | 4.0 (nf = 2) | WL rise near 150 ps into 32 access gates of L = 0.8 um and 10 fF, a light select node so the wordline falls soon after WLEN |
| rt_control | register copy | 0.42 to 0.65 | 0.42 to 1.0 (hvt) | as dfxtp_1, 0.42 where it has 0.36 special_nfet |
| rt_control | register copy output load | 1.0 | 1.0 | rest of a real address register's fanout |
| rt_control | predecoder copy | 0.42 | 0.42, output 0.5 | a quarter of rt_predecoder, at least the bin minimum |
| rt_control | wlen_b NAND3 | 1.5 each, series | 0.42, 0.84 for CLK | drives 8 um of NOR gates |
| rt_control | WLEN NOR, wlen_b input | 2.0 | 6.0 (nf = 2) | WLEN rise into 17 row drivers and 20 fF |
| rt_control | WLEN NOR, DONE input | 6.0 (nf = 2) | 4.0 (nf = 2), next to WLEN | DONE to WLEN fall under 100 ps |
| rt_control | WEN NAND2 | 0.84 each, series | 0.42 each | light load on WLEN |
| rt_control | WEN driver | 1.0 | 2.0 | 16 write driver tails and 20 fF |
| rt_control | RDEN NAND4 | 0.84 each, series | 0.42 each | RDEN leads SE by far |
| rt_control | RDEN driver | 0.5 | 1.0 | SE buffer enable (8 um) and the ISO driver |
| rt_control | ISO driver | 2.0 | 1.5 | ISO falls with the wordline into 16 sense amplifiers and 20 fF |
| rt_control | PCH_B NOR3 | 1.0 for CLK, 0.42 | 1.5 each, series | fast release, slow and safe restart |
| rt_control | PCH_B driver | 2.0 | 4.0 (nf = 2) | 17 precharge cells, the SE buffer clear and 30 fF |

DONE sees 10 um of gate width in rt_control (the NOR's 6 um NMOS and 4 um PMOS), and RWL sees 1.9 um.

## 4. Decoder path timing

Sections 4 to 6 were measured before the read path was re-timed. The row driver, the wordline load (access devices of L = 0.8 um) and the DONE gate have changed since, and these benches, whose wordline loads now model the longer access devices, were not run again. The timing of the re-timed read path is in the design note "rt16x16 read path".

The bench decoder_path clocks six dfxtp_1 registers through a buf_2, steps the address from 0000 to 1111 in a read and back to 0000 in a write, and drives all 16 row drivers and the replica row driver. Each wordline is loaded with an NMOS of W = 13.44 um (nf = 32, 32 access gates) and 10 fF. The replica wordline carries the 12 access gates of 6 replica cells (W = 5.04 um, nf = 12) and 10 fF, and it feeds RWL of rt_control. Each register output carries 5 fF of wire. The clock net carries 30 fF for the data registers, and PCH_B, WEN, ISO and RDEN carry the gate widths of the present rt_precharge, rt_write_driver, rt_sense and rt_se_buffer. Times are measured from the 50% point of the clock at the macro pin, and each figure is the worse of the two cycles. The results are listed below. The runs are in build/signoff/blocks2/spec/decoder_path/CORNER/, from `signoff sim signoff/rt16x16.toml decoder_path control_phases ... --corner tt,ss,ff,sf,fs --out build/signoff/blocks2` after the row driver change of section 7.

| Corner | pchb_ns | wl_ns | wl_rise_ps | margin_ps | glitch_mv | pch_gap_ps |
|---|---|---|---|---|---|---|
| tt | 0.521 | 1.192 | 102.1 | 120.0 | 0.35 | 319.2 |
| ss | 0.738 | 1.757 | 129.9 | 115.2 | 0.35 | 442.1 |
| ff | 0.415 | 0.886 | 86.3 | 97.4 | 0.40 | 245.4 |
| sf | 0.641 | 1.452 | 125.4 | 131.7 | 0.30 | 394.2 |
| fs | 0.610 | 1.457 | 108.2 | 126.7 | 0.32 | 372.1 |

The margin of WLEN over the latest predecode edge must be at least 30 ps at every corner. The unselected wordline peak (limit 200 mV) and the gap from WL fall to PCH_B fall hold at every corner as well.

The budget of 0.40 ns for PCH_B and 0.65 ns for the wordline at tt is missed. At tt the buf_2 clock buffer takes 0.27 ns and the extracted register takes 0.41 ns from its clock to a 50% Q, against the 0.28 ns assumed. The two series PMOS of the WLEN NOR make WLEN rise about 0.1 ns later than an inverter of the same input load would.

## 5. Control phases

The bench control_phases runs rt_control alone from its own supply source, with the loads of section 4, 16 row driver WLEN inputs and a replica row driver with its replica wordline load. CE and WE come from dfxtp_1 registers. The cycles are idle, write, read, write, read and idle. In the reads, DONE is set by a bench latch about 1 ns after WLEN rises and is cleared when PCH_B falls. Its last stage is a copy of the SE buffer's DONE inverter (1 um PMOS, 0.5 um NMOS) with 5 fF of wire. Rise times are measured from the rising clock at the pin and fall times from the falling clock. Each energy is the charge drawn from the rt_control supply over one cycle, times VDD, and includes the charging of the loads. The results are listed below. The runs are in build/signoff/blocks2/spec/control_phases/CORNER/.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| pchb_rise_ns | 0.531 | 0.756 | 0.421 | 0.652 | 0.625 |
| wlen_rise_ns (write) | 1.049 | 1.558 | 0.787 | 1.300 | 1.252 |
| wen_rise_ns | 1.330 | 1.952 | 1.000 | 1.637 | 1.606 |
| wlen_fall_ns (write) | 0.597 | 0.840 | 0.454 | 0.716 | 0.685 |
| wen_fall_ns | 0.945 | 1.336 | 0.714 | 1.146 | 1.079 |
| pchb_fall_ns (write) | 1.311 | 1.847 | 0.989 | 1.597 | 1.512 |
| read_wlen_rise_ns | 1.033 | 1.519 | 0.774 | 1.258 | 1.239 |
| rden_rise_ns | 0.961 | 1.469 | 0.712 | 1.157 | 1.177 |
| iso_fall_ns | 1.111 | 1.682 | 0.827 | 1.333 | 1.364 |
| done_wlen_ps | 82.3 | 119.5 | 59.8 | 98.6 | 106.3 |
| done_rwl_ps | 228.6 | 319.5 | 174.8 | 278.4 | 275.4 |
| read_pchb_fall_ns | 0.554 | 0.787 | 0.414 | 0.670 | 0.653 |
| iso_rise_ns | 1.221 | 1.730 | 0.930 | 1.480 | 1.416 |
| pch_gap_ps | 365.9 | 511.4 | 275.4 | 451.0 | 432.6 |
| wen_in_read_mv | 2.12 | 1.99 | 2.38 | 1.74 | 1.86 |
| iso_droop_mv | 0.23 | 0.33 | 0.27 | 0.33 | 0.17 |
| rden_outside_read_mv | 3.58 | 6.53 | 4.60 | 7.67 | 2.88 |
| enable_in_idle_mv | 2.12 | 1.99 | 2.39 | 1.74 | 1.86 |
| e_control_read_pj | 1.093 | 0.880 | 1.350 | 0.878 | 0.872 |
| e_control_write_pj | 0.992 | 0.799 | 1.224 | 0.800 | 0.790 |
| e_control_idle_pj | 0.416 | 0.337 | 0.512 | 0.333 | 0.334 |

DONE to WLEN falling (done_wlen_ps) must be at most 100 ps at tt. WEN stays low in reads, ISO stays high and RDEN low in write and idle cycles, and WLEN and WEN stay low in idle cycles. The remaining millivolts are coupling from the clock. PCH_B falls after RWL and WEN in every cycle.

## 6. Read energy

The split of the read-cycle energy at tt is listed below. It was measured on a copy of control_phases with a zero-volt source in series with each output, counting the charge each output draws while it rises.

| Part | pJ per read cycle |
|---|---|
| PCH_B load (17 precharge cells, SE buffer clear, 30 fF) | 0.259 |
| WLEN load (17 row drivers, 20 fF) | 0.251 |
| ISO load (16 sense amplifiers, 20 fF) | 0.252 |
| RDEN load (SE buffer enable, 3 fF) | 0.044 |
| WEN load | 0.001 |
| Register and predecoder copy | 0.093 |
| WLEN stage and wlen_b | 0.086 |
| PCH_B NOR3 and driver | 0.052 |
| RDEN and ISO stages | 0.050 |
| WEN stage | 0.003 |
| Total | 1.091 |

The loads alone take 0.81 pJ per read cycle at tt, so the target of 0.6 pJ cannot be reached by sizing rt_control. rt_control's own part is 0.28 pJ.

## 7. Limits of this version

- The register copy has no layout parasitics. Without its output load, the master's clock loads and the second complement load the copy runs 60 to 120 ps faster, so these loads are kept. The margin is about 70 ps at ff and ss.
- DONE rises in about 0.1 ns through the SE buffer's 1 um PMOS into the 10 um of gate in rt_control. DONE to WLEN is 119 ps at ss and 106 ps at fs.
- The row driver's WLEN PMOS was raised from 0.6 to 1.2 um and its wordline NMOS from 1.5 to 3 um after this cut, so the wordline now falls about 0.15 ns after WLEN at tt (done_rwl_ps minus done_wlen_ps). The margin grew to about 100 ps, because WLEN now carries more gate.
- The wordline rise is 102 ps at tt and 130 ps at ss, against a target of 100 ps at tt.
