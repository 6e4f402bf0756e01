v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 -60 40 {}
L 4 -60 -40 60 0 {}
L 4 -60 40 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -20 -60 -20 -26.66 {}
L 4 -20 26.66 -20 60 {}
L 4 20 -60 20 -13.33 {}
L 4 20 13.33 20 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=NBIAS dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=EN dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} 30 -40 0 0 0.2 0.2 {}
T {+} -55 -30 0 0 0.2 0.2 {}
T {-} -55 10 0 0 0.2 0.2 {}
T {EN} -17 -55 0 0 0.15 0.15 {}
T {NBIAS} -17 45 0 0 0.15 0.15 {}
