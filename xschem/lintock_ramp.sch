v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cramp1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {ramp capacitor, four units} -60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cramp2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Cramp3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cramp4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cref1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
T {reference sample, four units} 740 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=VREFS}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Cref2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 sig_type=std_logic lab=VREFS}
C {lab_pin.sym} 1000 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cref3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=VREFS}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=Cref4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 sig_type=std_logic lab=VREFS}
C {lab_pin.sym} 1400 30 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=Mreset L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {settles the ramp within 0.1% in 20 ns at ss} -60 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=Mramp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, so the switch conducts at VREF with 1.62 V on its gate} 140 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l21 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 220 230 0 0 {name=l23 sig_type=std_logic lab=IRAMP}
C {lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=Mdump L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=DUMPON}
C {lab_pin.sym} 420 230 0 0 {name=l27 sig_type=std_logic lab=IRAMP}
C {lab_pin.sym} 420 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=Msample L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {drawn like Mramp, so the hold steps match} 540 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 0 {name=l29 sig_type=std_logic lab=VREFS}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 620 230 0 0 {name=l31 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=Rdump W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
T {about R at code 19, so the dump node sits near VREF} 740 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 230 0 0 {name=l34 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 780 200 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=Mholdp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l36 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 980 200 0 0 {name=l37 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1020 170 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mholdn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l40 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1180 200 0 0 {name=l41 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1220 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=Msamplepa L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {break before make} 1340 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 230 0 0 {name=l44 sig_type=std_logic lab=sample_mid}
C {lab_pin.sym} 1380 200 0 0 {name=l45 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1420 170 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Msamplepb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l48 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=DUMPON}
C {lab_pin.sym} 20 370 0 0 {name=l50 sig_type=std_logic lab=sample_mid}
C {lab_pin.sym} 20 400 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Msamplena L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l52 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 180 400 0 0 {name=l53 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 430 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Msamplenb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l56 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 380 400 0 0 {name=l57 sig_type=std_logic lab=DUMPON}
C {lab_pin.sym} 420 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Mdumppa L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l60 sig_type=std_logic lab=dump_mid}
C {lab_pin.sym} 580 400 0 0 {name=l61 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 620 370 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=Mdumppb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l64 sig_type=std_logic lab=DUMPON}
C {lab_pin.sym} 780 400 0 0 {name=l65 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 820 370 0 0 {name=l66 sig_type=std_logic lab=dump_mid}
C {lab_pin.sym} 820 400 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=Mdumpna L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l68 sig_type=std_logic lab=DUMPON}
C {lab_pin.sym} 980 400 0 0 {name=l69 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1020 430 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mdumpnb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l72 sig_type=std_logic lab=DUMPON}
C {lab_pin.sym} 1180 400 0 0 {name=l73 sig_type=std_logic lab=SAMPLE}
C {lab_pin.sym} 1220 430 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 400 0 0 {name=cw_vramp m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 370 0 0 {name=l76 sig_type=std_logic lab=VRAMP}
C {lab_pin.sym} 1400 430 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {capa.sym} 0 600 0 0 {name=cw_vrefs m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 0 {name=l78 sig_type=std_logic lab=VREFS}
C {lab_pin.sym} 0 630 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {capa.sym} 200 600 0 0 {name=cw_iramp m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 570 0 0 {name=l80 sig_type=std_logic lab=IRAMP}
C {lab_pin.sym} 200 630 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=IRAMP}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VREF}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=VRAMP}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=VREFS}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=RSTB}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=HOLD}
C {iopin.sym} -300 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=VSS}
