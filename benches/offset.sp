offset: rt_sense input offset by bisection
* ------------------------------------------------------------------------------
* offset.sp: sense amplifier offset of one mismatch sample
* ------------------------------------------------------------------------------

* dv is BL minus BLB where SE crosses VDD/2; the search moves it. Both
* bitlines fall at the column's slope for ramp before SE and go on falling
* through the decision, and the lower one starts earlier by dv over the slope.
.param dv        = 0
.param ramp      = 0.15n
.param q_start   = 0
.param calibrate = 0
.param t_cal     = 2n

* a read cell's current into this column falls at about 1.5 V/ns at tt
.param icell     = 33u

* set by the calibration run
.param tse       = 3.06n
.param slope_bl  = 1.5e9
.param slope_blb = 1.5e9
.param lead_bl   = 0
.param lead_blb  = 0

* sinks start so that BL minus BLB is dv at SE
.param start_bl  = {calibrate ? t_cal : tse - ramp - max(-dv, 0)/slope_bl - lead_bl}
.param start_blb = {calibrate ? t_cal : tse - ramp - max(dv, 0)/slope_blb - lead_blb}
.param stop      = {calibrate ? t_cal + 0.1n : tse + 0.2n}

* ------------------------------------------------------------------------------
* Column cells from their schematic netlists
* ------------------------------------------------------------------------------

* xschem writes each leaf with its .subckt line commented out, so the body is
* wrapped here. A configuration that lists these cells uses its own copies,
* and the drawn amplifier's configuration takes the column from these.
.subckt rt_bitcell BL BLB WL VDD VSS
.include build/spice/rt_bitcell.spice
.ends

.subckt rt_precharge BL BLB PCH_B VDD
.include build/spice/rt_precharge.spice
.ends

.subckt rt_write_driver D WEN BL BLB VDD VSS
.include build/spice/rt_write_driver.spice
.ends

.subckt rt_output_latch SAO SAOB Q VDD VSS
.include build/spice/rt_output_latch.spice
.ends

* supply
vsup vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Bitlines with the load of a column
* ------------------------------------------------------------------------------

* 16 cells, 11 fF of wire, precharge and write driver on each bitline pair
xc0  bl blb 0 vdd 0 rt_bitcell
xc1  bl blb 0 vdd 0 rt_bitcell
xc2  bl blb 0 vdd 0 rt_bitcell
xc3  bl blb 0 vdd 0 rt_bitcell
xc4  bl blb 0 vdd 0 rt_bitcell
xc5  bl blb 0 vdd 0 rt_bitcell
xc6  bl blb 0 vdd 0 rt_bitcell
xc7  bl blb 0 vdd 0 rt_bitcell
xc8  bl blb 0 vdd 0 rt_bitcell
xc9  bl blb 0 vdd 0 rt_bitcell
xc10 bl blb 0 vdd 0 rt_bitcell
xc11 bl blb 0 vdd 0 rt_bitcell
xc12 bl blb 0 vdd 0 rt_bitcell
xc13 bl blb 0 vdd 0 rt_bitcell
xc14 bl blb 0 vdd 0 rt_bitcell
xc15 bl blb 0 vdd 0 rt_bitcell
cbl  bl  0 11f
cblb blb 0 11f
xpch bl blb pch_b vdd rt_precharge
xwd  0 0 bl blb vdd 0 rt_write_driver

* Half the cells hold 1 and half 0, so their junctions load both bitlines alike.
.ic v(xc0.q)=0 v(xc1.q)={vdd} v(xc2.q)=0 v(xc3.q)={vdd} v(xc4.q)=0 v(xc5.q)={vdd} v(xc6.q)=0 v(xc7.q)={vdd}
+ v(xc8.q)=0 v(xc9.q)={vdd} v(xc10.q)=0 v(xc11.q)={vdd} v(xc12.q)=0 v(xc13.q)={vdd} v(xc14.q)=0 v(xc15.q)={vdd}

* A constant sink on each bitline in place of a read cell discharges it into
* its own load at a read's slope. The first run of each sample measures the
* slope and the lead of the turn-on edge on both bitlines, and the search
* starts the sink from them.
ibl  bl  0 pwl(0 0 {start_bl}  0 {start_bl + 1p}  {icell}
+               {stop} {icell} {stop + 1p} 0)
iblb blb 0 pwl(0 0 {start_blb} 0 {start_blb + 1p} {icell}
+               {stop} {icell} {stop + 1p} 0)

