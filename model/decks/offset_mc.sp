offset_mc: sense amplifier offsets over mismatch draws
* ------------------------------------------------------------------------------
* offset_mc.sp: offset of many amplifiers, each its own draw, by bisection
* ------------------------------------------------------------------------------

.include @HEADER@
.param MC_MM_SWITCH=1
.option seed=@SEED@
.include @NETLIST@

vsup vdd 0 {vdd}

* precharge off at 1 ns, SE at 5 ns
vpch pchin 0 pwl(0 0 1n 0 1.1n {vdd})
vse  sein  0 pwl(0 0 5n 0 5.1n {vdd})
xbpch pchin 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2

* Each amplifier sees a bitline pair of the data column's capacitance, set
* through 20 kOhm from 1.5 ns. The source settles the pair before SE and
* restores a small part of the kickback while the latch resolves. Each has
* its own SE buffer loaded as in the offset bench, so the edge is alike for
* all.
@AMPLIFIERS@

.control
set num_threads=1
@SEARCH@
.endc

.end
