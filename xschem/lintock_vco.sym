v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VCTRL dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=PBIAS dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=EN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=CLK dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {VCTRL} -75 -37 0 0 0.15 0.15 {}
T {PBIAS} -75 -7 0 0 0.15 0.15 {}
T {EN} -75 23 0 0 0.15 0.15 {}
T {CLK} 75 -7 0 1 0.15 0.15 {}
T {VDD} -10 -55 0 0 0.15 0.15 {}
T {VSS} -10 45 0 0 0.15 0.15 {}