* ------------------------------------------------------------------------------
* Control through kit buffers
* ------------------------------------------------------------------------------

* precharge off at 1 ns, SE up at 3 ns
vpch pchin 0 pwl(0 0 1n 0 1.1n {vdd})
vse  sein  0 pwl(0 0 3n 0 3.1n {vdd})
xbpch pchin 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
xbse  sein  0 0 vdd vdd se    sky130_fd_sc_hd__buf_2

* SE gates of the other 15 amplifiers and the wire across the row, so that
* SE rises at about the slope of the macro's SE line
cse se 0 60f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xsa bl blb se sao saob vdd 0 rt_sense
xol sao saob q vdd 0 rt_output_latch
cq  q 0 10f

* Each sample is searched after a read of 0 and after a read of 1, so a load
* that followed the stored Q would show as two different flips, and vos is
* the middle of the two. The latch's DC solution is its metastable point, so
* Q is set by .ic.
.ic v(q)={vdd*q_start} v(xol.qb)={vdd*(1-q_start)}

.control
* ngspice defaults to two OpenMP threads; one per run is the house limit
set num_threads=1

* calibration: SE time, then slope and lead of each bitline from 10 to 50 mV
alterparam calibrate = 1
reset
tran 1p 4.5n 0 10p
let vhalf = vecmax(v(vdd))/2
meas tran t_se when v(se)=$&vhalf rise=1
meas tran v_bl  find v(bl)  at=1.9n
meas tran v_blb find v(blb) at=1.9n
let lvl = v_bl - 0.01
meas tran t1_bl when v(bl)=$&lvl fall=1 td=1.9n
let lvl = v_bl - 0.05
meas tran t2_bl when v(bl)=$&lvl fall=1 td=1.9n
let lvl = v_blb - 0.01
meas tran t1_blb when v(blb)=$&lvl fall=1 td=1.9n
let lvl = v_blb - 0.05
meas tran t2_blb when v(blb)=$&lvl fall=1 td=1.9n

* leads from the sink's turn-on at t_cal
let s_bl  = 0.04/(t2_bl - t1_bl)
let s_blb = 0.04/(t2_blb - t1_blb)
let l_bl  = t1_bl - 0.01/s_bl - 2n
let l_blb = t1_blb - 0.01/s_blb - 2n
set t_se = $&t_se
set s_bl  = $&s_bl
set s_blb = $&s_blb
set l_bl  = $&l_bl
set l_blb = $&l_blb
destroy all
alterparam calibrate = 0
alterparam tse       = $t_se
alterparam slope_bl  = $s_bl
alterparam slope_blb = $s_blb
alterparam lead_bl   = $l_bl
alterparam lead_blb  = $l_blb

let bracket = 1
foreach state 0 1
  alterparam q_start = $state

  * bracket check: Q must be low at the low end and high at the high end
  set low = -0.15
  set high = 0.15
  foreach end $low $high
    alterparam dv = $end
    reset
    tran 1p 5n 0 10p
    let level = v(q)[length(v(q))-1] / vecmax(v(vdd))
    set q_end = $&level
    destroy all
    if ($q_end gt 0.5) ne ($end eq $high)
      let bracket = 0
    end
  end

  * bisection to 0.15 mV
  let step = 0
  while (step lt 11) and bracket
    let middle = ($low + $high)/2
    set middle = $&middle
    alterparam dv = $middle
    reset
    tran 1p 5n 0 10p
    let level = v(q)[length(v(q))-1] / vecmax(v(vdd))
    set q_mid = $&level
    destroy all

    * Q high means that the amplifier read BL as the higher side
    if $q_mid gt 0.5
      set high = $middle
    else
      set low = $middle
    end
    let step = step + 1
  end
  let flip = ($low + $high)/2*1e3
  set flip_$state = $&flip
end

if bracket
  let vos_after_0 = $flip_0
  let vos_after_1 = $flip_1
  let vos = (vos_after_0 + vos_after_1)/2
  echo "vos_after_0 = $&vos_after_0"
  echo "vos_after_1 = $&vos_after_1"
  let vos_abs = abs(vos)
  echo "vos = $&vos"
  echo "vos_abs = $&vos_abs"
else
  echo "offset search: the amplifier does not flip within +-150 mV, no figure"
end
.endc

.end
