decoder_path: registers, predecode, wordline enable and row drivers
* ------------------------------------------------------------------------------
* decoder_path.sp: clock to wordline through the address path
* ------------------------------------------------------------------------------

* Supply and clock
vvdd vdd 0 {vdd}
vclk clk_pin 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xbclk clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* Clock load of the 16 data registers
cclk clk 0 30f

* Address 0000, then 1111 (read), then 0000 (write)
va0 a0_in 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0)
va1 a1_in 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0)
va2 a2_in 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0)
va3 a3_in 0 pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0)
vce ce_in 0 {vdd}
vwe we_in 0 pwl(0 0 18n 0 18.1n {vdd})
vdone done_in 0 0

xba0 a0_in 0 0 vdd vdd a0_d sky130_fd_sc_hd__buf_2
xba1 a1_in 0 0 vdd vdd a1_d sky130_fd_sc_hd__buf_2
xba2 a2_in 0 0 vdd vdd a2_d sky130_fd_sc_hd__buf_2
xba3 a3_in 0 0 vdd vdd a3_d sky130_fd_sc_hd__buf_2
xbce ce_in 0 0 vdd vdd ce_d sky130_fd_sc_hd__buf_2
xbwe we_in 0 0 vdd vdd we_d sky130_fd_sc_hd__buf_2
xbdone done_in 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

* Input registers and 5 fF of wire on each output
xra0 clk a0_d 0 0 vdd vdd a0 sky130_fd_sc_hd__dfxtp_1
xra1 clk a1_d 0 0 vdd vdd a1 sky130_fd_sc_hd__dfxtp_1
xra2 clk a2_d 0 0 vdd vdd a2 sky130_fd_sc_hd__dfxtp_1
xra3 clk a3_d 0 0 vdd vdd a3 sky130_fd_sc_hd__dfxtp_1
xrce clk ce_d 0 0 vdd vdd ce sky130_fd_sc_hd__dfxtp_1
xrwe clk we_d 0 0 vdd vdd we sky130_fd_sc_hd__dfxtp_1
ca0 a0 0 5f
ca1 a1 0 5f
ca2 a2 0 5f
ca3 a3 0 5f
cce ce 0 5f
cwe we 0 5f
cdone done 0 5f

* Predecoders with their wire
xpa a0 a1 pa0 pa1 pa2 pa3 vdd 0 rt_predecoder
xpb a2 a3 pb0 pb1 pb2 pb3 vdd 0 rt_predecoder
cpa0 pa0 0 15f
cpa1 pa1 0 15f
cpa2 pa2 0 15f
cpa3 pa3 0 15f
cpb0 pb0 0 15f
cpb1 pb1 0 15f
cpb2 pb2 0 15f
cpb3 pb3 0 15f

* Control
xctl clk ce we done rwl pch_b wlen wen rden iso vdd 0 rt_control
cwlen wlen 0 20f

* Loads from the present leaf cells: 17 precharge cells (2 x 1.0 + 0.42 um PMOS) and the
* SE buffer clear on PCH_B, 16 write drivers (2 um NMOS), 16 sense amplifiers (2.84 um PMOS,
* 0.42 um NMOS) and the SE buffer enable (8 um NMOS) on RDEN.
xlpch vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=41.14 nf=17
xlpchse vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
xlpchsn 0 pch_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
cpch pch_b 0 30f
xlwen 0 wen 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=32
cwen wen 0 20f
xlisop vdd iso vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=45.44 nf=16
xlison 0 iso 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.72 nf=16
ciso iso 0 20f
xlrden 0 rden 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4
crden rden 0 3f

