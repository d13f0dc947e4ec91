v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_control.sch: clock phases, wordline, write and read enables} -200 -460 0 0 0.4 0.4 {}

T {------------------------------------------------------------} -200 -420 0 0 0.3 0.3 {}
T {Ports} -200 -390 0 0 0.3 0.3 {}
C {devices/ipin.sym} -180 -340 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -180 -310 0 0 {name=p2 lab=CE}
C {devices/ipin.sym} -180 -280 0 0 {name=p3 lab=WE}
C {devices/ipin.sym} -180 -220 0 0 {name=p12 lab=RWL}
C {devices/opin.sym} -60 -340 0 0 {name=p5 lab=PCH_B}
C {devices/opin.sym} -60 -310 0 0 {name=p6 lab=WLEN_B}
C {devices/opin.sym} -60 -280 0 0 {name=p7 lab=WEN}
C {devices/opin.sym} -60 -250 0 0 {name=p8 lab=RDEN}
C {devices/opin.sym} -60 -220 0 0 {name=p9 lab=WEB}
C {devices/iopin.sym} -180 -190 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -180 -160 0 0 {name=p11 lab=VSS}

T {------------------------------------------------------------} -200 -100 0 0 0.3 0.3 {}
T {Register copy (dfxtp_1 clock to Q)} -200 -80 0 0 0.3 0.3 {}
T {The clock inverters and slave of a dfxtp_1 are copied with the master's clock loads and its output held at 0, so copy_q falls about one register clock-to-Q after CLK rises. The slave is reset through the feedback gate while CLK is low. The register cannot be scaled below minimum width, so copy_q carries the fanout of a real address register output (MP10, MN10 and the copy inverter).} -200 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=clk_n}
T {as the register's clock inverter} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 140 0 0 {name=l5 lab=CLK}
C {devices/lab_pin.sym} 20 110 0 1 {name=l6 lab=clk_n}
C {devices/lab_pin.sym} 20 140 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 170 0 1 {name=l8 lab=VSS}
T {as the register} -20 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=clk_n}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 1 {name=l12 lab=clk_p}
T {as the register} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 140 0 0 {name=l13 lab=clk_n}
C {devices/lab_pin.sym} 220 110 0 1 {name=l14 lab=clk_p}
C {devices/lab_pin.sym} 220 140 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 170 0 1 {name=l16 lab=VSS}
T {as the register} 180 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=MN3 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 140 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 420 110 0 1 {name=l18 lab=master}
C {devices/lab_pin.sym} 420 140 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 170 0 1 {name=l20 lab=VSS}
T {master inverter pull-down, held on} 380 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=clk_n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l22 lab=master}
C {devices/lab_pin.sym} 620 0 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l24 lab=slave}
T {slave pass gate, as the register} 580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 140 0 0 {name=l25 lab=clk_p}
C {devices/lab_pin.sym} 620 110 0 1 {name=l26 lab=master}
C {devices/lab_pin.sym} 620 140 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 620 170 0 1 {name=l28 lab=slave}
T {register has 0.36 special_nfet, 0.42 is the bin minimum} 580 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l29 lab=clk_p}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 1 {name=l32 lab=slave}
T {feedback gate, resets slave high} 780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 140 0 0 {name=l33 lab=clk_n}
C {devices/lab_pin.sym} 820 110 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 820 140 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 170 0 1 {name=l36 lab=slave}
T {as MN4} 780 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l37 lab=slave}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l40 lab=slave_b}
T {as the register} 980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=MN6 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 140 0 0 {name=l41 lab=slave}
C {devices/lab_pin.sym} 1020 110 0 1 {name=l42 lab=slave_b}
C {devices/lab_pin.sym} 1020 140 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l44 lab=VSS}
T {as the register} 980 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=MP7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l45 lab=slave_b}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l48 lab=copy_q}
T {register output stage} 1180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=MN7 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l49 lab=slave_b}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l50 lab=copy_q}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l52 lab=VSS}
T {register output stage} 1180 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 0 0 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l53 lab=clk_n}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l56 lab=VDD}
T {master latch load on clk_n} 1380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 140 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l57 lab=clk_n}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l600 lab=VSS}
T {master latch load on clk_n} 1380 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 0 0 0 {name=MP9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l601 lab=clk_p}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l602 lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l603 lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l604 lab=VDD}
T {master latch load on clk_p} 1580 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 140 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 140 0 0 {name=l605 lab=clk_p}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l606 lab=VSS}
C {devices/lab_pin.sym} 1620 140 0 1 {name=l607 lab=VSS}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l608 lab=VSS}
T {master latch load on clk_p} 1580 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l700 lab=copy_q}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l701 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l702 lab=VDD}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l703 lab=VDD}
T {rest of a predecoder A input} 1780 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=MN10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 140 0 0 {name=l704 lab=copy_q}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l705 lab=VSS}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l706 lab=VSS}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l707 lab=VSS}
T {with its wire, as MP10} 1780 190 0 0 0.2 0.2 {}

