v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
L 4 -60 -100 -80 -100 {}
L 4 -60 -80 -80 -80 {}
L 4 -60 -60 -80 -60 {}
L 4 -60 -40 -80 -40 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=RBL dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=RWL dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RDEN dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PCH_B dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=SE dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=DONE dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {RBL} -55 -107 0 0 0.15 0.15 {}
T {RWL} -55 -87 0 0 0.15 0.15 {}
T {RDEN} -55 -67 0 0 0.15 0.15 {}
T {PCH_B} -55 -47 0 0 0.15 0.15 {}
T {SE} 55 -107 0 1 0.15 0.15 {}
T {DONE} 55 -87 0 1 0.15 0.15 {}
T {@symname} -60 -160 0 0 0.2 0.2 {}
T {@name} -60 125 0 0 0.2 0.2 {}
