v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_bitcell.sch: six-transistor storage cell at logic rules} -160 -380 0 0 0.4 0.4 {}

T {access, Q side} -160 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=M1 L=0.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum width, L = 0.8 sets about 60 uA read current} -160 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l1 lab=BL}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l2 lab=WL}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l3 lab=Q}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l4 lab=VSS}

T {access, QB side} 340 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2 L=0.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror of M1} 340 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 lab=WL}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l7 lab=QB}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l8 lab=VSS}

T {pull-ups} -160 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M5 L=1.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L twice the access L, so a write wins} -60 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=QB}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=Q}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M6 L=1.6 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror of M5} 240 150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 70 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 lab=QB}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 lab=VDD}

T {pull-downs} -160 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cell ratio 2 against the access device} -60 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=Q}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 lab=QB}
C {devices/lab_pin.sym} 20 350 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror of M3} 240 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 290 0 1 {name=l21 lab=QB}
C {devices/lab_pin.sym} 280 320 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 320 350 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 320 0 1 {name=l24 lab=VSS}

T {ports} -460 -310 0 0 0.3 0.3 {}
C {devices/iopin.sym} -420 -260 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -420 -230 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -420 -200 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -420 -170 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -420 -140 0 0 {name=p5 lab=VSS}
