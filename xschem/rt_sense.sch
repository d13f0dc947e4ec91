v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_sense.sch: gate-input latch sense amplifier with its own footer} -400 -560 0 0 0.4 0.4 {}

T {ports} -400 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -420 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -380 -390 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -380 -360 0 0 {name=p3 lab=SE}
C {devices/opin.sym} -300 -420 0 0 {name=p4 lab=SAO}
C {devices/opin.sym} -300 -390 0 0 {name=p5 lab=SAOB}
C {devices/iopin.sym} -380 -330 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -380 -300 0 0 {name=p7 lab=VSS}

T {input pair} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M1 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=FB}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=BL}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VSS}
T {3 um2 of gate: its gain ahead of the latch divides the latch offset, BL drives gates only} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2 L=0.5 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=FA}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=BLB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
T {mirror of M1} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=SE}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
T {minimum tail, low pair overdrive at the precharge level divides the latch offset} 60 -210 0 0 0.2 0.2 {}
T {cross-coupled latch} 500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l13 lab=SAO}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l14 lab=SAOB}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l15 lab=FA}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l16 lab=VSS}
T {offset divided by the pair gain, a larger device loads FA and gains nothing} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l17 lab=SAOB}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l18 lab=SAO}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l19 lab=FB}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l20 lab=VSS}
T {mirror of M3} 560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l21 lab=SAO}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l22 lab=SAOB}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l24 lab=VDD}
T {restores the high node} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l25 lab=SAOB}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l26 lab=SAO}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l28 lab=VDD}
T {mirror of M5} 560 -110 0 0 0.2 0.2 {}
T {restore while SE is low} 1000 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M8 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l29 lab=SAO}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l30 lab=SE}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l32 lab=VDD}
T {restores the node within the precharge at ss, M11 restores the pair drain} 1060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M9 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l33 lab=SAOB}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l34 lab=SE}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l36 lab=VDD}
T {mirror of M8} 1060 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l37 lab=S}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l38 lab=SE}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l40 lab=VDD}
T {minimum, holds the tail at VDD so that the pair is off and every read starts alike} 1060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l41 lab=FA}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l42 lab=SE}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l44 lab=VDD}
T {minimum, brings the pair drain to VDD within the precharge, so a read on the 5 ns clock starts as from rest} 1060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l45 lab=FB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l46 lab=SE}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l48 lab=VDD}
T {mirror of M11} 1060 -10 0 0 0.2 0.2 {}
