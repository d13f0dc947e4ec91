control_phases: rt_control through write, read and idle cycles
* ------------------------------------------------------------------------------
* control_phases.sp: clock phase edges, the signal contract and energy
* ------------------------------------------------------------------------------

* Supplies: rt_control has its own source so that its energy can be measured
vvdd vdd 0 {vdd}
vctl vdd_control 0 {vdd}

* Clock
vclk clk_pin 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xbclk clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Clock load of the address and data registers
cclk clk 0 40f

* Cycles from 2 ns, 10 ns apart: idle, write, read, write, read, idle
vce ce_in 0 pwl(0 0 8n 0 8.1n {vdd} 48n {vdd} 48.1n 0)
vwe we_in 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0)
xbce ce_in 0 0 vdd vdd ce_d sky130_fd_sc_hd__buf_2
xbwe we_in 0 0 vdd vdd we_d sky130_fd_sc_hd__buf_2
xrce clk ce_d 0 0 vdd vdd ce sky130_fd_sc_hd__dfxtp_1
xrwe clk we_d 0 0 vdd vdd we sky130_fd_sc_hd__dfxtp_1
cce ce 0 5f
cwe we 0 5f

* DONE stands in for the SE buffer: set about 1 ns after WLEN rises while RDEN is high,
* held until PCH_B falls. The RC delay (50% at 1 ns) and the latch are bench elements only,
* because an ideal delay line stalls the time step at the WLEN edges. The last stage is
* the SE buffer's own DONE inverter (1 um PMOS, 0.5 um NMOS) with 5 fF of wire.
edly wlen_copy 0 wlen 0 1
rdly wlen_copy wlen_late 1k
cdly wlen_late 0 1.443p
bdone done_drive 0 v = (v(pch_b) > 0.5*v(vdd)) && ((v(wlen_late) > 0.5*v(vdd) && v(rden) > 0.5*v(vdd)) || v(done) > 0.5*v(vdd)) ? 0 : v(vdd)
rdone done_drive done_in 1k
cdone done_in 0 20f
xbdone done_in 0 0 vdd vdd done_b sky130_fd_sc_hd__buf_2
xdonep done done_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xdonen done done_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
cdonew done 0 5f

* Device under test
xctl clk ce we done rwl pch_b wlen wen rden iso vdd_control 0 rt_control

* Replica wordline: row driver with PA = PB = VDD, 6 replica cells (12 access gates) and 10 fF
xrowr vdd vdd wlen rwl vdd 0 rt_row_driver
xlrwl 0 rwl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5.04 nf=12
crwl rwl 0 10f

* WLEN load: 16 more row driver inputs (2 um NMOS, 0.6 um PMOS) and 20 fF
xlwlenn 0 wlen 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=16
xlwlenp vdd wlen vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9.6 nf=16
cwlen wlen 0 20f

* PCH_B load: 17 precharge cells (2 x 1.0 + 0.42 um PMOS), the SE buffer clear and 30 fF
xlpch vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=41.14 nf=17
xlpchse vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
xlpchsn 0 pch_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
cpch pch_b 0 30f

* WEN load: 16 write driver tails (2 um NMOS) and 20 fF
xlwen 0 wen 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=32
cwen wen 0 20f

* ISO load: 16 sense amplifiers (2 x 1.0 + 0.84 um PMOS, 0.42 um NMOS) and 20 fF
xlisop vdd iso vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=45.44 nf=16
xlison 0 iso 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16
ciso iso 0 20f

* RDEN load: the SE buffer enable (8 um NMOS) and 3 fF
xlrden 0 rden 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
crden rden 0 3f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Write at 12 ns and 32 ns, read at 22 ns and 42 ns, idle at 2 ns and 52 ns.
* CLK falls 5 ns after each rise. Each energy window runs from 1 ns before a rising
* edge to 1 ns before the next one.
* Values given to compose are in parentheses, because compose reads "a -b" as a difference.

.control
set num_threads=1
save all @vctl[i]
tran 2p 62n
let vhalf = vecmax(v(vdd))/2

* Write cycle edges
meas tran pchb_rise_s trig v(clk_pin) val=$&vhalf rise=1 td=11n targ v(pch_b) val=$&vhalf rise=1 td=11n
meas tran wlen_rise_s trig v(clk_pin) val=$&vhalf rise=1 td=11n targ v(wlen) val=$&vhalf rise=1 td=11n
meas tran wen_rise_s trig v(clk_pin) val=$&vhalf rise=1 td=11n targ v(wen) val=$&vhalf rise=1 td=11n
meas tran wlen_fall_s trig v(clk_pin) val=$&vhalf fall=1 td=11n targ v(wlen) val=$&vhalf fall=1 td=11n
meas tran wen_fall_s trig v(clk_pin) val=$&vhalf fall=1 td=11n targ v(wen) val=$&vhalf fall=1 td=11n
meas tran pchb_fall_s trig v(clk_pin) val=$&vhalf fall=1 td=11n targ v(pch_b) val=$&vhalf fall=1 td=11n
meas tran gap_wen_s trig v(wen) val=$&vhalf fall=1 td=11n targ v(pch_b) val=$&vhalf fall=1 td=11n
meas tran gap_rwl2_s trig v(rwl) val=$&vhalf fall=1 td=11n targ v(pch_b) val=$&vhalf fall=1 td=11n

