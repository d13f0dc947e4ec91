# rt16x16 datasheet

16-word by 16-bit single-port synchronous SRAM with replica-bitline self-timed sensing, SKY130, 1.8 V

## 1. Description

rt16x16 holds the routing table of the event processors of a 1,024-pixel cell-interface chip. Each detected spike reads one 16-bit word: a 10-bit destination pixel (D[9:0]) and a 6-bit delay and duration code (D[15:10]). Inputs are registered on the rising clock edge, where an access starts. A read ends at the replica trip, and a write when the control ends the wordline after the clock falls, so at ss both can run past the falling edge. Q is valid the access time after the rising edge (section 5).

Sense enable is timed by a replica bitline. A replica column of 16 bitcells, with the precharge, amplifier load and wiring of a data column, is discharged by all of its cells when the replica wordline rises with the selected wordline. An SE buffer with a high threshold raises SE when the replica bitline crosses it, which turns on the footer of each of the 16 sense amplifiers, so the bitline differential at sensing follows the cell current over process, supply and temperature. The replica trip also ends the wordline through the gated predecode lines.

The macro contains the following blocks:
- a 16 by 16 array of 6T bitcells at logic rules (access 0.42/0.8 um, pull-down 0.84/0.15 um, pull-up 0.42/1.6 um);
- a precharge and equalize cell on each bitline pair and on the replica pair;
- two 2-to-4 predecoders, the high one gated by the wordline enable and DONE, 16 NAND2 row drivers and a replica wordline driver;
- the replica column with its SE buffer, which drives SE and DONE;
- on each column a latch sense amplifier whose input pair takes the bitlines on its gates, with its own footer and restore devices, an output latch driving Q and a write driver;
- the control (clock phases, a matched decode delay for the wordline enable, write and read enables) and kit registers (sky130_fd_sc_hd__dfxtp_1) on every input, the 16 data registers behind a kit clock gate (sky130_fd_sc_hd__dlclkp_4) on the CLK pin.

A March C- self-test controller, rt_bist, is delivered as synthesisable SystemVerilog (section 8).

## 2. Ports

The top cell rt16x16 has the ports in the next table. Every input is sampled at the rising edge of CLK and must hold its level for the hold time of section 3 after it.

| Pin | Direction | Width | Function |
|---|---|---|---|
| CLK | input | 1 | clock; an access starts at the rising edge |
| CE | input | 1 | access enable, high for a read or a write |
| WE | input | 1 | high for a write, low for a read |
| A0..A3 | input | 4 | word address |
| D0..D15 | input | 16 | write data |
| Q0..Q15 | output | 16 | read data, held from one read until the next |
| VDD | supply | 1 | 1.62 to 1.98 V |
| VSS | supply | 1 | ground |

Q changes only in a read cycle. A write or an idle cycle (CE low) leaves every Q bit where it was. Q is unknown after power-up until the first read.

## 3. Timing

A read is shown below. The figures are those of the typical corner, from the clock edge at the macro's pin.

```
            ____________________                      ______
 CLK  _____|                    |____________________|
           :
 CE,WE,A  =X======= held through the edge =========X=====
           :
 PCH_B ____:______/~~~~~~~~~~~~~~~~~\___ precharge ______/~~
           :       address_ready
 WL    ____:_________/~~~~~\_________________________________
           :         1.4 ns (50%)
 SE    ____:______________/~~~~\_________________________
           :              WL + 0.23 ns
 Q     ====:=================X=====  new word held until the next read
           :                 access time 2.15 ns at tt, 3.27 ns at ss
```

The order of events in a read is as follows:
1. The clock buffer and registers take the inputs. A toggling copy of the address register marks the end of the address decode (address_ready), and the precharge turns off.
2. One NAND3 after address_ready, WLEN_B falls, and the selected wordline and the replica wordline follow through the gated PB and PR lines. This happens in the same way in every read, whether the cycle before was a read, a write or an idle cycle.
3. The replica bitline falls to the SE buffer's threshold. SE turns on the footer of every amplifier, and each latch resolves from the differential on its input gates.
4. DONE, from the replica trip, pulls the PB and PR lines low, which ends the wordline, and the output latches drive Q.
5. When CLK falls, WLEN_B rises and address_ready falls, and the precharge turns on once RWL has fallen and WEN is low. The precharge restores the bitlines, and when SE falls each amplifier restores its own nodes and holds its tail at VDD until the next read.

