v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_write_driver.sch: gated bitline pull-down for writes} -160 -380 0 0 0.4 0.4 {}

T {data complement} -160 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {twice the N, balanced edges} -40 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l2 lab=D}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l3 lab=DB}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l4 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, D settles before WEN} -40 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l5 lab=DB}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l8 lab=VSS}

T {data steering} -160 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls BL to 0 through the tail} -160 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 70 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} -120 100 0 0 {name=l10 lab=DB}
C {devices/lab_pin.sym} -80 130 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} -80 100 0 1 {name=l12 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror of M1 for BLB} 140 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l13 lab=BLB}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 220 130 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}

T {enable} -160 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 320 0 0 {name=M3 L=0.15 W=2.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {shared tail, wider than either leg} -10 380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 70 290 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 30 320 0 0 {name=l18 lab=WEN}
C {devices/lab_pin.sym} 70 350 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 70 320 0 1 {name=l20 lab=VSS}

T {ports} -460 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -420 -250 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -420 -220 0 0 {name=p2 lab=WEN}
C {devices/iopin.sym} -420 -190 0 0 {name=p3 lab=BL}
C {devices/iopin.sym} -420 -160 0 0 {name=p4 lab=BLB}
C {devices/iopin.sym} -420 -130 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -420 -100 0 0 {name=p6 lab=VSS}
