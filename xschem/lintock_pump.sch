v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {self-cascoded sink, bottom devices at equal drain voltages,
flat from VCTRL = 0.15 V to 0.7 V. W=8 L=1 cascodes, since
W=16 lost 12% of a down step at 0.15 V in triode} -460 60 0 0 0.25 0.25 {}
T {lvt steering switches still conduct
at VCTRL = 0.7 V at ss and -40 C} 360 -720 0 0 0.25 0.25 {}
T {complements} -300 -800 0 0 0.25 0.25 {}
T {dump follower holds dump at VCTRL} 500 -360 0 0 0.25 0.25 {}
T {Cp, sixteen 25 um units alike, 20.3 pF,
under the kit's 30 um limit for one MIM} 760 -680 0 0 0.25 0.25 {}
T {long L on the clamp keeps its
leakage off Cp at 105 C} 1580 -120 0 0 0.25 0.25 {}
T {four slices each of Mreplica and Mup, W=1.05 L=7.88: in all the W/L of a
W=2 L=3.75 device for a current near I_B/15, and that device's area in each
slice, so the up and replica slices left on at 25 MHz match as whole devices} 180 -1240 0 0 0.25 0.25 {}
T {slices 2 to 4 off with RANGE high, a quarter of the
current at the same density; down follows the replica} 180 -820 0 0 0.25 0.25 {}
T {transmission gate, no current: the lvt nfet passes PBIAS
at ss (0.76 V), where a standard one left the gates 18 mV
high 1 us after RANGE fell; the pfet passes it at ff (1.4 V)} -420 -1300 0 0 0.25 0.25 {}
T {clamp holds the idle
slice gates at VDD} -200 -1230 0 0 0.25 0.25 {}
T {complement} -620 -1230 0 0 0.25 0.25 {}
N -500 -220 -500 -180 {}
N -500 -220 -420 -220 {}
N -420 -220 -420 -150 {}
N -500 -150 -530 -150 {}
N -500 -50 -530 -50 {}
N -500 -120 -500 -80 {}
N -500 -20 -500 20 {}
N -460 -150 -420 -150 {}
N -420 -150 160 -150 {}
N -460 -50 -420 -50 {}
N -420 -50 160 -50 {}
N -420 -150 -420 -50 {}
N 100 -680 200 -680 {}
N 200 -680 300 -680 {}
N 100 -680 100 -650 {}
N 300 -680 300 -650 {}
N 100 -620 130 -620 {}
N 300 -620 330 -620 {}
N 100 -280 130 -280 {}
N 300 -280 330 -280 {}
N 100 -590 100 -460 {}
N 100 -460 100 -310 {}
N 300 -590 300 -580 {}
N 300 -580 300 -310 {}
N 100 -250 100 -220 {}
N 100 -220 200 -220 {}
N 200 -220 300 -220 {}
N 300 -250 300 -220 {}
N 200 -220 200 -180 {}
N 200 -150 230 -150 {}
N 200 -120 200 -80 {}
N 200 -50 230 -50 {}
N 200 -20 200 20 {}
N -700 20 -500 20 {}
N -500 20 200 20 {}
N 1640 20 1800 20 {}
N -230 -700 -230 -720 {}
N -230 -670 -200 -670 {}
N -230 -540 -230 -520 {}
N -230 -570 -200 -570 {}
N -230 -640 -230 -620 {}
N -230 -620 -230 -600 {}
N -230 -620 60 -620 {}
N -270 -670 -290 -670 {}
N -290 -670 -290 -620 {}
N -290 -620 -290 -570 {}
N -290 -570 -270 -570 {}
N -700 -620 -330 -620 {}
N -330 -620 -290 -620 {}
N -330 -620 -330 -500 {}
N -330 -500 240 -500 {}
N 240 -500 240 -620 {}
N 240 -620 260 -620 {}
N -230 -360 -230 -380 {}
N -230 -330 -200 -330 {}
N -230 -200 -230 -180 {}
N -230 -230 -200 -230 {}
N -230 -300 -230 -280 {}
N -230 -280 -230 -260 {}
N -230 -280 60 -280 {}
N -270 -330 -290 -330 {}
N -290 -330 -290 -280 {}
N -290 -280 -290 -230 {}
N -290 -230 -270 -230 {}
N -700 -280 -330 -280 {}
N -330 -280 -290 -280 {}
N -330 -280 -330 -420 {}
N -330 -420 240 -420 {}
N 240 -420 240 -280 {}
N 240 -280 260 -280 {}
N 460 -460 520 -460 {}
N 680 -480 720 -480 {}
N 720 -480 720 -380 {}
N 720 -380 460 -380 {}
N 460 -380 460 -460 {}
N 300 -580 420 -580 {}
N 420 -580 420 -500 {}
N 420 -500 520 -500 {}
N 1800 -580 1900 -580 {}
N 1640 -330 1640 -350 {}
N 1640 -300 1670 -300 {}
N 1640 -200 1670 -200 {}
N 1640 -270 1640 -250 {}
N 1640 -250 1640 -230 {}
N 1640 -250 1760 -250 {}
N 1600 -300 1580 -300 {}
N 1580 -300 1580 -250 {}
N 1580 -250 1580 -200 {}
N 1580 -200 1600 -200 {}
N 1540 -250 1580 -250 {}
N 1640 -170 1640 20 {}
N 1800 -280 1800 -580 {}
N 1800 -220 1800 20 {}
N 1800 -250 1830 -250 {}
N 100 -460 460 -460 {}
N 420 -580 780 -580 {}
N 200 20 780 20 {}
N 780 -580 900 -580 {}
N 780 20 900 20 {}
N 900 -580 940 -580 {}
N 900 20 940 20 {}
N 940 -580 980 -580 {}
N 940 20 980 20 {}
N 980 -580 1020 -580 {}
N 980 20 1020 20 {}
N 1020 -580 1060 -580 {}
N 1020 20 1060 20 {}
N 1060 -580 1100 -580 {}
N 1060 20 1100 20 {}
N 1100 -580 1140 -580 {}
N 1100 20 1140 20 {}
N 1140 -580 1180 -580 {}
N 1140 20 1180 20 {}
N 1180 -580 1220 -580 {}
N 1180 20 1220 20 {}
N 1220 -580 1260 -580 {}
N 1220 20 1260 20 {}
N 1260 -580 1300 -580 {}
N 1260 20 1300 20 {}
N 1300 -580 1340 -580 {}
N 1300 20 1340 20 {}
N 1340 -580 1380 -580 {}
N 1340 20 1380 20 {}
N 1380 -580 1420 -580 {}
N 1380 20 1420 20 {}
N 1420 -580 1460 -580 {}
N 1420 20 1460 20 {}
N 1460 -580 1800 -580 {}
N 1460 20 1640 20 {}
N 780 -580 780 -550 {}
N 780 -490 780 20 {}
N 900 -580 900 -550 {}
N 900 -490 900 20 {}
N 940 -580 940 -550 {}
N 940 -490 940 20 {}
N 980 -580 980 -550 {}
N 980 -490 980 20 {}
N 1020 -580 1020 -550 {}
N 1020 -490 1020 20 {}
N 1060 -580 1060 -550 {}
N 1060 -490 1060 20 {}
N 1100 -580 1100 -550 {}
N 1100 -490 1100 20 {}
N 1140 -580 1140 -550 {}
N 1140 -490 1140 20 {}
N 1180 -580 1180 -550 {}
N 1180 -490 1180 20 {}
N 1220 -580 1220 -550 {}
N 1220 -490 1220 20 {}
N 1260 -580 1260 -550 {}
N 1260 -490 1260 20 {}
N 1300 -580 1300 -550 {}
N 1300 -490 1300 20 {}
N 1340 -580 1340 -550 {}
N 1340 -490 1340 20 {}
N 1380 -580 1380 -550 {}
N 1380 -490 1380 20 {}
N 1420 -580 1420 -550 {}
N 1420 -490 1420 20 {}
N 1460 -580 1460 -550 {}
N 1460 -490 1460 20 {}
N -700 -960 680 -960 {}
N -580 -960 -580 -930 {}
N -580 -870 -580 -840 {}
N -580 -900 -550 -900 {}
N -700 -900 -620 -900 {}
N -420 -960 -420 -930 {}
N -420 -870 -420 -840 {}
N -420 -900 -390 -900 {}
N -480 -900 -460 -900 {}
N -260 -960 -260 -930 {}
N -260 -870 -260 -840 {}
N -260 -900 -230 -900 {}
N -320 -900 -300 -900 {}
N -100 -960 -100 -930 {}
N -100 -870 -100 -840 {}
N -100 -900 -70 -900 {}
N -160 -900 -140 -900 {}
N -580 -840 -500 -840 {}
N -500 -840 -100 -840 {}
N 200 -960 200 -930 {}
N 200 -870 200 -840 {}
N 200 -900 230 -900 {}
N 140 -900 160 -900 {}
N 360 -960 360 -930 {}
N 360 -870 360 -840 {}
N 360 -900 390 -900 {}
N 300 -900 320 -900 {}
N 520 -960 520 -930 {}
N 520 -870 520 -840 {}
N 520 -900 550 -900 {}
N 460 -900 480 -900 {}
N 680 -960 680 -930 {}
N 680 -870 680 -840 {}
N 680 -900 710 -900 {}
N 620 -900 640 -900 {}
N 200 -840 680 -840 {}
N -500 -840 -500 -220 {}
N 200 -840 200 -680 {}
N -700 -1080 -600 -1080 {}
N -600 -1130 -600 -1080 {}
N -600 -1080 -600 -1030 {}
N -600 -1130 -580 -1130 {}
N -600 -1030 -580 -1030 {}
N -540 -1100 -540 -1080 {}
N -540 -1080 -540 -1060 {}
N -540 -1080 -460 -1080 {}
N -540 -1180 -540 -1160 {}
N -540 -1000 -540 -980 {}
N -540 -1130 -510 -1130 {}
N -540 -1030 -510 -1030 {}
N -340 -1180 -340 -1160 {}
N -340 -1000 -340 -980 {}
N -340 -1100 -340 -1080 {}
N -340 -1080 -340 -1060 {}
N -340 -1130 -310 -1130 {}
N -340 -1030 -310 -1030 {}
N -400 -1130 -380 -1130 {}
N -400 -1030 -380 -1030 {}
N -140 -1180 -140 -1160 {}
N -140 -1100 -140 -1080 {}
N -340 -1080 -140 -1080 {}
N -140 -1080 -60 -1080 {}
N -140 -1130 -110 -1130 {}
N -200 -1130 -180 -1130 {}
C {ipin.sym} -700 -620 0 0 {name=p1 lab=UP}
C {ipin.sym} -700 -280 0 0 {name=p2 lab=DN}
C {ipin.sym} -700 -120 0 0 {name=p6 lab=EN}
C {ipin.sym} -700 -80 0 0 {name=p4 lab=NBIAS}
C {opin.sym} 1900 -580 0 0 {name=p3 lab=VCTRL}
C {iopin.sym} -700 20 0 1 {name=p8 lab=VSS}
C {lab_wire.sym} -460 -220 0 0 {name=l3 lab=ndiode}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 -150 0 1 {name=Mshift L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -530 -150 0 0 {name=l4 lab=VSS}
C {lab_wire.sym} -500 -100 0 0 {name=l5 lab=nshift}
C {sky130_fd_pr/nfet_01v8.sym} -480 -50 0 1 {name=Msinkdiode L=8 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -530 -50 0 0 {name=l6 lab=VSS}
C {lab_wire.sym} 150 -680 0 0 {name=l7 lab=nup}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -620 2 1 {name=Mupdump L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 130 -620 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -620 2 1 {name=Mupctrl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 330 -620 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -280 0 0 {name=Mdndump L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 130 -280 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -280 0 0 {name=Mdnctrl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 330 -280 0 1 {name=l11 lab=VSS}
C {lab_wire.sym} 160 -460 0 0 {name=l12 lab=dump}
C {lab_wire.sym} 150 -220 0 0 {name=l13 lab=ndn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -150 0 0 {name=Msinkcascode L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 -150 0 1 {name=l14 lab=VSS}
C {lab_wire.sym} 200 -100 0 0 {name=l15 lab=nsink}
C {sky130_fd_pr/nfet_01v8.sym} 180 -50 0 0 {name=Msink L=8 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -50 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -250 -670 0 0 {name=Minvp_upb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -720 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -200 -670 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -250 -570 0 0 {name=Minvn_upb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -520 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -200 -570 0 1 {name=l20 lab=VSS}
C {lab_wire.sym} -100 -620 0 0 {name=l21 lab=upb}
C {sky130_fd_pr/pfet_01v8.sym} -250 -330 0 0 {name=Minvp_dnb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -380 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -200 -330 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -250 -230 0 0 {name=Minvn_dnb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -180 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} -200 -230 0 1 {name=l25 lab=VSS}
C {lab_wire.sym} -100 -280 0 0 {name=l26 lab=dnb}
C {lintock_pumpbuf.sym} 600 -480 0 0 {name=Xbuffer}
C {lab_pin.sym} 580 -540 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 620 -540 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 580 -420 0 0 {name=l29 lab=NBIAS}
C {lab_pin.sym} 620 -420 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -300 0 0 {name=Minvp_enb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 -350 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 1670 -300 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -200 0 0 {name=Minvn_enb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -200 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1540 -250 0 0 {name=l35 lab=EN}
C {lab_wire.sym} 1700 -250 0 0 {name=l36 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -250 0 0 {name=Mclamp L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 -250 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -520 0 0 {name=Cpump0 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -520 0 0 {name=Cpump1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -520 0 0 {name=Cpump2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 -520 0 0 {name=Cpump3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -520 0 0 {name=Cpump4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -520 0 0 {name=Cpump5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -520 0 0 {name=Cpump6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -520 0 0 {name=Cpump7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -520 0 0 {name=Cpump8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -520 0 0 {name=Cpump9 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -520 0 0 {name=Cpump10 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -520 0 0 {name=Cpump11 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -520 0 0 {name=Cpump12 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -520 0 0 {name=Cpump13 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -520 0 0 {name=Cpump14 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -520 0 0 {name=Cpump15 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X hide_texts=true}
C {iopin.sym} -700 -960 0 1 {name=p7 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -900 0 0 {name=Mreplica1 L=7.88 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -550 -900 0 1 {name=l101 lab=VDD}
C {ipin.sym} -700 -900 0 0 {name=p5 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -440 -900 0 0 {name=Mreplica2 L=7.88 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -390 -900 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} -480 -900 0 0 {name=l104 lab=pslice}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -280 -900 0 0 {name=Mreplica3 L=7.88 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 -900 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -320 -900 0 0 {name=l106 lab=pslice}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -900 0 0 {name=Mreplica4 L=7.88 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -70 -900 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} -160 -900 0 0 {name=l108 lab=pslice}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -900 0 0 {name=Mup1 L=7.88 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 230 -900 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 140 -900 0 0 {name=l110 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -900 0 0 {name=Mup2 L=7.88 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 390 -900 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 300 -900 0 0 {name=l112 lab=pslice}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -900 0 0 {name=Mup3 L=7.88 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 550 -900 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 460 -900 0 0 {name=l114 lab=pslice}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -900 0 0 {name=Mup4 L=7.88 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 710 -900 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 620 -900 0 0 {name=l116 lab=pslice}
C {lab_wire.sym} -300 -840 0 0 {name=l51 lab=ndiode}
C {lab_wire.sym} 500 -840 0 0 {name=l52 lab=nup}
C {ipin.sym} -700 -1080 0 0 {name=p9 lab=RANGE}
C {sky130_fd_pr/pfet_01v8.sym} -560 -1130 0 0 {name=Minvp_rangeb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -560 -1030 0 0 {name=Minvn_rangeb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 -1180 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} -510 -1130 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} -540 -980 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} -510 -1030 0 1 {name=l120 lab=VSS}
C {lab_wire.sym} -480 -1080 0 0 {name=l53 lab=rangeb}
C {lab_pin.sym} -460 -1080 0 1 {name=l121 lab=rangeb}
C {sky130_fd_pr/pfet_01v8.sym} -360 -1130 0 0 {name=Mpassp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 -1030 0 0 {name=Mpassn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -340 -1180 0 0 {name=l122 lab=PBIAS}
C {lab_pin.sym} -340 -980 0 0 {name=l123 lab=PBIAS}
C {lab_pin.sym} -310 -1130 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} -310 -1030 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} -400 -1130 0 0 {name=l126 lab=RANGE}
C {lab_pin.sym} -400 -1030 0 0 {name=l127 lab=rangeb}
C {sky130_fd_pr/pfet_01v8.sym} -160 -1130 0 0 {name=Mclampslice L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -1180 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} -110 -1130 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} -200 -1130 0 0 {name=l130 lab=rangeb}
C {lab_pin.sym} -60 -1080 0 1 {name=l131 lab=pslice}
C {lab_wire.sym} -240 -1080 0 0 {name=l54 lab=pslice}