* Row drivers, row = 4 x B + A
xrow0  pa0 pb0 wlen wl0  vdd 0 rt_row_driver
xrow1  pa1 pb0 wlen wl1  vdd 0 rt_row_driver
xrow2  pa2 pb0 wlen wl2  vdd 0 rt_row_driver
xrow3  pa3 pb0 wlen wl3  vdd 0 rt_row_driver
xrow4  pa0 pb1 wlen wl4  vdd 0 rt_row_driver
xrow5  pa1 pb1 wlen wl5  vdd 0 rt_row_driver
xrow6  pa2 pb1 wlen wl6  vdd 0 rt_row_driver
xrow7  pa3 pb1 wlen wl7  vdd 0 rt_row_driver
xrow8  pa0 pb2 wlen wl8  vdd 0 rt_row_driver
xrow9  pa1 pb2 wlen wl9  vdd 0 rt_row_driver
xrow10 pa2 pb2 wlen wl10 vdd 0 rt_row_driver
xrow11 pa3 pb2 wlen wl11 vdd 0 rt_row_driver
xrow12 pa0 pb3 wlen wl12 vdd 0 rt_row_driver
xrow13 pa1 pb3 wlen wl13 vdd 0 rt_row_driver
xrow14 pa2 pb3 wlen wl14 vdd 0 rt_row_driver
xrow15 pa3 pb3 wlen wl15 vdd 0 rt_row_driver
xrowr  vdd vdd wlen rwl  vdd 0 rt_row_driver

* Wordline loads: 32 access gates (W=0.42 L=0.8) and 10 fF of wire each. The replica
* wordline carries the 32 access gates of 16 replica cells and 10 fF.
xl0  0 wl0  0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl1  0 wl1  0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl2  0 wl2  0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl3  0 wl3  0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl4  0 wl4  0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl5  0 wl5  0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl6  0 wl6  0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl7  0 wl7  0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl8  0 wl8  0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl9  0 wl9  0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl10 0 wl10 0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl11 0 wl11 0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl12 0 wl12 0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl13 0 wl13 0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl14 0 wl14 0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xl15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
xlr  0 rwl  0 0 sky130_fd_pr__nfet_01v8 L=0.8 W=13.44 nf=32
cwl0  wl0  0 10f
cwl1  wl1  0 10f
cwl2  wl2  0 10f
cwl3  wl3  0 10f
cwl4  wl4  0 10f
cwl5  wl5  0 10f
cwl6  wl6  0 10f
cwl7  wl7  0 10f
cwl8  wl8  0 10f
cwl9  wl9  0 10f
cwl10 wl10 0 10f
cwl11 wl11 0 10f
cwl12 wl12 0 10f
cwl13 wl13 0 10f
cwl14 wl14 0 10f
cwl15 wl15 0 10f
cwlr  rwl  0 10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Cycle 2 (CLK rises at 12 ns) selects row 15 in a read, cycle 3 (22 ns) row 0 in a write.
* Values given to compose are in parentheses, because compose reads "a -b" as a difference.

.control
set num_threads=1
tran 2p 32n
let vhalf = vecmax(v(vdd))/2

* Precharge release
meas tran pchb2_s trig v(clk_pin) val=$&vhalf rise=1 td=11n targ v(pch_b) val=$&vhalf rise=1 td=11n
meas tran pchb3_s trig v(clk_pin) val=$&vhalf rise=1 td=21n targ v(pch_b) val=$&vhalf rise=1 td=21n
compose pchb_all values ($&pchb2_s) ($&pchb3_s)
let pchb = vecmax(pchb_all)*1e9

* Selected wordline
meas tran wl2_s trig v(clk_pin) val=$&vhalf rise=1 td=11n targ v(wl15) val=$&vhalf rise=1 td=11n
meas tran wl3_s trig v(clk_pin) val=$&vhalf rise=1 td=21n targ v(wl0) val=$&vhalf rise=1 td=21n
compose wl_all values ($&wl2_s) ($&wl3_s)
let wl = vecmax(wl_all)*1e9
let v10 = 0.2*vhalf
let v90 = 1.8*vhalf
meas tran rise2_s trig v(wl15) val=$&v10 rise=1 td=11n targ v(wl15) val=$&v90 rise=1 td=11n
meas tran rise3_s trig v(wl0) val=$&v10 rise=1 td=21n targ v(wl0) val=$&v90 rise=1 td=21n
compose rise_all values ($&rise2_s) ($&rise3_s)
let wl_rise = vecmax(rise_all)*1e12