T {------------------------------------------------------------} -200 300 0 0 0.3 0.3 {}
T {Predecoder copy} -200 320 0 0 0.3 0.3 {}
T {A quarter-width copy of the slowest predecoder path: the A0 complement inverter, a NAND2 with A1 held high and the output inverter. Widths below 0.42 are raised to the bin minimum. address_ready drives two gates of about a quarter of a predecode line's load.} -200 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=MP11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 460 0 0 {name=l710 lab=copy_q}
C {devices/lab_pin.sym} 20 430 0 1 {name=l711 lab=VDD}
C {devices/lab_pin.sym} 20 460 0 1 {name=l712 lab=VDD}
C {devices/lab_pin.sym} 20 490 0 1 {name=l713 lab=copy_a0b}
T {quarter of 1.0, bin minimum} -20 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l714 lab=copy_q}
C {devices/lab_pin.sym} 20 570 0 1 {name=l715 lab=copy_a0b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l716 lab=VSS}
C {devices/lab_pin.sym} 20 630 0 1 {name=l717 lab=VSS}
T {quarter of 0.5, bin minimum} -20 650 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=MP12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 460 0 0 {name=l718 lab=copy_a0b}
C {devices/lab_pin.sym} 220 430 0 1 {name=l719 lab=VDD}
C {devices/lab_pin.sym} 220 460 0 1 {name=l720 lab=VDD}
C {devices/lab_pin.sym} 220 490 0 1 {name=l721 lab=copy_nand}
T {quarter of 0.84, bin minimum} 180 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 460 0 0 {name=MP13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 460 0 0 {name=l722 lab=VDD}
C {devices/lab_pin.sym} 420 430 0 1 {name=l723 lab=VDD}
C {devices/lab_pin.sym} 420 460 0 1 {name=l724 lab=VDD}
C {devices/lab_pin.sym} 420 490 0 1 {name=l725 lab=copy_nand}
T {A1 input, held off} 380 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 600 0 0 {name=l726 lab=copy_a0b}
C {devices/lab_pin.sym} 220 570 0 1 {name=l727 lab=copy_nand}
C {devices/lab_pin.sym} 220 600 0 1 {name=l728 lab=VSS}
C {devices/lab_pin.sym} 220 630 0 1 {name=l729 lab=copy_stack}
T {quarter of 1.0, bin minimum} 180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 740 0 0 {name=l730 lab=VDD}
C {devices/lab_pin.sym} 220 710 0 1 {name=l731 lab=copy_stack}
C {devices/lab_pin.sym} 220 740 0 1 {name=l732 lab=VSS}
C {devices/lab_pin.sym} 220 770 0 1 {name=l733 lab=VSS}
T {A1 input, held on} 180 790 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 460 0 0 {name=MP14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 460 0 0 {name=l734 lab=copy_a0b}
C {devices/lab_pin.sym} 620 430 0 1 {name=l735 lab=VDD}
C {devices/lab_pin.sym} 620 460 0 1 {name=l736 lab=VDD}
C {devices/lab_pin.sym} 620 490 0 1 {name=l737 lab=VDD}
T {second NAND2 on the complement} 580 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 600 0 0 {name=l738 lab=copy_a0b}
C {devices/lab_pin.sym} 620 570 0 1 {name=l739 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l740 lab=VSS}
C {devices/lab_pin.sym} 620 630 0 1 {name=l741 lab=VSS}
T {as MP14} 580 650 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 460 0 0 {name=MP15 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 460 0 0 {name=l742 lab=copy_nand}
C {devices/lab_pin.sym} 820 430 0 1 {name=l743 lab=VDD}
C {devices/lab_pin.sym} 820 460 0 1 {name=l744 lab=VDD}
C {devices/lab_pin.sym} 820 490 0 1 {name=l745 lab=address_ready}
T {quarter of the 2.0 output PMOS} 780 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 600 0 0 {name=l746 lab=copy_nand}
C {devices/lab_pin.sym} 820 570 0 1 {name=l747 lab=address_ready}
C {devices/lab_pin.sym} 820 600 0 1 {name=l748 lab=VSS}
C {devices/lab_pin.sym} 820 630 0 1 {name=l749 lab=VSS}
T {bin minimum, fall not timed} 780 650 0 0 0.2 0.2 {}

T {------------------------------------------------------------} -200 860 0 0 0.3 0.3 {}
T {Wordline enable} -200 880 0 0 0.3 0.3 {}
T {WLEN_B is a NAND3 of CLK, CE and address_ready. It gates the four PB lines and the replica line in the high predecoder, where DONE ends a read.} -200 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l2001 lab=VDD}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l2002 lab=address_ready}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l2003 lab=WLEN_B}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l2004 lab=VDD}
T {minimum, rise not timed} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=MP22 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1110 0 1 {name=l2005 lab=VDD}
C {devices/lab_pin.sym} 180 1140 0 0 {name=l2006 lab=CE}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l2007 lab=WLEN_B}
C {devices/lab_pin.sym} 220 1140 0 1 {name=l2008 lab=VDD}
T {as MP21} 260 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MP23 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l2009 lab=VDD}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l2010 lab=CLK}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l2011 lab=WLEN_B}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l2012 lab=VDD}
T {CLK falling ends a write, 5 NOR gates on WLEN_B} 460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MN21 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l2017 lab=WLEN_B}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l2018 lab=address_ready}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l2019 lab=enable1}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l2020 lab=VSS}
T {late address_ready nearest the output} 860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1140 0 0 {name=MN22 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1110 0 1 {name=l2021 lab=enable1}
C {devices/lab_pin.sym} 980 1140 0 0 {name=l2022 lab=CE}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l2023 lab=enable2}
C {devices/lab_pin.sym} 1020 1140 0 1 {name=l2024 lab=VSS}
T {three in series into 5 NOR gates} 1060 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MN23 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l2025 lab=enable2}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l2026 lab=CLK}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l2027 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l2028 lab=VSS}
T {as MN22} 1260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MP25 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l2033 lab=VDD}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l2034 lab=WLEN_B}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l2035 lab=WLEN}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l2036 lab=VDD}
T {WEN gate only} 1660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1140 0 0 {name=MN25 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=l2037 lab=WLEN}
C {devices/lab_pin.sym} 1780 1140 0 0 {name=l2038 lab=WLEN_B}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l2039 lab=VSS}
C {devices/lab_pin.sym} 1820 1140 0 1 {name=l2040 lab=VSS}
T {half of MP25} 1860 1130 0 0 0.2 0.2 {}