In a write, WEN is WLEN and WE, so the write drivers act only after the registers hold the new WE and D. DONE stays low, so the wordline stays high until CLK falls, and SE stays low, so the sense nodes are held at VDD. The rw and func benches run a 5 ns clock with a 50% duty cycle. On that clock Q at ss is valid 3.27 ns after the rising edge, about 0.8 ns after CLK falls (access time of the sign-off run that the README names, commit 2d4db11, against the 2.5 ns half period). The least CLK high and low times were not characterised.

Every input must hold its level after the rising edge of CLK for the hold time in the next table. The hold bench toggles each input a set time after the edge, in 50 ps steps, with CLK and the inputs driven by ideal 100 ps ramps, and the figure is the earliest change, from the CLK pin at VDD/2 to the input at VDD/2, above every change at which a register took the new level. The data registers' clock gate takes the CLK pin beside the clock buffer, so D needs at most one step more hold than A. The rows hold the figure at ff to 0.25 ns, the hold that a controller's check at its fast corner carries, and at ss and 0 C, the largest of the six corners run, to 0.45 ns.

| Inputs | ff, 1.98 V, 0 C | tt | fs | sf | ss, 1.62 V, 85 C | ss, 1.62 V, 0 C |
|---|---|---|---|---|---|---|
| D0..D15 | 0.20 ns | 0.25 ns | 0.30 ns | 0.30 ns | 0.35 ns | 0.40 ns |
| A0..A3 | 0.20 ns | 0.20 ns | 0.25 ns | 0.30 ns | 0.30 ns | 0.35 ns |
| CE, WE | 0.20 ns | 0.25 ns | 0.25 ns | 0.30 ns | 0.30 ns | 0.35 ns |

The ff and ss at 0 C columns are from the sign-off run that the README names (commit 2d4db11; commits 0303239, 10d1197 and ca1d771 gave the same figures), the others from design runs of commit 0303239 (`signoff sim signoff/rt16x16.toml hold --corner C --samples 0`), whose registers, clock buffer and clock gate are those of this circuit; the amplifier widened since then is not on their path. A kit dfxtp_1 on the same clock meets the hold: the launched bench, with CLK through a clkbuf_4 and every other input from a dfxtp_1 on the CLK pin, writes four words and reads them back with no error at ff and at ss and 0 C (row func_launched). A register that changes its output sooner than the hold does not. The kit's dfrtp_1, with CE and WE on the CLK pin, failed at ff, so a controller of such registers relies on the hold margin that its timing check carries (section 8). Setup was not characterised. Every other bench changes the inputs half a period (2.5 ns) before the edge.

## 4. Operating conditions

The macro is signed off at the five corners of the next table, which reach every process corner of the kit and both ends of the supply and temperature ranges. In this kit sf is fast NMOS with slow PMOS and fs is slow NMOS with fast PMOS.

| Corner | Process | VDD (V) | Temperature (C) |
|---|---|---|---|
| tt | typical | 1.80 | 27 |
| ss | slow | 1.62 | 85 |
| ff | fast | 1.98 | 0 |
| sf | fast N, slow P | 1.62 | 85 |
| fs | slow N, fast P | 1.62 | 0 |

Every corner uses the same wire loads, the estimates and the drawn core's extraction. Wire capacitance against transistors was crossed by scaling (design note "rt16x16 crossing runs"). The crossings of process, supply and temperature that the corners leave out (ss at 0 C, ff at 1.62 V and 85 C, sf at 0 C, fs at 85 C) were run once outside CI and are recorded in the same note.

## 5. Electrical characteristics

