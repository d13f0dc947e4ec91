* ------------------------------------------------------------------------------
* rt16x16.spice: 16-word by 16-bit SRAM macro, top level
* ------------------------------------------------------------------------------

.subckt rt16x16 CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* ------------------------------------------------------------------------------
* Clock and input registers
* ------------------------------------------------------------------------------

xclock_buffer CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__clkbuf_2

xreg_a0 CLKI A0 VSS VSS VDD VDD AR0 sky130_fd_sc_hd__dfxtp_1
xreg_a1 CLKI A1 VSS VSS VDD VDD AR1 sky130_fd_sc_hd__dfxtp_1
xreg_a2 CLKI A2 VSS VSS VDD VDD AR2 sky130_fd_sc_hd__dfxtp_1
xreg_a3 CLKI A3 VSS VSS VDD VDD AR3 sky130_fd_sc_hd__dfxtp_1
xreg_ce CLKI CE VSS VSS VDD VDD CER sky130_fd_sc_hd__dfxtp_1
xreg_we CLKI WE VSS VSS VDD VDD WER sky130_fd_sc_hd__dfxtp_1

* The data registers are clocked only in writes, because their clock energy
* alone would be a quarter of the read energy limit. The clock gate takes the
* CLK pin beside the clock buffer, at the kit's largest drive, so CLKD reaches
* the 16 data registers 13 to 41 ps after CLKI reaches the address registers
* (191 against 178 ps at ff, 373 against 332 ps at ss and 0 C), and the D
* pins need at most one 50 ps step more hold than A.
xwrite_enable CE WE VSS VSS VDD VDD WRITE sky130_fd_sc_hd__and2_1
xclock_gate   CLK WRITE VSS VSS VDD VDD CLKD sky130_fd_sc_hd__dlclkp_4

xreg_d0  CLKD D0  VSS VSS VDD VDD DR0  sky130_fd_sc_hd__dfxtp_1
xreg_d1  CLKD D1  VSS VSS VDD VDD DR1  sky130_fd_sc_hd__dfxtp_1
xreg_d2  CLKD D2  VSS VSS VDD VDD DR2  sky130_fd_sc_hd__dfxtp_1
xreg_d3  CLKD D3  VSS VSS VDD VDD DR3  sky130_fd_sc_hd__dfxtp_1
xreg_d4  CLKD D4  VSS VSS VDD VDD DR4  sky130_fd_sc_hd__dfxtp_1
xreg_d5  CLKD D5  VSS VSS VDD VDD DR5  sky130_fd_sc_hd__dfxtp_1
xreg_d6  CLKD D6  VSS VSS VDD VDD DR6  sky130_fd_sc_hd__dfxtp_1
xreg_d7  CLKD D7  VSS VSS VDD VDD DR7  sky130_fd_sc_hd__dfxtp_1
xreg_d8  CLKD D8  VSS VSS VDD VDD DR8  sky130_fd_sc_hd__dfxtp_1
xreg_d9  CLKD D9  VSS VSS VDD VDD DR9  sky130_fd_sc_hd__dfxtp_1
xreg_d10 CLKD D10 VSS VSS VDD VDD DR10 sky130_fd_sc_hd__dfxtp_1
xreg_d11 CLKD D11 VSS VSS VDD VDD DR11 sky130_fd_sc_hd__dfxtp_1
xreg_d12 CLKD D12 VSS VSS VDD VDD DR12 sky130_fd_sc_hd__dfxtp_1
xreg_d13 CLKD D13 VSS VSS VDD VDD DR13 sky130_fd_sc_hd__dfxtp_1
xreg_d14 CLKD D14 VSS VSS VDD VDD DR14 sky130_fd_sc_hd__dfxtp_1
xreg_d15 CLKD D15 VSS VSS VDD VDD DR15 sky130_fd_sc_hd__dfxtp_1

* ------------------------------------------------------------------------------
* Control, decoder and self-timing
* ------------------------------------------------------------------------------

xcontrol CLKI CER WER RWL PCH_B WLEN_B WEN RDEN WEB VDD VSS rt_control

xdecoder AR0 AR1 AR2 AR3 WLEN_B DONE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS rt_decoder

* RBLB is tied to VDD: its access devices are load only, and a floating RBLB
* was coupled above VDD by RWL.
xreplica_precharge RBL VDD PCH_B VDD                rt_precharge
xreplica           RBL VDD RWL VDD VSS              rt_replica_column
xse_buffer         RBL RWL RDEN PCH_B SE DONE VDD VSS  rt_se_buffer

* The replica bitline carries the same amplifier gate as a data bitline. Its
* SE is on VSS, so the replica amplifier never resolves.
xreplica_sense     RBL VDD VSS RSAO RSAOB VDD VSS       rt_sense

* ------------------------------------------------------------------------------
* Data columns
* ------------------------------------------------------------------------------

xcol0  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR0 SE Q0 VDD VSS rt_column
xcol1  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR1 SE Q1 VDD VSS rt_column
xcol2  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR2 SE Q2 VDD VSS rt_column
xcol3  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR3 SE Q3 VDD VSS rt_column
xcol4  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR4 SE Q4 VDD VSS rt_column
xcol5  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR5 SE Q5 VDD VSS rt_column
xcol6  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR6 SE Q6 VDD VSS rt_column
xcol7  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR7 SE Q7 VDD VSS rt_column
xcol8  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR8 SE Q8 VDD VSS rt_column
xcol9  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR9 SE Q9 VDD VSS rt_column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR10 SE Q10 VDD VSS rt_column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR11 SE Q11 VDD VSS rt_column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR12 SE Q12 VDD VSS rt_column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR13 SE Q13 VDD VSS rt_column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR14 SE Q14 VDD VSS rt_column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WEN DR15 SE Q15 VDD VSS rt_column

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

* The replica column and the sense amplifier are drawn, so their wire comes
* from their extraction.

* control group: lines across 17 columns and along the decoder
cpchb_wire PCH_B VSS 30f
cwlen_wire WLEN_B VSS 10f
cwen_wire  WEN   VSS 20f
cse_wire   SE    VSS 20f
crden_wire RDEN  VSS 3f

* SE runs across the row of amplifiers to the footer of each, and WEB
* stays inside rt_control.

* registers group: clock and register outputs
cclki_wire CLKI  VSS 15f
cclkd_wire CLKD  VSS 25f
car0_wire  AR0   VSS 5f
car1_wire  AR1   VSS 5f
car2_wire  AR2   VSS 5f
car3_wire  AR3   VSS 5f
cer_wire   CER   VSS 5f
cwer_wire  WER   VSS 5f

.ends rt16x16
