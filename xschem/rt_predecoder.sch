v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_predecoder.sch: 2-to-4 AND predecoder gated by EN_B and DONE, replica output} -400 -560 0 0 0.4 0.4 {}

T {ports} -400 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -380 -420 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -380 -390 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -380 -360 0 0 {name=p3 lab=EN_B}
C {devices/ipin.sym} -380 -330 0 0 {name=p4 lab=DONE}
C {devices/opin.sym} -300 -420 0 0 {name=p5 lab=P0}
C {devices/opin.sym} -300 -390 0 0 {name=p6 lab=P1}
C {devices/opin.sym} -300 -360 0 0 {name=p7 lab=P2}
C {devices/opin.sym} -300 -330 0 0 {name=p8 lab=P3}
C {devices/opin.sym} -300 -300 0 0 {name=p9 lab=PR}
C {devices/iopin.sym} -380 -300 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -380 -270 0 0 {name=p11 lab=VSS}

T {address complements} 0 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=a0_b}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {two NAND2 inputs, light on the register} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=a0_b}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=a1_b}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l13 lab=a1_b}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l16 lab=VSS}

T {output 0} 500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l18 lab=a0_b}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l19 lab=p0_b}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l20 lab=VDD}
T {output falls only on deselect} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l22 lab=a1_b}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l23 lab=p0_b}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MN10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l25 lab=p0_b}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l26 lab=a0_b}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l27 lab=stack0}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MN11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l29 lab=stack0}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l30 lab=a1_b}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP12 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l34 lab=DONE}
C {devices/lab_pin.sym} 520 30 0 1 {name=l35 lab=upper0}
C {devices/lab_pin.sym} 520 0 0 1 {name=l36 lab=VDD}
T {NOR3, DONE settles first} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MP13 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 70 0 1 {name=l37 lab=upper0}
C {devices/lab_pin.sym} 480 100 0 0 {name=l38 lab=p0_b}
C {devices/lab_pin.sym} 520 130 0 1 {name=l39 lab=lower0}
C {devices/lab_pin.sym} 520 100 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MP14 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 170 0 1 {name=l41 lab=lower0}
C {devices/lab_pin.sym} 480 200 0 0 {name=l42 lab=EN_B}
C {devices/lab_pin.sym} 520 230 0 1 {name=l43 lab=P0}
C {devices/lab_pin.sym} 520 200 0 1 {name=l44 lab=VDD}
T {late EN_B next to the output} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 270 0 1 {name=l45 lab=P0}
C {devices/lab_pin.sym} 480 300 0 0 {name=l46 lab=p0_b}
C {devices/lab_pin.sym} 520 330 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MN13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 370 0 1 {name=l49 lab=P0}
C {devices/lab_pin.sym} 480 400 0 0 {name=l50 lab=EN_B}
C {devices/lab_pin.sym} 520 430 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 520 400 0 1 {name=l52 lab=VSS}
T {CLK falling ends a write} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MN14 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 470 0 1 {name=l53 lab=P0}
C {devices/lab_pin.sym} 480 500 0 0 {name=l54 lab=DONE}
C {devices/lab_pin.sym} 520 530 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 520 500 0 1 {name=l56 lab=VSS}
T {the replica trip ends a read} 560 490 0 0 0.2 0.2 {}

T {output 1} 1000 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l58 lab=A0}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l59 lab=p1_b}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l62 lab=a1_b}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l63 lab=p1_b}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MN20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l65 lab=p1_b}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l66 lab=A0}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l67 lab=stack1}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l69 lab=stack1}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l70 lab=a1_b}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP22 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l74 lab=DONE}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l75 lab=upper1}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MP23 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l77 lab=upper1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l78 lab=p1_b}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l79 lab=lower1}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP24 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l81 lab=lower1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l82 lab=EN_B}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l83 lab=P1}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l85 lab=P1}
C {devices/lab_pin.sym} 980 300 0 0 {name=l86 lab=p1_b}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l89 lab=P1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l90 lab=EN_B}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MN24 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l93 lab=P1}
C {devices/lab_pin.sym} 980 500 0 0 {name=l94 lab=DONE}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l96 lab=VSS}

T {output 2} 1500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MP30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l98 lab=a0_b}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l99 lab=p2_b}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MP31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l102 lab=A1}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l103 lab=p2_b}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MN30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l105 lab=p2_b}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l106 lab=a0_b}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l107 lab=stack2}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=MN31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l109 lab=stack2}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l110 lab=A1}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP32 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l114 lab=DONE}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l115 lab=upper2}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MP33 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l117 lab=upper2}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l118 lab=p2_b}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l119 lab=lower2}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MP34 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l121 lab=lower2}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l122 lab=EN_B}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l123 lab=P2}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN32 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l125 lab=P2}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l126 lab=p2_b}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MN33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l129 lab=P2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l130 lab=EN_B}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MN34 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l133 lab=P2}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l134 lab=DONE}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l136 lab=VSS}

T {output 3} 2000 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MP40 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l138 lab=A0}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l139 lab=p3_b}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MP41 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l142 lab=A1}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l143 lab=p3_b}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MN40 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l145 lab=p3_b}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l146 lab=A0}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l147 lab=stack3}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MN41 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l149 lab=stack3}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l150 lab=A1}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP42 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l154 lab=DONE}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l155 lab=upper3}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MP43 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l157 lab=upper3}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l158 lab=p3_b}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l159 lab=lower3}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MP44 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l161 lab=lower3}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l162 lab=EN_B}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l163 lab=P3}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MN42 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l165 lab=P3}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l166 lab=p3_b}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MN43 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l169 lab=P3}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l170 lab=EN_B}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MN44 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l173 lab=P3}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l174 lab=DONE}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l176 lab=VSS}

T {replica output} 2500 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -400 0 0 {name=MP52 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l178 lab=DONE}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l179 lab=upper_r}
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l180 lab=VDD}
T {as the P outputs, always selected} 2560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MP53 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l181 lab=upper_r}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l183 lab=lower_r}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l184 lab=VDD}
T {held on; 2.2 um sets RWL 15 to 45 ps ahead of the wordline, about 20 ps for every 0.2 um} 2560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=MP54 L=0.15 W=2.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l185 lab=lower_r}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l186 lab=EN_B}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l187 lab=PR}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=MN53 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=l189 lab=PR}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l190 lab=EN_B}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MN54 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l193 lab=PR}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l194 lab=DONE}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l196 lab=VSS}
