v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -60 -20 -80 -20 {}
L 4 60 -20 80 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PR dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=RWL dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {PR} -55 -27 0 0 0.15 0.15 {}
T {RWL} 55 -27 0 1 0.15 0.15 {}
T {@symname} -60 -80 0 0 0.2 0.2 {}
T {@name} -60 45 0 0 0.2 0.2 {}
