# rt16x16

rt16x16 is a 16-word by 16-bit single-port synchronous SRAM macro for the SKY130 process at 1.8 V. It holds the routing table of the event processors of a 1,024-pixel cell-interface chip: each detected spike reads one word, whose bits D[9:0] name the destination pixel and D[15:10] the delay and duration code. Its main figure is the read access time from the rising clock to valid data at an output latch driving 10 fF.

Sense enable is self-timed by a replica bitline. A replica column with the same precharge, amplifier load and wire as a data column is discharged by all 16 of its cells at once, and an SE buffer with a high threshold fires when the replica bitline crosses it, so the bitline differential at sensing follows the cell current over process, supply and temperature instead of an inverter chain padded for the slow corner. The trip raises SE, which turns on the footer of every sense amplifier, and DONE, which ends the wordline through the gated predecode lines. Each amplifier takes BL and BLB on the gates of its input pair and restores its own nodes while SE is low, so no read leaves a history on the bitlines (design notes "rt16x16 sense path" and "rt16x16 decode and control").

## 1. Block diagram

The signal flow of one read is shown below.

```
 CLK --> clkbuf --> rt_control --> PCH_B ----------------------------------> rt_precharge x17
   |                  |--> WLEN_B --+
   |                  |--> WEN = WLEN and WE                          rt_write_driver x16
   |                  |--> RDEN, WEB                                             |
   v                                v                                            v
 dfxtp registers --> rt_predecoder (PA) --> rt_row_driver x16 --> WL[15:0] --> 16 x 16 rt_bitcell
 (A, CE, WE; D    --> rt_predecoder (PB and PR, gated by WLEN_B and DONE)           | BL, BLB
  clock-gated)                          --> rt_row_driver x2 --> RWL --> rt_replica_column
                                                                             | RBL
                                        DONE <-- rt_se_buffer <--------------+
                                                 |  SE (a footer in each amplifier)
                                                 v
                                           rt_sense x16 --> rt_output_latch x16 --> Q[15:0] (10 fF)
```

## 2. Ports

The top cell rt16x16 (spice/rt16x16.spice) has the following ports. Every input is sampled at the rising edge of CLK and must hold its level for 0.20 ns after it at ff and 0.40 ns at ss and 0 C, the largest of the corners run (datasheet, section 3). An access starts at the rising edge of CLK. A read ends at the replica trip, and a write when the control ends the wordline after CLK falls, so at ss both can run past the falling edge. Q is valid the access time after the rising edge (section 3). The precharge restarts after CLK falls, once the replica wordline and the write drivers are off.

| Port    | Direction | Width | Function                                             |
|---------|-----------|-------|------------------------------------------------------|
| CLK     | input     | 1     | clock; an access starts at the rising edge           |
| CE      | input     | 1     | access enable                                        |
| WE      | input     | 1     | high for a write, low for a read                     |
| A0..A3  | input     | 4     | word address                                         |
| D0..D15 | input     | 16    | write data                                           |
| Q0..Q15 | output    | 16    | read data, held from one read until the next         |
| VDD     | supply    | 1     | 1.62 to 1.98 V                                       |
| VSS     | supply    | 1     | ground                                               |

Q changes only in a read cycle and is unknown after power-up until the first read.

## 3. Results

The figures below come from `signoff run signoff/rt16x16.toml` as run by `bash .ci/run` on a clean clone of commit 2d4db11 with an empty HOME, at the five corners of the specification: tt (1.80 V, 27 C), ss (1.62 V, 85 C), ff (1.98 V, 0 C), sf (fast N, slow P, 1.62 V, 85 C) and fs (slow N, fast P, 1.62 V, 0 C). Mismatch samples are fixed-seed draws at tt. The precharge, replica column, SE buffer and sense amplifier are simulated from their extracted layouts, the other leaf cells from their schematics with estimated wire loads, and the kit cells from the kit's layout, extracted.

| Row | Limit | Result | Where |
|---|---|---|---|
| Function, checkerboard and inverse, 32 writes and 32 reads | 0 errors | 0 | all five corners and 3 mismatch samples |
| Access time, CLK to the last Q bit at VDD/2, 10 fF load | at most 5 ns (stretch 3.5 ns) | 3.27 ns worst, 2.15 ns at tt | ss |
| Bitline differential at SE | at least 60 mV | 237 mV least | ss |
| Bitline differential at SE, 10 mismatch samples | at least 60 mV | 247 mV least | tt sample 5 |
| Largest over smallest differential | at most 2.2 | 1.39 | ff over ss |
| Sense-amplifier offset sigma, 30 samples, drawn amplifier, after a read ahead at the macro's tt timing, differential held at the precharge level | at most 8 mV | 6.75 mV | tt |
| Bitcell read SNM (schematic) | at least 140 mV | 373 mV | sf |
| Read energy per access | at most 4 pJ | 7.95 to 8.11 pJ, not met | tt |
| Standby current (stretch) | at most 1 uA | 7.02 uA, not met | ff, 85 C |
| Model's differential at SE against the transistors | at most 15% | 3.7 to 6.4% | every corner |
| March C- bench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus |
| Controller's setup and hold slack, 5% derate, with the macro's 0.25 ns hold | at least 0 | 1.439 ns, 0.180 ns | slow, fast Liberty |
| Controller's routing and antenna violations | 0 | 0 | OpenROAD |

