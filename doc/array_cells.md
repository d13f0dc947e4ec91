# rt16x16 array cells

## 1. Design

Each data column of rt16x16 holds 16 rt_bitcell instances on one bitline pair, with one rt_precharge at the top and one rt_write_driver at the bottom. The bitcell is a six-transistor cell at logic rules. A stored 1 means that its node Q (on the BL side) is high, so reading a 1 discharges BLB and reading a 0 discharges BL.

The precharge cell pulls both bitlines to VDD and equalizes them while PCH_B is low. In a write, the write driver pulls one bitline to VSS through a shared enable device while WEN is high, and the opposite bitline stays at VDD. Its own inverter makes the complement of D, which is stable before WEN rises.

The replica column sets the sense-enable timing. Its 6 replica cells share the replica wordline RWL and always read 0, so RBL falls about 6 times faster than a data bitline. Its other 10 cells are dummies with the wordline at VSS, which give RBL the same junction load as a data bitline. The replica bitline pair also drives an rt_sense and an rt_output_latch of its own at the top level, so it carries the same amplifier load as a data bitline in every phase.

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
| rt_bitcell | M1, M2 access | 0.42 | 0.15 | minimum width, sets the read current |
| rt_bitcell | M3, M4 pull-down | 0.84 | 0.15 | cell ratio 2 against the access device |
| rt_bitcell | M5, M6 pull-up | 0.42 | 0.30 | long L keeps the write winnable at fs |
| rt_precharge | M1, M2 precharge | 1.0 | 0.15 | restore within 1 ns at ss |
| rt_precharge | M3 equalize | 0.42 | 0.15 | only trims the last few millivolts |
| rt_write_driver | M4, M5 inverter | 0.84, 0.42 | 0.15 | D settles long before WEN |
| rt_write_driver | M1, M2 data legs | 1.5 | 0.15 | flip within 0.5 ns at fs |
| rt_write_driver | M3 enable tail | 2.0 (nf=2) | 0.15 | shared by both legs |
| rt_replica_column | M1 wordline load | 8.4 (nf=4) | 0.15 | gates of 20 access devices, so RWL carries as much as a WL |

rt_replica_cell repeats the six devices of rt_bitcell at the same sizes, with QB tied to VDD. Its pull-down M3 is then always on and Q is held low, so an enabled replica cell discharges RBL through an access device and a pull-down exactly as a data cell reading 0 does. The dummy cells are replica cells turned round (RBL on their QB side). Their state is fixed at power-up, and RBL sees their junctions but no leakage from a stored 0, which would otherwise fire sense enable early. Any change to rt_bitcell sizes must be repeated in rt_replica_cell.

## 4. Performance

The benches load the column as it is in the macro: 16 cells and 8 fF of wire on each bitline, a held-off sense-amplifier input device on each bitline, 15 more cells and 10 fF on the selected wordline, 15 more write drivers on WEN and 16 more precharge cells on PCH_B. WL, WEN, D and PCH_B are driven through sky130_fd_sc_hd__buf_2 from sources with 100 ps edges. The figures below are from the schematic netlists without mismatch.

| Figure | Bench | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| Read SNM (mV) | snm | at least 180 | 387.8 | 381.3 | 377.4 | 282.4 | 420.7 |
| Write time (ns) | bitcell_write | at most 0.5 at fs | 0.183 | 0.303 | 0.123 | 0.209 | 0.264 |
| Restore time (ns) | precharge_restore | at most 1.0 at ss | 0.386 | 0.521 | 0.304 | 0.451 | 0.430 |

The runs are in build/signoff/rt16x16.sim.BENCH/spec/BENCH/CORNER/ (run.sp and run.log).

The read SNM is taken by Seevinck's rotated-axis method on two unbroken cells with WL, BL and BLB at VDD, and it is the smaller of the two lobes. The write time runs from WEN crossing VDD/2 to the crossing of Q and QB, and is the slower of a write of 0 and a write of 1. The restore time runs from PCH_B falling through VDD/2 to BL rising to within 50 mV of VDD after a write of 0.
