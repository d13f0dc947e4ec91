cell_current: read current of rt_bitcell against its bitline and wordline
* ------------------------------------------------------------------------------
* cell_current.sp: bitcell read current over bitline and wordline levels
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* the other bitline held at VDD, BL and WL swept
vsup vdd 0 {vdd}
vwl  wl  0 {vdd}
vblb blb 0 {vdd}
vbl  bl  0 {vdd}

* cell holding 0 on the BL side
xcell bl blb wl vdd 0 rt_bitcell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
dc vbl 0 @VDD@ 0.02 vwl 0 @VDD@ 0.02
let i_cell = -i(vbl)
let wordline = v(wl)
wrdata @OUT@ i_cell wordline
.endc

.end