* Read cycle edges
meas tran rd_wlen_rise_s trig v(clk_pin) val=$&vhalf rise=1 td=21n targ v(wlen) val=$&vhalf rise=1 td=21n
meas tran rden_rise_s trig v(clk_pin) val=$&vhalf rise=1 td=21n targ v(rden) val=$&vhalf rise=1 td=21n
meas tran iso_fall_s trig v(clk_pin) val=$&vhalf rise=1 td=21n targ v(iso) val=$&vhalf fall=1 td=21n
meas tran done_wlen3_s trig v(done) val=$&vhalf rise=1 td=21n targ v(wlen) val=$&vhalf fall=1 td=21n
meas tran done_wlen5_s trig v(done) val=$&vhalf rise=1 td=41n targ v(wlen) val=$&vhalf fall=1 td=41n
meas tran done_rwl_s trig v(done) val=$&vhalf rise=1 td=21n targ v(rwl) val=$&vhalf fall=1 td=21n
meas tran rd_pchb_fall_s trig v(clk_pin) val=$&vhalf fall=1 td=21n targ v(pch_b) val=$&vhalf fall=1 td=21n
meas tran iso_rise_s trig v(clk_pin) val=$&vhalf fall=1 td=21n targ v(iso) val=$&vhalf rise=1 td=21n
meas tran gap_rwl3_s trig v(rwl) val=$&vhalf fall=1 td=21n targ v(pch_b) val=$&vhalf fall=1 td=21n

* Contract levels
meas tran wen_read3_s max v(wen) from=21n to=31n
meas tran wen_read5_s max v(wen) from=41n to=51n
meas tran iso_idle1_s min v(iso) from=1n to=11n
meas tran iso_write2_s min v(iso) from=11n to=21n
meas tran iso_write4_s min v(iso) from=31n to=41n
meas tran iso_idle6_s min v(iso) from=51n to=62n
meas tran rden_write2_s max v(rden) from=11n to=21n
meas tran rden_write4_s max v(rden) from=31n to=41n
meas tran rden_idle6_s max v(rden) from=51n to=62n
meas tran wlen_idle1_s max v(wlen) from=1n to=11n
meas tran wlen_idle6_s max v(wlen) from=51n to=62n
meas tran wen_idle6_s max v(wen) from=51n to=62n

* Energy drawn by rt_control and its loads
meas tran q_write2_s integ i(vctl) from=11n to=21n
meas tran q_read3_s integ i(vctl) from=21n to=31n
meas tran q_write4_s integ i(vctl) from=31n to=41n
meas tran q_read5_s integ i(vctl) from=41n to=51n
meas tran q_idle6_s integ i(vctl) from=51n to=61n

let pchb_rise = pchb_rise_s*1e9
let wlen_rise = wlen_rise_s*1e9
let wen_rise = wen_rise_s*1e9
let wlen_fall = wlen_fall_s*1e9
let wen_fall = wen_fall_s*1e9
let pchb_fall = pchb_fall_s*1e9
let read_wlen_rise = rd_wlen_rise_s*1e9
let rden_rise = rden_rise_s*1e9
let iso_fall = iso_fall_s*1e9
compose done_all values ($&done_wlen3_s) ($&done_wlen5_s)
let done_wlen = vecmax(done_all)*1e12
let done_rwl = done_rwl_s*1e12
let read_pchb_fall = rd_pchb_fall_s*1e9
let iso_rise = iso_rise_s*1e9
compose gap_all values ($&gap_wen_s) ($&gap_rwl2_s) ($&gap_rwl3_s)
let pch_gap = vecmin(gap_all)*1e12
compose wen_read_all values ($&wen_read3_s) ($&wen_read5_s)
let wen_read = vecmax(wen_read_all)*1e3
compose iso_all values ($&iso_idle1_s) ($&iso_write2_s) ($&iso_write4_s) ($&iso_idle6_s)
let iso_low = (2*vhalf - vecmin(iso_all))*1e3
compose rden_all values ($&rden_write2_s) ($&rden_write4_s) ($&rden_idle6_s)
let rden_high = vecmax(rden_all)*1e3
compose idle_all values ($&wlen_idle1_s) ($&wlen_idle6_s) ($&wen_idle6_s)
let idle_high = vecmax(idle_all)*1e3
compose q_read_all values ($&q_read3_s) ($&q_read5_s)
compose q_write_all values ($&q_write2_s) ($&q_write4_s)
let e_read = -vecmin(q_read_all)*2*vhalf*1e12
let e_write = -vecmin(q_write_all)*2*vhalf*1e12
let e_idle = -q_idle6_s*2*vhalf*1e12

echo "pchb_rise_ns = $&pchb_rise"
echo "wlen_rise_ns = $&wlen_rise"
echo "wen_rise_ns = $&wen_rise"
echo "wlen_fall_ns = $&wlen_fall"
echo "wen_fall_ns = $&wen_fall"
echo "pchb_fall_ns = $&pchb_fall"
echo "read_wlen_rise_ns = $&read_wlen_rise"
echo "rden_rise_ns = $&rden_rise"
echo "iso_fall_ns = $&iso_fall"
echo "done_wlen_ps = $&done_wlen"
echo "done_rwl_ps = $&done_rwl"
echo "read_pchb_fall_ns = $&read_pchb_fall"
echo "iso_rise_ns = $&iso_rise"
echo "pch_gap_ps = $&pch_gap"
echo "wen_in_read_mv = $&wen_read"
echo "iso_droop_mv = $&iso_low"
echo "rden_outside_read_mv = $&rden_high"
echo "enable_in_idle_mv = $&idle_high"
echo "e_control_read_pj = $&e_read"
echo "e_control_write_pj = $&e_write"
echo "e_control_idle_pj = $&e_idle"
.endc

.end
