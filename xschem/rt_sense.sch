v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_sense.sch: latch sense amplifier with PMOS bitline isolation} -400 -560 0 0 0.4 0.4 {}

T {ports} -400 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -420 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -380 -390 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -380 -360 0 0 {name=p3 lab=SE}
C {devices/ipin.sym} -380 -330 0 0 {name=p4 lab=ISO}
C {devices/opin.sym} -300 -420 0 0 {name=p5 lab=SAO}
C {devices/opin.sym} -300 -390 0 0 {name=p6 lab=SAOB}
C {devices/iopin.sym} -380 -290 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -380 -260 0 0 {name=p8 lab=VSS}

T {bitline isolation} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=ISO}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=MIDL}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {small load on the bitline} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=MIDL}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=SE}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=SAO}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VDD}
T {matches M6, cuts off as SE rises} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=BLB}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=ISO}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 lab=MIDR}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
T {mirror of M6} 460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l13 lab=MIDR}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 lab=SE}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l15 lab=SAOB}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l16 lab=VDD}
T {mirror of M7} 460 -310 0 0 0.2 0.2 {}

T {cross-coupled latch} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M3 L=0.25 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l18 lab=SAOB}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l19 lab=SAO}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l20 lab=VDD}
T {0.5 um2 gate, half of M1} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 lab=SAO}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=SAOB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l23 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 1 {name=l24 lab=VSS}
T {1 um2 gate, offset sigma near 6.5 mV extracted} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=M4 L=0.25 W=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l26 lab=SAO}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l27 lab=SAOB}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l28 lab=VDD}
T {mirror of M3} 460 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.25 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l29 lab=SAOB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l30 lab=SAO}
C {devices/lab_pin.sym} 420 30 0 1 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 1 {name=l32 lab=VSS}
T {mirror of M1} 460 -10 0 0 0.2 0.2 {}

T {footer} 200 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M5 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 130 0 1 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 180 160 0 0 {name=l34 lab=SE}
C {devices/lab_pin.sym} 220 190 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 160 0 1 {name=l36 lab=VSS}
T {small, SE fans out to 17 amplifiers} 260 150 0 0 0.2 0.2 {}

T {idle pull-ups} 800 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l38 lab=ISOB}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l39 lab=SAO}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l40 lab=VDD}
T {restores the node well within the precharge} 860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l42 lab=ISOB}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l43 lab=SAOB}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l44 lab=VDD}
T {mirror of M10} 860 -310 0 0 0.2 0.2 {}

T {ISO inverter} 800 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l46 lab=ISO}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l47 lab=ISOB}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l48 lab=VDD}
T {drives two small gates} 860 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l49 lab=ISOB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l50 lab=ISO}
C {devices/lab_pin.sym} 820 30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l52 lab=VSS}
T {minimum size} 860 -10 0 0 0.2 0.2 {}
