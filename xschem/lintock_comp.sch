v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} 200 -640 0 0 0.5 0.5 {}
T {output latch, holds DEC until the next compare} 1720 -400 0 0 0.3 0.3 {}
T {W=2 for speed; W=0.5 kept the previous
decision at ss, 1.62 V and -40 C} 1040 -460 0 0 0.2 0.2 {}
T {lvt for headroom at VREF. 1.5 um2 per input, split
in halves for a common-centroid quad, adds about 0.14%
of C to the ramp node. L=0.5 for speed: with the drawn
wiring, 0.3 mV resolves in 6.8 ns at ss, 1.62 V, -40 C,
where L=1 took 12 ns and the slow die did not lock} 1360 -330 0 0 0.2 0.2 {}
T {wide latch devices, for offset} 1180 -40 0 0 0.2 0.2 {}
T {W=0.5 loads the latch nodes little; every
inner node is cleared while CMP is low} 440 380 0 0 0.2 0.2 {}
T {clock inverter for the tail
and the clear switches} 360 -470 0 0 0.2 0.2 {}
T {small devices, DEC only drives
one logic input} 1780 -360 0 0 0.2 0.2 {}
N 200 -500 2560 -500 {lab=VDD}
N 200 500 2560 500 {lab=VSS}
N 200 0 260 0 {lab=CMP}
N 260 -380 260 380 {lab=CMP}
N 260 -380 280 -380 {lab=CMP}
N 260 380 280 380 {lab=CMP}
N 320 -500 320 -410 {lab=VDD}
N 320 -350 320 350 {lab=CMPB}
N 320 410 320 500 {lab=VSS}
N 320 -380 340 -380 {lab=VDD}
N 320 380 340 380 {lab=VSS}
N 320 -300 940 -300 {lab=CMPB}
N 940 -400 940 -300 {lab=CMPB}
N 940 -400 960 -400 {lab=CMPB}
N 1000 -500 1000 -430 {lab=VDD}
N 1000 -400 1020 -400 {lab=VDD}
N 1000 -370 1000 -280 {lab=TAIL}
N 740 -280 1260 -280 {lab=TAIL}
N 740 -280 740 -250 {lab=TAIL}
N 1260 -280 1260 -250 {lab=TAIL}
N 880 -280 880 -250 {lab=TAIL}
N 1120 -280 1120 -250 {lab=TAIL}
N 880 -220 900 -220 {lab=VDD}
N 740 -220 760 -220 {lab=VDD}
N 1120 -220 1100 -220 {lab=VDD}
N 1260 -220 1240 -220 {lab=VDD}
N 400 -220 700 -220 {lab=VRAMP}
N 700 -220 700 -270 {lab=VRAMP}
N 700 -270 840 -270 {lab=VRAMP}
N 840 -270 840 -220 {lab=VRAMP}
N 1300 -220 1640 -220 {lab=VREFS}
N 1300 -220 1300 -270 {lab=VREFS}
N 1160 -270 1300 -270 {lab=VREFS}
N 1160 -270 1160 -220 {lab=VREFS}
N 880 -190 880 -90 {lab=RAMPMID}
N 740 -190 740 -170 {lab=RAMPMID}
N 740 -170 880 -170 {lab=RAMPMID}
N 1120 -190 1120 -90 {lab=REFMID}
N 1260 -190 1260 -170 {lab=REFMID}
N 1120 -170 1260 -170 {lab=REFMID}
N 880 -60 860 -60 {lab=VDD}
N 1120 -60 1140 -60 {lab=VDD}
N 880 -30 880 110 {lab=RAMPOUT}
N 1120 -30 1120 110 {lab=REFOUT}
N 880 140 860 140 {lab=VSS}
N 1120 140 1140 140 {lab=VSS}
N 880 170 880 500 {lab=VSS}
N 1120 170 1120 500 {lab=VSS}
N 920 -60 920 140 {lab=REFOUT}
N 1080 -60 1080 140 {lab=RAMPOUT}
N 920 20 1120 60 {lab=REFOUT}
N 1080 20 880 60 {lab=RAMPOUT}
N 600 250 600 80 {lab=RAMPOUT}
N 600 80 880 80 {lab=RAMPOUT}
N 600 310 600 500 {lab=VSS}
N 600 280 620 280 {lab=VSS}
N 520 90 520 -140 {lab=RAMPMID}
N 520 -140 880 -140 {lab=RAMPMID}
N 520 150 520 500 {lab=VSS}
N 520 120 500 120 {lab=VSS}
N 560 120 560 280 {lab=CMPB}
N 320 200 560 200 {lab=CMPB}
N 1400 250 1400 80 {lab=REFOUT}
N 1120 80 1400 80 {lab=REFOUT}
N 1400 310 1400 500 {lab=VSS}
N 1400 280 1380 280 {lab=VSS}
N 1480 90 1480 -140 {lab=REFMID}
N 1120 -140 1480 -140 {lab=REFMID}
N 1480 150 1480 500 {lab=VSS}
N 1480 120 1500 120 {lab=VSS}
N 1440 120 1440 280 {lab=CMPB}
N 1440 200 1560 200 {lab=CMPB}
N 1820 -500 1820 -230 {lab=VDD}
N 1820 -170 1820 -110 {lab=clear_mid}
N 1820 -50 1820 110 {lab=DECB}
N 1820 60 1960 60 {lab=DECB}
N 1960 60 1960 110 {lab=DECB}
N 1820 170 1820 500 {lab=VSS}
N 1960 170 1960 500 {lab=VSS}
N 1820 -200 1840 -200 {lab=VDD}
N 1820 -80 1800 -80 {lab=VDD}
N 1820 140 1840 140 {lab=VSS}
N 1960 140 1940 140 {lab=VSS}
N 1760 -200 1760 140 {lab=RAMPOUT}
N 1760 -200 1780 -200 {lab=RAMPOUT}
N 1760 140 1780 140 {lab=RAMPOUT}
N 1720 0 1760 0 {lab=RAMPOUT}
N 2020 -80 2020 140 {lab=DEC}
N 1860 -80 2020 -80 {lab=DEC}
N 2000 140 2020 140 {lab=DEC}
N 2380 -500 2380 -230 {lab=VDD}
N 2380 -170 2380 -110 {lab=set_mid}
N 2380 -50 2380 110 {lab=DEC}
N 2240 60 2380 60 {lab=DEC}
N 2240 60 2240 110 {lab=DEC}
N 2380 170 2380 500 {lab=VSS}
N 2240 170 2240 500 {lab=VSS}
N 2380 -200 2360 -200 {lab=VDD}
N 2380 -80 2400 -80 {lab=VDD}
N 2380 140 2360 140 {lab=VSS}
N 2240 140 2260 140 {lab=VSS}
N 2440 -200 2440 140 {lab=REFOUT}
N 2420 -200 2440 -200 {lab=REFOUT}
N 2420 140 2440 140 {lab=REFOUT}
N 2440 -120 2480 -120 {lab=REFOUT}
N 2180 -80 2180 140 {lab=DECB}
N 2180 -80 2340 -80 {lab=DECB}
N 2180 140 2200 140 {lab=DECB}
N 1960 80 2180 80 {lab=DECB}
N 2020 100 2240 100 {lab=DEC}
N 2380 40 2560 40 {lab=DEC}
C {iopin.sym} 200 -500 0 1 {name=p5 lab=VDD}
C {iopin.sym} 200 500 0 1 {name=p6 lab=VSS}
C {ipin.sym} 200 0 0 0 {name=p3 lab=CMP}
C {ipin.sym} 400 -220 0 0 {name=p1 lab=VRAMP}
C {ipin.sym} 1640 -220 0 1 {name=p2 lab=VREFS}
C {opin.sym} 2560 40 0 0 {name=p4 lab=DEC}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=Mclockp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -380 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=Mclockn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 380 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 -400 0 0 {name=Mtail L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -220 0 0 {name=Minramp1 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -220 0 0 {name=Minramp2 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -220 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -220 0 1 {name=Minref1 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -220 0 1 {name=Minref2 L=0.5 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 -220 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -220 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 -220 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 1 {name=Mlatchpramp L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -60 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -60 0 0 {name=Mlatchpref L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -60 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 1 {name=Mlatchnramp L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 140 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=Mlatchnref L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 140 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 280 0 0 {name=Mclearrampout L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 280 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 120 0 1 {name=Mclearrampmid L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 120 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 280 0 1 {name=Mclearrefout L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 280 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 120 0 0 {name=Mclearrefmid L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 120 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 200 0 1 {name=l14 sig_type=std_logic lab=CMPB}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=Mclearpa L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -200 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -80 0 1 {name=Mclearpb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -80 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=Mclearna L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 140 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1980 140 0 1 {name=Mclearnb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 140 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 0 0 0 {name=l19 sig_type=std_logic lab=RAMPOUT}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 1 {name=Msetpa L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -200 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -80 0 0 {name=Msetpb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -80 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 140 0 1 {name=Msetna L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 140 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2220 140 0 0 {name=Msetnb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 140 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 -120 0 1 {name=l24 sig_type=std_logic lab=REFOUT}
C {lab_wire.sym} 1000 -320 0 0 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 880 -120 3 0 {name=l26 sig_type=std_logic lab=RAMPMID}
C {lab_wire.sym} 1120 -120 3 0 {name=l27 sig_type=std_logic lab=REFMID}
C {lab_wire.sym} 880 0 3 0 {name=l28 sig_type=std_logic lab=RAMPOUT}
C {lab_wire.sym} 1120 0 3 0 {name=l29 sig_type=std_logic lab=REFOUT}
C {lab_wire.sym} 600 -300 0 0 {name=l30 sig_type=std_logic lab=CMPB}
C {lab_wire.sym} 1820 -140 3 0 {name=l31 sig_type=std_logic lab=clear_mid}
C {lab_wire.sym} 2380 -140 3 0 {name=l32 sig_type=std_logic lab=set_mid}
C {lab_wire.sym} 1900 60 0 0 {name=l33 sig_type=std_logic lab=DECB}
