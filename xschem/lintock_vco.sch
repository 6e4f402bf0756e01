v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt follower shifts VCTRL up by about 0.65 V,
so Mgm conducts from VCTRL = 0.
biased at half of I_B (W=4 against W=8)} -2290 -540 0 0 0.25 0.25 {}
T {lvt summing mirror, 1:1. pfet_01v8
diodes took about 1.36 V at 18 uA and
drove Mgm into triode near the top of
the range. L=1.2 at W/L = 8 for less
flicker noise; W=4 at L=1 flattened
the ss curve above 0.7 V} -1840 -640 0 0 0.25 0.25 {}
T {floor current, 0.9 of I_B (W=7.2 against
the W=8 unit on PBIAS), keeps the ring
running with VCTRL at VSS and under 80 MHz at ff} -1460 -540 0 0 0.25 0.25 {}
T {EN low grounds x
and turns Mgm off} -2130 460 0 0 0.25 0.25 {}
T {the 14 um res_high_po
degeneration sets most of the
gain, about 150 MHz/V at tt.
Mgm keeps W/L = 16 so it
stays saturated at the top of
the range. L=1.2 takes its
flicker noise in the ring to
0.4 of that at L=0.5} -1900 460 0 0 0.25 0.25 {}
T {every stage starves at the same share of
the summed current on both sides, for a 50%
duty cycle (Mstarven 1.1 of Mndiode's 4.85,
Mncopy twice Mstarven, Mstarvep half of
Mpdiode). Mndiode is 10% wider than four
starve devices, so the ring keeps at tt the
curve it had with nfet_01v8 at L=0.5.

nb carries nfet_01v8_lvt at L=1.2: in the
kit's models it has about a sixth of the rms
flicker noise of nfet_01v8 at the same size,
and its lower threshold leaves room for the
longer channel. W=1.1 and L=1.2 keep off
the model's bin edges at 1 um} -1580 460 0 0 0.25 0.25 {}
T {minimum-length stage inverters, pfet twice
the nfet, since the starving devices set the delay} -880 460 0 0 0.25 0.25 {}
T {Menable is twice Mn1 wide, so gating
stage 1 with EN adds little delay} -880 530 0 0 0.25 0.25 {}
T {cw_n1 to cw_n5, cw_nb, cw_pb, cw_c2
and cw_c3 are estimated wire loads.
cw_nb grew by 1 fF for the wider Mgm
and summing mirror} 0 460 0 0 0.25 0.25 {}
T {minimum-size stop devices park n1 to n5 alternately
high and low while EN is low, so CLK ends low} -440 -500 0 0 0.25 0.25 {}
T {buffer tapers by about three per stage
for the logic's clock pins and 50 fF} 1380 -500 0 0 0.25 0.25 {}
T {minimum inverter for enb,
which drives gates only} 2000 460 0 0 0.25 0.25 {}
T {the 25 MHz range divides the ring's clock by four,
so f25 is f100/4 at every VCTRL and corner. Switching
off three of four stage slices missed that by 2% to 15%,
because the off slices' inner nodes float on the stage
outputs and their starve devices leak at 105 C} -420 900 0 0 0.25 0.25 {}
T {66 transistors of static latches in place of six kit
cells (122): the whole-loop runs simulate every device
of the ring's clock path, and the kit cells made them
1.8 times slower. ENB comes from the enb inverter} 440 900 0 0 0.25 0.25 {}
N -2300 -420 2180 -420 {}
N -2300 420 2180 420 {}
N -2100 -280 -2100 -420 {}
N -2100 -250 -2070 -250 {}
N -2240 -250 -2140 -250 {}
N -2240 -130 -2140 -130 {}
N -2100 -220 -2100 -190 {}
N -2100 -190 -2100 -160 {}
N -2100 -100 -2100 420 {}
N -2100 -130 -2060 -130 {}
N -2060 -130 -2060 -190 {}
N -2100 -190 -1960 -190 {}
N -1960 -190 -1960 0 {}
N -1960 0 -1840 0 {}
N -1960 0 -1960 90 {}
N -1960 150 -1960 420 {}
N -1960 120 -1930 120 {}
N -2000 120 -2030 120 {}
N -1800 0 -1770 0 {}
N -1800 30 -1800 90 {}
N -1800 150 -1800 420 {}
N -1820 120 -1840 120 {}
N -1840 120 -1840 420 {}
N -1800 -280 -1800 -420 {}
N -1800 -250 -1830 -250 {}
N -1800 -220 -1800 -190 {}
N -1800 -190 -1800 -30 {}
N -1760 -250 -1730 -250 {}
N -1730 -250 -1640 -250 {}
N -1730 -250 -1730 -190 {}
N -1730 -190 -1800 -190 {}
N -1600 -280 -1600 -420 {}
N -1600 -250 -1570 -250 {}
N -1400 -280 -1400 -420 {}
N -1400 -250 -1430 -250 {}
N -1360 -250 -1330 -250 {}
N -1400 -220 -1400 -180 {}
N -1400 -180 -1600 -180 {}
N -1600 -220 -1600 -180 {}
N -1600 -180 -1600 0 {}
N -1600 0 -1600 210 {}
N -1680 30 -1680 0 {}
N -1680 0 -1600 0 {}
N -1680 90 -1680 420 {}
N -1600 270 -1600 420 {}
N -1600 240 -1630 240 {}
N -1560 240 -1530 240 {}
N -1530 240 -1450 240 {}
N -1450 240 -1200 240 {}
N -1530 240 -1530 180 {}
N -1530 180 -1600 180 {}
N -1160 270 -1160 420 {}
N -1160 240 -1130 240 {}
N -1160 -280 -1160 -420 {}
N -1160 -250 -1190 -250 {}
N -1160 -220 -1160 -190 {}
N -1160 -190 -1160 0 {}
N -1160 0 -1160 210 {}
N -1120 -250 -1120 -190 {}
N -1120 -190 -1160 -190 {}
N -1080 30 -1080 0 {}
N -1080 0 -1160 0 {}
N -1080 90 -1080 420 {}
N -1120 -250 -1120 -320 {}
N -1120 -320 840 -320 {}
N -1450 240 -1450 320 {}
N -1450 320 840 320 {}
N -880 -280 -880 -420 {}
N -880 -250 -850 -250 {}
N -920 -250 -920 -320 {}
N -880 -130 -850 -130 {}
N -880 -220 -880 -160 {}
N -880 -100 -880 -60 {}
N -880 -60 -880 -30 {}
N -920 -130 -920 -60 {}
N -920 -60 -920 0 {}
N -880 0 -850 0 {}
N -880 120 -850 120 {}
N -920 120 -950 120 {}
N -880 30 -880 90 {}
N -880 150 -880 210 {}
N -880 240 -850 240 {}
N -880 270 -880 420 {}
N -920 240 -920 320 {}
N -660 -130 -630 -130 {}
N -660 -160 -660 -420 {}
N -660 -100 -660 -60 {}
N -700 -130 -730 -130 {}
N -570 0 -570 -60 {}
N -570 60 -570 420 {}
N -880 -60 -480 -60 {}
N -440 -280 -440 -420 {}
N -440 -250 -410 -250 {}
N -480 -250 -480 -320 {}
N -440 -130 -410 -130 {}
N -440 -220 -440 -160 {}
N -440 -100 -440 -60 {}
N -440 -60 -440 -30 {}
N -480 -130 -480 -60 {}
N -480 -60 -480 0 {}
N -440 0 -410 0 {}
N -440 30 -440 210 {}
N -440 240 -410 240 {}
N -440 270 -440 420 {}
N -480 240 -480 320 {}
N -220 0 -190 0 {}
N -220 -30 -220 -60 {}
N -220 30 -220 420 {}
N -260 0 -290 0 {}
N -130 0 -130 -60 {}
N -130 60 -130 420 {}
N -440 -60 -40 -60 {}
N 0 -280 0 -420 {}
N 0 -250 30 -250 {}
N -40 -250 -40 -320 {}
N 0 -130 30 -130 {}
N 0 -220 0 -160 {}
N 0 -100 0 -60 {}
N 0 -60 0 -30 {}
N -40 -130 -40 -60 {}
N -40 -60 -40 0 {}
N 0 0 30 0 {}
N 0 30 0 210 {}
N 0 240 30 240 {}
N 0 270 0 420 {}
N -40 240 -40 320 {}
N 220 -130 250 -130 {}
N 220 -160 220 -420 {}
N 220 -100 220 -60 {}
N 180 -130 150 -130 {}
N 310 0 310 -60 {}
N 310 60 310 420 {}
N 0 -60 400 -60 {}
N 440 -280 440 -420 {}
N 440 -250 470 -250 {}
N 400 -250 400 -320 {}
N 440 -130 470 -130 {}
N 440 -220 440 -160 {}
N 440 -100 440 -60 {}
N 440 -60 440 -30 {}
N 400 -130 400 -60 {}
N 400 -60 400 0 {}
N 440 0 470 0 {}
N 440 30 440 210 {}
N 440 240 470 240 {}
N 440 270 440 420 {}
N 400 240 400 320 {}
N 660 0 690 0 {}
N 660 -30 660 -60 {}
N 660 30 660 420 {}
N 620 0 590 0 {}
N 750 0 750 -60 {}
N 750 60 750 420 {}
N 440 -60 840 -60 {}
N 880 -280 880 -420 {}
N 880 -250 910 -250 {}
N 840 -250 840 -320 {}
N 880 -130 910 -130 {}
N 880 -220 880 -160 {}
N 880 -100 880 -60 {}
N 880 -60 880 -30 {}
N 840 -130 840 -60 {}
N 840 -60 840 0 {}
N 880 0 910 0 {}
N 880 30 880 210 {}
N 880 240 910 240 {}
N 880 270 880 420 {}
N 840 240 840 320 {}
N 1100 -130 1130 -130 {}
N 1100 -160 1100 -420 {}
N 1100 -100 1100 -60 {}
N 1060 -130 1030 -130 {}
N 1190 0 1190 -60 {}
N 1190 60 1190 420 {}
N 880 -60 1250 -60 {}
N 1250 -60 1360 -60 {}
N 1250 -60 1250 -370 {}
N 1250 -370 -960 -370 {}
N -960 -370 -960 -60 {}
N -960 -60 -920 -60 {}
N 1400 -130 1430 -130 {}
N 1400 -160 1400 -420 {}
N 1400 0 1430 0 {}
N 1400 30 1400 420 {}
N 1360 -130 1360 -60 {}
N 1360 -60 1360 0 {}
N 1400 -100 1400 -60 {}
N 1400 -60 1400 -30 {}
N 1400 -60 1560 -60 {}
N 1600 -130 1630 -130 {}
N 1600 -160 1600 -420 {}
N 1600 0 1630 0 {}
N 1600 30 1600 420 {}
N 1560 -130 1560 -60 {}
N 1560 -60 1560 0 {}
N 1600 -100 1600 -60 {}
N 1600 -60 1600 -30 {}
N 1600 -60 1700 -60 {}
N 1730 -60 1760 -60 {}
N 1800 -130 1830 -130 {}
N 1800 -160 1800 -420 {}
N 1800 0 1830 0 {}
N 1800 30 1800 420 {}
N 1760 -130 1760 -60 {}
N 1760 -60 1760 0 {}
N 1800 -100 1800 -60 {}
N 1800 -60 1800 -30 {}
N 1800 -60 1920 -60 {}
N 2120 120 2150 120 {}
N 2120 90 2120 -420 {}
N 2120 240 2150 240 {}
N 2120 270 2120 420 {}
N 2080 120 2080 180 {}
N 2080 180 2080 240 {}
N 2120 150 2120 180 {}
N 2120 180 2120 210 {}
N 2000 180 2080 180 {}
N 2120 180 2180 180 {}
N 1690 -60 1690 0 {}
N 1690 60 1690 420 {}
N 1440 800 1500 800 {}
C {iopin.sym} -2300 -420 0 1 {name=p5 lab=VDD}
C {iopin.sym} -2300 420 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2120 -250 0 0 {name=Mfollowbias L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -2070 -250 0 1 {name=l1 lab=VDD}
C {ipin.sym} -2240 -250 0 0 {name=p2 lab=PBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2120 -130 0 0 {name=Mfollow L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {ipin.sym} -2240 -130 0 0 {name=p1 lab=VCTRL}
C {lab_wire.sym} -2040 -190 0 0 {name=l2 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} -1980 120 0 0 {name=Mxoff L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1930 120 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -2030 120 0 0 {name=l4 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} -1820 0 0 0 {name=Mgm L=1.2 W=19.2 nf=1 mult=1 ad=5.568 as=5.568 pd=38.98 ps=38.98 nrd=0.0151 nrs=0.0151 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1770 0 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -1800 120 0 0 {name=Rgm W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} -1800 70 0 0 {name=l6 lab=sg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1780 -250 0 1 {name=Mgmdiode L=1.2 W=9.6 nf=1 mult=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 nrd=0.0302 nrs=0.0302 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1830 -250 0 0 {name=l7 lab=VDD}
C {lab_wire.sym} -1770 -190 0 0 {name=l8 lab=pg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1620 -250 0 0 {name=Mgmcopy L=1.2 W=9.6 nf=1 mult=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 nrd=0.0302 nrs=0.0302 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1570 -250 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1380 -250 0 1 {name=Mfloor L=1 W=7.2 nf=1 mult=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1430 -250 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -1330 -250 0 1 {name=l11 lab=PBIAS}
C {lab_wire.sym} -1540 -180 0 0 {name=l12 lab=nb}
C {capa.sym} -1680 60 0 0 {name=cw_nb m=1 value=6f}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1580 240 0 1 {name=Mndiode L=1.2 W=4.85 nf=1 mult=1 ad=1.4065 as=1.4065 pd=10.28 ps=10.28 nrd=0.0598 nrs=0.0598 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1630 240 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1180 240 0 0 {name=Mncopy L=1.2 W=2.2 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1130 240 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1140 -250 0 1 {name=Mpdiode L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -1190 -250 0 0 {name=l15 lab=VDD}
C {lab_wire.sym} -1160 -100 0 0 {name=l16 lab=pb}
C {capa.sym} -1080 60 0 0 {name=cw_pb m=1 value=5f}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -250 0 0 {name=Mstarvep1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -850 -250 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -900 -130 0 0 {name=Mp1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -850 -130 0 1 {name=l18 lab=VDD}
C {lab_wire.sym} -880 -180 0 0 {name=l19 lab=a1}
C {sky130_fd_pr/nfet_01v8.sym} -900 0 0 0 {name=Mn1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -850 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -900 120 0 0 {name=Menable L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -850 120 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -950 120 0 0 {name=l22 lab=EN}
C {lab_wire.sym} -880 70 0 0 {name=l23 lab=e1}
C {lab_wire.sym} -880 190 0 0 {name=l24 lab=b1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 240 0 0 {name=Mstarven1 L=1.2 W=1.1 nf=1 mult=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.2636 nrs=0.2636 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -850 240 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -680 -130 0 0 {name=Mstop1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -630 -130 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -730 -130 0 0 {name=l27 lab=EN}
C {capa.sym} -570 30 0 0 {name=cw_n1 m=1 value=2f}
C {lab_wire.sym} -820 -60 0 0 {name=l28 lab=n1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -250 0 0 {name=Mstarvep2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -410 -250 0 1 {name=l29 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -460 -130 0 0 {name=Mp2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -410 -130 0 1 {name=l30 lab=VDD}
C {lab_wire.sym} -440 -180 0 0 {name=l31 lab=a2}
C {sky130_fd_pr/nfet_01v8.sym} -460 0 0 0 {name=Mn2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -410 0 0 1 {name=l32 lab=VSS}
C {lab_wire.sym} -440 190 0 0 {name=l33 lab=b2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 240 0 0 {name=Mstarven2 L=1.2 W=1.1 nf=1 mult=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.2636 nrs=0.2636 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -410 240 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -240 0 0 0 {name=Mstop2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -190 0 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -290 0 0 0 {name=l36 lab=enb}
C {capa.sym} -130 30 0 0 {name=cw_n2 m=1 value=2f}
C {lab_wire.sym} -380 -60 0 0 {name=l37 lab=n2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -250 0 0 {name=Mstarvep3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 30 -250 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -20 -130 0 0 {name=Mp3 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 30 -130 0 1 {name=l39 lab=VDD}
C {lab_wire.sym} 0 -180 0 0 {name=l40 lab=a3}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=Mn3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 30 0 0 1 {name=l41 lab=VSS}
C {lab_wire.sym} 0 190 0 0 {name=l42 lab=b3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 240 0 0 {name=Mstarven3 L=1.2 W=1.1 nf=1 mult=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.2636 nrs=0.2636 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 30 240 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -130 0 0 {name=Mstop3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -130 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 150 -130 0 0 {name=l45 lab=EN}
C {capa.sym} 310 30 0 0 {name=cw_n3 m=1 value=2f}
C {lab_wire.sym} 60 -60 0 0 {name=l46 lab=n3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -250 0 0 {name=Mstarvep4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -250 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 -130 0 0 {name=Mp4 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -130 0 1 {name=l48 lab=VDD}
C {lab_wire.sym} 440 -180 0 0 {name=l49 lab=a4}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=Mn4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 0 0 1 {name=l50 lab=VSS}
C {lab_wire.sym} 440 190 0 0 {name=l51 lab=b4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 240 0 0 {name=Mstarven4 L=1.2 W=1.1 nf=1 mult=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.2636 nrs=0.2636 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 240 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mstop4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 690 0 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 590 0 0 0 {name=l54 lab=enb}
C {capa.sym} 750 30 0 0 {name=cw_n4 m=1 value=2f}
C {lab_wire.sym} 500 -60 0 0 {name=l55 lab=n4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -250 0 0 {name=Mstarvep5 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 910 -250 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 -130 0 0 {name=Mp5 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 910 -130 0 1 {name=l57 lab=VDD}
C {lab_wire.sym} 880 -180 0 0 {name=l58 lab=a5}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=Mn5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 910 0 0 1 {name=l59 lab=VSS}
C {lab_wire.sym} 880 190 0 0 {name=l60 lab=b5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 240 0 0 {name=Mstarven5 L=1.2 W=1.1 nf=1 mult=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0.2636 nrs=0.2636 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 910 240 0 1 {name=l61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -130 0 0 {name=Mstop5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1130 -130 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1030 -130 0 0 {name=l63 lab=EN}
C {capa.sym} 1190 30 0 0 {name=cw_n5 m=1 value=2f}
C {lab_wire.sym} 940 -60 0 0 {name=l64 lab=n5}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -130 0 0 {name=Mbuf1p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -130 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=Mbuf1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 0 0 1 {name=l66 lab=VSS}
C {lab_wire.sym} 1460 -60 0 0 {name=l67 lab=c1}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -130 0 0 {name=Mbuf2p L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1630 -130 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=Mbuf2n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1630 0 0 1 {name=l69 lab=VSS}
C {lab_wire.sym} 1660 -60 0 0 {name=l70 lab=c2}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -130 0 0 {name=Mbuf3p L=0.15 W=9 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 -130 0 1 {name=l71 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1780 0 0 0 {name=Mbuf3n L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1830 0 0 1 {name=l72 lab=VSS}
C {opin.sym} 1920 -60 0 0 {name=p4 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 2100 120 0 0 {name=Menbp L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2150 120 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 240 0 0 {name=Menbn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2150 240 0 1 {name=l74 lab=VSS}
C {ipin.sym} 2000 180 0 0 {name=p3 lab=EN}
C {lab_pin.sym} 2180 180 0 1 {name=l75 lab=enb}
C {lab_pin.sym} 1730 -60 0 0 {name=l76 lab=c3}
C {capa.sym} 1690 30 0 0 {name=cw_c2 m=1 value=5f}
C {capa.sym} 1500 830 0 0 {name=cw_c3 m=1 value=2f}
C {lab_pin.sym} 1500 860 0 1 {name=l98 lab=VSS}
C {lintock_divider.sym} 1360 800 0 0 {name=xdivider}
C {lab_pin.sym} 1280 770 0 0 {name=l77 lab=c2}
N 1200 800 1280 800 {}
C {ipin.sym} 1200 800 0 0 {name=p7 lab=RANGE}
C {lab_pin.sym} 1280 830 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 1360 730 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1360 870 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1500 800 0 1 {name=l81 lab=c3}
