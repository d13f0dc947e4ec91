replica_current: replica column current against RBL and RWL
* ------------------------------------------------------------------------------
* replica_current.sp: current of the k replica cells over RBL and RWL
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* RBL and RWL forced by sources
vsup vdd 0 {vdd}
vrwl rwl 0 {vdd}
vrbl rbl 0 {vdd}

xrpch rbl rblb vdd vdd       rt_precharge
xrep  rbl rblb rwl vdd 0     rt_replica_column

.control
set num_threads=1
dc vrbl 0 @VDD@ 0.02 vrwl 0 @VDD@ @WL_STEP@
let i_rbl = -i(vrbl)
let wordline = v(rwl)
wrdata @OUT@ i_rbl wordline
.endc

.end
