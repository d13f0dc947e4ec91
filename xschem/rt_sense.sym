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
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=BL dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=BLB dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=SE dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=SAO dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=SAOB dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {BL} -55 -107 0 0 0.15 0.15 {}
T {BLB} -55 -87 0 0 0.15 0.15 {}
T {SE} -55 -67 0 0 0.15 0.15 {}
T {SAO} 55 -107 0 1 0.15 0.15 {}
T {SAOB} 55 -87 0 1 0.15 0.15 {}
T {@symname} -60 -160 0 0 0.2 0.2 {}
T {@name} -60 125 0 0 0.2 0.2 {}
