v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_row_driver.sch: wordline NAND3 and driver} -200 -420 0 0 0.4 0.4 {}

T {------------------------------------------------------------} -200 -380 0 0 0.3 0.3 {}
T {Ports} -200 -350 0 0 0.3 0.3 {}
C {devices/ipin.sym} -180 -300 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} -180 -270 0 0 {name=p2 lab=PB}
C {devices/ipin.sym} -180 -240 0 0 {name=p3 lab=WLEN}
C {devices/opin.sym} -100 -300 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} -180 -210 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -180 -180 0 0 {name=p6 lab=VSS}

T {------------------------------------------------------------} -200 -120 0 0 0.3 0.3 {}
T {Select NAND3} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MP1 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l1 lab=PA}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 10 0 1 {name=l4 lab=select_b}
T {one pull-up, drives only the inverter} -20 -100 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -20 0 0 {name=MP2 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l5 lab=PB}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 10 0 1 {name=l8 lab=select_b}
T {as MP1} 180 -80 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -20 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -20 0 0 {name=l9 lab=WLEN}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 10 0 1 {name=l12 lab=select_b}
T {WLEN pull-up, ends the wordline soon after DONE} 380 -80 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 120 0 0 {name=l13 lab=WLEN}
C {devices/lab_pin.sym} 20 90 0 1 {name=l14 lab=select_b}
C {devices/lab_pin.sym} 20 120 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 lab=stack_upper}
T {late WLEN on top, three in series} -20 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 120 0 0 {name=l17 lab=PB}
C {devices/lab_pin.sym} 220 90 0 1 {name=l18 lab=stack_upper}
C {devices/lab_pin.sym} 220 120 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 220 150 0 1 {name=l20 lab=stack_lower}
T {as MN1} 180 210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 120 0 0 {name=l21 lab=PA}
C {devices/lab_pin.sym} 420 90 0 1 {name=l22 lab=stack_lower}
C {devices/lab_pin.sym} 420 120 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 150 0 1 {name=l24 lab=VSS}
T {as MN1} 380 210 0 0 0.2 0.2 {}

T {------------------------------------------------------------} 600 -120 0 0 0.3 0.3 {}
T {Wordline driver} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -20 0 0 {name=MP4 L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -20 0 0 {name=l25 lab=select_b}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 720 10 0 1 {name=l28 lab=WL}
T {WL rise near 150 ps into 32 gates of L = 0.8, light select_b} 680 -100 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=MN4 L=0.15 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 120 0 0 {name=l29 lab=select_b}
C {devices/lab_pin.sym} 720 90 0 1 {name=l30 lab=WL}
C {devices/lab_pin.sym} 720 120 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 720 150 0 1 {name=l32 lab=VSS}
T {WL off soon after WLEN falls, limits bitline swing} 680 180 0 0 0.2 0.2 {}
