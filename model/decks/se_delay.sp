se_delay: SE buffer delay from the replica trip
* ------------------------------------------------------------------------------
* se_delay.sp: SE buffer delay on the replica bitline's own fall
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}

* RBL falls from 2 ns as the model's replica bitline falls, and then stays
vrbl rbl 0 pwl(@RBL@)

* RWL high through the read, so M17 stays off
vrwl rwl 0 {vdd}

* PCH_B and RDEN through kit buffers
vpch pchin 0 pwl(0 0 1n 0 1.1n {vdd})
vrd  rdin  0 pwl(0 0 1.2n 0 1.3n {vdd})
xbpch pchin 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
xbrd  rdin  0 0 vdd vdd rden  sky130_fd_sc_hd__buf_2

xse rbl rwl rden pch_b se done vdd 0 rt_se_buffer

* SE load: 16 data amplifiers, inputs split by 100 mV, and the wire
* estimate of the macro
vblb blbl 0 {vdd - 0.1}
x1   vdd blbl se sao1  saob1  vdd 0 rt_sense
x2   vdd blbl se sao2  saob2  vdd 0 rt_sense
x3   vdd blbl se sao3  saob3  vdd 0 rt_sense
x4   vdd blbl se sao4  saob4  vdd 0 rt_sense
x5   vdd blbl se sao5  saob5  vdd 0 rt_sense
x6   vdd blbl se sao6  saob6  vdd 0 rt_sense
x7   vdd blbl se sao7  saob7  vdd 0 rt_sense
x8   vdd blbl se sao8  saob8  vdd 0 rt_sense
x9   vdd blbl se sao9  saob9  vdd 0 rt_sense
x10  vdd blbl se sao10 saob10 vdd 0 rt_sense
x11  vdd blbl se sao11 saob11 vdd 0 rt_sense
x12  vdd blbl se sao12 saob12 vdd 0 rt_sense
x13  vdd blbl se sao13 saob13 vdd 0 rt_sense
x14  vdd blbl se sao14 saob14 vdd 0 rt_sense
x15  vdd blbl se sao15 saob15 vdd 0 rt_sense
x16  vdd blbl se sao16 saob16 vdd 0 rt_sense
cse se 0 20f

* DONE load: 5 NOR inputs of the high predecoder and their wire
cdone done 0 45f

.control
set num_threads=1
let vhalf = @VDD@ / 2
set half = $&vhalf
save v(rbl) v(se)
tran 2p 4n 0 5p
meas tran t_rbl when v(rbl)=@VTRIP@ fall=1
meas tran t_se  when v(se)=$half rise=1
let t_se_ps = (t_se - t_rbl) * 1e12
echo "t_se_ps = $&t_se_ps"
.endc

.end