Every figure in the next table comes from the sign-off run of the clean-clone CI that the README names (section 3). Its source is one of three: extracted (the whole macro on transistors, with the precharge, replica column, SE buffer and sense amplifier simulated from their extracted layouts and the other leaves from their schematics with estimated wire loads), schematic (the cell alone from its schematic), or model (section 6).

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| Access time, CLK to the last Q bit at VDD/2 | 10 fF on each Q, worst corner (ss) | 3.27 ns | at most 5 ns (stretch 3.5 ns) | extracted |
| Access time | tt, ff, sf, fs | 2.15, 1.57, 2.60, 2.69 ns | | extracted |
| Bitline differential at SE, least over 16 columns and 4 reads | ss, its worst corner | 237 mV | at least 60 mV | extracted |
| Bitline differential at SE, least | tt, ff, sf, fs | 279, 319, 264, 248 mV | | extracted |
| Bitline differential at SE, 10 mismatch samples | tt, worst sample (5) | 247 mV | at least 60 mV | extracted |
| Largest over smallest differential | five corners | 1.39 (ff over ss) | at most 2.2 | extracted |
| Sense-amplifier offset, sigma of 30 mismatch samples | tt, drawn amplifier, each decision after a read ahead on the same amplifier at the macro's SE and precharge timing at tt, one bitline at the precharge level and the other below it, the differential held through the decision, SE at the macro's slope | 6.75 mV | at most 8 mV | extracted |
| Sense-amplifier offset without mismatch | five corners, drawn amplifier | 0.11 mV worst (tt) | at most 2 mV (own row) | extracted |
| Bitcell read static noise margin | sf, worst corner, no mismatch | 373 mV | at least 140 mV | schematic |
| Read energy per access, charge from VDD times VDD | tt, 5 ns cycle | 7.95 to 8.11 pJ (not met) | at most 4 pJ | extracted |
| Standby current, clock stopped | ff, 85 C | 7.02 uA (stretch not met) | at most 1 uA (stretch) | extracted |
| Function, checkerboard and inverse, 32 writes and 32 reads | five corners and 3 mismatch samples | 0 errors | 0 | extracted |
| Function, 4 writes and 5 reads, every input from a kit register on CLK | ff, and ss at 0 C | 0 errors | 0 (own row) | extracted |
| Model's differential against the transistors | every corner | 3.7 to 6.4% | at most 15% | model |
| Read failure probability per bit | ss, worst corner (see section 6) | 10^-95.4 | | model |

The rows of the design's own budgets are given in the next table, from the same run.

| Row | Value, worst corner | Bound | Source |
|---|---|---|---|
| Selected wordline to SE | 346 ps (ss); 236 ps at tt | at most 350 ps | extracted |
| SE to the wordline's fall | 189 ps (ss) | at most 200 ps | extracted |
| Lowest bitline level in a read | 781 mV (sf) | at least 500 mV | extracted |
| Differential left where the next wordline starts | 1.06 mV (ss) | at most 5 mV | extracted |
| Weak cell read after its complement, access threshold 0.47 V higher, 63.0 mV at SE at ss | 0 errors at every corner | 0 | extracted |
| Cell write through a full column | 0.676 ns (ss) | at most 1.0 ns | extracted (drawn precharge, schematic column) |
| RWL against the selected wordline at 50% | -13.7 ps (ff); -41.4 to -13.7 ps over the corners | -50 to 0 ps | extracted (registers, control, decoder and the drawn replica path) |
| Sense-node droop after 20 us idle | 0.95 mV (ff) | at most 100 mV | extracted |
| Q movement over 20 us idle | 0.77 mV (ff) | at most 100 mV | extracted |

## 6. Read margin and failure probability

The differential at sense enable at each corner is compared with the read-path model in the next table (model bench of the same run). The model solves the discharge of the replica and read bitlines in time from block runs at the corner (design note "rt16x16 read-path model").

| Corner | Transistors (mV) | Model (mV) | Error (%) | First-order relation (mV) | log10 P_fail per bit |
|---|---|---|---|---|---|
| tt | 277.0 | 294.6 | 6.4 | 343.3 | -234.9 |
| ss | 237.1 | 246.5 | 4.0 | 280.1 | -95.4 |
| ff | 316.4 | 335.9 | 6.2 | 389.3 | -309.8 |
| sf | 260.8 | 273.1 | 4.7 | 316.5 | -187.9 |
| fs | 251.8 | 261.1 | 3.7 | 298.6 | -181.6 |

The model times SE within 1.2% of the macro at every corner and reads its differential 3.7 to 6.4% high (design note "rt16x16 read-path model", section 8). The read failure probability per bit combines the spread of the read cell's current, the spread of the mean of the 16 replica cells' current and the amplifier's offset from the model's own offset bench (6.3 to 10.5 mV sigma with a settled input, the largest at ss). Because the model overestimates the differential, its failure probability is optimistic by the same factor in the exponent's argument. Defects, supply noise and the SE buffer's own mismatch are not in the model.

## 7. Curves

The curves below are made by doc/plots.py (`make plots`) from the build folder of the sign-off run of section 5.

The differential at SE over the corners, transistors against the model:

![Differential at SE over the corners](plot_dv_se.png)

The access time over the corners, slowest read of rw at each:

![Access time over the corners](plot_access_time.png)

The offset of the 30 mismatch samples of the drawn amplifier at tt:

![Offset histogram](plot_offset.png)

The read butterfly of the bitcell at sf, its worst corner (schematic, no mismatch):

![Read butterfly at sf](plot_butterfly.png)

## 8. Self-test controller

