v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=NBIAS}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
T {tail bias, about half of I_B through the long nbias copy} -1400 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mbias L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=NBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mpdiode L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mtail L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Moff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=EN}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {lvt pair with its well on VDD, whose body effect lifts the tail, so the input range reaches VSS} -1400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=Minp L=2 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=mirror}
C {lab_pin.sym} 820 -30 0 0 {name=l18 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=Minn L=2 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=OUT}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
T {lvt load keeps the pair saturated with the input at 0.15 V} -1400 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Mloaddiode L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=mirror}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=mirror}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=Mload L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {dominant pole} -1400 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Ccomp model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 1600 30 0 0 {name=l34 lab=VSS}
