v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -60 -40 -80 -40 {}
L 4 -60 -20 -80 -20 {}
L 4 60 -40 80 -40 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PA dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PB dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=WL dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {PA} -55 -47 0 0 0.15 0.15 {}
T {PB} -55 -27 0 0 0.15 0.15 {}
T {WL} 55 -47 0 1 0.15 0.15 {}
T {@symname} -60 -100 0 0 0.2 0.2 {}
T {@name} -60 65 0 0 0.2 0.2 {}