rt_bist (rtl/rt_bist.sv) runs March C- over the 16 words: up w0, up r0 w1, up r1 w0, down r0 w1, down r1 w0 and up r0, once for each data background 0x0000, 0x5555, 0x3333, 0x0F0F and 0x00FF, with its inverse as the "1". A test takes 803 clock cycles from start to done. Q is compared one cycle after each read, and the first failing word is kept. Its ports are given in the next table.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | clock, asynchronous reset (low) |
| start | input | starts a test from idle |
| busy, done, fail | output | test running, test finished, a read differed |
| fail_address[3:0] | output | word of the first failure |
| mem_ce, mem_we | output | to CE and WE of the macro |
| mem_address[3:0] | output | to A |
| mem_data[15:0] | output | to D |
| mem_q[15:0] | input | from Q |

The results of its benches and flow, from the same run, are given in the next table.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Bench failures (35 cases) | 0 runs | 0 | RTL in Icarus |
| Output bits unknown after reset and through one test | 0 bits | 0 | RTL and Yosys netlist in Icarus |
| Worst setup slack, slow corner, 5% derate | 1.439 ns | at least 0 | OpenROAD, final database with its parasitics |
| Worst hold slack, fast corner, 5% derate | 0.180 ns (0.31 ns at the ports toward the macro) | at least 0 | OpenROAD, final database with its parasitics |
| Routing and antenna violations | 0 | 0 | OpenROAD, detailed route and check_antennas |
| Cells, die | 416 cells and 585 fill cells on 87.0 by 87.0 um | | OpenROAD |

The bench runs the controller around a behavioural rt16x16 (benches/bist/rt16x16_behav.sv) whose Q changes only in reads, 2.6 ns after the edge. It has 35 cases: the fault-free memory, 8 stuck-at cells (4 at 0 and 4 at 1), 8 transition faults (4 that cannot rise and 4 that cannot fall), 12 coupling faults between neighbouring words (the victim above or below, both aggressor transitions, forced to 0, to 1 or flipped) and 6 address pairs that alias. A case counts as a failure unless the fault-free memory passes and each fault is reported with a word that it touches. The reset test holds reset with every input unknown and then runs a whole test with Q unknown until the first read, on the RTL and on the netlist that Yosys maps to the kit's cells, and counts every output bit that is ever unknown at a clock edge.

The flow (flow/run.sh) takes the controller through OpenROAD-flow-scripts for sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty of the kit, a 10 ns clock, 3 ns of each period for the macro's side of every port, the macro's 0.25 ns hold at the fast corner (section 3) as the minimum output delay toward it, and a derate of 5% (late 1.05, early 0.95). Setup is judged at the slow corner and hold at the fast corner, on the final database with its extracted parasitics. The flow's own LVS step was not run, because it fails as installed.

## 9. Layout

The drawn core is laid out by short Magic scripts under layout/ at the kit's logic rules, checked with Magic's full rules and the kit's KLayout deck, and matched against its schematic with Netgen. Each block's size is given in the next table.

| Block | Width (um) | Height (um) | Notes |
|---|---|---|---|
| rt_precharge | 1.60 | 4.74 | two precharge PMOS and a 2 um equalize PMOS |
| rt_replica_column | 3.34 | 86.90 | 16 cells at 2.14 um pitch with a metal2 RWL strap |
| rt_se_buffer | 10.86 | 11.51 | threshold inverter, RBL restore, set stack and clear, DONE and SE drivers |
| rt_sense | 3.90 | 16.83 | cross-quad input pair with dummies, mirrored latch and restore devices, pair-drain restores beside the PMOS row, tail restore on the centre line, shielded crossing buses, SE rail |

The array, decoder, control and output blocks are not drawn, and no floorplan of the whole macro is given.

![rt_replica_column](layout_rt_replica_column.png)
![rt_sense](layout_rt_sense.png)
![rt_se_buffer](layout_rt_se_buffer.png)
![rt_precharge](layout_rt_precharge.png)

## 10. Open items

The items in the next table are not met or not built, and stand in signoff/pending.

| Item | Figure | Reason |
|---|---|---|
| Read energy | 7.95 to 8.11 pJ at tt against 4 pJ (6.87 pJ at best, before the tail restore, the wider input pair and the pair-drain restore) | thirteen recorded attempts on three amplifiers, the split against the budget and each group's floor in the design note "rt16x16 read energy" |
| Standby current (stretch) | 7.02 uA at ff and 85 C against 1 uA | not worked on: the leakage was not broken down by block, and no power gating is built |
| Bitcell array layout | not drawn | the array, data column and row driver are schematics with estimated wire; only the core of section 9 is drawn and extracted |
