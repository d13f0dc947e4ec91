offset: rt_sense input offset by bisection
* ------------------------------------------------------------------------------
* offset.sp: sense amplifier offset of one mismatch sample
* ------------------------------------------------------------------------------
* The offset is the bitline differential at which the decision turns, held
* through the decision at the operating level of a read near its decision
* point: one bitline at the precharge level and the other below it by dv.
* Each decision follows a read on the same amplifier at the macro's own
* SE and precharge timing at tt, because that read leaves the amplifier's
* internal nodes in the state in which every read on the 5 ns clock starts.

* read ahead: SE source edge, then the macro's half-crossing times after
* that read's SE rise at tt (rw bench, reads at 35 and 40 ns)
.param t_se1     = 3n
.param t_pch_on  = {t_se1 + 2.00n}
.param t_se_fall = {t_se1 + 2.21n}
.param t_pch_off = {t_se1 + 4.74n}
.param t_se2     = {t_se1 + 5.05n}

* the read ahead reads ahead_bit, its lower bitline pulled by about 260 mV
* at tt, and its sink stops as its SE starts to rise
.param ahead_bit = 0
.param t_ahead   = 235p

* the calibration pulse starts once PCH_B has settled high, 0.1 ns after its
* half crossing, and ends 0.15 ns before SE starts to rise
.param t_cal     = {t_se2 - 0.05n}

* both bitlines float from this long before SE's half crossing, ahead of the
* footer's turn-on, so the differential is held through the decision
.param t_float   = 30p

* a read cell's current; this column falls at about 1.3 V/ns under it at tt
.param icell     = 33u

* for the control section
.csparam t_float = {t_float}
.csparam t_cal   = {t_cal}
.csparam icell   = {icell}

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
* its own load at a read's slope. The first run of each sample takes the
* pulse at t_cal below and measures the slope and the lead of the turn-on
* edge on both bitlines. The search then pulls only the lower bitline, by the
* searched differential, and leaves the higher one at the precharge level.
ibl  bl  0 pwl(0 0 {t_cal} 0 {t_cal + 1p} {icell}
+               {t_cal + 0.1n} {icell} {t_cal + 0.1n + 1p} 0)
iblb blb 0 pwl(0 0 {t_cal} 0 {t_cal + 1p} {icell}
+               {t_cal + 0.1n} {icell} {t_cal + 0.1n + 1p} 0)

* sink of the read ahead, on BL for a read of 0 and on BLB for a read of 1
ibl_ahead  bl  0 pwl(0 0 {t_se1 + 0.28n - t_ahead} 0 {t_se1 + 0.28n - t_ahead + 1p} {icell*(1 - ahead_bit)}
+                    {t_se1 + 0.28n - 1p} {icell*(1 - ahead_bit)} {t_se1 + 0.28n} 0)
iblb_ahead blb 0 pwl(0 0 {t_se1 + 0.28n - t_ahead} 0 {t_se1 + 0.28n - t_ahead + 1p} {icell*ahead_bit}
+                    {t_se1 + 0.28n - 1p} {icell*ahead_bit} {t_se1 + 0.28n} 0)

* ------------------------------------------------------------------------------
* Control through kit buffers
* ------------------------------------------------------------------------------

* precharge off at 1 ns, then the read ahead and the measured read; the
* buffers' delays from these source edges to the half crossings are about
* the same for both reads
vpch pchin 0 pwl(0 0 1n 0 1.1n {vdd} {t_pch_on} {vdd} {t_pch_on + 0.1n} 0
+                {t_pch_off} 0 {t_pch_off + 0.1n} {vdd})
vse  sein  0 pwl(0 {vdd} {t_se1} {vdd} {t_se1 + 0.1n} 0 {t_se_fall} 0 {t_se_fall + 0.1n} {vdd}
+                {t_se2} {vdd} {t_se2 + 0.1n} 0)
xbpch pchin 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
xbse  sein  0 0 vdd vdd se_b  sky130_fd_sc_hd__buf_2

