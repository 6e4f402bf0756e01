v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VREF}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=TRIM4}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=TRIM3}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=TRIM2}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=TRIM1}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=TRIM0}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {binary sections, smallest at VDD so every closed switch keeps its gate drive} -1400 -360 0 0 0.3 0.3 {}
T {hvt switches, W = 200 um: about 19 ohm on, and little leakage at ff and 105 C} -1400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rtrim0_0 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=t0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=Mswitch0 L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l4 lab=t0}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=trimb0}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Minvp0 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=trimb0}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=TRIM0}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Minvn0 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l12 lab=trimb0}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=TRIM0}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=Rtrim1_0 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l16 lab=t0}
C {lab_pin.sym} 800 30 0 0 {name=l17 lab=s1_1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=Rtrim1_1 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 lab=s1_1}
C {lab_pin.sym} 1000 30 0 0 {name=l20 lab=t1}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=Mswitch1 L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=t1}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 lab=t0}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=trimb1}
C {lab_pin.sym} 1220 0 0 0 {name=l25 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Minvp1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l26 lab=trimb1}
C {lab_pin.sym} 1420 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l28 lab=TRIM1}
C {lab_pin.sym} 1420 0 0 0 {name=l29 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Minvn1 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l30 lab=trimb1}
C {lab_pin.sym} 1620 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=TRIM1}
C {lab_pin.sym} 1620 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=Rtrim2_0 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l34 lab=t1}
C {lab_pin.sym} 1800 30 0 0 {name=l35 lab=s2_1}
C {lab_pin.sym} 1780 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=Rtrim2_1 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l37 lab=s2_1}
C {lab_pin.sym} 2000 30 0 0 {name=l38 lab=s2_2}
C {lab_pin.sym} 1980 0 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=Rtrim2_2 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l40 lab=s2_2}
C {lab_pin.sym} 2200 30 0 0 {name=l41 lab=s2_3}
C {lab_pin.sym} 2180 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rtrim2_3 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l43 lab=s2_3}
C {lab_pin.sym} 0 230 0 0 {name=l44 lab=t2}
C {lab_pin.sym} -20 200 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 200 0 0 {name=Mswitch2 L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l46 lab=t2}
C {lab_pin.sym} 220 170 0 0 {name=l47 lab=t1}
C {lab_pin.sym} 180 200 0 0 {name=l48 lab=trimb2}
C {lab_pin.sym} 220 200 0 0 {name=l49 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=Minvp2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l50 lab=trimb2}
C {lab_pin.sym} 420 170 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l52 lab=TRIM2}
C {lab_pin.sym} 420 200 0 0 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Minvn2 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l54 lab=trimb2}
C {lab_pin.sym} 620 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l56 lab=TRIM2}
C {lab_pin.sym} 620 200 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=Rtrim3_0 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l58 lab=t2}
C {lab_pin.sym} 800 230 0 0 {name=l59 lab=s3_1}
C {lab_pin.sym} 780 200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=Rtrim3_1 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l61 lab=s3_1}
C {lab_pin.sym} 1000 230 0 0 {name=l62 lab=s3_2}
C {lab_pin.sym} 980 200 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=Rtrim3_2 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l64 lab=s3_2}
C {lab_pin.sym} 1200 230 0 0 {name=l65 lab=s3_3}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=Rtrim3_3 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l67 lab=s3_3}
C {lab_pin.sym} 1400 230 0 0 {name=l68 lab=s3_4}
C {lab_pin.sym} 1380 200 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=Rtrim3_4 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l70 lab=s3_4}
C {lab_pin.sym} 1600 230 0 0 {name=l71 lab=s3_5}
C {lab_pin.sym} 1580 200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=Rtrim3_5 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=l73 lab=s3_5}
C {lab_pin.sym} 1800 230 0 0 {name=l74 lab=s3_6}
C {lab_pin.sym} 1780 200 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=Rtrim3_6 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l76 lab=s3_6}
C {lab_pin.sym} 2000 230 0 0 {name=l77 lab=s3_7}
C {lab_pin.sym} 1980 200 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=Rtrim3_7 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l79 lab=s3_7}
C {lab_pin.sym} 2200 230 0 0 {name=l80 lab=t3}
C {lab_pin.sym} 2180 200 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=Mswitch3 L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l82 lab=t3}
C {lab_pin.sym} 20 370 0 0 {name=l83 lab=t2}
C {lab_pin.sym} -20 400 0 0 {name=l84 lab=trimb3}
C {lab_pin.sym} 20 400 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=Minvp3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l86 lab=trimb3}
C {lab_pin.sym} 220 370 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l88 lab=TRIM3}
C {lab_pin.sym} 220 400 0 0 {name=l89 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Minvn3 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l90 lab=trimb3}
C {lab_pin.sym} 420 430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l92 lab=TRIM3}
C {lab_pin.sym} 420 400 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=Rtrim4_0 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l94 lab=t3}
C {lab_pin.sym} 600 430 0 0 {name=l95 lab=s4_1}
C {lab_pin.sym} 580 400 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=Rtrim4_1 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l97 lab=s4_1}
C {lab_pin.sym} 800 430 0 0 {name=l98 lab=s4_2}
C {lab_pin.sym} 780 400 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=Rtrim4_2 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l100 lab=s4_2}
C {lab_pin.sym} 1000 430 0 0 {name=l101 lab=s4_3}
C {lab_pin.sym} 980 400 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=Rtrim4_3 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l103 lab=s4_3}
C {lab_pin.sym} 1200 430 0 0 {name=l104 lab=s4_4}
C {lab_pin.sym} 1180 400 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=Rtrim4_4 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l106 lab=s4_4}
C {lab_pin.sym} 1400 430 0 0 {name=l107 lab=s4_5}
C {lab_pin.sym} 1380 400 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=Rtrim4_5 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 0 {name=l109 lab=s4_5}
C {lab_pin.sym} 1600 430 0 0 {name=l110 lab=s4_6}
C {lab_pin.sym} 1580 400 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=Rtrim4_6 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 0 {name=l112 lab=s4_6}
C {lab_pin.sym} 1800 430 0 0 {name=l113 lab=s4_7}
C {lab_pin.sym} 1780 400 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=Rtrim4_7 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 0 {name=l115 lab=s4_7}
C {lab_pin.sym} 2000 430 0 0 {name=l116 lab=s4_8}
C {lab_pin.sym} 1980 400 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 400 0 0 {name=Rtrim4_8 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 370 0 0 {name=l118 lab=s4_8}
C {lab_pin.sym} 2200 430 0 0 {name=l119 lab=s4_9}
C {lab_pin.sym} 2180 400 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=Rtrim4_9 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l121 lab=s4_9}
C {lab_pin.sym} 0 630 0 0 {name=l122 lab=s4_10}
C {lab_pin.sym} -20 600 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 600 0 0 {name=Rtrim4_10 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 0 {name=l124 lab=s4_10}
C {lab_pin.sym} 200 630 0 0 {name=l125 lab=s4_11}
C {lab_pin.sym} 180 600 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=Rtrim4_11 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l127 lab=s4_11}
C {lab_pin.sym} 400 630 0 0 {name=l128 lab=s4_12}
C {lab_pin.sym} 380 600 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=Rtrim4_12 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 0 0 {name=l130 lab=s4_12}
C {lab_pin.sym} 600 630 0 0 {name=l131 lab=s4_13}
C {lab_pin.sym} 580 600 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=Rtrim4_13 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l133 lab=s4_13}
C {lab_pin.sym} 800 630 0 0 {name=l134 lab=s4_14}
C {lab_pin.sym} 780 600 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=Rtrim4_14 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 570 0 0 {name=l136 lab=s4_14}
C {lab_pin.sym} 1000 630 0 0 {name=l137 lab=s4_15}
C {lab_pin.sym} 980 600 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=Rtrim4_15 W=1.41 L=5.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l139 lab=s4_15}
C {lab_pin.sym} 1200 630 0 0 {name=l140 lab=t4}
C {lab_pin.sym} 1180 600 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 600 0 0 {name=Mswitch4 L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.38 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 630 0 0 {name=l142 lab=t4}
C {lab_pin.sym} 1420 570 0 0 {name=l143 lab=t3}
C {lab_pin.sym} 1380 600 0 0 {name=l144 lab=trimb4}
C {lab_pin.sym} 1420 600 0 0 {name=l145 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=Minvp4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l146 lab=trimb4}
C {lab_pin.sym} 1620 570 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1580 600 0 0 {name=l148 lab=TRIM4}
C {lab_pin.sym} 1620 600 0 0 {name=l149 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=Minvn4 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l150 lab=trimb4}
C {lab_pin.sym} 1820 630 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1780 600 0 0 {name=l152 lab=TRIM4}
C {lab_pin.sym} 1820 600 0 0 {name=l153 lab=VSS}
T {base section} -1400 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=Rbase0 W=1.41 L=47.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l154 lab=t4}
C {lab_pin.sym} 2000 630 0 0 {name=l155 lab=b1}
C {lab_pin.sym} 1980 600 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 600 0 0 {name=Rbase1 W=1.41 L=47.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 570 0 0 {name=l157 lab=b1}
C {lab_pin.sym} 2200 630 0 0 {name=l158 lab=b2}
C {lab_pin.sym} 2180 600 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=Rbase2 W=1.41 L=47.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l160 lab=b2}
C {lab_pin.sym} 0 830 0 0 {name=l161 lab=b3}
C {lab_pin.sym} -20 800 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=Rbase3 W=1.41 L=47.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l163 lab=b3}
C {lab_pin.sym} 200 830 0 0 {name=l164 lab=b4}
C {lab_pin.sym} 180 800 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=Rbase4 W=1.41 L=47.82 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l166 lab=b4}
C {lab_pin.sym} 400 830 0 0 {name=l167 lab=VREF}
C {lab_pin.sym} 380 800 0 0 {name=l168 lab=VSS}
