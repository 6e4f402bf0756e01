v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EN low lifts pb to VDD and turns the tail off} -560 -290 0 0 0.25 0.25 {}
T {1:1 tail mirror, L=1} -120 -440 0 0 0.25 0.25 {}
T {tail current about half of I_B,
from a long copy of NBIAS} -560 240 0 0 0.25 0.25 {}
T {lvt pair with its wells on VDD: the body effect
lifts the tail, so the input range reaches VSS.
L=2 here and L=4 in the load give 37 dB} 300 -260 0 0 0.25 0.25 {}
T {lvt load keeps the pair saturated
with the input at 0.15 V} -60 190 0 0 0.25 0.25 {}
T {dominant pole, 0.97 pF,
keeps the phase margin above 72 deg} 440 110 0 0 0.25 0.25 {}
N -520 -400 -380 -400 {}
N -380 -400 -180 -400 {}
N -180 -400 120 -400 {}
N -380 -400 -380 -360 {}
N -180 -400 -180 -360 {}
N 120 -400 120 -360 {}
N -520 -330 -420 -330 {}
N -380 -330 -350 -330 {}
N -180 -330 -210 -330 {}
N 120 -330 150 -330 {}
N -380 -300 -380 -260 {}
N -380 -260 -180 -260 {}
N -180 -300 -180 -260 {}
N -180 -260 -100 -260 {}
N -100 -260 -100 -330 {}
N -140 -330 -100 -330 {}
N -100 -330 80 -330 {}
N -180 -260 -180 170 {}
N -520 200 -220 200 {}
N -180 200 -150 200 {}
N 120 -300 120 -200 {}
N 20 -200 120 -200 {}
N 120 -200 220 -200 {}
N 20 -200 20 -160 {}
N 220 -200 220 -160 {}
N -120 -130 -20 -130 {}
N 260 -130 360 -130 {}
N 20 -130 50 -130 {}
N 220 -130 190 -130 {}
N 20 -100 20 40 {}
N 20 40 20 100 {}
N 20 40 120 40 {}
N 120 40 120 130 {}
N 60 130 120 130 {}
N 120 130 180 130 {}
N 20 130 -10 130 {}
N 220 130 250 130 {}
N 220 -100 220 0 {}
N 220 0 220 100 {}
N 220 0 400 0 {}
N 400 0 480 0 {}
N 400 0 400 30 {}
N 20 160 20 300 {}
N 220 160 220 300 {}
N 400 90 400 300 {}
N -180 230 -180 300 {}
N -520 300 -180 300 {}
N -180 300 20 300 {}
N 20 300 220 300 {}
N 220 300 400 300 {}
C {ipin.sym} -520 -330 0 0 {name=p5 lab=EN}
C {ipin.sym} -120 -130 0 0 {name=p1 lab=INP}
C {ipin.sym} 360 -130 0 1 {name=p2 lab=INN}
C {ipin.sym} -520 200 0 0 {name=p4 lab=NBIAS}
C {opin.sym} 480 0 0 0 {name=p3 lab=OUT}
C {iopin.sym} -520 -400 0 1 {name=p6 lab=VDD}
C {iopin.sym} -520 300 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -330 0 0 {name=Moff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -350 -330 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -160 -330 0 1 {name=Mpdiode L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -210 -330 0 0 {name=l2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -330 0 0 {name=Mtail L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 -330 0 1 {name=l3 lab=VDD}
C {lab_wire.sym} -100 -260 0 0 {name=l4 lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=Mbias L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -150 200 0 1 {name=l5 lab=VSS}
C {lab_wire.sym} 60 -200 0 0 {name=l6 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -130 0 0 {name=Minp L=2 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 50 -130 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -130 0 1 {name=Minn L=2 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 190 -130 0 0 {name=l8 lab=VDD}
C {lab_wire.sym} 60 40 0 0 {name=l9 lab=mirror}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 130 0 1 {name=Mloaddiode L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -10 130 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 130 0 0 {name=Mload L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 250 130 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 60 0 0 {name=Ccomp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