T {------------------------------------------------------------} -200 1540 0 0 0.3 0.3 {}
T {Write enable} -200 1560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1640 0 0 {name=MP30 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l800 lab=WLEN}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l801 lab=VDD}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l802 lab=VDD}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l803 lab=wen_b}
T {minimum, light load on WLEN} -20 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1640 0 0 {name=MP31 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l804 lab=WE}
C {devices/lab_pin.sym} 220 1610 0 1 {name=l805 lab=VDD}
C {devices/lab_pin.sym} 220 1640 0 1 {name=l806 lab=VDD}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l807 lab=wen_b}
T {minimum} 180 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1780 0 0 {name=MN30 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l808 lab=WLEN}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l809 lab=wen_b}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l810 lab=VSS}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l811 lab=write_stack}
T {WLEN on top, WE settles first} -20 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MN31 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l812 lab=WE}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l813 lab=write_stack}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l814 lab=VSS}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l815 lab=VSS}
T {as MN30} -20 1970 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 1640 0 0 {name=MP32 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1640 0 0 {name=l816 lab=wen_b}
C {devices/lab_pin.sym} 420 1610 0 1 {name=l817 lab=VDD}
C {devices/lab_pin.sym} 420 1640 0 1 {name=l818 lab=VDD}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l819 lab=WEN}
T {16 write driver tails and 20 fF} 380 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1780 0 0 {name=MN32 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 1780 0 0 {name=l820 lab=wen_b}
C {devices/lab_pin.sym} 420 1750 0 1 {name=l821 lab=WEN}
C {devices/lab_pin.sym} 420 1780 0 1 {name=l822 lab=VSS}
C {devices/lab_pin.sym} 420 1810 0 1 {name=l823 lab=VSS}
T {half of MP32} 380 1830 0 0 0.2 0.2 {}

T {------------------------------------------------------------} 800 1540 0 0 0.3 0.3 {}
T {Read enable and write phase} 800 1560 0 0 0.3 0.3 {}
T {RDEN also waits for address_ready. CE and WE change one clock-to-Q after PCH_B rises, and without this term a read followed by a write would pulse RDEN high.} 800 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1640 0 0 {name=MP40 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1640 0 0 {name=l830 lab=WE}
C {devices/lab_pin.sym} 820 1610 0 1 {name=l831 lab=VDD}
C {devices/lab_pin.sym} 820 1640 0 1 {name=l832 lab=VDD}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l833 lab=WEB}
T {RDEN gates only} 780 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1780 0 0 {name=MN40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1780 0 0 {name=l834 lab=WE}
C {devices/lab_pin.sym} 820 1750 0 1 {name=l835 lab=WEB}
C {devices/lab_pin.sym} 820 1780 0 1 {name=l836 lab=VSS}
C {devices/lab_pin.sym} 820 1810 0 1 {name=l837 lab=VSS}
T {RDEN gates only} 780 1830 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 1640 0 0 {name=MP41 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1640 0 0 {name=l838 lab=address_ready}
C {devices/lab_pin.sym} 1020 1610 0 1 {name=l839 lab=VDD}
C {devices/lab_pin.sym} 1020 1640 0 1 {name=l840 lab=VDD}
C {devices/lab_pin.sym} 1020 1670 0 1 {name=l841 lab=rden_b}
T {RDEN fall is not timed} 980 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1640 0 0 {name=MP42 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 1640 0 0 {name=l842 lab=PCH_B}
C {devices/lab_pin.sym} 1220 1610 0 1 {name=l843 lab=VDD}
C {devices/lab_pin.sym} 1220 1640 0 1 {name=l844 lab=VDD}
C {devices/lab_pin.sym} 1220 1670 0 1 {name=l845 lab=rden_b}
T {PCH_B falling clears RDEN, and so X and SE, in the precharge} 1180 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1640 0 0 {name=MP43 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 1640 0 0 {name=l846 lab=WEB}
C {devices/lab_pin.sym} 1420 1610 0 1 {name=l847 lab=VDD}
C {devices/lab_pin.sym} 1420 1640 0 1 {name=l848 lab=VDD}
C {devices/lab_pin.sym} 1420 1670 0 1 {name=l849 lab=rden_b}
T {as MP41} 1380 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1640 0 0 {name=MP44 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 1640 0 0 {name=l850 lab=CE}
C {devices/lab_pin.sym} 1620 1610 0 1 {name=l851 lab=VDD}
C {devices/lab_pin.sym} 1620 1640 0 1 {name=l852 lab=VDD}
C {devices/lab_pin.sym} 1620 1670 0 1 {name=l853 lab=rden_b}
T {as MP41} 1580 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1780 0 0 {name=MN41 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1780 0 0 {name=l854 lab=address_ready}
C {devices/lab_pin.sym} 1020 1750 0 1 {name=l855 lab=rden_b}
C {devices/lab_pin.sym} 1020 1780 0 1 {name=l856 lab=VSS}
C {devices/lab_pin.sym} 1020 1810 0 1 {name=l857 lab=read_upper}
T {four in series, RDEN leads SE by far} 980 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1920 0 0 {name=MN42 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1920 0 0 {name=l858 lab=PCH_B}
C {devices/lab_pin.sym} 1020 1890 0 1 {name=l859 lab=read_upper}
C {devices/lab_pin.sym} 1020 1920 0 1 {name=l860 lab=VSS}
C {devices/lab_pin.sym} 1020 1950 0 1 {name=l861 lab=read_middle}
T {as MN41} 980 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2060 0 0 {name=MN43 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2060 0 0 {name=l862 lab=WEB}
C {devices/lab_pin.sym} 1020 2030 0 1 {name=l863 lab=read_middle}
C {devices/lab_pin.sym} 1020 2060 0 1 {name=l864 lab=VSS}
C {devices/lab_pin.sym} 1020 2090 0 1 {name=l865 lab=read_lower}
T {as MN41} 980 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2200 0 0 {name=MN44 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2200 0 0 {name=l866 lab=CE}
C {devices/lab_pin.sym} 1020 2170 0 1 {name=l867 lab=read_lower}
C {devices/lab_pin.sym} 1020 2200 0 1 {name=l868 lab=VSS}
C {devices/lab_pin.sym} 1020 2230 0 1 {name=l869 lab=VSS}
T {as MN41} 980 2250 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 1640 0 0 {name=MP45 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1640 0 0 {name=l870 lab=rden_b}
C {devices/lab_pin.sym} 1820 1610 0 1 {name=l871 lab=VDD}
C {devices/lab_pin.sym} 1820 1640 0 1 {name=l872 lab=VDD}
C {devices/lab_pin.sym} 1820 1670 0 1 {name=l873 lab=RDEN}
T {set stack and clear of the SE buffer} 1780 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1780 0 0 {name=MN45 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 1780 0 0 {name=l874 lab=rden_b}
C {devices/lab_pin.sym} 1820 1750 0 1 {name=l875 lab=RDEN}
C {devices/lab_pin.sym} 1820 1780 0 1 {name=l876 lab=VSS}
C {devices/lab_pin.sym} 1820 1810 0 1 {name=l877 lab=VSS}
T {half of MP45} 1780 1830 0 0 0.2 0.2 {}


T {------------------------------------------------------------} -200 2340 0 0 0.3 0.3 {}
T {Precharge release} -200 2360 0 0 0.3 0.3 {}
T {PCH_B is held high by CLK, WEN and the replica wordline RWL. RWL falls with every real wordline, so the precharge starts only after the wordlines are off.} -200 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2460 0 0 {name=MP50 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 2460 0 0 {name=l900 lab=RWL}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l901 lab=VDD}
C {devices/lab_pin.sym} 20 2460 0 1 {name=l902 lab=VDD}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l903 lab=hold_upper}
T {three in series, slow on purpose} -20 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MP51 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l904 lab=WEN}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l905 lab=hold_upper}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l906 lab=VDD}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l907 lab=hold_lower}
T {as MP50} -20 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2740 0 0 {name=MP52 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 2740 0 0 {name=l908 lab=CLK}
C {devices/lab_pin.sym} 20 2710 0 1 {name=l909 lab=hold_lower}
C {devices/lab_pin.sym} 20 2740 0 1 {name=l910 lab=VDD}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l911 lab=precharge}
T {CLK falls last in a read} -20 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2880 0 0 {name=MN50 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2880 0 0 {name=l912 lab=CLK}
C {devices/lab_pin.sym} 320 2850 0 1 {name=l913 lab=precharge}
C {devices/lab_pin.sym} 320 2880 0 1 {name=l914 lab=VSS}
C {devices/lab_pin.sym} 320 2910 0 1 {name=l915 lab=VSS}
T {CLK rise ends the precharge} 280 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2880 0 0 {name=MN51 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 2880 0 0 {name=l916 lab=WEN}
C {devices/lab_pin.sym} 620 2850 0 1 {name=l917 lab=precharge}
C {devices/lab_pin.sym} 620 2880 0 1 {name=l918 lab=VSS}
C {devices/lab_pin.sym} 620 2910 0 1 {name=l919 lab=VSS}
T {hold input, rise not timed} 580 2930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2880 0 0 {name=MN52 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 2880 0 0 {name=l920 lab=RWL}
C {devices/lab_pin.sym} 920 2850 0 1 {name=l921 lab=precharge}
C {devices/lab_pin.sym} 920 2880 0 1 {name=l922 lab=VSS}
C {devices/lab_pin.sym} 920 2910 0 1 {name=l923 lab=VSS}
T {light load on the replica wordline} 880 2930 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 2460 0 0 {name=MP53 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2460 0 0 {name=l924 lab=precharge}
C {devices/lab_pin.sym} 1320 2430 0 1 {name=l925 lab=VDD}
C {devices/lab_pin.sym} 1320 2460 0 1 {name=l926 lab=VDD}
C {devices/lab_pin.sym} 1320 2490 0 1 {name=l927 lab=PCH_B}
T {17 precharge cells, SE clear, 30 fF} 1280 2510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2600 0 0 {name=MN53 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 2600 0 0 {name=l928 lab=precharge}
C {devices/lab_pin.sym} 1320 2570 0 1 {name=l929 lab=PCH_B}
C {devices/lab_pin.sym} 1320 2600 0 1 {name=l930 lab=VSS}
C {devices/lab_pin.sym} 1320 2630 0 1 {name=l931 lab=VSS}
T {starts the precharge of 17 columns} 1280 2650 0 0 0.2 0.2 {}
