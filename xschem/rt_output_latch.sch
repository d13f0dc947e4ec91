v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_output_latch.sch: set-reset output latch on the sense nodes} -400 -560 0 0 0.4 0.4 {}
T {The sense nodes drive inverters, never the latch itself: a latch input there
loads SAO and SAOB by its stored state and shifted the amplifier offset by 6 mV.
Inverted inputs into a NOR latch keep the NAND latch function on SAO and SAOB.} -400 -140 0 0 0.25 0.25 {}

T {ports} -400 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -420 0 0 {name=p1 lab=SAO}
C {devices/ipin.sym} -380 -390 0 0 {name=p2 lab=SAOB}
C {devices/opin.sym} -300 -420 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -380 -350 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -380 -320 0 0 {name=p5 lab=VSS}

T {input inverters} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=SAO}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=R}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {trip below the sensing dip} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=R}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=SAO}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
T {holds R low while idle} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M3 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l10 lab=SAOB}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l12 lab=VDD}
T {mirror of M1} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l13 lab=S}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=SAOB}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 lab=VSS}
T {mirror of M2} 360 -310 0 0 0.2 0.2 {}

T {Q = NOR(R, QB)} 700 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l18 lab=R}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l19 lab=N1}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l20 lab=VDD}
T {two-stack raises 10 fF, access time to spare} 760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l21 lab=N1}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l22 lab=QB}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l23 lab=Q}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l24 lab=VDD}
T {late input next to Q} 760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l25 lab=Q}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l26 lab=R}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l28 lab=VSS}
T {clears Q in one stage} 760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l29 lab=Q}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l30 lab=QB}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l32 lab=VSS}
T {same as M7} 1060 -210 0 0 0.2 0.2 {}

T {QB = NOR(S, Q)} 1400 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M9 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l34 lab=S}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l35 lab=N2}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l36 lab=VDD}
T {QB rise is not timed} 1460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M10 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l37 lab=N2}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l38 lab=Q}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l39 lab=QB}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l40 lab=VDD}
T {same as M9} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l41 lab=QB}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l42 lab=S}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l44 lab=VSS}
T {drops QB fast to set Q} 1460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l45 lab=QB}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l46 lab=Q}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l48 lab=VSS}
T {same as M11} 1760 -210 0 0 0.2 0.2 {}
