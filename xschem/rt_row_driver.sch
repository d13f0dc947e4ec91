v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_row_driver.sch: wordline NAND2 and driver} -400 -560 0 0 0.4 0.4 {}

T {ports} -400 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -420 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} -380 -390 0 0 {name=p2 lab=PB}
C {devices/opin.sym} -300 -420 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -380 -360 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -380 -330 0 0 {name=p5 lab=VSS}

T {select NAND2} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=PA}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=select_b}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {PA changes only between accesses} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=select_b}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VDD}
T {gated PB ends the wordline} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=select_b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=stack}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
T {late gated PB nearest the output} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 lab=stack}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 lab=PA}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 lab=VSS}
T {as MN1} 60 -110 0 0 0.2 0.2 {}

T {wordline driver} 500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MP4 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l18 lab=select_b}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l19 lab=WL}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l20 lab=VDD}
T {WL rise into 32 access gates of L = 0.8 um} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MN4 L=0.15 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l21 lab=WL}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l22 lab=select_b}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l24 lab=VSS}
T {fast wordline end} 560 -310 0 0 0.2 0.2 {}