* SE driver as in rt_se_buffer, so that SE rises at the macro's slope
xsep se se_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xsen se se_b 0   0   sky130_fd_pr__nfet_01v8 l=0.15 w=2  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145

* SE gates and wiring of the other 15 amplifiers and the wire across the row
* 15 x (5.46 fF SE wiring + 0.432 um2 gate x 8.4 fF/um2) + 20 fF cse_wire = 156 fF
cse se 0 156f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xsa bl blb se sao saob vdd 0 rt_sense
xol sao saob q vdd 0 rt_output_latch
cq  q 0 10f

* Each sample is searched after a read of 0 and after a read of 1, so a
* state that followed the read ahead or the stored Q would show as two
* different flips, and vos is the middle of the two. The latch's DC solution
* is its metastable point, so Q starts at the read ahead's bit.
.ic v(q)={vdd*ahead_bit} v(xol.qb)={vdd*(1-ahead_bit)}

.control
* ngspice defaults to two OpenMP threads; one per run is the house limit
set num_threads=1

* calibration after the read ahead: the measured read's SE time, then slope
* and lead of each bitline from 10 to 50 mV
let t_look = t_cal - 20p
let t_stop = t_cal + 0.8n
set t_stop = $&t_stop
tran 1p $t_stop 0 10p
let vhalf = vecmax(v(vdd))/2
meas tran t_se when v(se)=$&vhalf rise=2
meas tran v_bl  find v(bl)  at=$&t_look
meas tran v_blb find v(blb) at=$&t_look
let lvl = v_bl - 0.01
meas tran t1_bl when v(bl)=$&lvl fall=1 td=$&t_look
let lvl = v_bl - 0.05
meas tran t2_bl when v(bl)=$&lvl fall=1 td=$&t_look
let lvl = v_blb - 0.01
meas tran t1_blb when v(blb)=$&lvl fall=1 td=$&t_look
let lvl = v_blb - 0.05
meas tran t2_blb when v(blb)=$&lvl fall=1 td=$&t_look

* The search keeps its vectors in the constant plot, which outlives every run.
set cal = $curplot
setplot const
let tse       = {$cal}.t_se

* slopes, and leads from the sink's turn-on at t_cal
let slope_bl  = 0.04/({$cal}.t2_bl - {$cal}.t1_bl)
let slope_blb = 0.04/({$cal}.t2_blb - {$cal}.t1_blb)
let lead_bl   = {$cal}.t1_bl - 0.01/slope_bl - t_cal
let lead_blb  = {$cal}.t1_blb - 0.01/slope_blb - t_cal
destroy all

* dv is BL minus BLB, held from t_float before SE's half crossing on. The
* sink of the lower bitline runs at the column's slope for |dv| over that
* slope and stops, less its lead, at that time; the higher bitline's sink
* stays off. The pulse's edges take 1 ps, and a pulse under 2 ps keeps 2 ps
* and carries the same charge at a lower current. Each run moves the pulses.
let sink_bl     = 0*vector(10)
let sink_blb    = sink_bl

* The runs end 1.7 ns after SE. At ss Q is then within 10% of its rail for
* any dv more than 30 uV from the flip and past VDD/2 beyond 1 uV, so a late
* read moves the figure by less than 1 uV.
* The step stays at 20 ps or less through the decision. The latch regenerates
* with a time constant of about 20 ps at ff, and a trapezoidal step of more
* than twice that reverses the sign of the growing mode.
let t_end = tse + 1.7n
set t_end = $&t_end
set t_se = $&tse

