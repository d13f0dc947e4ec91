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
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=A0 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=A1 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=EN_B dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=DONE dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=P0 dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=P1 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=P2 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=P3 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=PR dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {A0} -55 -107 0 0 0.15 0.15 {}
T {A1} -55 -87 0 0 0.15 0.15 {}
T {EN_B} -55 -67 0 0 0.15 0.15 {}
T {DONE} -55 -47 0 0 0.15 0.15 {}
T {P0} 55 -107 0 1 0.15 0.15 {}
T {P1} 55 -87 0 1 0.15 0.15 {}
T {P2} 55 -67 0 1 0.15 0.15 {}
T {P3} 55 -47 0 1 0.15 0.15 {}
T {PR} 55 -27 0 1 0.15 0.15 {}
T {@symname} -60 -160 0 0 0.2 0.2 {}
T {@name} -60 125 0 0 0.2 0.2 {}
