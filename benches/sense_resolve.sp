sense_resolve: rt_sense and rt_output_latch with a 60 mV input
* ------------------------------------------------------------------------------
* sense_resolve.sp: sense amplifier and output latch delays
* ------------------------------------------------------------------------------

.param dv = 0.06

* supply
vsup vdd 0 {vdd}

* bitlines, reads of 0, 1 and 0
* Each bitline is 60 fF behind 1 kOhm, so the input gates see a realistic source.
vbl  bls  0 pwl(0 {vdd} 1.2n {vdd} 2.2n {vdd-dv} 5n {vdd-dv} 5.2n {vdd}
+               11.2n {vdd} 12.2n {vdd-dv} 15n {vdd-dv} 15.2n {vdd})
vblb blbs 0 pwl(0 {vdd} 6.2n {vdd} 7.2n {vdd-dv} 10n {vdd-dv} 10.2n {vdd})
rbl  bls  bl  1k
rblb blbs blb 1k
cbl  bl   0   60f
cblb blb  0   60f

* SE up at 3, 8 and 13 ns, down after 2 ns
vse  sein  0 pwl(0 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0
+               8n 0 8.1n {vdd} 10n {vdd} 10.1n 0
+               13n 0 13.1n {vdd} 15n {vdd} 15.1n 0)
xbse  sein  0 0 vdd vdd se  sky130_fd_sc_hd__buf_2

* device under test
xsa bl blb se sao saob vdd 0 rt_sense
xol sao saob q vdd 0 rt_output_latch
cq  q 0 10f

* Q starts high, so that the first read moves it; the DC solution of the
* idle latch is its metastable point
.ic v(xol.n1)={vdd} v(xol.n2)=0

.control
* ngspice defaults to two OpenMP threads; one per run is the house limit
set num_threads=1
tran 1p 16n
let vhalf = vecmax(v(vdd))/2
let vlow = vecmax(v(vdd))/10

* read of 1, SAOB falls and Q rises
meas tran tse1_s   when v(se)=$&vhalf rise=2
meas tran tlow1_s  when v(saob)=$&vlow fall=1 td=6n
meas tran thalf1_s when v(saob)=$&vhalf fall=1 td=6n
meas tran tq1_s    when v(q)=$&vhalf rise=1 td=6n

* read of 0, SAO falls and Q falls
meas tran tse0_s   when v(se)=$&vhalf rise=3
meas tran tlow0_s  when v(sao)=$&vlow fall=1 td=11n
meas tran thalf0_s when v(sao)=$&vhalf fall=1 td=11n
meas tran tq0_s    when v(q)=$&vhalf fall=1 td=11n

* figures
let resolve1 = (tlow1_s - tse1_s)*1e12
let resolve0 = (tlow0_s - tse0_s)*1e12
let q1 = (tq1_s - tse1_s)*1e12
let q0 = (tq0_s - tse0_s)*1e12
let latch1 = (tq1_s - thalf1_s)*1e12
let latch0 = (tq0_s - thalf0_s)*1e12
let resolve = max(resolve1, resolve0)
let q = max(q1, q0)
let latch = max(latch1, latch0)
echo "resolve_read1_ps = $&resolve1"
echo "resolve_read0_ps = $&resolve0"
echo "q_read1_ps = $&q1"
echo "q_read0_ps = $&q0"
echo "latch_read1_ps = $&latch1"
echo "latch_read0_ps = $&latch0"
echo "resolve_ps = $&resolve"
echo "q_ps = $&q"
echo "latch_ps = $&latch"
.endc

.end
