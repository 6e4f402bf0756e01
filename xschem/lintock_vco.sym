v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -45 -80 -45 {}
L 4 -100 -15 -80 -15 {}
L 4 -100 15 -80 15 {}
L 4 -100 45 -80 45 {}
L 4 80 0 100 0 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -47.5 -97.5 -42.5 {name=VCTRL dir=in}
B 5 -102.5 -17.5 -97.5 -12.5 {name=PBIAS dir=in}
B 5 -102.5 12.5 -97.5 17.5 {name=EN dir=in}
B 5 -102.5 42.5 -97.5 47.5 {name=RANGE dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=CLK dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 85 -90 0 0 0.2 0.2 {}
T {VCTRL} -75 -52 0 0 0.15 0.15 {}
T {PBIAS} -75 -22 0 0 0.15 0.15 {}
T {EN} -75 8 0 0 0.15 0.15 {}
T {RANGE} -75 38 0 0 0.15 0.15 {}
T {CLK} 75 -7 0 1 0.15 0.15 {}
T {VDD} -10 -65 0 0 0.15 0.15 {}
T {VSS} -10 55 0 0 0.15 0.15 {}