The rows of the design's own budgets, at every corner, are listed below.

| Row | Bound | Result | Where |
|---|---|---|---|
| Wordline to SE | at most 350 ps | 346 ps worst, 173 to 296 ps elsewhere | ss |
| SE to the wordline's fall (wordline_end) | at most 200 ps | 189 ps worst, 99 ps least | ss, ff |
| Lowest bitline level in a read | at least 500 mV | 781 mV least | sf |
| Differential left where the next wordline starts (restore_leftover) | at most 5 mV | 1.06 mV worst, 0.63 mV at tt | ss |
| Weak cell (access threshold 0.47 V higher) at 63.0 mV at SE at ss, read after its complement (read_at_limit) | 0 errors | 0 | every corner |
| Amplifier offset without mismatch (sa_offset_nominal) | at most 2 mV | 0.11 mV worst | tt |
| Highest RBL above VDD, lowest RBL | at most 300 mV, at least -300 mV | 118 mV, -141 mV | fs, ss |
| RWL against the selected wordline at 50% | -50 to 0 ps | -41.4 to -13.7 ps | ss, ff |
| Cell write time through a column | at most 1.0 ns | 0.676 ns worst | ss |
| Sense-node droop, Q movement over 20 us idle | at most 100 mV | 0.95 mV, 0.77 mV | ff, ff |
| Q movement in a write that follows a read | at most 100 mV | 9.0 mV | ss |
| Four writes and five reads with every input from a kit register on CLK (func_launched) | 0 errors | 0 | ff, and ss at 0 C |
| Hold of D, A and CE with WE after CLK, 50 ps steps, at ff | at most 0.25 ns | 0.20, 0.20, 0.20 ns | ff |
| Hold of D, A and CE with WE after CLK, 50 ps steps, at ss and 0 C | at most 0.45 ns | 0.40, 0.35, 0.35 ns | ss at 0 C |

The differential at SE is 279 to 284 mV at tt, 237 to 241 mV at ss, 319 to 329 mV at ff, 264 to 266 mV at sf and 248 to 255 mV at fs, over 16 columns and four timed reads, which agree within 3% at each corner whether they follow a read, a write or an idle cycle. The drawn cells' own configurations give a sense-amplifier offset sigma of 6.75 mV and at most 0.12 mV without mismatch (rt_sense at tt, ss, ff), an SE delay of 144 ps at ss (rt_se_buffer), a restore time of 0.705 ns at ss (rt_precharge) and a replica bitline fall of 179 ps at ss (rt_replica_column), each ending in SIGNOFF PASS. The offset bench runs a read ahead on the same amplifier at the macro's own SE and precharge timing at tt, so each decision starts in the state that a read on the 5 ns clock leaves, and holds the differential through the decision, with one bitline at the precharge level and the other below it, where the input pair's gain ahead of the latch is least; the input pair is sized for that, and the amplifier restores its pair drains to VDD while SE is low (design note "rt16x16 sense path", section 4). The read path, its attempts on read energy and the analysis of why 4 pJ is out of reach are in the design notes "rt16x16 read path", "rt16x16 sense path", "rt16x16 decode and control" and "rt16x16 read energy"; the model's agreement is analysed in "rt16x16 read-path model", sections 7 and 8. The crossings outside CI were not rerun on this read path; the design note "rt16x16 crossing runs" holds the runs of an earlier one.

Three faults are planted, each a patch under tests/faults/ applied to a copy: WEN timed by CLK (review finding R1), caught by func_typical, where func at tt reads 16 bits wrong; a replica wordline driver with twice its PMOS, caught by replica_wordline_skew; and a March element that reads the wrong polarity, caught by the controller's bench. The layout fault of the precharge is caught by its own configuration's LVS.

## 4. Getting started

