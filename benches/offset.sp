offset: rt_sense input offset by bisection
* ------------------------------------------------------------------------------
* offset.sp: sense amplifier offset of one mismatch sample
* ------------------------------------------------------------------------------

* dv is BL minus BLB at sense enable; the search moves it
.param dv = 0
.param drop_bl  = {max(-dv, 0)}
.param drop_blb = {max(dv, 0)}

* supply
vsup vdd 0 {vdd}

* bitlines, precharged, then one side falls
* Each bitline is 60 fF behind 1 kOhm, so the sense nodes see a realistic source.
vbl  bls  0 pwl(0 {vdd} 1.2n {vdd} 2.2n {vdd-drop_bl})
vblb blbs 0 pwl(0 {vdd} 1.2n {vdd} 2.2n {vdd-drop_blb})
rbl  bls  bl  1k
rblb blbs blb 1k
cbl  bl   0   60f
cblb blb  0   60f

* SE and ISO through kit buffers
vse  sein  0 pwl(0 0 3n 0 3.1n {vdd})
viso isoin 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbse  sein  0 0 vdd vdd se  sky130_fd_sc_hd__buf_2
xbiso isoin 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2

* device under test
xsa bl blb se iso sao saob vdd 0 rt_sense
xol sao saob q vdd 0 rt_output_latch
cq  q 0 10f

.control
* ngspice defaults to two OpenMP threads; one per run is the house limit
set num_threads=1

* bisection on dv, Q high means the amplifier read BL as the higher side
set low = -0.04
set high = 0.04
let step = 0
while step lt 10
  let middle = ($low + $high)/2
  set middle = $&middle
  alterparam dv = $middle
  reset
  tran 2p 4.5n
  let vhalf = vecmax(v(vdd))/2
  let qend = v(q)[length(v(q))-1]
  if qend gt vhalf
    set high = $middle
  else
    set low = $middle
  end
  destroy all
  let step = step + 1
end

* figure
let vos = ($low + $high)/2*1e3
echo "vos = $&vos"
.endc

.end
