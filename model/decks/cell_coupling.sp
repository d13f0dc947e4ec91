cell_coupling: charge that a wordline pushes onto both bitlines of a read cell
* ------------------------------------------------------------------------------
* cell_coupling.sp: BL and BLB currents for two wordline ramps
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* The cell holds 0 on the BL side, so that side's access device forms a
* channel as WL rises and BLB's stays off. Two ramps tell the charge that
* follows the WL slope from the read current that follows its level.
.param ramp = @FAST@
vsup vdd 0 {vdd}
vbl  bl  0 {vdd}
vblb blb 0 {vdd}
vwl  wl  0 pwl(0 0 1n 0 {1n + ramp} {vdd})

xcell bl blb wl vdd 0 rt_bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
tran 0.5p 1.5n 0 1p
linearize
let i_read = -i(vbl)
let i_reference = -i(vblb)
wrdata @FAST_OUT@ i_read i_reference v(wl)
destroy all

alterparam ramp = @SLOW@
reset
tran 0.5p 1.5n 0 1p
linearize
let i_read = -i(vbl)
let i_reference = -i(vblb)
wrdata @SLOW_OUT@ i_read i_reference v(wl)
.endc

.end
