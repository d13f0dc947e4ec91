rt16x16 read static noise margin of rt_bitcell
* ------------------------------------------------------------------------------
* snm.sp: read SNM of rt_bitcell by rotated axes
* ------------------------------------------------------------------------------

* supplies and read bias
vdd vdd 0 {vdd}
vss vss 0 0

* two unbroken cells, wordline and both bitlines at VDD
xa vdd vdd vdd vdd vss rt_bitcell
xb vdd vdd vdd vdd vss rt_bitcell

* rotated coordinate u from a 0 to 1 sweep
vs s 0 0
bu u 0 v = {(2*v(s) - 1) * vdd / sqrt(2)}

* A has Q forced, B has QB forced, both at x - y = sqrt(2) u
bqa xa.q 0 v = {sqrt(2) * v(u) + v(xa.qb)}
bqb xb.qb 0 v = {v(xb.q) - sqrt(2) * v(u)}

.control
dc vs 0 1 0.001
let d = sqrt(2) * (v(xa.qb) - v(xb.q)) + 2 * v(u)
let lobe_hi = vecmax(d) / sqrt(2)
let lobe_lo = vecmax(-d) / sqrt(2)
let rsnm_v = (lobe_hi + lobe_lo - abs(lobe_hi - lobe_lo)) / 2
let rsnm_mv = rsnm_v * 1000
echo "rsnm = $&rsnm_mv"
.endc

.end
