replica_cap: charge of the replica bitline against its level
* ------------------------------------------------------------------------------
* replica_cap.sp: replica bitline charge over its swing to the trip
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}

* RBL as in the macro: its precharge, the replica column with RBLB on VDD,
* the SE buffer's input and M17, and the replica amplifier with its SE on
* VSS. The column's RWL stays low, so a measuring current discharges RBL
* alone. M17's gate is held at VDD, as RWL holds it in a read, so that it does
* not fight that current.
xrpch  rbl vdd pch_b vdd                                 rt_precharge
xrep   rbl vdd 0 vdd 0                                   rt_replica_column
xse    rbl vdd 0 pch_b se done vdd 0                    rt_se_buffer
xrsa   rbl vdd 0 rsao rsaob vdd 0                       rt_sense

* precharge off at 1 ns
vpch pchin 0 pwl(0 0 1n 0 1.1n {vdd})
xbpch pchin 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2

* measuring current from 2 ns
irbl rbl 0 pwl(0 0 2n 0 2.02n @CURRENT@)

.control
set num_threads=1
save v(rbl) v(vdd)
tran 2p @STOP@ 0 5p
linearize
wrdata @OUT@ v(rbl)
.endc

.end
