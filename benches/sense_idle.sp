sense_idle: sense nodes and Q held through a long idle after a read
* ------------------------------------------------------------------------------
* sense_idle.sp: sense-node droop and Q hold over a 20 us idle
* ------------------------------------------------------------------------------

.param dv = 0.2

* supply
vsup vdd 0 {vdd}

* bitlines, one read of 1 then precharged for the idle
vblb blbs 0 pwl(0 {vdd} 2.2n {vdd} 3.2n {vdd-dv} 5n {vdd-dv} 5.2n {vdd})
vbl  bls  0 {vdd}
rbl  bls  bl  1k
rblb blbs blb 1k
cbl  bl   0   60f
cblb blb  0   60f

* SE up at 4 ns and down at 5 ns; from then on the amplifier idles on the
* precharged bitlines with SE low
vse  sein  0 pwl(0 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0)
xbse  sein  0 0 vdd vdd se  sky130_fd_sc_hd__buf_2

* device under test
xsa bl blb se sao saob vdd 0 rt_sense
xol sao saob q vdd 0 rt_output_latch
cq  q 0 10f

* Q starts low, so that the read of 1 moves it; the DC solution of the idle
* latch is its metastable point
.ic v(xol.n1)=0 v(xol.n2)={vdd}

.control
save v(vdd) v(sao) v(saob) v(q)
tran 1n 20u 0 20n
let vtop = vecmax(v(vdd))

* Q must hold the 1 it took in the read
meas tran q_read_s  find v(q) at=10n
meas tran q_end_s   find v(q) at=20u
meas tran sao_low_s  min v(sao)  from=19u to=20u
meas tran saob_low_s min v(saob) from=19u to=20u
let droop_mv = (vtop - min(sao_low_s, saob_low_s)) * 1000
let q_moved_mv = abs(q_end_s - q_read_s) * 1000
let q_read_mv = q_read_s * 1000
echo "q_read_mv = $&q_read_mv"
echo "droop_mv = $&droop_mv"
echo "q_moved_mv = $&q_moved_mv"
.endc
.end
