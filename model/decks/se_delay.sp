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

* PCH_B and RDEN through kit buffers, WEB high in a read
vpch pchin 0 pwl(0 0 1n 0 1.1n {vdd})
vrd  rdin  0 pwl(0 0 1.2n 0 1.3n {vdd})
xbpch pchin 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
xbrd  rdin  0 0 vdd vdd rden  sky130_fd_sc_hd__buf_2
vweb  web   0 {vdd}

xse rbl rwl rden pch_b web se sei tail done vdd 0 rt_se_buffer

* SEI and TAIL load: 16 data amplifiers and the replica amplifier, inputs
* split by 100 mV, and the wire estimates of the macro
vblb blbl 0 {vdd - 0.1}
x1  vdd blbl sei web tail sao1  saob1  vdd 0 rt_sense
x2  vdd blbl sei web tail sao2  saob2  vdd 0 rt_sense
x3  vdd blbl sei web tail sao3  saob3  vdd 0 rt_sense
x4  vdd blbl sei web tail sao4  saob4  vdd 0 rt_sense
x5  vdd blbl sei web tail sao5  saob5  vdd 0 rt_sense
x6  vdd blbl sei web tail sao6  saob6  vdd 0 rt_sense
x7  vdd blbl sei web tail sao7  saob7  vdd 0 rt_sense
x8  vdd blbl sei web tail sao8  saob8  vdd 0 rt_sense
x9  vdd blbl sei web tail sao9  saob9  vdd 0 rt_sense
x10 vdd blbl sei web tail sao10 saob10 vdd 0 rt_sense
x11 vdd blbl sei web tail sao11 saob11 vdd 0 rt_sense
x12 vdd blbl sei web tail sao12 saob12 vdd 0 rt_sense
x13 vdd blbl sei web tail sao13 saob13 vdd 0 rt_sense
x14 vdd blbl sei web tail sao14 saob14 vdd 0 rt_sense
x15 vdd blbl sei web tail sao15 saob15 vdd 0 rt_sense
x16 vdd blbl sei web tail sao16 saob16 vdd 0 rt_sense
x17 vdd blbl sei web tail sao17 saob17 vdd 0 rt_sense
csei  sei  0 20f
ctail tail 0 20f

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
