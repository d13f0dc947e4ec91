rt16x16 bitline restore by rt_precharge after a write
* ------------------------------------------------------------------------------
* precharge_restore.sp: restore of a bitline written to 0 V
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* ------------------------------------------------------------------------------
* Column cells from their schematic netlists
* ------------------------------------------------------------------------------

* xschem writes each leaf with its .subckt line commented out, so the body is
* wrapped here. A configuration that lists these cells uses its own copies,
* and the drawn precharge's configuration takes the column from these.
.subckt rt_bitcell BL BLB WL VDD VSS
.include build/spice/rt_bitcell.spice
.ends

.subckt rt_write_driver D WEN BL BLB VDD VSS
.include build/spice/rt_write_driver.spice
.ends

.subckt rt_sense BL BLB SE SAO SAOB VDD VSS
.include build/spice/rt_sense.spice
.ends

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* write 0 from 2.5 ns to 4.5 ns, precharge back on at 5 ns
vpch pch_in 0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0)
vwl  wl_in  0 pwl(0 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0)
vd   d_in   0 0

xbpch pch_in 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
xbwl  wl_in  0 0 vdd vdd wl0   sky130_fd_sc_hd__buf_2
xbwen wl_in  0 0 vdd vdd wen   sky130_fd_sc_hd__buf_2
xbd   d_in   0 0 vdd vdd d     sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------

xc0  bl blb wl0 vdd vss rt_bitcell
xc1  bl blb vss vdd vss rt_bitcell
xc2  bl blb vss vdd vss rt_bitcell
xc3  bl blb vss vdd vss rt_bitcell
xc4  bl blb vss vdd vss rt_bitcell
xc5  bl blb vss vdd vss rt_bitcell
xc6  bl blb vss vdd vss rt_bitcell
xc7  bl blb vss vdd vss rt_bitcell
xc8  bl blb vss vdd vss rt_bitcell
xc9  bl blb vss vdd vss rt_bitcell
xc10 bl blb vss vdd vss rt_bitcell
xc11 bl blb vss vdd vss rt_bitcell
xc12 bl blb vss vdd vss rt_bitcell
xc13 bl blb vss vdd vss rt_bitcell
xc14 bl blb vss vdd vss rt_bitcell
xc15 bl blb vss vdd vss rt_bitcell

* column wire beyond the precharge cell
cbl  bl  0 8f
cblb blb 0 8f

xpch bl blb pch_b vdd rt_precharge
xwd  d wen bl blb vdd vss rt_write_driver

* SE stays low in a write, so the amplifier loads the bitlines with its
* input gates alone
xsa   bl blb vss sao saob vdd vss rt_sense

* ------------------------------------------------------------------------------
* Loads of the row and control lines
* ------------------------------------------------------------------------------

* rest of the selected row, on idle bitlines
xr1  vdd vdd wl0 vdd vss rt_bitcell
xr2  vdd vdd wl0 vdd vss rt_bitcell
xr3  vdd vdd wl0 vdd vss rt_bitcell
xr4  vdd vdd wl0 vdd vss rt_bitcell
xr5  vdd vdd wl0 vdd vss rt_bitcell
xr6  vdd vdd wl0 vdd vss rt_bitcell
xr7  vdd vdd wl0 vdd vss rt_bitcell
xr8  vdd vdd wl0 vdd vss rt_bitcell
xr9  vdd vdd wl0 vdd vss rt_bitcell
xr10 vdd vdd wl0 vdd vss rt_bitcell
xr11 vdd vdd wl0 vdd vss rt_bitcell
xr12 vdd vdd wl0 vdd vss rt_bitcell
xr13 vdd vdd wl0 vdd vss rt_bitcell
xr14 vdd vdd wl0 vdd vss rt_bitcell
xr15 vdd vdd wl0 vdd vss rt_bitcell
cwl  wl0 0 10f

