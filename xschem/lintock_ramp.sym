v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -40 -120 -40 -100 {}
L 4 0 -120 0 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IRAMP dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VREF dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VRAMP dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VREFS dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=RSTB dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=HOLD dir=in}
B 5 37.5 -122.5 42.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -50 -5 0 0 0.25 0.25 {}
T {@name} 85 -125 0 0 0.2 0.2 {}
T {IRAMP} -75 -46 0 0 0.2 0.2 {}
T {VREF} -75 34 0 0 0.2 0.2 {}
T {VRAMP} 75 -46 0 1 0.2 0.2 {}
T {VREFS} 75 34 0 1 0.2 0.2 {}
T {RSTB} -44 -95 1 0 0.2 0.2 {}
T {HOLD} -4 -95 1 0 0.2 0.2 {}
T {VDD} 36 -95 1 0 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
