offset: rt_sense input offset by bisection
* ------------------------------------------------------------------------------
* offset.sp: sense amplifier offset of one mismatch sample
* ------------------------------------------------------------------------------

* dv is BL minus BLB at sense enable; the search moves it
.param dv = 0
.param drop_bl  = {max(-dv, 0)}
.param drop_blb = {max(dv, 0)}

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

* The differential is set through 50 kOhm after the precharge turns off. The
* source settles the bitline within the 7 ns before SE (5 time constants) but
* restores less than a tenth of the kickback while the latch resolves.
vbl  bls  0 pwl(0 {vdd} 1.5n {vdd} 2.5n {vdd-drop_bl})
vblb blbs 0 pwl(0 {vdd} 1.5n {vdd} 2.5n {vdd-drop_blb})
rbl  bls  bl  50k
rblb blbs blb 50k

* ------------------------------------------------------------------------------
* Control through kit buffers
* ------------------------------------------------------------------------------

* precharge off at 1 ns, ISO low at 1.2 ns, SE at 9 ns
vpch pchin 0 pwl(0 0 1n 0 1.1n {vdd})
viso isoin 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0)
vse  sein  0 pwl(0 0 9n 0 9.1n {vdd})
xbpch pchin 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
xbiso isoin 0 0 vdd vdd iso   sky130_fd_sc_hd__buf_2
xbse  sein  0 0 vdd vdd se    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xsa bl blb se iso sao saob vdd 0 rt_sense
xol sao saob q vdd 0 rt_output_latch
cq  q 0 10f

.control
* ngspice defaults to two OpenMP threads; one per run is the house limit
set num_threads=1

* bracket check: Q must be low at the low end and high at the high end
set low = -0.06
set high = 0.06
let bracket = 1
foreach end $low $high
  alterparam dv = $end
  reset
  tran 5p 10.5n 0 20p
  let level = v(q)[length(v(q))-1] / vecmax(v(vdd))
  set q_end = $&level
  destroy all
  if ($q_end gt 0.5) ne ($end eq $high)
    let bracket = 0
  end
end

* bisection to 0.12 mV
if bracket
  let step = 0
  while step lt 10
    let middle = ($low + $high)/2
    set middle = $&middle
    alterparam dv = $middle
    reset
    tran 5p 10.5n 0 20p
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
  let vos = ($low + $high)/2*1e3
  echo "vos = $&vos"
else
  echo "offset search: the amplifier does not flip within +-60 mV, no figure"
end
.endc

.end