* the other 15 write drivers on WEN
xw1  vss wen vss vss vdd vss rt_write_driver
xw2  vss wen vss vss vdd vss rt_write_driver
xw3  vss wen vss vss vdd vss rt_write_driver
xw4  vss wen vss vss vdd vss rt_write_driver
xw5  vss wen vss vss vdd vss rt_write_driver
xw6  vss wen vss vss vdd vss rt_write_driver
xw7  vss wen vss vss vdd vss rt_write_driver
xw8  vss wen vss vss vdd vss rt_write_driver
xw9  vss wen vss vss vdd vss rt_write_driver
xw10 vss wen vss vss vdd vss rt_write_driver
xw11 vss wen vss vss vdd vss rt_write_driver
xw12 vss wen vss vss vdd vss rt_write_driver
xw13 vss wen vss vss vdd vss rt_write_driver
xw14 vss wen vss vss vdd vss rt_write_driver
xw15 vss wen vss vss vdd vss rt_write_driver

* the other 16 precharge cells on PCH_B
xp1  vdd vdd pch_b vdd rt_precharge
xp2  vdd vdd pch_b vdd rt_precharge
xp3  vdd vdd pch_b vdd rt_precharge
xp4  vdd vdd pch_b vdd rt_precharge
xp5  vdd vdd pch_b vdd rt_precharge
xp6  vdd vdd pch_b vdd rt_precharge
xp7  vdd vdd pch_b vdd rt_precharge
xp8  vdd vdd pch_b vdd rt_precharge
xp9  vdd vdd pch_b vdd rt_precharge
xp10 vdd vdd pch_b vdd rt_precharge
xp11 vdd vdd pch_b vdd rt_precharge
xp12 vdd vdd pch_b vdd rt_precharge
xp13 vdd vdd pch_b vdd rt_precharge
xp14 vdd vdd pch_b vdd rt_precharge
xp15 vdd vdd pch_b vdd rt_precharge
xp16 vdd vdd pch_b vdd rt_precharge

* ------------------------------------------------------------------------------
* Stored data
* ------------------------------------------------------------------------------

* Start every cell on a stored value, because the DC solution of an idle
* latch is its metastable point.
.ic v(xc0.q)={vdd}  v(xc0.qb)=0
.ic v(xc1.q)=0      v(xc1.qb)={vdd}   v(xc2.q)={vdd}  v(xc2.qb)=0
.ic v(xc3.q)=0      v(xc3.qb)={vdd}   v(xc4.q)={vdd}  v(xc4.qb)=0
.ic v(xc5.q)=0      v(xc5.qb)={vdd}   v(xc6.q)={vdd}  v(xc6.qb)=0
.ic v(xc7.q)=0      v(xc7.qb)={vdd}   v(xc8.q)={vdd}  v(xc8.qb)=0
.ic v(xc9.q)=0      v(xc9.qb)={vdd}   v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)=0     v(xc11.qb)={vdd}  v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0     v(xc13.qb)={vdd}  v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)=0     v(xc15.qb)={vdd}
.ic v(xr1.q)=0      v(xr1.qb)={vdd}   v(xr2.q)={vdd}  v(xr2.qb)=0
.ic v(xr3.q)=0      v(xr3.qb)={vdd}   v(xr4.q)={vdd}  v(xr4.qb)=0
.ic v(xr5.q)=0      v(xr5.qb)={vdd}   v(xr6.q)={vdd}  v(xr6.qb)=0
.ic v(xr7.q)=0      v(xr7.qb)={vdd}   v(xr8.q)={vdd}  v(xr8.qb)=0
.ic v(xr9.q)=0      v(xr9.qb)={vdd}   v(xr10.q)={vdd} v(xr10.qb)=0
.ic v(xr11.q)=0     v(xr11.qb)={vdd}  v(xr12.q)={vdd} v(xr12.qb)=0
.ic v(xr13.q)=0     v(xr13.qb)={vdd}  v(xr14.q)={vdd} v(xr14.qb)=0
.ic v(xr15.q)=0     v(xr15.qb)={vdd}

.control
save v(vdd) v(pch_b) v(bl) v(blb) v(wl0) v(wen)
tran 2p 8n

* the write must have pulled BL down, or the restore below means nothing
meas tran bl_written_v find v(bl) at=4.9n
let bl_written_mv_v = bl_written_v * 1e3
echo "bl_written_mv = $&bl_written_mv_v"

let vtop = vecmax(v(vdd)) - 0.05
let vhalf = vecmax(v(vdd)) / 2
meas tran restore_s trig v(pch_b) val=$&vhalf fall=1 targ v(bl) val=$&vtop rise=1
let restore_ns_v = restore_s * 1e9
echo "restore_ns = $&restore_ns_v"
.endc

.end
