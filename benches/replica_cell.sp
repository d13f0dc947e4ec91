rt16x16 replica bitline discharge through the drawn replica column
* ------------------------------------------------------------------------------
* replica_cell.sp: replica bitline fall after the replica wordline
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* Cells around the column from their schematic netlists
* ------------------------------------------------------------------------------

* xschem writes each leaf with its .subckt line commented out, so the body is
* wrapped here. The column itself comes from sign-off, extracted or schematic.
.subckt rt_predecoder A0 A1 EN_B DONE P0 P1 P2 P3 PR VDD VSS
.include build/spice/rt_predecoder.spice
.ends

.subckt rt_row_driver PA PB WL VDD VSS
.include build/spice/rt_row_driver.spice
.ends

.subckt rt_precharge BL BLB PCH_B VDD
.include build/spice/rt_precharge.spice
.ends

.subckt rt_sense BL BLB SE SAO SAOB VDD VSS
.include build/spice/rt_sense.spice
.ends

.subckt rt_se_buffer RBL RWL RDEN PCH_B SE DONE VDD VSS
.include build/spice/rt_se_buffer.spice
.ends

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* precharge released at 1 ns, wordline enable from 2 ns
vpch  pch_in  0 pwl(0 0 1n 0 1.1n {vdd})
vwlen wlen_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

xbpch  pch_in  0 0 vdd vdd pch_b  sky130_fd_sc_hd__buf_2
xbwlen wlen_in 0 0 vdd vdd wlen_b sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------

* PR from the high predecoder, DONE low, into the one replica row driver
xpre  vss vss wlen_b vss p0 p1 p2 p3 pr vdd vss rt_predecoder
cpr   pr 0 10f
xrow  vdd pr rwl vdd vss rt_row_driver
xcol  rbl vdd rwl vdd vss rt_replica_column

* ------------------------------------------------------------------------------
* Bitline loads
* ------------------------------------------------------------------------------

* RBLB is tied to VDD as in the macro
xpch rbl vdd pch_b vdd rt_precharge

* the replica amplifier's input gate, its SE on VSS as in the macro
xsa  rbl vdd vss sao saob vdd vss rt_sense

* SE buffer input and M17, held off by RDEN so that SE stays low
xse  rbl rwl vss pch_b se done vdd vss rt_se_buffer

* The column's bitline wire is in its own extraction, as in the macro.

.control
save v(vdd) v(pch_b) v(wlen_b) v(rwl) v(rbl) v(sao)
tran 1p 4n

let vhalf = vecmax(v(vdd)) / 2
meas tran rbl_fall_s trig v(rwl) val=$&vhalf rise=1 targ v(rbl) val=$&vhalf fall=1
let rbl_fall_ps_v = rbl_fall_s * 1e12
echo "rbl_fall_ps = $&rbl_fall_ps_v"
.endc

.end
