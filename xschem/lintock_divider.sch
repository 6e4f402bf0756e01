v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divides the ring's clock by four in the 25 MHz range.
Static latches throughout: a dynamic (single-phase)
divider lost its state at ff and 105 C within one
40 MHz period. Clocked keepers, not weak ones: a
weak keeper held the latch against the NOR's series
pull-up at ss and -40 C. Minimum devices except
where noted, since no node drives more than four gates} -60 -700 0 0 0.25 0.25 {}
T {c2b, the second clock phase} -100 460 0 0 0.25 0.25 {}
T {da = NOR(qb, selb): a two-stage Johnson
counter, qa then qb; selb high (100 MHz range)
clears it within two clocks, with no reset path} 240 460 0 0 0.25 0.25 {}
T {flop A, rising edge of C2} 600 460 0 0 0.25 0.25 {}
T {flop B, rising edge of C2: qb is C2/4,
high for two C2 periods} 2100 460 0 0 0.25 0.25 {}
T {RANGE is taken only while qb is low,
else the flop holds sel} 3550 460 0 0 0.25 0.25 {}
T {select flop, falling edge of C2: sel
changes just after C2 falls while qb is
low, so both clock mux inputs are low} 3900 460 0 0 0.25 0.25 {}
T {sel = NOR(ss, ENB): EN low clears sel at
once, so CLK parks as the ring stops} 4850 460 0 0 0.25 0.25 {}
T {clock mux, W=1 and W=2: drives
only the last buffer stage} 5780 460 0 0 0.25 0.25 {}
N -100 -400 6000 -400 {}
N -100 400 6000 400 {}
C {iopin.sym} -100 -400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -100 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} -60 0 0 0 {name=p3 lab=C2}
C {ipin.sym} 3570 -600 0 0 {name=p4 lab=RANGE}
C {ipin.sym} 4840 -600 0 0 {name=p5 lab=ENB}
C {opin.sym} 6000 0 0 0 {name=p6 lab=CLKOUT}
N 3570 -600 3600 -600 {}
C {lab_pin.sym} 3600 -600 0 1 {name=l1 lab=RANGE}
N 4840 -600 4870 -600 {}
C {lab_pin.sym} 4870 -600 0 1 {name=l2 lab=ENB}
N 5930 0 5960 0 {}
N 5960 0 6000 0 {}
N 5930 200 5960 200 {}
N 5960 200 5960 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mckp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mckn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -400 20 -330 {}
N 20 -270 20 0 {}
N 20 0 20 270 {}
N 20 330 20 400 {}
N -20 -300 -20 0 {}
N -20 0 -20 300 {}
N -60 0 -20 0 {}
N 20 -300 50 -300 {}
C {lab_pin.sym} 50 -300 0 1 {name=l3 lab=VDD}
N 20 300 50 300 {}
C {lab_pin.sym} 50 300 0 1 {name=l4 lab=VSS}
N 20 0 60 0 {}
C {lab_pin.sym} 60 0 0 1 {name=l5 lab=c2b}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Mdap1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=Mdap2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Mdan1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mdan2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -400 320 -330 {}
N 320 -270 320 -230 {}
N 320 -170 320 0 {}
N 320 0 320 100 {}
N 320 100 320 270 {}
N 320 100 420 100 {}
N 420 100 420 270 {}
N 320 330 320 400 {}
N 420 330 420 400 {}
C {lab_pin.sym} 280 -300 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 280 -200 0 0 {name=l7 lab=selb}
C {lab_pin.sym} 280 300 0 0 {name=l8 lab=qb}
C {lab_pin.sym} 380 300 0 0 {name=l9 lab=selb}
N 320 -300 350 -300 {}
C {lab_pin.sym} 350 -300 0 1 {name=l10 lab=VDD}
N 320 -200 350 -200 {}
C {lab_pin.sym} 350 -200 0 1 {name=l11 lab=VDD}
N 420 300 450 300 {}
C {lab_pin.sym} 450 300 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l13 lab=VSS}
N 320 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l14 lab=da}
C {sky130_fd_pr/nfet_01v8.sym} 650 -50 1 0 {name=MtAmn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 650 50 3 0 {name=MtAmp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -30 620 0 {}
N 620 0 620 30 {}
N 680 -30 680 0 {}
N 680 0 680 30 {}
N 570 0 620 0 {}
N 680 0 730 0 {}
C {lab_pin.sym} 650 -70 0 0 {name=l15 lab=c2b}
C {lab_pin.sym} 650 70 0 0 {name=l16 lab=C2}
C {lab_pin.sym} 650 -30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 650 30 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 570 0 0 0 {name=l19 lab=da}
C {lab_pin.sym} 730 0 0 1 {name=l20 lab=ma}
C {sky130_fd_pr/pfet_01v8.sym} 850 -300 0 0 {name=MAp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MAn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 870 -400 870 -330 {}
N 870 -270 870 0 {}
N 870 0 870 270 {}
N 870 330 870 400 {}
N 830 -300 830 0 {}
N 830 0 830 300 {}
N 790 0 830 0 {}
C {lab_pin.sym} 790 0 0 0 {name=l21 lab=ma}
N 870 -300 900 -300 {}
C {lab_pin.sym} 900 -300 0 1 {name=l22 lab=VDD}
N 870 300 900 300 {}
C {lab_pin.sym} 900 300 0 1 {name=l23 lab=VSS}
N 870 0 910 0 {}
C {lab_pin.sym} 910 0 0 1 {name=l24 lab=mab}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MkAm1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MkAm2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MkAm3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MkAm4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 -400 1120 -330 {}
N 1120 -270 1120 -230 {}
N 1120 -170 1120 0 {}
N 1120 0 1120 170 {}
N 1120 230 1120 270 {}
N 1120 330 1120 400 {}
C {lab_pin.sym} 1080 -300 0 0 {name=l25 lab=mab}
C {lab_pin.sym} 1080 -200 0 0 {name=l26 lab=c2b}
C {lab_pin.sym} 1080 200 0 0 {name=l27 lab=C2}
C {lab_pin.sym} 1080 300 0 0 {name=l28 lab=mab}
N 1120 -300 1150 -300 {}
C {lab_pin.sym} 1150 -300 0 1 {name=l29 lab=VDD}
N 1120 -200 1150 -200 {}
C {lab_pin.sym} 1150 -200 0 1 {name=l30 lab=VDD}
N 1120 200 1150 200 {}
C {lab_pin.sym} 1150 200 0 1 {name=l31 lab=VSS}
N 1120 300 1150 300 {}
C {lab_pin.sym} 1150 300 0 1 {name=l32 lab=VSS}
N 1120 0 1160 0 {}
C {lab_pin.sym} 1160 0 0 1 {name=l33 lab=ma}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 1 0 {name=MtAsn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 50 3 0 {name=MtAsp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1370 -30 1370 0 {}
N 1370 0 1370 30 {}
N 1430 -30 1430 0 {}
N 1430 0 1430 30 {}
N 1320 0 1370 0 {}
N 1430 0 1480 0 {}
C {lab_pin.sym} 1400 -70 0 0 {name=l34 lab=C2}
C {lab_pin.sym} 1400 70 0 0 {name=l35 lab=c2b}
C {lab_pin.sym} 1400 -30 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1400 30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l38 lab=mab}
C {lab_pin.sym} 1480 0 0 1 {name=l39 lab=sa}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MAqp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MAqn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 -400 1620 -330 {}
N 1620 -270 1620 0 {}
N 1620 0 1620 270 {}
N 1620 330 1620 400 {}
N 1580 -300 1580 0 {}
N 1580 0 1580 300 {}
N 1540 0 1580 0 {}
C {lab_pin.sym} 1540 0 0 0 {name=l40 lab=sa}
N 1620 -300 1650 -300 {}
C {lab_pin.sym} 1650 -300 0 1 {name=l41 lab=VDD}
N 1620 300 1650 300 {}
C {lab_pin.sym} 1650 300 0 1 {name=l42 lab=VSS}
N 1620 0 1660 0 {}
C {lab_pin.sym} 1660 0 0 1 {name=l43 lab=qa}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -300 0 0 {name=MkAs1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -200 0 0 {name=MkAs2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1850 200 0 0 {name=MkAs3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1850 300 0 0 {name=MkAs4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1870 -400 1870 -330 {}
N 1870 -270 1870 -230 {}
N 1870 -170 1870 0 {}
N 1870 0 1870 170 {}
N 1870 230 1870 270 {}
N 1870 330 1870 400 {}
C {lab_pin.sym} 1830 -300 0 0 {name=l44 lab=qa}
C {lab_pin.sym} 1830 -200 0 0 {name=l45 lab=C2}
C {lab_pin.sym} 1830 200 0 0 {name=l46 lab=c2b}
C {lab_pin.sym} 1830 300 0 0 {name=l47 lab=qa}
N 1870 -300 1900 -300 {}
C {lab_pin.sym} 1900 -300 0 1 {name=l48 lab=VDD}
N 1870 -200 1900 -200 {}
C {lab_pin.sym} 1900 -200 0 1 {name=l49 lab=VDD}
N 1870 200 1900 200 {}
C {lab_pin.sym} 1900 200 0 1 {name=l50 lab=VSS}
N 1870 300 1900 300 {}
C {lab_pin.sym} 1900 300 0 1 {name=l51 lab=VSS}
N 1870 0 1910 0 {}
C {lab_pin.sym} 1910 0 0 1 {name=l52 lab=sa}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -50 1 0 {name=MtBmn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2150 50 3 0 {name=MtBmp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2120 -30 2120 0 {}
N 2120 0 2120 30 {}
N 2180 -30 2180 0 {}
N 2180 0 2180 30 {}
N 2070 0 2120 0 {}
N 2180 0 2230 0 {}
C {lab_pin.sym} 2150 -70 0 0 {name=l53 lab=c2b}
C {lab_pin.sym} 2150 70 0 0 {name=l54 lab=C2}
C {lab_pin.sym} 2150 -30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2150 30 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 2070 0 0 0 {name=l57 lab=qa}
C {lab_pin.sym} 2230 0 0 1 {name=l58 lab=mb}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -300 0 0 {name=MBp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2350 300 0 0 {name=MBn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2370 -400 2370 -330 {}
N 2370 -270 2370 0 {}
N 2370 0 2370 270 {}
N 2370 330 2370 400 {}
N 2330 -300 2330 0 {}
N 2330 0 2330 300 {}
N 2290 0 2330 0 {}
C {lab_pin.sym} 2290 0 0 0 {name=l59 lab=mb}
N 2370 -300 2400 -300 {}
C {lab_pin.sym} 2400 -300 0 1 {name=l60 lab=VDD}
N 2370 300 2400 300 {}
C {lab_pin.sym} 2400 300 0 1 {name=l61 lab=VSS}
N 2370 0 2410 0 {}
C {lab_pin.sym} 2410 0 0 1 {name=l62 lab=mbb}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MkBm1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MkBm2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MkBm3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MkBm4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2620 -400 2620 -330 {}
N 2620 -270 2620 -230 {}
N 2620 -170 2620 0 {}
N 2620 0 2620 170 {}
N 2620 230 2620 270 {}
N 2620 330 2620 400 {}
C {lab_pin.sym} 2580 -300 0 0 {name=l63 lab=mbb}
C {lab_pin.sym} 2580 -200 0 0 {name=l64 lab=c2b}
C {lab_pin.sym} 2580 200 0 0 {name=l65 lab=C2}
C {lab_pin.sym} 2580 300 0 0 {name=l66 lab=mbb}
N 2620 -300 2650 -300 {}
C {lab_pin.sym} 2650 -300 0 1 {name=l67 lab=VDD}
N 2620 -200 2650 -200 {}
C {lab_pin.sym} 2650 -200 0 1 {name=l68 lab=VDD}
N 2620 200 2650 200 {}
C {lab_pin.sym} 2650 200 0 1 {name=l69 lab=VSS}
N 2620 300 2650 300 {}
C {lab_pin.sym} 2650 300 0 1 {name=l70 lab=VSS}
N 2620 0 2660 0 {}
C {lab_pin.sym} 2660 0 0 1 {name=l71 lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -50 1 0 {name=MtBsn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2900 50 3 0 {name=MtBsp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2870 -30 2870 0 {}
N 2870 0 2870 30 {}
N 2930 -30 2930 0 {}
N 2930 0 2930 30 {}
N 2820 0 2870 0 {}
N 2930 0 2980 0 {}
C {lab_pin.sym} 2900 -70 0 0 {name=l72 lab=C2}
C {lab_pin.sym} 2900 70 0 0 {name=l73 lab=c2b}
C {lab_pin.sym} 2900 -30 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 2900 30 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 2820 0 0 0 {name=l76 lab=mbb}
C {lab_pin.sym} 2980 0 0 1 {name=l77 lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=MBqp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=MBqn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3120 -400 3120 -330 {}
N 3120 -270 3120 0 {}
N 3120 0 3120 270 {}
N 3120 330 3120 400 {}
N 3080 -300 3080 0 {}
N 3080 0 3080 300 {}
N 3040 0 3080 0 {}
C {lab_pin.sym} 3040 0 0 0 {name=l78 lab=sb}
N 3120 -300 3150 -300 {}
C {lab_pin.sym} 3150 -300 0 1 {name=l79 lab=VDD}
N 3120 300 3150 300 {}
C {lab_pin.sym} 3150 300 0 1 {name=l80 lab=VSS}
N 3120 0 3160 0 {}
C {lab_pin.sym} 3160 0 0 1 {name=l81 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 3350 -300 0 0 {name=MkBs1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3350 -200 0 0 {name=MkBs2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3350 200 0 0 {name=MkBs3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3350 300 0 0 {name=MkBs4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3370 -400 3370 -330 {}
N 3370 -270 3370 -230 {}
N 3370 -170 3370 0 {}
N 3370 0 3370 170 {}
N 3370 230 3370 270 {}
N 3370 330 3370 400 {}
C {lab_pin.sym} 3330 -300 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 3330 -200 0 0 {name=l83 lab=C2}
C {lab_pin.sym} 3330 200 0 0 {name=l84 lab=c2b}
C {lab_pin.sym} 3330 300 0 0 {name=l85 lab=qb}
N 3370 -300 3400 -300 {}
C {lab_pin.sym} 3400 -300 0 1 {name=l86 lab=VDD}
N 3370 -200 3400 -200 {}
C {lab_pin.sym} 3400 -200 0 1 {name=l87 lab=VDD}
N 3370 200 3400 200 {}
C {lab_pin.sym} 3400 200 0 1 {name=l88 lab=VSS}
N 3370 300 3400 300 {}
C {lab_pin.sym} 3400 300 0 1 {name=l89 lab=VSS}
N 3370 0 3410 0 {}
C {lab_pin.sym} 3410 0 0 1 {name=l90 lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 3650 -50 1 0 {name=MhRn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3650 50 3 0 {name=MhRp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 -30 3620 0 {}
N 3620 0 3620 30 {}
N 3680 -30 3680 0 {}
N 3680 0 3680 30 {}
N 3570 0 3620 0 {}
N 3680 0 3730 0 {}
C {lab_pin.sym} 3650 -70 0 0 {name=l91 lab=sb}
C {lab_pin.sym} 3650 70 0 0 {name=l92 lab=qb}
C {lab_pin.sym} 3650 -30 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 3650 30 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 3570 0 0 0 {name=l95 lab=RANGE}
C {sky130_fd_pr/nfet_01v8.sym} 3650 150 1 0 {name=MhSn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3650 250 3 0 {name=MhSp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 170 3620 200 {}
N 3620 200 3620 230 {}
N 3680 170 3680 200 {}
N 3680 200 3680 230 {}
N 3570 200 3620 200 {}
N 3680 200 3730 200 {}
N 3730 0 3730 200 {}
N 3730 0 3780 0 {}
C {lab_pin.sym} 3650 130 0 0 {name=l96 lab=qb}
C {lab_pin.sym} 3650 270 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 3650 170 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 3650 230 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 3570 200 0 0 {name=l100 lab=sel}
C {lab_pin.sym} 3780 0 0 1 {name=l101 lab=ds}
C {sky130_fd_pr/nfet_01v8.sym} 3950 -50 1 0 {name=MtSmn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3950 50 3 0 {name=MtSmp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3920 -30 3920 0 {}
N 3920 0 3920 30 {}
N 3980 -30 3980 0 {}
N 3980 0 3980 30 {}
N 3870 0 3920 0 {}
N 3980 0 4030 0 {}
C {lab_pin.sym} 3950 -70 0 0 {name=l102 lab=C2}
C {lab_pin.sym} 3950 70 0 0 {name=l103 lab=c2b}
C {lab_pin.sym} 3950 -30 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 3950 30 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 3870 0 0 0 {name=l106 lab=ds}
C {lab_pin.sym} 4030 0 0 1 {name=l107 lab=ms}
C {sky130_fd_pr/pfet_01v8.sym} 4150 -300 0 0 {name=MSp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4150 300 0 0 {name=MSn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4170 -400 4170 -330 {}
N 4170 -270 4170 0 {}
N 4170 0 4170 270 {}
N 4170 330 4170 400 {}
N 4130 -300 4130 0 {}
N 4130 0 4130 300 {}
N 4090 0 4130 0 {}
C {lab_pin.sym} 4090 0 0 0 {name=l108 lab=ms}
N 4170 -300 4200 -300 {}
C {lab_pin.sym} 4200 -300 0 1 {name=l109 lab=VDD}
N 4170 300 4200 300 {}
C {lab_pin.sym} 4200 300 0 1 {name=l110 lab=VSS}
N 4170 0 4210 0 {}
C {lab_pin.sym} 4210 0 0 1 {name=l111 lab=msb}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -300 0 0 {name=MkSm1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -200 0 0 {name=MkSm2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4400 200 0 0 {name=MkSm3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=MkSm4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4420 -400 4420 -330 {}
N 4420 -270 4420 -230 {}
N 4420 -170 4420 0 {}
N 4420 0 4420 170 {}
N 4420 230 4420 270 {}
N 4420 330 4420 400 {}
C {lab_pin.sym} 4380 -300 0 0 {name=l112 lab=msb}
C {lab_pin.sym} 4380 -200 0 0 {name=l113 lab=C2}
C {lab_pin.sym} 4380 200 0 0 {name=l114 lab=c2b}
C {lab_pin.sym} 4380 300 0 0 {name=l115 lab=msb}
N 4420 -300 4450 -300 {}
C {lab_pin.sym} 4450 -300 0 1 {name=l116 lab=VDD}
N 4420 -200 4450 -200 {}
C {lab_pin.sym} 4450 -200 0 1 {name=l117 lab=VDD}
N 4420 200 4450 200 {}
C {lab_pin.sym} 4450 200 0 1 {name=l118 lab=VSS}
N 4420 300 4450 300 {}
C {lab_pin.sym} 4450 300 0 1 {name=l119 lab=VSS}
N 4420 0 4460 0 {}
C {lab_pin.sym} 4460 0 0 1 {name=l120 lab=ms}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -50 1 0 {name=MtSsn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4700 50 3 0 {name=MtSsp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4670 -30 4670 0 {}
N 4670 0 4670 30 {}
N 4730 -30 4730 0 {}
N 4730 0 4730 30 {}
N 4620 0 4670 0 {}
N 4730 0 4780 0 {}
C {lab_pin.sym} 4700 -70 0 0 {name=l121 lab=c2b}
C {lab_pin.sym} 4700 70 0 0 {name=l122 lab=C2}
C {lab_pin.sym} 4700 -30 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 4700 30 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 4620 0 0 0 {name=l125 lab=msb}
C {lab_pin.sym} 4780 0 0 1 {name=l126 lab=ss}
C {sky130_fd_pr/pfet_01v8.sym} 4950 -300 0 0 {name=MSqp1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4950 -200 0 0 {name=MSqp2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4950 300 0 0 {name=MSqn1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5050 300 0 0 {name=MSqn2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4970 -400 4970 -330 {}
N 4970 -270 4970 -230 {}
N 4970 -170 4970 0 {}
N 4970 0 4970 100 {}
N 4970 100 4970 270 {}
N 4970 100 5070 100 {}
N 5070 100 5070 270 {}
N 4970 330 4970 400 {}
N 5070 330 5070 400 {}
C {lab_pin.sym} 4930 -300 0 0 {name=l127 lab=ss}
C {lab_pin.sym} 4930 -200 0 0 {name=l128 lab=ENB}
C {lab_pin.sym} 4930 300 0 0 {name=l129 lab=ss}
C {lab_pin.sym} 5030 300 0 0 {name=l130 lab=ENB}
N 4970 -300 5000 -300 {}
C {lab_pin.sym} 5000 -300 0 1 {name=l131 lab=VDD}
N 4970 -200 5000 -200 {}
C {lab_pin.sym} 5000 -200 0 1 {name=l132 lab=VDD}
N 5070 300 5100 300 {}
C {lab_pin.sym} 5100 300 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 4970 300 0 1 {name=l134 lab=VSS}
N 4970 0 5010 0 {}
C {lab_pin.sym} 5010 0 0 1 {name=l135 lab=sel}
C {sky130_fd_pr/pfet_01v8.sym} 5250 -300 0 0 {name=MkSs1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5250 -200 0 0 {name=MkSs2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5250 200 0 0 {name=MkSs3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5250 300 0 0 {name=MkSs4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5270 -400 5270 -330 {}
N 5270 -270 5270 -230 {}
N 5270 -170 5270 0 {}
N 5270 0 5270 170 {}
N 5270 230 5270 270 {}
N 5270 330 5270 400 {}
C {lab_pin.sym} 5230 -300 0 0 {name=l136 lab=sel}
C {lab_pin.sym} 5230 -200 0 0 {name=l137 lab=c2b}
C {lab_pin.sym} 5230 200 0 0 {name=l138 lab=C2}
C {lab_pin.sym} 5230 300 0 0 {name=l139 lab=sel}
N 5270 -300 5300 -300 {}
C {lab_pin.sym} 5300 -300 0 1 {name=l140 lab=VDD}
N 5270 -200 5300 -200 {}
C {lab_pin.sym} 5300 -200 0 1 {name=l141 lab=VDD}
N 5270 200 5300 200 {}
C {lab_pin.sym} 5300 200 0 1 {name=l142 lab=VSS}
N 5270 300 5300 300 {}
C {lab_pin.sym} 5300 300 0 1 {name=l143 lab=VSS}
N 5270 0 5310 0 {}
C {lab_pin.sym} 5310 0 0 1 {name=l144 lab=ss}
C {sky130_fd_pr/pfet_01v8.sym} 5550 -300 0 0 {name=Mselp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5550 300 0 0 {name=Mseln L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5570 -400 5570 -330 {}
N 5570 -270 5570 0 {}
N 5570 0 5570 270 {}
N 5570 330 5570 400 {}
N 5530 -300 5530 0 {}
N 5530 0 5530 300 {}
N 5490 0 5530 0 {}
C {lab_pin.sym} 5490 0 0 0 {name=l145 lab=sel}
N 5570 -300 5600 -300 {}
C {lab_pin.sym} 5600 -300 0 1 {name=l146 lab=VDD}
N 5570 300 5600 300 {}
C {lab_pin.sym} 5600 300 0 1 {name=l147 lab=VSS}
N 5570 0 5610 0 {}
C {lab_pin.sym} 5610 0 0 1 {name=l148 lab=selb}
C {sky130_fd_pr/nfet_01v8.sym} 5850 -50 1 0 {name=MoCn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5850 50 3 0 {name=MoCp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5820 -30 5820 0 {}
N 5820 0 5820 30 {}
N 5880 -30 5880 0 {}
N 5880 0 5880 30 {}
N 5770 0 5820 0 {}
N 5880 0 5930 0 {}
C {lab_pin.sym} 5850 -70 0 0 {name=l149 lab=selb}
C {lab_pin.sym} 5850 70 0 0 {name=l150 lab=sel}
C {lab_pin.sym} 5850 -30 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 5850 30 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 5770 0 0 0 {name=l153 lab=C2}
C {sky130_fd_pr/nfet_01v8.sym} 5850 150 1 0 {name=MoQn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 5850 250 3 0 {name=MoQp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5820 170 5820 200 {}
N 5820 200 5820 230 {}
N 5880 170 5880 200 {}
N 5880 200 5880 230 {}
N 5770 200 5820 200 {}
N 5880 200 5930 200 {}
C {lab_pin.sym} 5850 130 0 0 {name=l154 lab=sel}
C {lab_pin.sym} 5850 270 0 0 {name=l155 lab=selb}
C {lab_pin.sym} 5850 170 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 5850 230 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 5770 200 0 0 {name=l158 lab=qb}
