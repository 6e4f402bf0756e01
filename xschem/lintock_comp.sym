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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 60 0 80 0 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VRAMP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VREFS dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=CMP dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=DEC dir=out}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 65 -85 0 0 0.2 0.2 {}
T {VRAMP} -55 -26 0 0 0.2 0.2 {}
T {VREFS} -55 14 0 0 0.2 0.2 {}
T {CMP} -24 -55 1 0 0.2 0.2 {}
T {VDD} 16 -55 1 0 0.2 0.2 {}
T {DEC} 55 -6 0 1 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
