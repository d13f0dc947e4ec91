replica_coupling: charge that RWL pushes onto RBL as it rises
* ------------------------------------------------------------------------------
* replica_coupling.sp: RBL current for two RWL ramps, RBL held at VDD
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* The access devices' overlap and channel charge push current into RBL in
* proportion to the RWL slope, while the cells' own current follows the RWL
* level. Two ramps tell the two apart.
.param ramp = @FAST@
vsup vdd 0 {vdd}
vrbl rbl 0 {vdd}
vrwl rwl 0 pwl(0 0 1n 0 {1n + ramp} {vdd})

xrpch rbl rblb vdd vdd       rt_precharge
xrep  rbl rblb rwl vdd 0     rt_replica_column

.control
set num_threads=1
tran 0.5p 1.5n 0 1p
linearize
let i_rbl = -i(vrbl)
wrdata @FAST_OUT@ i_rbl v(rwl)
destroy all

alterparam ramp = @SLOW@
reset
tran 0.5p 1.5n 0 1p
linearize
let i_rbl = -i(vrbl)
wrdata @SLOW_OUT@ i_rbl v(rwl)
.endc

.end
