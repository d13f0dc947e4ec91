se_delay: SE buffer delay from the replica trip
* ------------------------------------------------------------------------------
* se_delay.sp: SE buffer delay on the replica bitline's own fall
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}

* RBL falls from 2 ns as the model's replica bitline falls, and then stays
vrbl rbl 0 pwl(@RBL@)

* PCH_B and RDEN through kit buffers
vpch pchin 0 pwl(0 0 1n 0 1.1n {vdd})
vrd  rdin  0 pwl(0 0 1.2n 0 1.3n {vdd})
xbpch pchin 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
xbrd  rdin  0 0 vdd vdd rden  sky130_fd_sc_hd__buf_2

xse rbl rden pch_b se done vdd 0 rt_se_buffer

* SE load: 16 data amplifiers and the replica amplifier, inputs split by 100 mV
vblb blbl 0 {vdd - 0.1}
x1  vdd blbl se 0 sao1  saob1  vdd 0 rt_sense
x2  vdd blbl se 0 sao2  saob2  vdd 0 rt_sense
x3  vdd blbl se 0 sao3  saob3  vdd 0 rt_sense
x4  vdd blbl se 0 sao4  saob4  vdd 0 rt_sense
x5  vdd blbl se 0 sao5  saob5  vdd 0 rt_sense
x6  vdd blbl se 0 sao6  saob6  vdd 0 rt_sense
x7  vdd blbl se 0 sao7  saob7  vdd 0 rt_sense
x8  vdd blbl se 0 sao8  saob8  vdd 0 rt_sense
x9  vdd blbl se 0 sao9  saob9  vdd 0 rt_sense
x10 vdd blbl se 0 sao10 saob10 vdd 0 rt_sense
x11 vdd blbl se 0 sao11 saob11 vdd 0 rt_sense
x12 vdd blbl se 0 sao12 saob12 vdd 0 rt_sense
x13 vdd blbl se 0 sao13 saob13 vdd 0 rt_sense
x14 vdd blbl se 0 sao14 saob14 vdd 0 rt_sense
x15 vdd blbl se 0 sao15 saob15 vdd 0 rt_sense
x16 vdd blbl se 0 sao16 saob16 vdd 0 rt_sense
x17 vdd blbl se 0 sao17 saob17 vdd 0 rt_sense

* DONE load: the WLEN NOR of rt_control, its other input low
xnp1 wmid 0    vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
xnp2 wlen done wmid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
xnn1 wlen done 0    0   sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2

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
