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
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BL dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BLB dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=SE dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ISO dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=SAO dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=SAOB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {BL} -55 -47 0 0 0.15 0.15 {}
T {BLB} -55 -27 0 0 0.15 0.15 {}
T {SE} -55 -7 0 0 0.15 0.15 {}
T {ISO} -55 13 0 0 0.15 0.15 {}
T {SAO} 55 -47 0 1 0.15 0.15 {}
T {SAOB} 55 -27 0 1 0.15 0.15 {}
T {@symname} -60 -100 0 0 0.2 0.2 {}
T {@name} -60 85 0 0 0.2 0.2 {}
