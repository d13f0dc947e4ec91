bitline_cap: charge of a data bitline against its level
* ------------------------------------------------------------------------------
* bitline_cap.sp: data bitline charge over the read swing
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* The column's bitlines are brought out as ports here, so a measuring
* current can be drawn from BL. Every other part is the column's own.
@COLUMN@

vsup vdd 0 {vdd}

* Precharge off at 1 ns, no write
vpch pchin 0 pwl(0 0 1n 0 1.1n {vdd})
xbpch pchin 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2

* The macro reads that the model is held to each follow a read, which pulls
* the amplifier's pair drains and tail low; their restore devices bring them
* back to VDD while SE is low. A read before the measured one leaves the
* amplifier so: SE high for 250 ps in the precharge, then low for 1.6 ns
* before the current starts (2.35 ns in the macro at tt).
vse se 0 pwl(0 0 0.1n 0 0.15n {vdd} 0.4n {vdd} 0.45n 0)
xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pch_b 0 0 se q vdd 0 bl blb rt_column_probe
cq q 0 10f

* Half the cells hold 1 and half 0, as in a checkerboard word pattern.
.ic v(xcol.xcell0.q)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell2.q)=0 v(xcol.xcell3.q)={vdd}
+ v(xcol.xcell4.q)=0 v(xcol.xcell5.q)={vdd} v(xcol.xcell6.q)=0 v(xcol.xcell7.q)={vdd}
+ v(xcol.xcell8.q)=0 v(xcol.xcell9.q)={vdd} v(xcol.xcell10.q)=0 v(xcol.xcell11.q)={vdd}
+ v(xcol.xcell12.q)=0 v(xcol.xcell13.q)={vdd} v(xcol.xcell14.q)=0 v(xcol.xcell15.q)={vdd}

* measuring current from 2 ns
ibl bl 0 pwl(0 0 2n 0 2.02n @CURRENT@)

.control
set num_threads=1
save v(bl) v(vdd)
tran 2p @STOP@ 0 5p
linearize
wrdata @OUT@ v(bl)
.endc

.end
