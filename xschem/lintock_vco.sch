v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=PBIAS}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=CLK}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mfloor L=1 W=7.2 nf=1 mult=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=nb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=Mfollowbias L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=PBIAS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mfollow L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 420 -30 0 0 {name=l10 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VCTRL}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mxoff L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mgm L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=sg}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=x}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=Rgm W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=sg}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=Mgmdiode L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 1220 0 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=Mgmcopy L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 1420 0 0 0 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mndiode L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 20 160 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=Mncopy L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l36 lab=pb}
C {lab_pin.sym} 220 190 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 180 160 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 220 160 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 160 0 0 {name=Mpdiode L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l40 lab=pb}
C {lab_pin.sym} 420 130 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 380 160 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 420 160 0 0 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=Menbp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l44 lab=enb}
C {lab_pin.sym} 620 130 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 580 160 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 620 160 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=Menbn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 820 190 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 780 160 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 820 160 0 0 {name=l51 lab=VSS}
C {capa.sym} 1000 160 0 0 {name=cw_nb m=1 value=5f}
C {lab_pin.sym} 1000 130 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 1000 190 0 0 {name=l53 lab=VSS}
C {capa.sym} 1200 160 0 0 {name=cw_pb m=1 value=5f}
C {lab_pin.sym} 1200 130 0 0 {name=l54 lab=pb}
C {lab_pin.sym} 1200 190 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=Mstarvep1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l56 lab=a1}
C {lab_pin.sym} 1420 130 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 160 0 0 {name=l58 lab=pb}
C {lab_pin.sym} 1420 160 0 0 {name=l59 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=Mp1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l60 lab=n1}
C {lab_pin.sym} 20 290 0 0 {name=l61 lab=a1}
C {lab_pin.sym} -20 320 0 0 {name=l62 lab=n5}
C {lab_pin.sym} 20 320 0 0 {name=l63 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=Mn1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l64 lab=n1}
C {lab_pin.sym} 220 350 0 0 {name=l65 lab=e1}
C {lab_pin.sym} 180 320 0 0 {name=l66 lab=n5}
C {lab_pin.sym} 220 320 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=Menable L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l68 lab=e1}
C {lab_pin.sym} 420 350 0 0 {name=l69 lab=b1}
C {lab_pin.sym} 380 320 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 420 320 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=Mstop1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l72 lab=n1}
C {lab_pin.sym} 620 290 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 580 320 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 620 320 0 0 {name=l75 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=Mstarven1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l76 lab=b1}
C {lab_pin.sym} 820 350 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 780 320 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 820 320 0 0 {name=l79 lab=VSS}
C {capa.sym} 1000 320 0 0 {name=cw_n1 m=1 value=2f}
C {lab_pin.sym} 1000 290 0 0 {name=l80 lab=n1}
C {lab_pin.sym} 1000 350 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 320 0 0 {name=Mstarvep2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 350 0 0 {name=l82 lab=a2}
C {lab_pin.sym} 1220 290 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1180 320 0 0 {name=l84 lab=pb}
C {lab_pin.sym} 1220 320 0 0 {name=l85 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 320 0 0 {name=Mp2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l86 lab=n2}
C {lab_pin.sym} 1420 290 0 0 {name=l87 lab=a2}
C {lab_pin.sym} 1380 320 0 0 {name=l88 lab=n1}
C {lab_pin.sym} 1420 320 0 0 {name=l89 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Mn2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l90 lab=n2}
C {lab_pin.sym} 20 510 0 0 {name=l91 lab=b2}
C {lab_pin.sym} -20 480 0 0 {name=l92 lab=n1}
C {lab_pin.sym} 20 480 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=Mstop2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l94 lab=n2}
C {lab_pin.sym} 220 510 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 180 480 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 220 480 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=Mstarven2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 0 {name=l98 lab=b2}
C {lab_pin.sym} 420 510 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 380 480 0 0 {name=l100 lab=nb}
C {lab_pin.sym} 420 480 0 0 {name=l101 lab=VSS}
C {capa.sym} 600 480 0 0 {name=cw_n2 m=1 value=2f}
C {lab_pin.sym} 600 450 0 0 {name=l102 lab=n2}
C {lab_pin.sym} 600 510 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 480 0 0 {name=Mstarvep3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 510 0 0 {name=l104 lab=a3}
C {lab_pin.sym} 820 450 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 780 480 0 0 {name=l106 lab=pb}
C {lab_pin.sym} 820 480 0 0 {name=l107 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=Mp3 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 510 0 0 {name=l108 lab=n3}
C {lab_pin.sym} 1020 450 0 0 {name=l109 lab=a3}
C {lab_pin.sym} 980 480 0 0 {name=l110 lab=n2}
C {lab_pin.sym} 1020 480 0 0 {name=l111 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=Mn3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l112 lab=n3}
C {lab_pin.sym} 1220 510 0 0 {name=l113 lab=b3}
C {lab_pin.sym} 1180 480 0 0 {name=l114 lab=n2}
C {lab_pin.sym} 1220 480 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=Mstop3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l116 lab=n3}
C {lab_pin.sym} 1420 450 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1380 480 0 0 {name=l118 lab=EN}
C {lab_pin.sym} 1420 480 0 0 {name=l119 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=Mstarven3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l120 lab=b3}
C {lab_pin.sym} 20 670 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} -20 640 0 0 {name=l122 lab=nb}
C {lab_pin.sym} 20 640 0 0 {name=l123 lab=VSS}
C {capa.sym} 200 640 0 0 {name=cw_n3 m=1 value=2f}
C {lab_pin.sym} 200 610 0 0 {name=l124 lab=n3}
C {lab_pin.sym} 200 670 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 640 0 0 {name=Mstarvep4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l126 lab=a4}
C {lab_pin.sym} 420 610 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 380 640 0 0 {name=l128 lab=pb}
C {lab_pin.sym} 420 640 0 0 {name=l129 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 640 0 0 {name=Mp4 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l130 lab=n4}
C {lab_pin.sym} 620 610 0 0 {name=l131 lab=a4}
C {lab_pin.sym} 580 640 0 0 {name=l132 lab=n3}
C {lab_pin.sym} 620 640 0 0 {name=l133 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=Mn4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 610 0 0 {name=l134 lab=n4}
C {lab_pin.sym} 820 670 0 0 {name=l135 lab=b4}
C {lab_pin.sym} 780 640 0 0 {name=l136 lab=n3}
C {lab_pin.sym} 820 640 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=Mstop4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 0 {name=l138 lab=n4}
C {lab_pin.sym} 1020 670 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 980 640 0 0 {name=l140 lab=enb}
C {lab_pin.sym} 1020 640 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=Mstarven4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 0 {name=l142 lab=b4}
C {lab_pin.sym} 1220 670 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1180 640 0 0 {name=l144 lab=nb}
C {lab_pin.sym} 1220 640 0 0 {name=l145 lab=VSS}
C {capa.sym} 1400 640 0 0 {name=cw_n4 m=1 value=2f}
C {lab_pin.sym} 1400 610 0 0 {name=l146 lab=n4}
C {lab_pin.sym} 1400 670 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=Mstarvep5 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l148 lab=a5}
C {lab_pin.sym} 20 770 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l150 lab=pb}
C {lab_pin.sym} 20 800 0 0 {name=l151 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=Mp5 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l152 lab=n5}
C {lab_pin.sym} 220 770 0 0 {name=l153 lab=a5}
C {lab_pin.sym} 180 800 0 0 {name=l154 lab=n4}
C {lab_pin.sym} 220 800 0 0 {name=l155 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=Mn5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l156 lab=n5}
C {lab_pin.sym} 420 830 0 0 {name=l157 lab=b5}
C {lab_pin.sym} 380 800 0 0 {name=l158 lab=n4}
C {lab_pin.sym} 420 800 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=Mstop5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l160 lab=n5}
C {lab_pin.sym} 620 770 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l162 lab=EN}
C {lab_pin.sym} 620 800 0 0 {name=l163 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=Mstarven5 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l164 lab=b5}
C {lab_pin.sym} 820 830 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l166 lab=nb}
C {lab_pin.sym} 820 800 0 0 {name=l167 lab=VSS}
C {capa.sym} 1000 800 0 0 {name=cw_n5 m=1 value=2f}
C {lab_pin.sym} 1000 770 0 0 {name=l168 lab=n5}
C {lab_pin.sym} 1000 830 0 0 {name=l169 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=Mbuf1p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l170 lab=c1}
C {lab_pin.sym} 1220 770 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l172 lab=n5}
C {lab_pin.sym} 1220 800 0 0 {name=l173 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=Mbuf1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l174 lab=c1}
C {lab_pin.sym} 1420 830 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1380 800 0 0 {name=l176 lab=n5}
C {lab_pin.sym} 1420 800 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=Mbuf2p L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l178 lab=c2}
C {lab_pin.sym} 20 930 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l180 lab=c1}
C {lab_pin.sym} 20 960 0 0 {name=l181 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=Mbuf2n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 930 0 0 {name=l182 lab=c2}
C {lab_pin.sym} 220 990 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 180 960 0 0 {name=l184 lab=c1}
C {lab_pin.sym} 220 960 0 0 {name=l185 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=Mbuf3p L=0.15 W=9 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l186 lab=CLK}
C {lab_pin.sym} 420 930 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 380 960 0 0 {name=l188 lab=c2}
C {lab_pin.sym} 420 960 0 0 {name=l189 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=Mbuf3n L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l190 lab=CLK}
C {lab_pin.sym} 620 990 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 580 960 0 0 {name=l192 lab=c2}
C {lab_pin.sym} 620 960 0 0 {name=l193 lab=VSS}
T {floor source: 0.9 of I_B sets the floor near 50 MHz at tt and under 80 MHz at ff} -1400 -400 0 0 0.3 0.3 {}
T {lvt follower lifts VCTRL by about 0.65 V, so the transconductor conducts from VCTRL = 0} -1400 -360 0 0 0.3 0.3 {}
T {resistor degeneration sets most of the gain, about 150 MHz/V at tt} -1400 -320 0 0 0.3 0.3 {}
T {lvt diodes in the summing mirrors keep Mgm out of triode at the top of the range} -1400 -280 0 0 0.3 0.3 {}
T {each stage starves at a quarter of the summed current on both sides, for a 50% duty cycle} -1400 -240 0 0 0.3 0.3 {}
T {stage 1 gates the ring with EN, and the stop devices park every node so CLK ends low} -1400 -200 0 0 0.3 0.3 {}
T {buffer tapers by three to drive the logic's clock pins and 50 fF} -1400 -160 0 0 0.3 0.3 {}
