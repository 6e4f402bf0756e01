v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VREF}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=IRAMP}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=NBIAS}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
T {mirror halves of two units each, for a common-centroid layout} -1400 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdiode1 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=xdiode}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=sdiode}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mdiode2 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=xdiode}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=sdiode}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=VREF}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mout1 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=xout}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=sout}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mout2 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=xout}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=sout}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=VREF}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mcasdiode L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VREF}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=xdiode}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=VCAS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mcasout L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=IRAMP}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=xout}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=VCAS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {matched enable switches} -1400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mendiode L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=sdiode}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=Menout L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=sout}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VSS}
T {uncascoded copy feeds PBIAS, so the cascode bias cannot hold the reference off} -1400 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mcopy1 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=PBIAS}
C {lab_pin.sym} 1620 30 0 0 {name=l34 lab=scopy}
C {lab_pin.sym} 1580 0 0 0 {name=l35 lab=VREF}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mcopy2 L=4 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 lab=PBIAS}
C {lab_pin.sym} 1820 30 0 0 {name=l38 lab=scopy}
C {lab_pin.sym} 1780 0 0 0 {name=l39 lab=VREF}
C {lab_pin.sym} 1820 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mencopy L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l41 lab=scopy}
C {lab_pin.sym} 2020 30 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 2020 0 0 0 {name=l44 lab=VSS}
T {pbias and nbias units: lvt W=8 L=1 and W=4 L=1 keep both diodes 0.6 V or more from the rails} -1400 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=Mpbias L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l45 lab=PBIAS}
C {lab_pin.sym} 2220 -30 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l47 lab=PBIAS}
C {lab_pin.sym} 2220 0 0 0 {name=l48 lab=VDD}
T {nbias diode} -1400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=Mpnbias L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l49 lab=NBIAS}
C {lab_pin.sym} 20 170 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l51 lab=PBIAS}
C {lab_pin.sym} 20 200 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mnbias L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l53 lab=NBIAS}
C {lab_pin.sym} 220 230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l55 lab=NBIAS}
C {lab_pin.sym} 220 200 0 0 {name=l56 lab=VSS}
T {cascode bias at half current} -1400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=Mpcas L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l57 lab=VCAS}
C {lab_pin.sym} 420 170 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l59 lab=PBIAS}
C {lab_pin.sym} 420 200 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mcasbias L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l61 lab=VCAS}
C {lab_pin.sym} 620 230 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l63 lab=VCAS}
C {lab_pin.sym} 620 200 0 0 {name=l64 lab=VSS}
T {bias filters, over 20 ns with the diode conductances} -1400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=Cpbias model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 800 230 0 0 {name=l66 lab=PBIAS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=Cnbias model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l67 lab=NBIAS}
C {lab_pin.sym} 1000 230 0 0 {name=l68 lab=VSS}
T {off state} -1400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=Menbp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l69 lab=ENB}
C {lab_pin.sym} 1220 170 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l71 lab=EN}
C {lab_pin.sym} 1220 200 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=Menbn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l73 lab=ENB}
C {lab_pin.sym} 1420 230 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l75 lab=EN}
C {lab_pin.sym} 1420 200 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=Mpboff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l77 lab=PBIAS}
C {lab_pin.sym} 1620 170 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l79 lab=EN}
C {lab_pin.sym} 1620 200 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=Mnboff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l81 lab=NBIAS}
C {lab_pin.sym} 1820 230 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1780 200 0 0 {name=l83 lab=ENB}
C {lab_pin.sym} 1820 200 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=Mcasoff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l85 lab=VCAS}
C {lab_pin.sym} 2020 230 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1980 200 0 0 {name=l87 lab=ENB}
C {lab_pin.sym} 2020 200 0 0 {name=l88 lab=VSS}
