se_buffer_delay: rt_se_buffer threshold and delay into 17 sense amplifiers
* ------------------------------------------------------------------------------
* se_buffer_delay.sp: replica bitline threshold and SE delay
* ------------------------------------------------------------------------------

* supply
vsup vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Load cells from their schematic netlists
* ------------------------------------------------------------------------------

* xschem writes each leaf with its .subckt line commented out, so the body is
* wrapped here. A configuration that lists rt_sense uses its own copy, and the
* drawn buffer's configuration takes the load from this one.
.subckt rt_sense BL BLB SE ISO SAO SAOB VDD VSS
.include build/spice/rt_sense.spice
.ends

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* replica bitline, falling at 1 V/ns from 2 ns, restored at 6.2 ns
vrbl rbl 0 pwl(0 {vdd} 2n {vdd} {2n + vdd*1n} 0 6.2n 0 6.4n {vdd})

* PCH_B and RDEN through kit buffers
vpch pchin 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
vrd  rdin  0 pwl(0 0 1.2n 0 1.3n {vdd} 6.1n {vdd} 6.2n 0)
xbpch pchin 0 0 vdd vdd pch_b sky130_fd_sc_hd__buf_2
xbrd  rdin  0 0 vdd vdd rden  sky130_fd_sc_hd__buf_2

* device under test
xse rbl rden pch_b se done vdd 0 rt_se_buffer

* ------------------------------------------------------------------------------
* SE load: 16 data columns, the replica column and 20 fF of wire
* ------------------------------------------------------------------------------

* The bitlines differ by 100 mV, so every amplifier resolves the same way.
viso iso  0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0 6.2n 0 6.3n {vdd})
vblb blbl 0 {vdd - 0.1}
x1  vdd blbl se iso sao1  saob1  vdd 0 rt_sense
x2  vdd blbl se iso sao2  saob2  vdd 0 rt_sense
x3  vdd blbl se iso sao3  saob3  vdd 0 rt_sense
x4  vdd blbl se iso sao4  saob4  vdd 0 rt_sense
x5  vdd blbl se iso sao5  saob5  vdd 0 rt_sense
x6  vdd blbl se iso sao6  saob6  vdd 0 rt_sense
x7  vdd blbl se iso sao7  saob7  vdd 0 rt_sense
x8  vdd blbl se iso sao8  saob8  vdd 0 rt_sense
x9  vdd blbl se iso sao9  saob9  vdd 0 rt_sense
x10 vdd blbl se iso sao10 saob10 vdd 0 rt_sense
x11 vdd blbl se iso sao11 saob11 vdd 0 rt_sense
x12 vdd blbl se iso sao12 saob12 vdd 0 rt_sense
x13 vdd blbl se iso sao13 saob13 vdd 0 rt_sense
x14 vdd blbl se iso sao14 saob14 vdd 0 rt_sense
x15 vdd blbl se iso sao15 saob15 vdd 0 rt_sense
x16 vdd blbl se iso sao16 saob16 vdd 0 rt_sense
x17 vdd blbl se iso sao17 saob17 vdd 0 rt_sense
cse se 0 20f

* ------------------------------------------------------------------------------
* DONE load: the WLEN NOR of rt_control and 5 fF of wire
* ------------------------------------------------------------------------------

* Its other input (WLEN_B) is low while a read ends, so the upper PMOS is on.
xnp1 wmid 0    vdd  vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2
xnp2 wlen done wmid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2
xnn1 wlen done 0    0   sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2
cdone done 0 5f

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

* clear when PCH_B falls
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