The sign-off tool `signoff` must be installed (it is on the project's machines at /usr/local/bin/signoff); only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failed item stands in signoff/pending. The other tools are ngspice and xschem with the SKY130 PDK under $PDK_ROOT, Magic, Netgen and KLayout for the drawn core, Icarus Verilog and Yosys for the controller's benches, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME for its flow, and Python 3 with pytest, numpy and scipy (matplotlib for the plots only).

The commands below set everything up and run it on a fresh machine:

| Command | What it does |
|---|---|
| `make main` | netlists the leaf cells, draws the core and runs one rw simulation at tt: access time, differential at SE for every column, wordline-to-SE time, lowest bitline, read energy; it names the rows that the figures miss |
| `make test` | the project's own tests, then `signoff run` on every configuration in signoff/, then the open items |
| `make model` | the read-path model's block runs and one read of the macro at one corner (CORNER=tt), through `signoff sim`; prints the model's parameters, dv_model, dv_sim, dv_error and the read failure probability per bit |
| `make bist` | the March C- controller's Icarus benches: fault cases around the behavioural memory, and the reset test on RTL and on the synthesised netlist |
| `make flow` | the controller through the OpenROAD flow for sky130hd at a 10 ns clock, with its setup and hold slack and its violations |
| `make plots` | the datasheet's curves in doc/ from the build folder of a whole sign-off run (RUN=build/signoff/rt16x16); installs matplotlib with pip |

`make main CORNER=ss` runs the main job at another corner. `bash .ci/run` installs the Python packages and runs `make test`, as CI does.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| spice/ | hand-written levels above the leaves: rt_column, rt_decoder, rt16x16 |
| rtl/ | the March C- self-test controller rt_bist in SystemVerilog |
| benches/ | ngspice decks (func, rw, limit_read, standby, launched and hold are written by benches/write_decks.py), and under bist/ the controller's Icarus benches with the behavioural macro |
| model/ | the read-path model, its command bench and the decks of its block runs |
| flow/ | the controller's OpenROAD flow settings, constraints and measuring script |
| layout/ | Magic scripts of the drawn core (one a cell) and the script that renders their pictures |
| signoff/ | the macro's sign-off configuration, one configuration for each drawn cell, the locked limits and the open items |
| tests/ | tests of the project's own measurement and model code, and the planted faults under tests/faults/ |
| doc/ | the datasheet, design notes, the review record, the notes on design failures, the pictures and the script that plots the curves |

## 6. Notes on CI

CI runs `bash .ci/run` in a clean clone. It checks that ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD and signoff are on the machine, installs pytest, numpy and scipy with pip (`make setup`), runs the tests under tests/, netlists the leaf cells with xschem, draws the core with Magic, checks that the committed whole-macro decks are what benches/write_decks.py writes, runs `signoff run` on every configuration in signoff/, and prints the open items and its own wall and CPU time. It fails on SIGNOFF FAIL or ERROR, on a failed test and on a stale deck.

The times below were measured on this project's 8-core machine with `bash .ci/run` on a clean clone of commit 2d4db11 and an empty HOME, with signoff running at most four simulations at once. Every transient runs with KLU, and rw and func both run a 5 ns clock.

| Item | Time |
|---|---|
| One func run (66 cycles, 330 ns of transient, device bypass), ngspice analysis time | 467 to 622 s |
| One rw run (10 cycles, with its 40 ps time points through the four timed reads), ngspice analysis time | 134 to 204 s |
| One hold run (35 cycles), ngspice analysis time | 232 to 268 s |
| One launched run (13 cycles), ngspice analysis time | 125 to 153 s |
| Whole CI, wall | 3,365 s |
| Whole CI, CPU (user and system of every process, as .ci/run prints it) | 195.6 CPU minutes |

The CPU time is over the aim of 150 CPU minutes, and the item stands in signoff/pending. The run of commit ca1d771, before the pair-drain restore, took 2,960 s and 168.6 CPU minutes (a func run 391 to 458 s); the run of commit d864691, with the same figures, took 2,405 s and 135.0 CPU minutes (a func run 351 to 392 s), and that of commit 58ae39d, also with the same figures, 3,221 s and 183.1 CPU minutes (a func run 429 to 534 s), so the machine's load moves the figure by about a fifth either way. The run of commit 10d1197, before the amplifier's input pair was widened, took 2,919 s and 168.1 CPU minutes, and that of commit 0303239, with eight simulations at once and the hold deck still at 53 cycles, 2,010 s and 177.4 CPU minutes. On the machine of the run of commit f7a3990 (119.5 CPU minutes) a func run took 359 to 396 s among eight. The hold and launched benches add about 13 CPU minutes. On a 2-core machine the sign-off is estimated at about 98 minutes (the CPU time over two cores), under CI's limit of 120 minutes; that estimate was not run.
