v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_precharge.sch: bitline precharge and equalize} -160 -300 0 0 0.4 0.4 {}

T {precharge} -160 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -120 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {restores a written bitline in 1 ns} -160 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l2 lab=PCH_B}
C {devices/lab_pin.sym} -80 -90 0 1 {name=l3 lab=BL}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l4 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror of M1} 140 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l6 lab=PCH_B}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l7 lab=BLB}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l8 lab=VDD}

T {equalize} -160 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 50 120 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls a written bitline pair together for the next read} -10 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 70 90 0 1 {name=l9 lab=BL}
C {devices/lab_pin.sym} 30 120 0 0 {name=l10 lab=PCH_B}
C {devices/lab_pin.sym} 70 150 0 1 {name=l11 lab=BLB}
C {devices/lab_pin.sym} 70 120 0 1 {name=l12 lab=VDD}

T {ports} -460 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -420 -170 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -420 -140 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -420 -110 0 0 {name=p3 lab=PCH_B}
C {devices/iopin.sym} -420 -80 0 0 {name=p4 lab=VDD}
