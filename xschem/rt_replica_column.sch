v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rt_replica_column.sch: replica bitline with sixteen discharging cells} -160 -200 0 0 0.4 0.4 {}

T {replica cells, k = 16} -160 -120 0 0 0.3 0.3 {}
T {All 16 cells discharge RBL, so RWL carries the same 32 access gates as a wordline and k I_cell is about 1 mA at tt.} -160 -90 0 0 0.25 0.25 {}
C {rt_replica_cell.sym} 0 0 0 0 {name=xr1}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 lab=RBL}
C {devices/lab_pin.sym} 60 -20 0 1 {name=l2 lab=RBLB}
C {devices/lab_pin.sym} -60 20 0 0 {name=l3 lab=RWL}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 0 60 0 0 {name=l5 lab=VSS}

C {rt_replica_cell.sym} 200 0 0 0 {name=xr2}
C {devices/lab_pin.sym} 140 -20 0 0 {name=l6 lab=RBL}
C {devices/lab_pin.sym} 260 -20 0 1 {name=l7 lab=RBLB}
C {devices/lab_pin.sym} 140 20 0 0 {name=l8 lab=RWL}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 200 60 0 0 {name=l10 lab=VSS}

C {rt_replica_cell.sym} 400 0 0 0 {name=xr3}
C {devices/lab_pin.sym} 340 -20 0 0 {name=l11 lab=RBL}
C {devices/lab_pin.sym} 460 -20 0 1 {name=l12 lab=RBLB}
C {devices/lab_pin.sym} 340 20 0 0 {name=l13 lab=RWL}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 400 60 0 0 {name=l15 lab=VSS}

C {rt_replica_cell.sym} 600 0 0 0 {name=xr4}
C {devices/lab_pin.sym} 540 -20 0 0 {name=l16 lab=RBL}
C {devices/lab_pin.sym} 660 -20 0 1 {name=l17 lab=RBLB}
C {devices/lab_pin.sym} 540 20 0 0 {name=l18 lab=RWL}
C {devices/lab_pin.sym} 600 -60 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 600 60 0 0 {name=l20 lab=VSS}

C {rt_replica_cell.sym} 800 0 0 0 {name=xr5}
C {devices/lab_pin.sym} 740 -20 0 0 {name=l21 lab=RBL}
C {devices/lab_pin.sym} 860 -20 0 1 {name=l22 lab=RBLB}
C {devices/lab_pin.sym} 740 20 0 0 {name=l23 lab=RWL}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 800 60 0 0 {name=l25 lab=VSS}

C {rt_replica_cell.sym} 1000 0 0 0 {name=xr6}
C {devices/lab_pin.sym} 940 -20 0 0 {name=l26 lab=RBL}
C {devices/lab_pin.sym} 1060 -20 0 1 {name=l27 lab=RBLB}
C {devices/lab_pin.sym} 940 20 0 0 {name=l28 lab=RWL}
C {devices/lab_pin.sym} 1000 -60 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l30 lab=VSS}

C {rt_replica_cell.sym} 0 280 0 0 {name=xr7}
C {devices/lab_pin.sym} -60 260 0 0 {name=l31 lab=RBL}
C {devices/lab_pin.sym} 60 260 0 1 {name=l32 lab=RBLB}
C {devices/lab_pin.sym} -60 300 0 0 {name=l33 lab=RWL}
C {devices/lab_pin.sym} 0 220 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 0 340 0 0 {name=l35 lab=VSS}

C {rt_replica_cell.sym} 200 280 0 0 {name=xr8}
C {devices/lab_pin.sym} 140 260 0 0 {name=l36 lab=RBL}
C {devices/lab_pin.sym} 260 260 0 1 {name=l37 lab=RBLB}
C {devices/lab_pin.sym} 140 300 0 0 {name=l38 lab=RWL}
C {devices/lab_pin.sym} 200 220 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 200 340 0 0 {name=l40 lab=VSS}

