v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
L 4 70 40 90 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=CLK dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=CE dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=WE dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=RWL dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=PCH_B dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=WLEN_B dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=WEN dir=out}
B 5 87.5 17.5 92.5 22.5 {name=RDEN dir=out}
B 5 87.5 37.5 92.5 42.5 {name=WEB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CLK} -65 -46 0 0 0.15 0.15 {}
T {CE} -65 -26 0 0 0.15 0.15 {}
T {WE} -65 -6 0 0 0.15 0.15 {}
T {RWL} -65 34 0 0 0.15 0.15 {}
T {PCH_B} 30 -46 0 0 0.15 0.15 {}
T {WLEN_B} 35 -26 0 0 0.15 0.15 {}
T {WEN} 40 -6 0 0 0.15 0.15 {}
T {RDEN} 35 14 0 0 0.15 0.15 {}
T {WEB} 40 34 0 0 0.15 0.15 {}
T {@symname} -70 -80 0 0 0.2 0.2 {}
T {@name} -70 65 0 0 0.2 0.2 {}