* The sinks set dv from the calibrated slope, which is a few per cent off
* near the precharge level, so each run also measures the differential that
* it made at SE's half crossing. The figure is the middle of the measured
* differentials of the last bracket.
let bracket = 1
foreach state 0 1
  * a new read ahead needs a new netlist, and the loaded one reads 0
  if $state eq 1
    alterparam ahead_bit = 1
    reset
  end

  * bracket check over +-40 mV, about 8 sigma, then over +-150 mV if Q does
  * not follow
  let held = 0
  foreach width 0.04 0.15
    if held eq 0
      let half = $width
      let held = 1
      foreach side 0 1
        let dv = (2*$side - 1)*half
        let w_bl      = (dv lt 0)*(-dv)/slope_bl
        let w_blb     = (dv gt 0)*dv/slope_blb
        let wk_bl     = w_bl + (w_bl lt 2p)*(2p - w_bl)
        let wk_blb    = w_blb + (w_blb lt 2p)*(2p - w_blb)
        let sink_bl[8]  = tse - t_float - lead_bl
        let sink_bl[6]  = sink_bl[8] - 1p
        let sink_bl[2]  = sink_bl[8] - wk_bl - 1p
        let sink_bl[4]  = sink_bl[2] + 1p
        let sink_bl[5]  = icell*w_bl/wk_bl
        let sink_bl[7]  = sink_bl[5]
        let sink_blb[8] = tse - t_float - lead_blb
        let sink_blb[6] = sink_blb[8] - 1p
        let sink_blb[2] = sink_blb[8] - wk_blb - 1p
        let sink_blb[4] = sink_blb[2] + 1p
        let sink_blb[5] = icell*w_blb/wk_blb
        let sink_blb[7] = sink_blb[5]
        alter @ibl[pwl]  = sink_bl
        alter @iblb[pwl] = sink_blb
        tran 1p $t_end 0 20p
        let level = v(q)[length(v(q))-1] / vecmax(v(vdd))
        set q_level = $&level
        let bl_diff = v(bl) - v(blb)
        meas tran dv_held find bl_diff at=$t_se
        set dv_held = $&dv_held
        destroy all
        if ($q_level gt 0.5) ne $side
          let held = 0
        end
        set held_$side = $dv_held
      end
    end
  end
  let bracket = bracket and held

  * bisection to a bracket under 0.16 mV
  let low  = -half
  let high = half
  let low_held  = $held_0
  let high_held = $held_1
  while ((high - low) gt 0.16e-3) and bracket
    let dv = (low + high)/2
    let w_bl      = (dv lt 0)*(-dv)/slope_bl
    let w_blb     = (dv gt 0)*dv/slope_blb
    let wk_bl     = w_bl + (w_bl lt 2p)*(2p - w_bl)
    let wk_blb    = w_blb + (w_blb lt 2p)*(2p - w_blb)
    let sink_bl[8]  = tse - t_float - lead_bl
    let sink_bl[6]  = sink_bl[8] - 1p
    let sink_bl[2]  = sink_bl[8] - wk_bl - 1p
    let sink_bl[4]  = sink_bl[2] + 1p
    let sink_bl[5]  = icell*w_bl/wk_bl
    let sink_bl[7]  = sink_bl[5]
    let sink_blb[8] = tse - t_float - lead_blb
    let sink_blb[6] = sink_blb[8] - 1p
    let sink_blb[2] = sink_blb[8] - wk_blb - 1p
    let sink_blb[4] = sink_blb[2] + 1p
    let sink_blb[5] = icell*w_blb/wk_blb
    let sink_blb[7] = sink_blb[5]
    alter @ibl[pwl]  = sink_bl
    alter @iblb[pwl] = sink_blb
    tran 1p $t_end 0 20p
    let level = v(q)[length(v(q))-1] / vecmax(v(vdd))
    set q_level = $&level
    let bl_diff = v(bl) - v(blb)
    meas tran dv_held find bl_diff at=$t_se
    set dv_held = $&dv_held
    destroy all

    * Q high means that the amplifier read BL as the higher side
    if $q_level gt 0.5
      let high = dv
      let high_held = $dv_held
    else
      let low = dv
      let low_held = $dv_held
    end
  end
  let flip = (low_held + high_held)/2*1e3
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