C {rt_replica_cell.sym} 400 280 0 0 {name=xr9}
C {devices/lab_pin.sym} 340 260 0 0 {name=l41 lab=RBL}
C {devices/lab_pin.sym} 460 260 0 1 {name=l42 lab=RBLB}
C {devices/lab_pin.sym} 340 300 0 0 {name=l43 lab=RWL}
C {devices/lab_pin.sym} 400 220 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 400 340 0 0 {name=l45 lab=VSS}

C {rt_replica_cell.sym} 600 280 0 0 {name=xr10}
C {devices/lab_pin.sym} 540 260 0 0 {name=l46 lab=RBL}
C {devices/lab_pin.sym} 660 260 0 1 {name=l47 lab=RBLB}
C {devices/lab_pin.sym} 540 300 0 0 {name=l48 lab=RWL}
C {devices/lab_pin.sym} 600 220 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 600 340 0 0 {name=l50 lab=VSS}

C {rt_replica_cell.sym} 800 280 0 0 {name=xr11}
C {devices/lab_pin.sym} 740 260 0 0 {name=l51 lab=RBL}
C {devices/lab_pin.sym} 860 260 0 1 {name=l52 lab=RBLB}
C {devices/lab_pin.sym} 740 300 0 0 {name=l53 lab=RWL}
C {devices/lab_pin.sym} 800 220 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 800 340 0 0 {name=l55 lab=VSS}

C {rt_replica_cell.sym} 0 480 0 0 {name=xr12}
C {devices/lab_pin.sym} -60 460 0 0 {name=l56 lab=RBL}
C {devices/lab_pin.sym} 60 460 0 1 {name=l57 lab=RBLB}
C {devices/lab_pin.sym} -60 500 0 0 {name=l58 lab=RWL}
C {devices/lab_pin.sym} 0 420 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 0 540 0 0 {name=l60 lab=VSS}

C {rt_replica_cell.sym} 200 480 0 0 {name=xr13}
C {devices/lab_pin.sym} 140 460 0 0 {name=l61 lab=RBL}
C {devices/lab_pin.sym} 260 460 0 1 {name=l62 lab=RBLB}
C {devices/lab_pin.sym} 140 500 0 0 {name=l63 lab=RWL}
C {devices/lab_pin.sym} 200 420 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 200 540 0 0 {name=l65 lab=VSS}

C {rt_replica_cell.sym} 400 480 0 0 {name=xr14}
C {devices/lab_pin.sym} 340 460 0 0 {name=l66 lab=RBL}
C {devices/lab_pin.sym} 460 460 0 1 {name=l67 lab=RBLB}
C {devices/lab_pin.sym} 340 500 0 0 {name=l68 lab=RWL}
C {devices/lab_pin.sym} 400 420 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 400 540 0 0 {name=l70 lab=VSS}

C {rt_replica_cell.sym} 600 480 0 0 {name=xr15}
C {devices/lab_pin.sym} 540 460 0 0 {name=l71 lab=RBL}
C {devices/lab_pin.sym} 660 460 0 1 {name=l72 lab=RBLB}
C {devices/lab_pin.sym} 540 500 0 0 {name=l73 lab=RWL}
C {devices/lab_pin.sym} 600 420 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 600 540 0 0 {name=l75 lab=VSS}

C {rt_replica_cell.sym} 800 480 0 0 {name=xr16}
C {devices/lab_pin.sym} 740 460 0 0 {name=l76 lab=RBL}
C {devices/lab_pin.sym} 860 460 0 1 {name=l77 lab=RBLB}
C {devices/lab_pin.sym} 740 500 0 0 {name=l78 lab=RWL}
C {devices/lab_pin.sym} 800 420 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 800 540 0 0 {name=l80 lab=VSS}


T {ports} -460 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -420 -70 0 0 {name=p1 lab=RBL}
C {devices/iopin.sym} -420 -40 0 0 {name=p2 lab=RBLB}
C {devices/ipin.sym} -420 -10 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} -420 20 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -420 50 0 0 {name=p5 lab=VSS}
