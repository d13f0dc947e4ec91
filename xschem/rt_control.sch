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
T {Address copy} -200 -80 0 0 0.3 0.3 {}
T {address_ready rises once the address registers have switched and the predecoders have settled, in every cycle, so that WLEN_B never opens the PB lines before their NAND2 outputs are valid, whether CE was high before or not. The copy register is a dfxtp_1 like the address registers, made to toggle in every cycle by an inverter from Q to D, and copy_q carries about the load of an address line. A latch that is open while CLK is low holds its value from before the edge, and a transmission-gate XOR of the two passes copy_q, or its complement copy_d, to address_ready: it rises one clock-to-Q and one pass gate after CLK rises, and falls when the latch opens after CLK falls. WLEN_B then falls one NAND3 later, after the predecoder NAND2 (an inverter and a NAND2 behind its register)} -200 -50 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 100 60 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 10 50 0 0 {name=lc1 lab=CLK}
C {devices/lab_pin.sym} 10 70 0 0 {name=lc2 lab=copy_d}
C {devices/lab_pin.sym} 190 50 0 1 {name=lc3 lab=copy_q}
T {the address registers' cell, clock to Q as theirs} 20 100 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 340 60 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 300 60 0 0 {name=lc4 lab=copy_q}
C {devices/lab_pin.sym} 380 60 0 1 {name=lc5 lab=copy_d}
T {toggles the copy every cycle} 300 100 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtn_1.sym} 600 60 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 50 0 0 {name=lc6 lab=copy_q}
C {devices/lab_pin.sym} 510 70 0 0 {name=lc7 lab=CLK}
C {devices/lab_pin.sym} 690 50 0 1 {name=lc8 lab=copy_last}
T {open while CLK is low, holds the value from before the edge} 520 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 40 0 0 {name=MP60 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 40 0 0 {name=lc9 lab=copy_last}
C {devices/lab_pin.sym} 920 10 0 1 {name=lc10 lab=VDD}
C {devices/lab_pin.sym} 920 40 0 1 {name=lc11 lab=VDD}
C {devices/lab_pin.sym} 920 70 0 1 {name=lc12 lab=last_b}
T {inverter for the pass gates, minimum} 880 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN60 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 200 0 0 {name=lc13 lab=copy_last}
C {devices/lab_pin.sym} 920 170 0 1 {name=lc14 lab=last_b}
C {devices/lab_pin.sym} 920 200 0 1 {name=lc15 lab=VSS}
C {devices/lab_pin.sym} 920 230 0 1 {name=lc16 lab=VSS}
T {minimum} 880 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 40 0 0 {name=MP61 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 40 0 0 {name=lc17 lab=copy_last}
C {devices/lab_pin.sym} 1120 10 0 1 {name=lc18 lab=copy_q}
C {devices/lab_pin.sym} 1120 40 0 1 {name=lc19 lab=VDD}
C {devices/lab_pin.sym} 1120 70 0 1 {name=lc20 lab=address_ready}
T {passes copy_q while copy_last is low} 1080 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN61 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 200 0 0 {name=lc21 lab=last_b}
C {devices/lab_pin.sym} 1120 170 0 1 {name=lc22 lab=copy_q}
C {devices/lab_pin.sym} 1120 200 0 1 {name=lc23 lab=VSS}
C {devices/lab_pin.sym} 1120 230 0 1 {name=lc24 lab=address_ready}
T {into two gates of 3.4 and 1.3 um} 1080 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 40 0 0 {name=MP62 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 40 0 0 {name=lc25 lab=last_b}
C {devices/lab_pin.sym} 1320 10 0 1 {name=lc26 lab=copy_d}
C {devices/lab_pin.sym} 1320 40 0 1 {name=lc27 lab=VDD}
C {devices/lab_pin.sym} 1320 70 0 1 {name=lc28 lab=address_ready}
T {passes copy_d while copy_last is high} 1280 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MN62 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 200 0 0 {name=lc29 lab=copy_last}
C {devices/lab_pin.sym} 1320 170 0 1 {name=lc30 lab=copy_d}
C {devices/lab_pin.sym} 1320 200 0 1 {name=lc31 lab=VSS}
C {devices/lab_pin.sym} 1320 230 0 1 {name=lc32 lab=address_ready}
T {as MN61} 1280 250 0 0 0.2 0.2 {}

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
T {RDEN is the AND of CE, the complement of WE and address_ready. CE and WE change one clock-to-Q after CLK rises, and without address_ready a read followed by a write would pulse RDEN high. address_ready falls after CLK falls, which clears RDEN before PCH_B falls, and then X and SE in the precharge.} 800 1580 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1020 1810 0 1 {name=l857 lab=read_middle}
T {three in series, RDEN leads SE by far} 980 1830 0 0 0.2 0.2 {}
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
T {PCH_B is held high by address_ready, WEN and the replica wordline RWL. The bitlines float only from address_ready to the wordline, so cell leakage in that time leaves no differential of its own at the read, and RWL falls with every real wordline, so the precharge starts only after the wordlines are off.} -200 2380 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} -20 2740 0 0 {name=l908 lab=address_ready}
C {devices/lab_pin.sym} 20 2710 0 1 {name=l909 lab=hold_lower}
C {devices/lab_pin.sym} 20 2740 0 1 {name=l910 lab=VDD}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l911 lab=precharge}
T {address_ready falls last in a read} -20 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2880 0 0 {name=MN50 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 2880 0 0 {name=l912 lab=address_ready}
C {devices/lab_pin.sym} 320 2850 0 1 {name=l913 lab=precharge}
C {devices/lab_pin.sym} 320 2880 0 1 {name=l914 lab=VSS}
C {devices/lab_pin.sym} 320 2910 0 1 {name=l915 lab=VSS}
T {address_ready ends the precharge shortly before the wordline} 280 2930 0 0 0.2 0.2 {}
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
