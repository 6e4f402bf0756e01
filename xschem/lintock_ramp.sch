v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp and hold} 100 -600 0 0 0.5 0.5 {}
T {hold logic} 100 520 0 0 0.4 0.4 {}
T {80 um in two segments, near R at the
typical code, so the dump node sits near
VREF and the mirror stays in saturation
while steered} -120 -330 0 0 0.2 0.2 {}
T {equal to Mramp, so the mirror sees
one load in both positions} 30 -80 0 0 0.2 0.2 {}
T {W=5 leaves the ramp 0.21 mV short of VDD
after 20 ns at ss, 1.62 V and -40 C} 510 -280 0 0 0.2 0.2 {}
T {lvt, so both switches conduct at VREF with
1.62 V on the gate; drawn alike, so the hold
steps on VRAMP and VREFS match} 400 250 0 0 0.2 0.2 {}
T {C and Cref, 2 pF each as two units of 22.14 um
in a common-centroid quad; equal, so both inputs
are held alike} 700 -200 0 0 0.2 0.2 {}
T {SAMPLE and DUMPON never overlap, so the mirror
output always has a path; logic at small sizes} 1320 760 0 0 0.2 0.2 {}
N 100 -440 1320 -440 {lab=VDD}
N 100 440 1320 440 {lab=VSS}
N 200 -440 200 -330 {lab=VDD}
N 200 -270 200 -210 {lab=rdump_mid}
N 200 -150 200 -30 {lab=DUMP}
N 180 -180 160 -180 {lab=VSS}
N 180 -300 160 -300 {lab=VSS}
N 200 0 220 0 {lab=VSS}
N 160 0 140 0 {lab=DUMPON}
N 200 30 200 80 {lab=IRAMP}
N 480 30 480 80 {lab=IRAMP}
N 100 80 480 80 {lab=IRAMP}
N 480 -440 480 -230 {lab=VDD}
N 480 -200 500 -200 {lab=VDD}
N 380 -200 440 -200 {lab=RSTB}
N 480 -170 480 -30 {lab=VRAMP}
N 480 0 460 0 {lab=VSS}
N 520 0 580 0 {lab=SAMPLE}
N 550 0 550 120 {lab=SAMPLE}
N 620 0 640 0 {lab=VSS}
N 100 200 620 200 {lab=VREF}
N 620 30 620 200 {lab=VREF}
N 620 -30 620 -60 {lab=VREFS}
N 620 -60 960 -60 {lab=VREFS}
N 480 -100 1320 -100 {lab=VRAMP}
N 760 -60 760 70 {lab=VREFS}
N 860 -60 860 70 {lab=VREFS}
N 760 130 760 440 {lab=VSS}
N 860 130 860 440 {lab=VSS}
N 1100 -100 1100 70 {lab=VRAMP}
N 1200 -100 1200 70 {lab=VRAMP}
N 1100 130 1100 440 {lab=VSS}
N 1200 130 1200 440 {lab=VSS}
N 460 640 1200 640 {lab=VDD}
N 460 1240 1200 1240 {lab=VSS}
N 100 940 420 940 {lab=HOLD}
N 420 580 420 1060 {lab=HOLD}
N 420 760 440 760 {lab=HOLD}
N 420 1060 440 1060 {lab=HOLD}
N 420 580 1260 580 {lab=HOLD}
N 1260 580 1260 1060 {lab=HOLD}
N 1220 820 1260 820 {lab=HOLD}
N 1220 1060 1260 1060 {lab=HOLD}
N 480 640 480 730 {lab=VDD}
N 480 790 480 850 {lab=sample_mid}
N 480 910 480 1030 {lab=SAMPLE}
N 480 980 620 980 {lab=SAMPLE}
N 620 980 620 1030 {lab=SAMPLE}
N 480 1090 480 1240 {lab=VSS}
N 620 1090 620 1240 {lab=VSS}
N 480 760 500 760 {lab=VDD}
N 480 880 460 880 {lab=VDD}
N 480 1060 500 1060 {lab=VSS}
N 620 1060 600 1060 {lab=VSS}
N 520 880 680 880 {lab=DUMPON}
N 680 880 680 1060 {lab=DUMPON}
N 660 1060 680 1060 {lab=DUMPON}
N 480 920 560 920 {lab=SAMPLE}
N 960 640 960 730 {lab=VDD}
N 960 790 960 850 {lab=dump_mid}
N 960 910 960 1030 {lab=DUMPON}
N 820 980 960 980 {lab=DUMPON}
N 820 980 820 1030 {lab=DUMPON}
N 960 1090 960 1240 {lab=VSS}
N 820 1090 820 1240 {lab=VSS}
N 960 760 940 760 {lab=VDD}
N 960 880 980 880 {lab=VDD}
N 960 1060 940 1060 {lab=VSS}
N 820 1060 840 1060 {lab=VSS}
N 760 880 920 880 {lab=SAMPLE}
N 760 880 760 1060 {lab=SAMPLE}
N 760 1060 780 1060 {lab=SAMPLE}
N 1020 760 1020 1060 {lab=HOLDB}
N 1000 760 1020 760 {lab=HOLDB}
N 1000 1060 1020 1060 {lab=HOLDB}
N 880 920 960 920 {lab=DUMPON}
N 620 990 760 990 {lab=SAMPLE}
N 680 1020 820 1020 {lab=DUMPON}
N 1180 640 1180 790 {lab=VDD}
N 1180 850 1180 1030 {lab=HOLDB}
N 1180 1090 1180 1240 {lab=VSS}
N 1180 820 1160 820 {lab=VDD}
N 1180 1060 1160 1060 {lab=VSS}
N 1020 940 1180 940 {lab=HOLDB}
C {iopin.sym} 100 -440 0 1 {name=p7 lab=VDD}
C {iopin.sym} 100 440 0 1 {name=p8 lab=VSS}
C {iopin.sym} 100 80 0 1 {name=p1 lab=IRAMP}
C {ipin.sym} 100 200 0 0 {name=p2 lab=VREF}
C {ipin.sym} 380 -200 0 0 {name=p5 lab=RSTB}
C {opin.sym} 960 -60 0 0 {name=p4 lab=VREFS}
C {opin.sym} 1320 -100 0 0 {name=p3 lab=VRAMP}
C {ipin.sym} 100 940 0 0 {name=p6 lab=HOLD}
C {sky130_fd_pr/res_high_po.sym} 200 -180 0 0 {name=Rdump1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=Rdump2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -300 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 200 -240 3 0 {name=l28 sig_type=std_logic lab=rdump_mid}
C {lab_pin.sym} 160 -180 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 0 0 0 {name=Mdump L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 0 0 0 {name=l3 sig_type=std_logic lab=DUMPON}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=Mreset L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 1 {name=Mramp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=Msample L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 120 0 1 {name=l7 sig_type=std_logic lab=SAMPLE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 100 0 0 {name=Cref1 model=cap_mim_m3_1 W=22.14 L=22.14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 100 0 0 {name=Cref2 model=cap_mim_m3_1 W=22.14 L=22.14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=Cramp1 model=cap_mim_m3_1 W=22.14 L=22.14 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=Cramp2 model=cap_mim_m3_1 W=22.14 L=22.14 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 640 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1240 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 760 0 0 {name=Msamplepa L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 760 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 880 0 1 {name=Msamplepb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 880 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 1060 0 0 {name=Msamplena L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 1060 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1060 0 1 {name=Msamplenb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1060 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 920 0 1 {name=l15 sig_type=std_logic lab=SAMPLE}
C {sky130_fd_pr/pfet_01v8.sym} 980 760 0 1 {name=Mdumppa L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 760 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 940 880 0 0 {name=Mdumppb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 880 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1060 0 1 {name=Mdumpna L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1060 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1060 0 0 {name=Mdumpnb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1060 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 920 0 0 {name=l20 sig_type=std_logic lab=DUMPON}
C {sky130_fd_pr/pfet_01v8.sym} 1200 820 0 1 {name=Mholdp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 820 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1060 0 1 {name=Mholdn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1060 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 200 -90 3 0 {name=l23 sig_type=std_logic lab=DUMP}
C {lab_wire.sym} 480 820 3 0 {name=l24 sig_type=std_logic lab=sample_mid}
C {lab_wire.sym} 960 820 3 0 {name=l25 sig_type=std_logic lab=dump_mid}
C {lab_wire.sym} 1100 940 0 0 {name=l26 sig_type=std_logic lab=HOLDB}
