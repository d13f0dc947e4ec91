se_threshold: SE buffer threshold on the replica bitline
* ------------------------------------------------------------------------------
* se_threshold.sp: RBL level at which the SE buffer's first stage switches
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vrbl rbl 0 {vdd}

* RDEN and PCH_B low, so X is held clear and the first stage is a plain
* inverter; RWL high keeps M17 off
xse rbl vdd 0 0 se done vdd 0 rt_se_buffer

.control
set num_threads=1
let vhalf = @VDD@ / 2
set half = $&vhalf
dc vrbl 0 @VDD@ 0.002
meas dc vtrip_v when v(xse.trip)=$half fall=1
let vtrip_mv = vtrip_v * 1000
echo "vtrip_mv = $&vtrip_mv"
.endc

.end