* WLEN against the latest predecode edge
meas tran wlen2_t when v(wlen)=$&vhalf rise=1 td=11n
meas tran pa3_t2 when v(pa3)=$&vhalf rise=1 td=11n
meas tran pb3_t2 when v(pb3)=$&vhalf rise=1 td=11n
meas tran pa0_t2 when v(pa0)=$&vhalf fall=1 td=11n
meas tran pb0_t2 when v(pb0)=$&vhalf fall=1 td=11n
compose settle2 values ($&pa3_t2) ($&pb3_t2) ($&pa0_t2) ($&pb0_t2)
meas tran wlen3_t when v(wlen)=$&vhalf rise=1 td=21n
meas tran pa0_t3 when v(pa0)=$&vhalf rise=1 td=21n
meas tran pb0_t3 when v(pb0)=$&vhalf rise=1 td=21n
meas tran pa3_t3 when v(pa3)=$&vhalf fall=1 td=21n
meas tran pb3_t3 when v(pb3)=$&vhalf fall=1 td=21n
compose settle3 values ($&pa0_t3) ($&pb0_t3) ($&pa3_t3) ($&pb3_t3)
let margin2 = wlen2_t - vecmax(settle2)
let margin3 = wlen3_t - vecmax(settle3)
compose margin_all values ($&margin2) ($&margin3)
let margin = vecmin(margin_all)*1e12

* Unselected wordlines, rows 1 to 14 never selected
meas tran g0_s max v(wl0) from=11n to=21n
meas tran g15_s max v(wl15) from=21n to=32n
meas tran g1_s max v(wl1) from=1n to=32n
meas tran g2_s max v(wl2) from=1n to=32n
meas tran g3_s max v(wl3) from=1n to=32n
meas tran g4_s max v(wl4) from=1n to=32n
meas tran g5_s max v(wl5) from=1n to=32n
meas tran g6_s max v(wl6) from=1n to=32n
meas tran g7_s max v(wl7) from=1n to=32n
meas tran g8_s max v(wl8) from=1n to=32n
meas tran g9_s max v(wl9) from=1n to=32n
meas tran g10_s max v(wl10) from=1n to=32n
meas tran g11_s max v(wl11) from=1n to=32n
meas tran g12_s max v(wl12) from=1n to=32n
meas tran g13_s max v(wl13) from=1n to=32n
meas tran g14_s max v(wl14) from=1n to=32n
compose glitch_all values ($&g0_s) ($&g1_s) ($&g2_s) ($&g3_s) ($&g4_s) ($&g5_s) ($&g6_s) ($&g7_s) ($&g8_s) ($&g9_s) ($&g10_s) ($&g11_s) ($&g12_s) ($&g13_s) ($&g14_s) ($&g15_s)
let glitch = vecmax(glitch_all)*1e3

* Wordline off before the precharge starts
meas tran gap2_s trig v(wl15) val=$&vhalf fall=1 td=11n targ v(pch_b) val=$&vhalf fall=1 td=11n
meas tran gap3_s trig v(wl0) val=$&vhalf fall=1 td=21n targ v(pch_b) val=$&vhalf fall=1 td=21n
compose gap_all values ($&gap2_s) ($&gap3_s)
let gap = vecmin(gap_all)*1e12

echo "pchb_ns = $&pchb"
echo "wl_ns = $&wl"
echo "wl_rise_ps = $&wl_rise"
echo "margin_ps = $&margin"
echo "glitch_mv = $&glitch"
echo "pch_gap_ps = $&gap"
.endc

.end
