v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -40 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 3220 0 0 {name=p2 lab=VREF}
C {ipin.sym} -420 2130 0 0 {name=p3 lab=TRIM4}
C {ipin.sym} -420 1150 0 0 {name=p4 lab=TRIM3}
C {ipin.sym} -420 650 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -420 360 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -420 120 0 0 {name=p7 lab=TRIM0}
C {iopin.sym} -420 3220 0 0 {name=p8 lab=VSS}
N 0 -40 0 0 {lab=VDD}
T {binary sections, the smallest at VDD so that every closed switch keeps its gate drive} 80 -40 0 0 0.3 0.3 {}
T {res_high_po units W = 1.41 um: the unit sets the step, the base the typical code} 80 0 0 0 0.3 0.3 {}
N 0 0 0 160 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 190 0 0 {name=Rtrim0_0 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 190 0 0 {name=l1 lab=VSS}
N 0 220 0 240 {lab=t0}
C {lab_wire.sym} 0 230 0 0 {name=l2 lab=t0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -140 120 0 0 {name=Mswitch0 L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -120 90 -120 0 {lab=VDD}
N -120 0 0 0 {lab=VDD}
N -120 150 -120 240 {lab=t0}
N -120 240 0 240 {lab=t0}
N -120 120 -80 120 {lab=VDD}
C {lab_pin.sym} -80 120 0 0 {name=l3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -320 60 0 0 {name=Minvp0 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -320 180 0 0 {name=Minvn0 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 30 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -300 210 0 0 {name=l5 lab=VSS}
N -300 60 -280 60 {lab=VDD}
C {lab_pin.sym} -280 60 0 0 {name=l6 lab=VDD}
N -300 180 -280 180 {lab=VSS}
C {lab_pin.sym} -280 180 0 0 {name=l7 lab=VSS}
N -300 90 -300 150 {lab=trimb0}
C {lab_wire.sym} -300 120 0 0 {name=l8 lab=trimb0}
N -300 120 -160 120 {lab=trimb0}
N -340 60 -340 180 {lab=TRIM0}
N -420 120 -340 120 {lab=TRIM0}
N 0 240 0 320 {lab=t0}
C {sky130_fd_pr/res_high_po.sym} 0 350 0 0 {name=Rtrim1_0 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 350 0 0 {name=l9 lab=VSS}
N 0 380 0 400 {lab=s1_1}
C {lab_wire.sym} 0 390 0 0 {name=l10 lab=s1_1}
C {sky130_fd_pr/res_high_po.sym} 0 430 0 0 {name=Rtrim1_1 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 430 0 0 {name=l11 lab=VSS}
N 0 460 0 480 {lab=t1}
C {lab_wire.sym} 0 470 0 0 {name=l12 lab=t1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -140 360 0 0 {name=Mswitch1 L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -120 330 -120 240 {lab=t0}
N -120 240 0 240 {lab=t0}
N -120 390 -120 480 {lab=t1}
N -120 480 0 480 {lab=t1}
N -120 360 -80 360 {lab=VDD}
C {lab_pin.sym} -80 360 0 0 {name=l13 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -320 300 0 0 {name=Minvp1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -320 420 0 0 {name=Minvn1 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 270 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -300 450 0 0 {name=l15 lab=VSS}
N -300 300 -280 300 {lab=VDD}
C {lab_pin.sym} -280 300 0 0 {name=l16 lab=VDD}
N -300 420 -280 420 {lab=VSS}
C {lab_pin.sym} -280 420 0 0 {name=l17 lab=VSS}
N -300 330 -300 390 {lab=trimb1}
C {lab_wire.sym} -300 360 0 0 {name=l18 lab=trimb1}
N -300 360 -160 360 {lab=trimb1}
N -340 300 -340 420 {lab=TRIM1}
N -420 360 -340 360 {lab=TRIM1}
N 0 480 0 500 {lab=t1}
C {sky130_fd_pr/res_high_po.sym} 0 530 0 0 {name=Rtrim2_0 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 530 0 0 {name=l19 lab=VSS}
N 0 560 0 580 {lab=s2_1}
C {lab_wire.sym} 0 570 0 0 {name=l20 lab=s2_1}
C {sky130_fd_pr/res_high_po.sym} 0 610 0 0 {name=Rtrim2_1 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 610 0 0 {name=l21 lab=VSS}
N 0 640 0 660 {lab=s2_2}
C {lab_wire.sym} 0 650 0 0 {name=l22 lab=s2_2}
C {sky130_fd_pr/res_high_po.sym} 0 690 0 0 {name=Rtrim2_2 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 690 0 0 {name=l23 lab=VSS}
N 0 720 0 740 {lab=s2_3}
C {lab_wire.sym} 0 730 0 0 {name=l24 lab=s2_3}
C {sky130_fd_pr/res_high_po.sym} 0 770 0 0 {name=Rtrim2_3 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 770 0 0 {name=l25 lab=VSS}
N 0 800 0 820 {lab=t2}
C {lab_wire.sym} 0 810 0 0 {name=l26 lab=t2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -140 650 0 0 {name=Mswitch2 L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -120 620 -120 480 {lab=t1}
N -120 480 0 480 {lab=t1}
N -120 680 -120 820 {lab=t2}
N -120 820 0 820 {lab=t2}
N -120 650 -80 650 {lab=VDD}
C {lab_pin.sym} -80 650 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -320 590 0 0 {name=Minvp2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -320 710 0 0 {name=Minvn2 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 560 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} -300 740 0 0 {name=l29 lab=VSS}
N -300 590 -280 590 {lab=VDD}
C {lab_pin.sym} -280 590 0 0 {name=l30 lab=VDD}
N -300 710 -280 710 {lab=VSS}
C {lab_pin.sym} -280 710 0 0 {name=l31 lab=VSS}
N -300 620 -300 680 {lab=trimb2}
C {lab_wire.sym} -300 650 0 0 {name=l32 lab=trimb2}
N -300 650 -160 650 {lab=trimb2}
N -340 590 -340 710 {lab=TRIM2}
N -420 650 -340 650 {lab=TRIM2}
N 0 820 0 840 {lab=t2}
C {sky130_fd_pr/res_high_po.sym} 0 870 0 0 {name=Rtrim3_0 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 870 0 0 {name=l33 lab=VSS}
N 0 900 0 920 {lab=s3_1}
C {lab_wire.sym} 0 910 0 0 {name=l34 lab=s3_1}
C {sky130_fd_pr/res_high_po.sym} 0 950 0 0 {name=Rtrim3_1 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 950 0 0 {name=l35 lab=VSS}
N 0 980 0 1000 {lab=s3_2}
C {lab_wire.sym} 0 990 0 0 {name=l36 lab=s3_2}
C {sky130_fd_pr/res_high_po.sym} 0 1030 0 0 {name=Rtrim3_2 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1030 0 0 {name=l37 lab=VSS}
N 0 1060 0 1080 {lab=s3_3}
C {lab_wire.sym} 0 1070 0 0 {name=l38 lab=s3_3}
C {sky130_fd_pr/res_high_po.sym} 0 1110 0 0 {name=Rtrim3_3 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1110 0 0 {name=l39 lab=VSS}
N 0 1140 0 1160 {lab=s3_4}
C {lab_wire.sym} 0 1150 0 0 {name=l40 lab=s3_4}
C {sky130_fd_pr/res_high_po.sym} 0 1190 0 0 {name=Rtrim3_4 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1190 0 0 {name=l41 lab=VSS}
N 0 1220 0 1240 {lab=s3_5}
C {lab_wire.sym} 0 1230 0 0 {name=l42 lab=s3_5}
C {sky130_fd_pr/res_high_po.sym} 0 1270 0 0 {name=Rtrim3_5 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1270 0 0 {name=l43 lab=VSS}
N 0 1300 0 1320 {lab=s3_6}
C {lab_wire.sym} 0 1310 0 0 {name=l44 lab=s3_6}
C {sky130_fd_pr/res_high_po.sym} 0 1350 0 0 {name=Rtrim3_6 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1350 0 0 {name=l45 lab=VSS}
N 0 1380 0 1400 {lab=s3_7}
C {lab_wire.sym} 0 1390 0 0 {name=l46 lab=s3_7}
C {sky130_fd_pr/res_high_po.sym} 0 1430 0 0 {name=Rtrim3_7 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1430 0 0 {name=l47 lab=VSS}
N 0 1460 0 1480 {lab=t3}
C {lab_wire.sym} 0 1470 0 0 {name=l48 lab=t3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -140 1150 0 0 {name=Mswitch3 L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -120 1120 -120 820 {lab=t2}
N -120 820 0 820 {lab=t2}
N -120 1180 -120 1480 {lab=t3}
N -120 1480 0 1480 {lab=t3}
N -120 1150 -80 1150 {lab=VDD}
C {lab_pin.sym} -80 1150 0 0 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -320 1090 0 0 {name=Minvp3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -320 1210 0 0 {name=Minvn3 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 1060 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -300 1240 0 0 {name=l51 lab=VSS}
N -300 1090 -280 1090 {lab=VDD}
C {lab_pin.sym} -280 1090 0 0 {name=l52 lab=VDD}
N -300 1210 -280 1210 {lab=VSS}
C {lab_pin.sym} -280 1210 0 0 {name=l53 lab=VSS}
N -300 1120 -300 1180 {lab=trimb3}
C {lab_wire.sym} -300 1150 0 0 {name=l54 lab=trimb3}
N -300 1150 -160 1150 {lab=trimb3}
N -340 1090 -340 1210 {lab=TRIM3}
N -420 1150 -340 1150 {lab=TRIM3}
N 0 1480 0 1500 {lab=t3}
C {sky130_fd_pr/res_high_po.sym} 0 1530 0 0 {name=Rtrim4_0 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1530 0 0 {name=l55 lab=VSS}
N 0 1560 0 1580 {lab=s4_1}
C {lab_wire.sym} 0 1570 0 0 {name=l56 lab=s4_1}
C {sky130_fd_pr/res_high_po.sym} 0 1610 0 0 {name=Rtrim4_1 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1610 0 0 {name=l57 lab=VSS}
N 0 1640 0 1660 {lab=s4_2}
C {lab_wire.sym} 0 1650 0 0 {name=l58 lab=s4_2}
C {sky130_fd_pr/res_high_po.sym} 0 1690 0 0 {name=Rtrim4_2 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1690 0 0 {name=l59 lab=VSS}
N 0 1720 0 1740 {lab=s4_3}
C {lab_wire.sym} 0 1730 0 0 {name=l60 lab=s4_3}
C {sky130_fd_pr/res_high_po.sym} 0 1770 0 0 {name=Rtrim4_3 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1770 0 0 {name=l61 lab=VSS}
N 0 1800 0 1820 {lab=s4_4}
C {lab_wire.sym} 0 1810 0 0 {name=l62 lab=s4_4}
C {sky130_fd_pr/res_high_po.sym} 0 1850 0 0 {name=Rtrim4_4 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1850 0 0 {name=l63 lab=VSS}
N 0 1880 0 1900 {lab=s4_5}
C {lab_wire.sym} 0 1890 0 0 {name=l64 lab=s4_5}
C {sky130_fd_pr/res_high_po.sym} 0 1930 0 0 {name=Rtrim4_5 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 1930 0 0 {name=l65 lab=VSS}
N 0 1960 0 1980 {lab=s4_6}
C {lab_wire.sym} 0 1970 0 0 {name=l66 lab=s4_6}
C {sky130_fd_pr/res_high_po.sym} 0 2010 0 0 {name=Rtrim4_6 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2010 0 0 {name=l67 lab=VSS}
N 0 2040 0 2060 {lab=s4_7}
C {lab_wire.sym} 0 2050 0 0 {name=l68 lab=s4_7}
C {sky130_fd_pr/res_high_po.sym} 0 2090 0 0 {name=Rtrim4_7 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2090 0 0 {name=l69 lab=VSS}
N 0 2120 0 2140 {lab=s4_8}
C {lab_wire.sym} 0 2130 0 0 {name=l70 lab=s4_8}
C {sky130_fd_pr/res_high_po.sym} 0 2170 0 0 {name=Rtrim4_8 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2170 0 0 {name=l71 lab=VSS}
N 0 2200 0 2220 {lab=s4_9}
C {lab_wire.sym} 0 2210 0 0 {name=l72 lab=s4_9}
C {sky130_fd_pr/res_high_po.sym} 0 2250 0 0 {name=Rtrim4_9 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2250 0 0 {name=l73 lab=VSS}
N 0 2280 0 2300 {lab=s4_10}
C {lab_wire.sym} 0 2290 0 0 {name=l74 lab=s4_10}
C {sky130_fd_pr/res_high_po.sym} 0 2330 0 0 {name=Rtrim4_10 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2330 0 0 {name=l75 lab=VSS}
N 0 2360 0 2380 {lab=s4_11}
C {lab_wire.sym} 0 2370 0 0 {name=l76 lab=s4_11}
C {sky130_fd_pr/res_high_po.sym} 0 2410 0 0 {name=Rtrim4_11 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2410 0 0 {name=l77 lab=VSS}
N 0 2440 0 2460 {lab=s4_12}
C {lab_wire.sym} 0 2450 0 0 {name=l78 lab=s4_12}
C {sky130_fd_pr/res_high_po.sym} 0 2490 0 0 {name=Rtrim4_12 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2490 0 0 {name=l79 lab=VSS}
N 0 2520 0 2540 {lab=s4_13}
C {lab_wire.sym} 0 2530 0 0 {name=l80 lab=s4_13}
C {sky130_fd_pr/res_high_po.sym} 0 2570 0 0 {name=Rtrim4_13 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2570 0 0 {name=l81 lab=VSS}
N 0 2600 0 2620 {lab=s4_14}
C {lab_wire.sym} 0 2610 0 0 {name=l82 lab=s4_14}
C {sky130_fd_pr/res_high_po.sym} 0 2650 0 0 {name=Rtrim4_14 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2650 0 0 {name=l83 lab=VSS}
N 0 2680 0 2700 {lab=s4_15}
C {lab_wire.sym} 0 2690 0 0 {name=l84 lab=s4_15}
C {sky130_fd_pr/res_high_po.sym} 0 2730 0 0 {name=Rtrim4_15 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2730 0 0 {name=l85 lab=VSS}
N 0 2760 0 2780 {lab=t4}
C {lab_wire.sym} 0 2770 0 0 {name=l86 lab=t4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -140 2130 0 0 {name=Mswitch4 L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N -120 2100 -120 1480 {lab=t3}
N -120 1480 0 1480 {lab=t3}
N -120 2160 -120 2780 {lab=t4}
N -120 2780 0 2780 {lab=t4}
N -120 2130 -80 2130 {lab=VDD}
C {lab_pin.sym} -80 2130 0 0 {name=l87 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -320 2070 0 0 {name=Minvp4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -320 2190 0 0 {name=Minvn4 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 2040 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} -300 2220 0 0 {name=l89 lab=VSS}
N -300 2070 -280 2070 {lab=VDD}
C {lab_pin.sym} -280 2070 0 0 {name=l90 lab=VDD}
N -300 2190 -280 2190 {lab=VSS}
C {lab_pin.sym} -280 2190 0 0 {name=l91 lab=VSS}
N -300 2100 -300 2160 {lab=trimb4}
C {lab_wire.sym} -300 2130 0 0 {name=l92 lab=trimb4}
N -300 2130 -160 2130 {lab=trimb4}
N -340 2070 -340 2190 {lab=TRIM4}
N -420 2130 -340 2130 {lab=TRIM4}
T {hvt switches W = 200 um: about 19 ohm on, and little leakage at ff and 105 C} -1100 40 0 0 0.3 0.3 {}
T {inverters at L = 0.5 um keep their leakage out of the reference current} -1100 80 0 0 0.3 0.3 {}
T {base in 5 pieces of 48.38 um, set with the unit so that the typical code is 18} 80 2800 0 0 0.3 0.3 {}
N 0 2780 0 2800 {lab=t4}
C {sky130_fd_pr/res_high_po.sym} 0 2830 0 0 {name=Rbase0 W=1.41 L=48.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2830 0 0 {name=l93 lab=VSS}
N 0 2860 0 2880 {lab=b1}
C {lab_wire.sym} 0 2870 0 0 {name=l94 lab=b1}
C {sky130_fd_pr/res_high_po.sym} 0 2910 0 0 {name=Rbase1 W=1.41 L=48.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2910 0 0 {name=l95 lab=VSS}
N 0 2940 0 2960 {lab=b2}
C {lab_wire.sym} 0 2950 0 0 {name=l96 lab=b2}
C {sky130_fd_pr/res_high_po.sym} 0 2990 0 0 {name=Rbase2 W=1.41 L=48.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 2990 0 0 {name=l97 lab=VSS}
N 0 3020 0 3040 {lab=b3}
C {lab_wire.sym} 0 3030 0 0 {name=l98 lab=b3}
C {sky130_fd_pr/res_high_po.sym} 0 3070 0 0 {name=Rbase3 W=1.41 L=48.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 3070 0 0 {name=l99 lab=VSS}
N 0 3100 0 3120 {lab=b4}
C {lab_wire.sym} 0 3110 0 0 {name=l100 lab=b4}
C {sky130_fd_pr/res_high_po.sym} 0 3150 0 0 {name=Rbase4 W=1.41 L=48.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 3150 0 0 {name=l101 lab=VSS}
N 0 3180 0 3220 {lab=VREF}
