rt16x16 read butterfly of rt_bitcell
* ------------------------------------------------------------------------------
* butterfly.sp: both half-cell transfer curves under read bias
* ------------------------------------------------------------------------------

* supplies and read bias
vdd vdd 0 {vdd}
vss vss 0 0

* two unbroken cells, wordline and both bitlines at VDD
xa vdd vdd vdd vdd vss rt_bitcell
xb vdd vdd vdd vdd vss rt_bitcell

* Q of A and QB of B forced from 0 to VDD
vs s 0 0
bqa xa.q  0 v = {v(s) * vdd}
bqb xb.qb 0 v = {v(s) * vdd}

.control
dc vs 0 1 0.005
let qb_of_q = v(xa.qb)
let q_of_qb = v(xb.q)
wrdata butterfly.txt qb_of_q q_of_qb
let points = length(v(s))
echo "points = $&points"
.endc

.end
