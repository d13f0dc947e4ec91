v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_predecoder.sch: 2-to-4 AND predecoder} -200 -460 0 0 0.4 0.4 {}

T {------------------------------------------------------------} -200 -420 0 0 0.3 0.3 {}
T {Ports} -200 -390 0 0 0.3 0.3 {}
C {devices/ipin.sym} -180 -340 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -180 -310 0 0 {name=p2 lab=A1}
C {devices/opin.sym} -100 -340 0 0 {name=p3 lab=P0}
C {devices/opin.sym} -100 -310 0 0 {name=p4 lab=P1}
C {devices/opin.sym} -100 -280 0 0 {name=p5 lab=P2}
C {devices/opin.sym} -100 -250 0 0 {name=p6 lab=P3}
C {devices/iopin.sym} -180 -220 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -180 -190 0 0 {name=p8 lab=VSS}

T {------------------------------------------------------------} -200 -120 0 0 0.3 0.3 {}
T {Address complements} -200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -20 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 -20 0 0 {name=l1 lab=A0}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -180 -20 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -180 10 0 1 {name=l4 lab=a0_b}
T {two NAND2 inputs, light on the register} -220 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 120 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 120 0 0 {name=l5 lab=A0}
C {devices/lab_pin.sym} -180 90 0 1 {name=l6 lab=a0_b}
C {devices/lab_pin.sym} -180 120 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 150 0 1 {name=l8 lab=VSS}
T {half of MP1} -220 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -200 280 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 280 0 0 {name=l9 lab=A1}
C {devices/lab_pin.sym} -180 250 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -180 280 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -180 310 0 1 {name=l12 lab=a1_b}
T {as MP1} -220 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 420 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -220 420 0 0 {name=l13 lab=A1}
C {devices/lab_pin.sym} -180 390 0 1 {name=l14 lab=a1_b}
C {devices/lab_pin.sym} -180 420 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -180 450 0 1 {name=l16 lab=VSS}
T {as MN1} -220 470 0 0 0.2 0.2 {}

T {------------------------------------------------------------} 0 -120 0 0 0.3 0.3 {}
T {P0 = not A1 and not A0} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l20 lab=a0_b}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 20 10 0 1 {name=l23 lab=p0_b}
T {output falls only on deselect} -20 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -20 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l24 lab=a1_b}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 120 10 0 1 {name=l27 lab=p0_b}
T {as MP10} 80 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 120 0 0 {name=l28 lab=a0_b}
C {devices/lab_pin.sym} 20 90 0 1 {name=l29 lab=p0_b}
C {devices/lab_pin.sym} 20 120 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l31 lab=stack0}
T {two in series, select edge} -20 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l32 lab=a1_b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=stack0}
C {devices/lab_pin.sym} 20 260 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 20 290 0 1 {name=l35 lab=VSS}
T {as MN10} -20 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l36 lab=p0_b}
C {devices/lab_pin.sym} 20 370 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 20 430 0 1 {name=l39 lab=P0}
T {4 row drivers and 15 fF of wire} -20 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 540 0 0 {name=l40 lab=p0_b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l41 lab=P0}
C {devices/lab_pin.sym} 20 540 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 1 {name=l43 lab=VSS}
T {fast deselect ahead of WLEN} -20 590 0 0 0.2 0.2 {}

T {------------------------------------------------------------} 400 -120 0 0 0.3 0.3 {}
T {P1 = not A1 and A0} 400 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -20 0 0 {name=MP20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l50 lab=A0}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 420 10 0 1 {name=l53 lab=p1_b}
T {as MP10} 380 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -20 0 0 {name=MP21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l54 lab=a1_b}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 520 10 0 1 {name=l57 lab=p1_b}
T {as MP10} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 120 0 0 {name=l58 lab=A0}
C {devices/lab_pin.sym} 420 90 0 1 {name=l59 lab=p1_b}
C {devices/lab_pin.sym} 420 120 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 420 150 0 1 {name=l61 lab=stack1}
T {as MN10} 380 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MN21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 260 0 0 {name=l62 lab=a1_b}
C {devices/lab_pin.sym} 420 230 0 1 {name=l63 lab=stack1}
C {devices/lab_pin.sym} 420 260 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 420 290 0 1 {name=l65 lab=VSS}
T {as MN10} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 400 0 0 {name=l66 lab=p1_b}
C {devices/lab_pin.sym} 420 370 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 420 400 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 420 430 0 1 {name=l69 lab=P1}
T {as MP12} 380 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 540 0 0 {name=MN22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 540 0 0 {name=l70 lab=p1_b}
C {devices/lab_pin.sym} 420 510 0 1 {name=l71 lab=P1}
C {devices/lab_pin.sym} 420 540 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 420 570 0 1 {name=l73 lab=VSS}
T {as MN12} 380 590 0 0 0.2 0.2 {}

T {------------------------------------------------------------} 800 -120 0 0 0.3 0.3 {}
T {P2 = A1 and not A0} 800 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -20 0 0 {name=MP30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -20 0 0 {name=l80 lab=a0_b}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 820 10 0 1 {name=l83 lab=p2_b}
T {as MP10} 780 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -20 0 0 {name=MP31 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l84 lab=A1}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 920 10 0 1 {name=l87 lab=p2_b}
T {as MP10} 880 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 120 0 0 {name=MN30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 120 0 0 {name=l88 lab=a0_b}
C {devices/lab_pin.sym} 820 90 0 1 {name=l89 lab=p2_b}
C {devices/lab_pin.sym} 820 120 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 820 150 0 1 {name=l91 lab=stack2}
T {as MN10} 780 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=MN31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 260 0 0 {name=l92 lab=A1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l93 lab=stack2}
C {devices/lab_pin.sym} 820 260 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 820 290 0 1 {name=l95 lab=VSS}
T {as MN10} 780 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP32 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 400 0 0 {name=l96 lab=p2_b}
C {devices/lab_pin.sym} 820 370 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 820 400 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 820 430 0 1 {name=l99 lab=P2}
T {as MP12} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 540 0 0 {name=MN32 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 540 0 0 {name=l100 lab=p2_b}
C {devices/lab_pin.sym} 820 510 0 1 {name=l101 lab=P2}
C {devices/lab_pin.sym} 820 540 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 820 570 0 1 {name=l103 lab=VSS}
T {as MN12} 780 590 0 0 0.2 0.2 {}

T {------------------------------------------------------------} 1200 -120 0 0 0.3 0.3 {}
T {P3 = A1 and A0} 1200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -20 0 0 {name=MP40 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l110 lab=A0}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l113 lab=p3_b}
T {as MP10} 1180 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -20 0 0 {name=MP41 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l114 lab=A1}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1320 -20 0 1 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 1320 10 0 1 {name=l117 lab=p3_b}
T {as MP10} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MN40 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l118 lab=A0}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l119 lab=p3_b}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l121 lab=stack3}
T {as MN10} 1180 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MN41 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l122 lab=A1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l123 lab=stack3}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l125 lab=VSS}
T {as MN10} 1180 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP42 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l126 lab=p3_b}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l129 lab=P3}
T {as MP12} 1180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=MN42 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l130 lab=p3_b}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l131 lab=P3}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l133 lab=VSS}
T {as MN12} 1180 590 0 0 0.2 0.2 {}
