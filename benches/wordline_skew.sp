wordline_skew: replica wordline against the selected wordline
* ------------------------------------------------------------------------------
* wordline_skew.sp: RWL and the selected wordline in a read
* ------------------------------------------------------------------------------

.include ../spice/rt_decoder.spice

vsup vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Clock, input registers and control as in the macro
* ------------------------------------------------------------------------------

* An idle cycle at address 0, then a read of row 5 from the edge at 9 ns. The
* low predecoder switches while WLEN_B falls, as it does in every read that
* follows another address, and that sets the lead of RWL.
vclk  clkin 0 pwl(0 0 1.95n 0 2.05n {vdd} 5.45n {vdd} 5.55n 0 8.95n 0 9.05n {vdd})
vaddr ain   0 pwl(0 0 5.5n 0 5.6n {vdd})
vce   cein  0 pwl(0 0 5.5n 0 5.6n {vdd})
xbclk clkin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xba   ain   0 0 vdd vdd ad  sky130_fd_sc_hd__buf_2
xbce  cein  0 0 vdd vdd ce  sky130_fd_sc_hd__buf_2

xclock_buffer clk 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2
xreg_a0 clki ad 0 0 vdd vdd a0  sky130_fd_sc_hd__dfxtp_1
xreg_a1 clki 0  0 0 vdd vdd a1  sky130_fd_sc_hd__dfxtp_1
xreg_a2 clki ad 0 0 vdd vdd a2  sky130_fd_sc_hd__dfxtp_1
xreg_a3 clki 0  0 0 vdd vdd a3  sky130_fd_sc_hd__dfxtp_1
xreg_ce clki ce 0 0 vdd vdd cer sky130_fd_sc_hd__dfxtp_1
xreg_we clki 0  0 0 vdd vdd wer sky130_fd_sc_hd__dfxtp_1

xcontrol clki cer wer rwl pch_b wlen_b wen rden web vdd 0 rt_control

* the macro's wire loads
cclki clki  0 15f
car0  a0    0 5f
car1  a1    0 5f
car2  a2    0 5f
car3  a3    0 5f
cer   cer   0 5f
cwer  wer   0 5f
cpchb pch_b  0 30f
cwlen wlen_b 0 10f
cwen  wen    0 20f
crden rden   0 3f

* ------------------------------------------------------------------------------
* Decoder and wordline loads
* ------------------------------------------------------------------------------

* DONE stays low, so the wordlines rise as in a read and stay up.
xdec a0 a1 a2 a3 wlen_b 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd 0 rt_decoder

* WL5 load: cell 5 of the 16 data columns, bitlines held at VDD
xc0  vdd vdd wl5 vdd 0 rt_bitcell
xc1  vdd vdd wl5 vdd 0 rt_bitcell
xc2  vdd vdd wl5 vdd 0 rt_bitcell
xc3  vdd vdd wl5 vdd 0 rt_bitcell
xc4  vdd vdd wl5 vdd 0 rt_bitcell
xc5  vdd vdd wl5 vdd 0 rt_bitcell
xc6  vdd vdd wl5 vdd 0 rt_bitcell
xc7  vdd vdd wl5 vdd 0 rt_bitcell
xc8  vdd vdd wl5 vdd 0 rt_bitcell
xc9  vdd vdd wl5 vdd 0 rt_bitcell
xc10 vdd vdd wl5 vdd 0 rt_bitcell
xc11 vdd vdd wl5 vdd 0 rt_bitcell
xc12 vdd vdd wl5 vdd 0 rt_bitcell
xc13 vdd vdd wl5 vdd 0 rt_bitcell
xc14 vdd vdd wl5 vdd 0 rt_bitcell
xc15 vdd vdd wl5 vdd 0 rt_bitcell

* Every cell holds a 0, so one access device in each forms its channel as WL
* rises, as in the array, whatever the data. A cell left at its metastable
* point would load WL5 far less.
.ic v(xc0.q)=0 v(xc1.q)=0 v(xc2.q)=0 v(xc3.q)=0 v(xc4.q)=0 v(xc5.q)=0 v(xc6.q)=0 v(xc7.q)=0
+ v(xc8.q)=0 v(xc9.q)=0 v(xc10.q)=0 v(xc11.q)=0 v(xc12.q)=0 v(xc13.q)=0 v(xc14.q)=0 v(xc15.q)=0

* RWL load: the replica column on its own RBL, RBLB tied to VDD as in the
* macro. RBL falls about ten times faster than a read bitline and pulls RWL
* back through the access devices, so it is not held. DONE and SE of the SE
* buffer go nowhere, and the replica amplifier's SE is on VSS.
xrpch rbl vdd pch_b vdd                                 rt_precharge
xrep  rbl vdd rwl vdd 0                                 rt_replica_column
xse   rbl rwl rden pch_b se done vdd 0                  rt_se_buffer
xrsa  rbl vdd 0 rsao rsaob vdd 0                        rt_sense

.control
set num_threads=1
save v(wl5) v(rwl) v(vdd)
tran 2p 12.5n 0 5p
let vhalf = vecmax(v(vdd)) / 2
set half = $&vhalf
meas tran t_wl  when v(wl5)=$half rise=1
meas tran t_rwl when v(rwl)=$half rise=1
let t_skew_ps = (t_rwl - t_wl) * 1e12
echo "t_skew_ps = $&t_skew_ps"

* both waveforms, for the read-path model
linearize
wrdata wordlines.txt v(wl5) v(rwl)
.endc

.end
