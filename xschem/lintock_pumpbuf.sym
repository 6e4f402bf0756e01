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
L 4 -80 40 -60 40 {}
L 4 -80 -40 -60 -40 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=NBIAS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=EN dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -50 -5 0 0 0.2 0.2 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
T {+} -55 -30 0 0 0.2 0.2 {}
T {-} -55 10 0 0 0.2 0.2 {}
