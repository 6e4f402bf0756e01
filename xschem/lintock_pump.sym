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
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 80 0 100 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=UP dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=DN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VCTRL dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=NBIAS dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=PBIAS dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=EN dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=RANGE dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
T {UP} -75 -55 0 0 0.15 0.15 {}
T {DN} -75 -35 0 0 0.15 0.15 {}
T {EN} -75 -15 0 0 0.15 0.15 {}
T {RANGE} -75 5 0 0 0.15 0.15 {}
T {NBIAS} -75 25 0 0 0.15 0.15 {}
T {PBIAS} -75 45 0 0 0.15 0.15 {}
T {VCTRL} 45 -5 0 0 0.15 0.15 {}
T {VDD} 5 -85 0 0 0.15 0.15 {}
T {VSS} 5 75 0 0 0.15 0.15 {}
