v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -420 0 1 {name=p1 lab=VREF}
C {opin.sym} 600 -440 0 0 {name=p2 lab=IRAMP}
C {opin.sym} 2780 -320 0 0 {name=p3 lab=NBIAS}
C {opin.sym} 1360 -440 0 0 {name=p4 lab=PBIAS}
C {ipin.sym} -800 140 0 0 {name=p5 lab=EN}
C {iopin.sym} -800 -700 0 1 {name=p6 lab=VDD}
C {iopin.sym} -800 240 0 1 {name=p7 lab=VSS}
T {w=20 l=1 cascodes, drawn alike: a low saturation voltage keeps IRAMP
in saturation down to VREF - 0.2 V} -640 -540 0 0 0.3 0.3 {}
T {l=4 units, two a side: the long channel holds the mirror ratio over
the ramp swing, and the units form a common-centroid quad} -640 -640 0 0 0.3 0.3 {}
T {matched enable switches in the sources, wide so that
their drop adds no ratio error} -520 180 0 0 0.3 0.3 {}
T {uncascoded copy feeds PBIAS, so the cascode
bias cannot hold the reference off} 840 180 0 0 0.3 0.3 {}
T {bias filters, over 20 ns with the diode conductances, in 15.93 um units
under the 30 um limit of the kit's layout generator} 180 -720 0 0 0.3 0.3 {}
T {lvt w=8 l=1 and nfet w=4 l=1 keep both
bias diodes 0.6 V or more from the rails} 1420 -800 0 0 0.3 0.3 {}
T {cascode bias at half current} 2860 -760 0 0 0.3 0.3 {}
T {off state, minimum devices} 1460 -160 0 0 0.3 0.3 {}
N -800 -420 -640 -420 {lab=VREF}
N -640 -420 -400 -420 {lab=VREF}
N -400 -420 0 -420 {lab=VREF}
N -400 -420 -400 -370 {lab=VREF}
N -640 -420 -640 -160 {lab=VREF}
N -640 -160 -540 -160 {lab=VREF}
N 0 -420 0 -160 {lab=VREF}
N -260 -160 0 -160 {lab=VREF}
N 0 -160 260 -160 {lab=VREF}
N 0 -160 0 -80 {lab=VREF}
N 0 -80 680 -80 {lab=VREF}
N 680 -80 1140 -80 {lab=VREF}
N 540 -160 680 -160 {lab=VREF}
N 680 -160 820 -160 {lab=VREF}
N 680 -160 680 -80 {lab=VREF}
N 1100 -160 1140 -160 {lab=VREF}
N 1140 -160 1140 -80 {lab=VREF}
N -500 -190 -400 -190 {lab=xdiode}
N -400 -190 -300 -190 {lab=xdiode}
N -400 -310 -400 -190 {lab=xdiode}
N -500 -130 -400 -130 {lab=sdiode}
N -400 -130 -300 -130 {lab=sdiode}
N -400 -130 -400 30 {lab=sdiode}
N -500 -160 -400 -160 {lab=VSS}
N -400 -160 -300 -160 {lab=VSS}
N 300 -190 400 -190 {lab=xout}
N 400 -190 500 -190 {lab=xout}
N 400 -310 400 -190 {lab=xout}
N 300 -130 400 -130 {lab=sout}
N 400 -130 500 -130 {lab=sout}
N 400 -130 400 30 {lab=sout}
N 300 -160 400 -160 {lab=VSS}
N 400 -160 500 -160 {lab=VSS}
N 860 -190 960 -190 {lab=PBIAS}
N 960 -190 1060 -190 {lab=PBIAS}
N 960 -480 960 -190 {lab=PBIAS}
N 860 -130 960 -130 {lab=scopy}
N 960 -130 1060 -130 {lab=scopy}
N 960 -130 960 30 {lab=scopy}
N 860 -160 960 -160 {lab=VSS}
N 960 -160 1060 -160 {lab=VSS}
N -400 -340 -330 -340 {lab=VSS}
N 400 -340 330 -340 {lab=VSS}
N -440 -340 -480 -340 {lab=VCAS}
N 440 -340 480 -340 {lab=VCAS}
N 400 -370 400 -440 {lab=IRAMP}
N 400 -440 600 -440 {lab=IRAMP}
N -400 90 -400 110 {lab=VSS}
N 400 90 400 110 {lab=VSS}
N 960 90 960 110 {lab=VSS}
N -400 60 -330 60 {lab=VSS}
N 400 60 330 60 {lab=VSS}
N 960 60 1030 60 {lab=VSS}
N -800 140 -440 140 {lab=EN}
N -440 140 440 140 {lab=EN}
N 440 140 920 140 {lab=EN}
N 920 140 1480 140 {lab=EN}
N 1480 140 1660 140 {lab=EN}
N -440 60 -440 140 {lab=EN}
N 440 60 440 140 {lab=EN}
N 920 60 920 140 {lab=EN}
N 1360 -480 1460 -480 {lab=PBIAS}
N 1460 -480 1560 -480 {lab=PBIAS}
N 1360 -480 1360 -440 {lab=PBIAS}
N 1460 -590 1460 -620 {lab=VDD}
N 1460 -530 1460 -480 {lab=PBIAS}
N 1460 -560 1390 -560 {lab=VDD}
N 1500 -560 1560 -560 {lab=PBIAS}
N 1560 -560 1620 -560 {lab=PBIAS}
N 1560 -560 1560 -480 {lab=PBIAS}
N 1660 -590 1660 -620 {lab=VDD}
N 1660 -560 1730 -560 {lab=VDD}
N 1660 -530 1660 -320 {lab=NBIAS}
N 1620 -260 1620 -320 {lab=NBIAS}
N 1620 -320 1660 -320 {lab=NBIAS}
N 1660 -320 1660 -290 {lab=NBIAS}
N 1660 -230 1660 -200 {lab=VSS}
N 1660 -260 1730 -260 {lab=VSS}
N 2660 -320 2780 -320 {lab=NBIAS}
N 2660 -320 2660 -290 {lab=NBIAS}
N 2660 -230 2660 -200 {lab=VSS}
N 2660 -260 2730 -260 {lab=VSS}
N 2880 -560 2840 -560 {lab=PBIAS}
N 2920 -590 2920 -620 {lab=VDD}
N 2920 -560 2990 -560 {lab=VDD}
N 2920 -530 2920 -320 {lab=VCAS}
N 2880 -260 2880 -320 {lab=VCAS}
N 2880 -320 2920 -320 {lab=VCAS}
N 2920 -320 2920 -290 {lab=VCAS}
N 2920 -230 2920 -200 {lab=VSS}
N 2920 -260 2990 -260 {lab=VSS}
N 2920 -320 3100 -320 {lab=VCAS}
N 3100 -320 3100 -290 {lab=VCAS}
N 3100 -320 3140 -320 {lab=VCAS}
N 3100 -230 3100 -200 {lab=VSS}
N 3100 -260 3170 -260 {lab=VSS}
N 1480 -20 1480 140 {lab=EN}
N 1520 -50 1520 -80 {lab=VDD}
N 1520 -20 1590 -20 {lab=VDD}
N 1520 10 1520 40 {lab=PBIAS}
N 1660 30 1660 140 {lab=EN}
N 1660 30 1680 30 {lab=EN}
N 1680 -20 1680 30 {lab=EN}
N 1680 30 1680 80 {lab=EN}
N 1720 -50 1720 -80 {lab=VDD}
N 1720 -20 1790 -20 {lab=VDD}
N 1720 10 1720 30 {lab=ENB}
N 1720 30 1720 50 {lab=ENB}
N 1720 110 1720 130 {lab=VSS}
N 1720 80 1790 80 {lab=VSS}
N 1720 30 2620 30 {lab=ENB}
N 2620 30 3060 30 {lab=ENB}
N 2620 -260 2620 30 {lab=ENB}
N 3060 -260 3060 30 {lab=ENB}
N 200 -530 200 -480 {lab=PBIAS}
N 200 -590 200 -620 {lab=VDD}
N 400 -530 400 -480 {lab=PBIAS}
N 400 -590 400 -620 {lab=VDD}
N 600 -530 600 -480 {lab=PBIAS}
N 600 -590 600 -620 {lab=VDD}
N 800 -530 800 -480 {lab=PBIAS}
N 800 -590 800 -620 {lab=VDD}
N 200 -480 400 -480 {lab=PBIAS}
N 400 -480 600 -480 {lab=PBIAS}
N 600 -480 800 -480 {lab=PBIAS}
N 800 -480 960 -480 {lab=PBIAS}
N 960 -480 1360 -480 {lab=PBIAS}
N 1840 -290 1840 -320 {lab=NBIAS}
N 1840 -230 1840 -200 {lab=VSS}
N 2040 -290 2040 -320 {lab=NBIAS}
N 2040 -230 2040 -200 {lab=VSS}
N 2240 -290 2240 -320 {lab=NBIAS}
N 2240 -230 2240 -200 {lab=VSS}
N 2440 -290 2440 -320 {lab=NBIAS}
N 2440 -230 2440 -200 {lab=VSS}
N 1660 -320 1840 -320 {lab=NBIAS}
N 1840 -320 2040 -320 {lab=NBIAS}
N 2040 -320 2240 -320 {lab=NBIAS}
N 2240 -320 2440 -320 {lab=NBIAS}
N 2440 -320 2660 -320 {lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -520 -160 0 0 {name=Mdiode2 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -280 -160 0 1 {name=Mdiode1 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -160 0 0 {name=Mout1 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -160 0 1 {name=Mout2 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -160 0 0 {name=Mcopy1 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -160 0 1 {name=Mcopy2 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 -340 0 0 {name=Mcasdiode L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -340 0 1 {name=Mcasout L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -420 60 0 0 {name=Mendiode L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 1 {name=Menout L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 60 0 0 {name=Mencopy L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -560 0 1 {name=Mpbias L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 -560 0 0 {name=Mpnbias L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -260 0 0 {name=Mnbias L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -260 0 0 {name=Mnboff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -560 0 0 {name=Mpcas L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -260 0 0 {name=Mcasbias L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 -260 0 0 {name=Mcasoff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -20 0 0 {name=Mpboff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -20 0 0 {name=Menbp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 80 0 0 {name=Menbn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -400 -250 0 0 {name=l1 lab=xdiode}
C {lab_wire.sym} -400 -30 0 0 {name=l2 lab=sdiode}
C {lab_wire.sym} 400 -250 0 0 {name=l3 lab=xout}
C {lab_wire.sym} 400 -30 0 0 {name=l4 lab=sout}
C {lab_wire.sym} 960 -30 0 0 {name=l5 lab=scopy}
C {lab_wire.sym} 1920 30 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} -400 -160 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 400 -160 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 960 -160 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -330 -340 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 330 -340 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -480 -340 0 0 {name=l12 lab=VCAS}
C {lab_pin.sym} 480 -340 0 1 {name=l13 lab=VCAS}
C {lab_pin.sym} -400 110 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 400 110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 960 110 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} -330 60 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 330 60 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1030 60 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1460 -620 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1390 -560 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1660 -620 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1730 -560 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1660 -200 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1730 -260 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2660 -200 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 2730 -260 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2840 -560 0 0 {name=l36 lab=PBIAS}
C {lab_pin.sym} 2920 -620 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 2990 -560 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 2920 -200 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2990 -260 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 3140 -320 0 1 {name=l41 lab=VCAS}
C {lab_pin.sym} 3100 -200 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 3170 -260 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1520 -80 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1590 -20 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1520 40 0 0 {name=l46 lab=PBIAS}
C {lab_pin.sym} 1720 -80 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1790 -20 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1720 130 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1790 80 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -560 0 0 {name=Cpbias1 model=cap_mim_m3_1 W=15.93 L=15.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -620 0 0 {name=l51 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -560 0 0 {name=Cpbias2 model=cap_mim_m3_1 W=15.93 L=15.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -620 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -560 0 0 {name=Cpbias3 model=cap_mim_m3_1 W=15.93 L=15.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -620 0 0 {name=l53 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -560 0 0 {name=Cpbias4 model=cap_mim_m3_1 W=15.93 L=15.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -620 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -260 0 0 {name=Cnbias1 model=cap_mim_m3_1 W=15.93 L=15.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 -200 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -260 0 0 {name=Cnbias2 model=cap_mim_m3_1 W=15.93 L=15.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 2040 -200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -260 0 0 {name=Cnbias3 model=cap_mim_m3_1 W=15.93 L=15.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 2240 -200 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 -260 0 0 {name=Cnbias4 model=cap_mim_m3_1 W=15.93 L=15.93 MF=1 spiceprefix=X}
C {lab_pin.sym} 2440 -200 0 0 {name=l58 lab=VSS}
