se_buffer_delay: rt_se_buffer threshold and delays under the macro's load
* ------------------------------------------------------------------------------
* se_buffer_delay.sp: replica bitline threshold, SE and DONE delays
* ------------------------------------------------------------------------------

* supply
vsup vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Load cells from their schematic netlists
* ------------------------------------------------------------------------------

* xschem writes each leaf with its .subckt line commented out, so the body is
* wrapped here. A configuration that lists rt_sense uses its own copy, and the
* drawn buffer's configuration takes the load from this one.
.subckt rt_sense BL BLB SE SAO SAOB VDD VSS
.include build/spice/rt_sense.spice
.ends

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* RWL up from 1.9 ns and down at 4.5 ns, where M17 restores RBL. RBL falls at
* 1 V/ns from 2 ns and is back at VDD well before the precharge, so the keeper
* has to hold X low until PCH_B and RDEN fall.
vrwl rwl 0 pwl(0 0 1.9n 0 2n {vdd} 4.5n {vdd} 4.6n 0)
vrbl rbl 0 pwl(0 {vdd} 2n {vdd} {2n + vdd*1n} 0 4.5n 0 4.7n {vdd})

* PCH_B and RDEN through kit buffers, RDEN falling after PCH_B as in rt_control
vpch pchin 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
vrd  rdin  0 pwl(0 0 1.2n 0 1.3n {vdd} 6.1n {vdd} 6.2n 0)
xbpch pchin 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
xbrd  rdin  0 0 vdd vdd rden  sky130_fd_sc_hd__buf_2

* device under test
xse rbl rwl rden pch_b se done vdd 0 rt_se_buffer

* ------------------------------------------------------------------------------
* SE load: 16 data amplifiers and the wire across the row
* ------------------------------------------------------------------------------

* The bitlines differ by 100 mV, so every amplifier resolves the same way.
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

* ------------------------------------------------------------------------------
* DONE load: 5 NOR inputs of the high predecoder and their wire
* ------------------------------------------------------------------------------

* four PB gates and the PR gate take 33 um of gate between them
cdone done 0 45f

.control
* ngspice defaults to two OpenMP threads; one per run is the house limit
set num_threads=1
tran 1p 8n
let vhalf = vecmax(v(vdd))/2

* threshold crossing, SE and DONE
meas tran ttrip_s  when v(xse.trip)=$&vhalf rise=1
meas tran vtrip    find v(rbl) when v(xse.trip)=$&vhalf rise=1
meas tran tse_s    when v(se)=$&vhalf rise=1
meas tran tdone_s  when v(done)=$&vhalf rise=1

* clear from PCH_B falling, through RDEN's lag behind it
meas tran tpch_s   when v(pch_b)=$&vhalf fall=1
meas tran tclear_s when v(se)=$&vhalf fall=1

* figures
let tse = (tse_s - ttrip_s)*1e12
let tdone = (tdone_s - ttrip_s)*1e12
let tclear = (tclear_s - tpch_s)*1e12
echo "tse_ps = $&tse"
echo "tdone_ps = $&tdone"
echo "tclear_ps = $&tclear"
.endc

.end
