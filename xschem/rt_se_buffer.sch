v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_se_buffer.sch: replica bitline threshold and sense enable latch} -400 -560 0 0 0.4 0.4 {}

T {ports} -400 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -420 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -380 -390 0 0 {name=p2 lab=RDEN}
C {devices/ipin.sym} -380 -360 0 0 {name=p3 lab=PCH_B}
C {devices/opin.sym} -300 -420 0 0 {name=p4 lab=SE}
C {devices/opin.sym} -300 -390 0 0 {name=p5 lab=DONE}
C {devices/iopin.sym} -380 -320 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -380 -290 0 0 {name=p7 lab=VSS}

T {threshold stage} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=RBL}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=TRIP}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {ratio 24 to M2 puts Vtrip near 0.82 V at tt} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=TRIP}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=RBL}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
T {minimum, light load on RBL} 60 -310 0 0 0.2 0.2 {}

T {set stack and clear} 400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=PCH_B}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
T {pulls X up against M10 gates} 460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M3 L=0.15 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 lab=TRIP}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l15 lab=NS}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l16 lab=VSS}
T {late input next to X, 40 fF on X} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M4 L=0.15 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l17 lab=NS}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 lab=RDEN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l20 lab=VSS}
T {matches M3 in the stack} 460 -210 0 0 0.2 0.2 {}

T {keeper on X} 800 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l22 lab=SE}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l23 lab=X}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l24 lab=VDD}
T {weak, the set stack overrides it} 860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l25 lab=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l26 lab=SE}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l27 lab=NK}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l28 lab=VSS}
T {holds X low after RDEN falls} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l29 lab=NK}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l30 lab=PCH_B}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l32 lab=VSS}
T {lets go while clearing} 860 -210 0 0 0.2 0.2 {}

T {SE and DONE drivers} 1200 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M9 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l34 lab=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l35 lab=SE}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l36 lab=VDD}
T {17 amplifier footers, isolation gates and SE rails} 1260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=M10 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l37 lab=SE}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l38 lab=X}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l40 lab=VSS}
T {clears SE within the precharge} 1260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M11 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l42 lab=DONE_B}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l43 lab=DONE}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l44 lab=VDD}
T {DONE NOR in rt_control, 10 um of gate} 1660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l45 lab=DONE}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l46 lab=DONE_B}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l48 lab=VSS}
T {half of M11} 1660 -310 0 0 0.2 0.2 {}

T {threshold snap} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l51 lab=TRIP}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l52 lab=VDD}
T {pulls TRIP up once X falls} 60 -50 0 0 0.2 0.2 {}
T {RBL falls slowly, so TRIP would ramp with it. M13 closes a loop through X
that snaps TRIP high once the set stack conducts. It is off while X is high,
so it does not move the threshold.} 0 40 0 0 0.25 0.25 {}

T {DONE gate} 1600 -120 0 0 0.3 0.3 {}
T {DONE takes TRIP and RDEN through a NAND of its own, so the wordline's end
starts from the replica trip and does not wait behind the SE load.} 1600 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -40 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l61 lab=TRIP}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l62 lab=DONE_B}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l63 lab=VDD}
T {clears DONE_B within the precharge} 1660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -40 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l65 lab=RDEN}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l66 lab=DONE_B}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l67 lab=VDD}
T {as M14} 1860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l68 lab=DONE_B}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l69 lab=TRIP}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l70 lab=NDONE}
C {devices/lab_pin.sym} 1620 60 0 1 {name=l71 lab=VSS}
T {straight from the trip, ahead of SE} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l72 lab=NDONE}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l73 lab=RDEN}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l75 lab=VSS}
T {as M16} 1660 150 0 0 0.2 0.2 {}
