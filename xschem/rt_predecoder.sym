v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=A0 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=A1 dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=P0 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=P1 dir=out}
B 5 77.5 7.5 82.5 12.5 {name=P2 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=P3 dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {A0} -55 -16 0 0 0.15 0.15 {}
T {A1} -55 4 0 0 0.15 0.15 {}
T {P0} 40 -36 0 0 0.15 0.15 {}
T {P1} 40 -16 0 0 0.15 0.15 {}
T {P2} 40 4 0 0 0.15 0.15 {}
T {P3} 40 24 0 0 0.15 0.15 {}
T {@symname} -60 -70 0 0 0.2 0.2 {}
T {@name} -60 55 0 0 0.2 0.2 {}
