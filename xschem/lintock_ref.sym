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
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREF dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IRAMP dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=NBIAS dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PBIAS dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 5 -100 0 0 0.2 0.2 {}
T {VREF} -75 -26 0 0 0.15 0.15 {}
T {EN} -75 14 0 0 0.15 0.15 {}
T {IRAMP} 75 -26 0 1 0.15 0.15 {}
T {NBIAS} 75 -6 0 1 0.15 0.15 {}
T {PBIAS} 75 14 0 1 0.15 0.15 {}
T {VDD} 5 -56 0 0 0.15 0.15 {}
T {VSS} 5 44 0 0 0.15 0.15 {}
