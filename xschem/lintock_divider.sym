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
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=C2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=RANGE dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=ENB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=CLKOUT dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -50 -15 0 0 0.15 0.15 {}
T {@name} 65 -70 0 0 0.2 0.2 {}
T {C2} -55 -37 0 0 0.15 0.15 {}
T {RANGE} -55 -7 0 0 0.15 0.15 {}
T {ENB} -55 23 0 0 0.15 0.15 {}
T {CLKOUT} 55 -7 0 1 0.15 0.15 {}
T {VDD} -10 -45 0 0 0.15 0.15 {}
T {VSS} -10 35 0 0 0.15 0.15 {}
