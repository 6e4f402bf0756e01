v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mclockp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mclockn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mtail L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {resolves 0.1 mV within 6.4 ns at ss, 1.62 V and -40 C; 0.5 um took over a period} 340 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=Minramp L=2 W=18 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {36 um2 keeps the offset sigma near 2 mV} 540 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=RAMPMID}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=Minref L=2 W=18 nf=1 mult=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 nrd=0.0161 nrs=0.0161 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=REFMID}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=VREFS}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mlatchpramp L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide latch devices for offset} 940 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=RAMPOUT}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=REFOUT}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=RAMPMID}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mlatchpref L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=REFOUT}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=RAMPOUT}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=REFMID}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Mlatchnramp L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=RAMPOUT}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=REFOUT}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mlatchnref L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=REFOUT}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=RAMPOUT}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mclearrampmid L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l37 sig_type=std_logic lab=RAMPMID}
C {lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 220 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mclearrefmid L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 sig_type=std_logic lab=REFMID}
C {lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 420 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mclearrampout L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 sig_type=std_logic lab=RAMPOUT}
C {lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 620 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mclearrefout L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l49 sig_type=std_logic lab=REFOUT}
C {lab_pin.sym} 780 200 0 0 {name=l50 sig_type=std_logic lab=CMPB}
C {lab_pin.sym} 820 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=Msetpa L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds DEC until the next compare} 940 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 230 0 0 {name=l53 sig_type=std_logic lab=set_mid}
C {lab_pin.sym} 980 200 0 0 {name=l54 sig_type=std_logic lab=REFOUT}
C {lab_pin.sym} 1020 170 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=Msetpb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l57 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 1180 200 0 0 {name=l58 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 1220 170 0 0 {name=l59 sig_type=std_logic lab=set_mid}
C {lab_pin.sym} 1220 200 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=Msetna L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l61 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 1380 200 0 0 {name=l62 sig_type=std_logic lab=REFOUT}
C {lab_pin.sym} 1420 230 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Msetnb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=DEC}
C {lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 20 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=Mclearpa L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l69 sig_type=std_logic lab=clear_mid}
C {lab_pin.sym} 180 400 0 0 {name=l70 sig_type=std_logic lab=RAMPOUT}
C {lab_pin.sym} 220 370 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=Mclearpb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l73 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 380 400 0 0 {name=l74 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 420 370 0 0 {name=l75 sig_type=std_logic lab=clear_mid}
C {lab_pin.sym} 420 400 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=Mclearna L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l77 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 580 400 0 0 {name=l78 sig_type=std_logic lab=RAMPOUT}
C {lab_pin.sym} 620 430 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=Mclearnb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l81 sig_type=std_logic lab=DECB}
C {lab_pin.sym} 780 400 0 0 {name=l82 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 820 430 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VRAMP}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VREFS}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=CMP}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=DEC}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=VSS}
