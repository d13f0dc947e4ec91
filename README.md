# rt16x16

rt16x16 is a 16-word by 16-bit single-port synchronous SRAM macro for the SKY130 process at 1.8 V. It holds the routing table of the event processors of a 1,024-pixel cell-interface chip: each detected spike reads one word, whose bits D[9:0] name the destination pixel and D[15:10] the delay and duration code. Its main figure is the read access time from the rising clock to valid data at an output latch driving 10 fF.

Sense enable is self-timed by a replica bitline. A replica column with the same precharge, amplifier load and wire as a data column is discharged by all 16 of its cells at once. At tt it falls from VDD to the SE buffer's threshold in about 90 ps after its wordline, while the read cell's bitline falls by about 50 mV in that time (design note "rt16x16 read path", section 4). The SE buffer fires when the replica bitline crosses its threshold, so the bitline differential at sensing follows the cell current over process, supply and temperature instead of an inverter chain padded for the slow corner.

## 1. Block diagram

The signal flow of one read is shown below.

```
 CLK --> clkbuf --> rt_control --> PCH_B ------------------------------> rt_precharge x17
   |                  |  ^ DONE
   |                  +--> WLEN --> rt_row_driver x16 --> WL[15:0] --> 16 x 16 rt_bitcell
   |                  |        +--> rt_row_driver (replica) --> RWL --> rt_replica_column --> RBL
   |                  +--> WEN = WLEN and WE                                                  |
   v                                                                                          v
 dfxtp registers (A, CE, WE; D clock-gated in writes) --> rt_predecoder x2          rt_se_buffer
                         |                                                                    | SE
                         +--> rt_write_driver x16 --> BL, BLB --> rt_sense x16 <---------------+
                                                                      |
                                                       rt_output_latch x16 --> Q[15:0] (10 fF)
```

## 2. Ports

The top cell rt16x16 (spice/rt16x16.spice) has the following ports. Every input is sampled at the rising edge of CLK. A read or write completes while CLK is high and the bitlines are precharged while it is low.

| Port    | Direction | Width | Function                                             |
|---------|-----------|-------|------------------------------------------------------|
| CLK     | input     | 1     | clock                                                |
| CE      | input     | 1     | access enable                                        |
| WE      | input     | 1     | high for a write, low for a read                     |
| A0..A3  | input     | 4     | word address                                         |
| D0..D15 | input     | 16    | write data                                           |
| Q0..Q15 | output    | 16    | read data, held from one read until the next         |
| VDD     | supply    | 1     | 1.62 to 1.98 V                                       |
| VSS     | supply    | 1     | ground                                               |

Q changes only in a read cycle and is unknown after power-up until the first read.

## 3. Results

The figures below come from the sign-off run that CI makes, `signoff run signoff/rt16x16.toml` (kind models, sky130), as run by `bash .ci/run` on a clean clone of this design, at the five corners of the specification: tt (1.80 V, 27 C), ss (1.62 V, 85 C), ff (1.98 V, 0 C), sf (fast N, slow P, 1.62 V, 85 C) and fs (slow N, fast P, 1.62 V, 0 C). Mismatch samples are fixed-seed draws at tt. Every figure is from schematic netlists of the leaf cells with estimated wire loads, and from the kit's layout, extracted, for the kit cells. No part of the macro is drawn yet, so no figure is extracted.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Function, checkerboard and inverse, 32 writes and 32 reads | 0 errors | 0 | all five corners and 3 mismatch samples | schematic |
| Access time, CLK to the last Q bit at VDD/2, 10 fF load | at most 5 ns (stretch 3.5 ns) | 2.21 ns worst, 1.15 ns best | ss, ff | schematic |
| Access time at typical | | 1.53 ns | tt | schematic |
| Bitline differential at SE | at least 60 mV | 737 mV | ss | schematic |
| Bitline differential at SE, 10 mismatch samples | at least 60 mV | 677 mV | tt sample 3 | schematic |
| Largest over smallest differential | at most 2.2 | 1.64 | ff over ss | schematic |
| Sense-amplifier offset sigma, 30 samples | at most 8 mV | 5.27 mV | tt | schematic |
| Bitcell read SNM | at least 140 mV | 282 mV | sf | schematic |
| Read energy per access | at most 4 pJ | 7.25 pJ, not met | tt | schematic |
| Standby current (stretch) | at most 1 uA | 10.2 uA, not met | ff, 85 C | schematic |
| Model against transistors | at most 15% | not built | | |

The sign-off's last line for this design is SIGNOFF OPEN: every failed item stands in signoff/pending, the read energy among them, whose three attempts are recorded in the design note "rt16x16 read energy", section 2. The March C- controller, the Python model, the planted faults, the drawn core and the datasheet are not built yet and are listed there too.

## 4. Getting started

The sign-off tool `signoff` must be installed (it is on the project's machines at /usr/local/bin/signoff); only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failed item stands in signoff/pending. The other tools are ngspice and xschem with the SKY130 PDK under $PDK_ROOT, and Python 3 with pytest, numpy and scipy.

Two commands set everything up and run it on a fresh machine:

| Command | What it does |
|---|---|
| `make main` | netlists the leaf cells, draws the core and runs one rw simulation at tt: access time, differential at SE for every column, wordline-to-SE time, lowest bitline, read energy; it names the rows that the figures miss |
| `make test` | the project's own tests, then `signoff run` on every configuration in signoff/, then the open items |

`make main CORNER=ss` runs the main job at another corner. `bash .ci/run` installs the Python packages and runs `make test`, as CI does.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each |
| spice/ | hand-written levels above the leaves: rt_column, rt_decoder, rt16x16 |
| benches/ | ngspice decks; func, rw and standby are written by benches/write_decks.py |
| layout/ | Magic scripts of the drawn core (one a cell) and the script that renders their pictures |
| signoff/ | the macro's sign-off configuration, one configuration for each drawn cell, the locked limits and the open items |
| tests/ | tests of the project's own measurement code, and the planted faults under tests/faults/ |
| doc/ | design notes, the review record, the notes on design failures and the layout pictures |

## 6. Notes on CI

CI runs `bash .ci/run` in a clean clone. It checks that ngspice, xschem and signoff are on the machine, installs pytest, numpy and scipy with pip (`make setup`), netlists the leaf cells with xschem, checks that the committed whole-macro decks are what benches/write_decks.py writes, runs the tests under tests/ and then `signoff run` on every configuration in signoff/, and prints the open items. It fails on SIGNOFF FAIL or ERROR, on a failed test and on a stale deck.

The times below were measured on this project's 8-core machine with `bash .ci/run` on a clean clone and an empty HOME.

| Item | Time |
|---|---|
| One func run at tt (64 accesses, 670 ns of transient), CPU | 344 s (ngspice's analysis time) |
| One func run at any corner or sample, CPU | 333 to 369 s |
| One rw run at tt, CPU | 43 s |
| Sign-off run, wall (8 func, 15 rw, 30 offset, 5 snm, 5 sense_idle, 1 standby runs) | 8.2 to 9.1 min |
| Sign-off run, CPU | 60 to 66 min |
| Whole CI (`make test`), wall | 8.7 and 9.5 min in two runs |

The sign-off runs as many ngspice processes at once as the machine has cores, each on one thread. On a 2-core machine it would take about 35 minutes (66 CPU minutes over two cores), an estimate that was not run. Every whole-macro deck sets a maximum time step of 50 ps, prints its analysis time and has a minutes bound in signoff/rt16x16.toml.
