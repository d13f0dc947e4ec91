# rt16x16 array cells

## 1. Design

Each data column of rt16x16 holds 16 rt_bitcell instances on one bitline pair, with one rt_precharge at the top and one rt_write_driver at the bottom. The bitcell is a six-transistor cell at logic rules. A stored 1 means that its node Q (on the BL side) is high, so reading a 1 discharges BLB and reading a 0 discharges BL.

The precharge cell pulls both bitlines to VDD and equalizes them while PCH_B is low. In a write, the write driver pulls one bitline to VSS through a shared enable device while WEN is high, and the opposite bitline stays at VDD. Its own inverter makes the complement of D, which is stable before WEN rises.

The replica column sets the sense-enable timing. All 16 of its cells share the replica wordline RWL and always read 0, so RBL carries the same junctions as a data bitline and falls about 5 times faster. RWL carries exactly the 32 access gates of a wordline. The replica bitline pair also drives an rt_sense and an rt_output_latch of its own at the top level, so it carries the same amplifier load as a data bitline in every phase. The replica column is drawn (section 5), at the column pitch of the array.

## 2. Ports

The ports are listed below in netlist order.

| Cell | Ports |
|---|---|
| rt_bitcell | BL BLB WL VDD VSS |
| rt_precharge | BL BLB PCH_B VDD |
| rt_write_driver | D WEN BL BLB VDD VSS |
| rt_replica_column | RBL RBLB RWL VDD VSS |
| rt_replica_cell | RBL RBLB RWL VDD VSS |

The storage nodes of rt_bitcell are named Q and QB, so a bench can probe or force them as x1.q and x1.qb. In a transient of the whole array every data cell must be started on a stored value with `.ic`, because the DC solution of an idle symmetric latch is its metastable point.

## 3. Device sizes

All devices are nfet_01v8 or pfet_01v8 with the junction areas of the kit's xschem template. Sizes are in micrometres.

| Cell | Device | W | L | Reason |
|---|---|---|---|---|
| rt_bitcell | M1, M2 access | 0.42 | 0.8 | minimum width, long L sets a read current of about 60 uA |
| rt_bitcell | M3, M4 pull-down | 0.84 | 0.15 | cell ratio 2 against the access device |
| rt_bitcell | M5, M6 pull-up | 0.42 | 1.6 | twice the access length keeps the write winnable at fs |
| rt_precharge | M1, M2 precharge | 1.0 | 0.15 | restore within 1 ns at ss |
| rt_precharge | M3 equalize | 2.0 | 0.15 | pulls a written bitline pair together before the next read at ss |
| rt_write_driver | M4, M5 inverter | 0.84, 0.42 | 0.15 | D settles long before WEN |
| rt_write_driver | M1, M2 data legs | 1.5 | 0.15 | flip within 0.5 ns at fs |
| rt_write_driver | M3 enable tail | 2.0 (nf=2) | 0.15 | shared by both legs |

rt_replica_cell repeats the six devices of rt_bitcell at the same sizes, with QB tied to VDD. Its pull-down M3 is then always on and Q is held low, so an enabled replica cell discharges RBL through an access device and a pull-down exactly as a data cell reading 0 does. Any change to rt_bitcell sizes must be repeated in rt_replica_cell and in the replica column's layout script.

## 4. Performance

The benches load the column as it is in the macro: 16 cells and 8 fF of wire on each bitline, a held-off sense-amplifier input device on each bitline, 15 more cells and 10 fF on the selected wordline, 15 more write drivers on WEN and 16 more precharge cells on PCH_B. WL, WEN, D and PCH_B are driven through sky130_fd_sc_hd__buf_2 from sources with 100 ps edges. The figures below are from `signoff sim signoff/rt16x16.toml snm bitcell_write precharge_restore --corner tt,ss,ff,sf,fs --samples 0` on the re-timed cell, without mismatch. The precharge cell is the extracted layout there, and the other cells are schematic.

| Figure | Bench | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Read SNM (mV) | snm | at least 140 | 472.0 | 435.0 | 484.7 | 373.3 | 473.7 |
| Write time (ns) | bitcell_write | at most 1.0 (write_time) | 0.440 | 0.671 | 0.328 | 0.545 | 0.517 |
| Restore time (ns) | precharge_restore | at most 1.0 at ss | 0.380 | 0.521 | 0.296 | 0.456 | 0.419 |

The read SNM is taken by Seevinck's rotated-axis method on two unbroken cells with WL, BL and BLB at VDD, and it is the smaller of the two lobes. The write time runs from WEN crossing VDD/2 to the crossing of Q and QB, and is the slower of a write of 0 and a write of 1. The restore time runs from PCH_B falling through VDD/2 to BL rising to within 50 mV of VDD after a write of 0.

The longer access device made the write slower (0.18 ns at tt and 0.26 ns at fs before), because the flip now waits for QB to rise through a pull-up of L = 1.6 um. WEN stays high for about 2.4 ns in a write at ss with the 7 ns clock of the benches, so the row write_time holds the write to 1.0 ns.

## 5. Layout

rt_precharge and rt_replica_column are drawn in Magic by layout/rt_precharge.tcl and layout/rt_replica_column.tcl, and each is signed off by its own configuration (signoff/rt_precharge.toml, signoff/rt_replica_column.toml) with zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match and one row on the cell alone. The macro simulates both from their extracted layouts.

The replica cell is drawn as a data cell would be, 2.14 um wide and 5.39 um high, mirrored on alternate rows, so the column pitch of the array is 2.14 um. RBL and RBLB run on metal2 over the access devices, RWL is a poly bar across each cell joined by a metal2 strap down the side of the column, and a tap pair sits on every row boundary. The only change from a data cell is a local-interconnect strap from QB to VDD. The precharge cell is 1.60 um wide by 4.74 um high, with both precharge devices sharing the VDD contact and the equalizer below them.

The table below gives the figures of each cell's own row, from `signoff run` on its configuration in the clean-clone CI run named in the README.

| Cell | Row | tt | ss | ff | Bound |
|---|---|---|---|---|---|
| rt_precharge | restore_time (ns), extracted | 0.482 | 0.654 | 0.379 | at most 1.0 |
| rt_replica_column | rbl_fall_ps, RWL to RBL at VDD/2, extracted | 115.9 | 173.6 | 82.4 | at most 195 |

The replica_cell bench loads the column as the macro does: two replica row drivers on RWL, and on RBL the replica precharge, an rt_sense with its SE on VSS, and the SE buffer's input, with no wire estimate beside the column's own extraction. On the earlier design the extracted replica bitline fell about 40% later than the schematic, because the RWL strap and the bitline wire add 28 fF and 11 fF. The data columns are not drawn, so their bitline wire estimate was raised from 8 fF to 11 fF to match the replica column's extraction. Pictures of both cells are in doc/layout_rt_precharge.png and doc/layout_rt_replica_column.png, made by `make pictures`.
