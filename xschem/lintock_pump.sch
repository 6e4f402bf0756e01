v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=UP}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=DN}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VCTRL}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=NBIAS}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=PBIAS}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=EN}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {pump_length (um) sets the pump current near I_B / (4 pump_length): 3.75 gives a step near 0.07% of f} -1400 -360 0 0 0.3 0.3 {}
C {code_shown.sym} 0 0 0 0 {name=s1 only_toplevel=false value=".param pump_length=3.75"}
T {up source and its replica for the sink} -1400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=Mup L=pump_length W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 lab=nup}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=PBIAS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mreplica L=pump_length W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=ndiode}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=PBIAS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msinkdiode L=8 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=nshift}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=ndiode}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {self-cascoded sink, both halves at the same drain voltage, so it works down to VCTRL = 0.15 V} -1400 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mshift L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=ndiode}
C {lab_pin.sym} 820 30 0 0 {name=l14 lab=nshift}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=ndiode}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Msink L=8 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=nsink}
C {lab_pin.sym} 1020 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=ndiode}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=Msinkcascode L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=ndn}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=nsink}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=ndiode}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=VSS}
T {steering switches} -1400 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=Mupctrl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l25 lab=VCTRL}
C {lab_pin.sym} 1420 30 0 0 {name=l26 lab=nup}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=UP}
C {lab_pin.sym} 1420 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=Mupdump L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l29 lab=dump}
C {lab_pin.sym} 1620 30 0 0 {name=l30 lab=nup}
C {lab_pin.sym} 1580 0 0 0 {name=l31 lab=upb}
C {lab_pin.sym} 1620 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=Mdnctrl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l33 lab=VCTRL}
C {lab_pin.sym} 1820 30 0 0 {name=l34 lab=ndn}
C {lab_pin.sym} 1780 0 0 0 {name=l35 lab=DN}
C {lab_pin.sym} 1820 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=Mdndump L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l37 lab=dump}
C {lab_pin.sym} 2020 30 0 0 {name=l38 lab=ndn}
C {lab_pin.sym} 1980 0 0 0 {name=l39 lab=dnb}
C {lab_pin.sym} 2020 0 0 0 {name=l40 lab=VSS}
T {complements} -1400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=Minvp_upb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l41 lab=upb}
C {lab_pin.sym} 2220 -30 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l43 lab=UP}
C {lab_pin.sym} 2220 0 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Minvn_upb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l45 lab=upb}
C {lab_pin.sym} 20 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l47 lab=UP}
C {lab_pin.sym} 20 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Minvp_dnb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l49 lab=dnb}
C {lab_pin.sym} 220 170 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l51 lab=DN}
C {lab_pin.sym} 220 200 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Minvn_dnb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l53 lab=dnb}
C {lab_pin.sym} 420 230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l55 lab=DN}
C {lab_pin.sym} 420 200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=Minvp_enb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l57 lab=enb}
C {lab_pin.sym} 620 170 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l59 lab=EN}
C {lab_pin.sym} 620 200 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Minvn_enb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l61 lab=enb}
C {lab_pin.sym} 820 230 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 820 200 0 0 {name=l64 lab=VSS}
T {dump follower} -1400 -160 0 0 0.3 0.3 {}
C {lintock_pumpbuf.sym} 1000 200 0 0 {name=Xbuffer}
C {lab_pin.sym} 920 180 0 0 {name=l65 lab=VCTRL}
C {lab_pin.sym} 920 220 0 0 {name=l66 lab=dump}
C {lab_pin.sym} 1080 200 0 0 {name=l67 lab=dump}
C {lab_pin.sym} 920 240 0 0 {name=l68 lab=NBIAS}
C {lab_pin.sym} 920 160 0 0 {name=l69 lab=EN}
C {lab_pin.sym} 1000 140 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1000 260 0 0 {name=l71 lab=VSS}
T {long L on the clamp keeps its leakage off Cp at 105 C} -1400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mclamp L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l72 lab=VCTRL}
C {lab_pin.sym} 1220 230 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 1220 200 0 0 {name=l75 lab=VSS}
T {Cp, four 5 pF plates} -1400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=Cpump0 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l76 lab=VCTRL}
C {lab_pin.sym} 1400 230 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=Cpump1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l78 lab=VCTRL}
C {lab_pin.sym} 1600 230 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=Cpump2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l80 lab=VCTRL}
C {lab_pin.sym} 1800 230 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=Cpump3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l82 lab=VCTRL}
C {lab_pin.sym} 2000 230 0 0 {name=l83 lab=VSS}
C {capa.sym} 2200 200 0 0 {name=cw_VCTRL m=1 value=20f}
C {lab_pin.sym} 2200 170 0 0 {name=l84 lab=VCTRL}
C {lab_pin.sym} 2200 230 0 0 {name=l85 lab=VSS}
C {capa.sym} 0 400 0 0 {name=cw_dump m=1 value=10f}
C {lab_pin.sym} 0 370 0 0 {name=l86 lab=dump}
C {lab_pin.sym} 0 430 0 0 {name=l87 lab=VSS}
