v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_se_buffer.sch: replica trip, sense enable and wordline end} -400 -560 0 0 0.4 0.4 {}

T {ports} -400 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -420 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -380 -390 0 0 {name=p2 lab=RWL}
C {devices/ipin.sym} -380 -360 0 0 {name=p3 lab=RDEN}
C {devices/ipin.sym} -380 -330 0 0 {name=p4 lab=PCH_B}
C {devices/opin.sym} -300 -420 0 0 {name=p6 lab=SE}
C {devices/opin.sym} -300 -330 0 0 {name=p9 lab=DONE}
C {devices/iopin.sym} -380 -270 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -380 -240 0 0 {name=p11 lab=VSS}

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
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=RWL}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=RBL}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=VDD}
T {restores RBL as RWL falls} 60 -210 0 0 0.2 0.2 {}

T {set stack and clear} 500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=M3 L=0.15 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l13 lab=X}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l14 lab=TRIP}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l15 lab=NS}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l16 lab=VSS}
T {late input next to X} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M4 L=0.15 W=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l17 lab=NS}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l18 lab=RDEN}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l20 lab=VSS}
T {matches M3} 560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l21 lab=CLR}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l22 lab=PCH_B}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l23 lab=X}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l24 lab=VDD}
T {clears X in the precharge} 560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M18 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l26 lab=RDEN}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l27 lab=CLR}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l28 lab=VDD}
T {only once RDEN is off, no fight with M3} 560 -110 0 0 0.2 0.2 {}

T {keeper on X} 1000 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l30 lab=DONE}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l31 lab=X}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l32 lab=VDD}
T {weak, the set stack overrides it} 1060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l33 lab=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l34 lab=DONE}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l35 lab=NK}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l36 lab=VSS}
T {holds X low after RDEN falls} 1060 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l37 lab=NK}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l38 lab=PCH_B}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l40 lab=VSS}
T {lets go while clearing} 1060 -210 0 0 0.2 0.2 {}

T {DONE driver} 1500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M19 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l42 lab=X}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l43 lab=DONE}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l44 lab=VDD}
T {5 NOR gates of the predecoder} 1560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l45 lab=DONE}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l46 lab=X}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l48 lab=VSS}
T {clears DONE in the precharge} 1560 -310 0 0 0.2 0.2 {}
T {SE driver} 2000 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M9 L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l66 lab=X}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l67 lab=SE}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l68 lab=VDD}
T {SE rise into 16 amplifiers, 46 um of gate, within the wordline-to-SE budget at ss} 2060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -300 0 0 {name=M10 L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l69 lab=SE}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l70 lab=X}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l72 lab=VSS}
T {SE fall starts the restore, not timed; narrow to keep X light} 2060 -310 0 0 0.2 0.2 {}
