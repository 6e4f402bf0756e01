lintock divider: ratio in both ranges and the narrowest CLK pulse around each change of RANGE

* two dividers: one on a 330 MHz clock, above the ring's top of 316 MHz at ff and -40 C, one on
* a 40 MHz clock, under the ring's floor in the 25 MHz range, where the latches hold longest
.param tf=3.0303n ts=25n t_up=60.3n t_down=600.3n

vdd vdd 0 {vdd}
vss vss 0 0

* each clock from a sine through two inverters, the second as strong as the ring's buffer stage
vsinf sf 0 sin({vdd/2} {vdd} {1/tf})
xpf1 f1 sf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
xnf1 f1 sf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
xpf2 c2f f1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
xnf2 c2f f1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
vsins ss 0 sin({vdd/2} {vdd} {1/ts})
xps1 s1 ss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
xns1 s1 ss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
xps2 c2s s1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
xns2 c2s s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1

* RANGE up at t_up and down at t_down, through a kit buffer; EN stays high, so ENB is low
vrange rangein 0 pwl(0 0 {t_up} 0 {t_up+50p} {vdd} {t_down} {vdd} {t_down+50p} 0)
xrangebuf rangein vss vss vdd vdd range sky130_fd_sc_hd__buf_2

xfast c2f range vss c3f vdd vss lintock_divider
xslow c2s range vss c3s vdd vss lintock_divider

* each output drives the last buffer stage of the ring's clock path
xpbf clkf c3f vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9
xnbf clkf c3f vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3
xpbs clks c3s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9
xnbs clks c3s vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3

.save v(c2f) v(c3f) v(c2s) v(c3s) v(range)
.tran 20p 1000n

* ratio of the output period to the clock period, in the 25 MHz range (after 300 ns) and the 100 MHz range (after 700 ns)
.meas tran cf1 when v(c2f)='vdd/2' rise=1 td=300n
.meas tran cf9 when v(c2f)='vdd/2' rise=9 td=300n
.meas tran of1 when v(c3f)='vdd/2' rise=1 td=300n
.meas tran of3 when v(c3f)='vdd/2' rise=3 td=300n
.meas tran ratio25_fast param='(of3-of1)/2/((cf9-cf1)/8)'
.meas tran cs1 when v(c2s)='vdd/2' rise=1 td=300n
.meas tran cs3 when v(c2s)='vdd/2' rise=3 td=300n
.meas tran os1 when v(c3s)='vdd/2' rise=1 td=300n
.meas tran os2 when v(c3s)='vdd/2' rise=2 td=300n
.meas tran ratio25_slow param='(os2-os1)/((cs3-cs1)/2)'
.meas tran pf1 when v(c3f)='vdd/2' rise=1 td=700n
.meas tran pf5 when v(c3f)='vdd/2' rise=5 td=700n
.meas tran ratio100_fast param='(pf5-pf1)/4/((cf9-cf1)/8)'
.meas tran ps1 when v(c3s)='vdd/2' rise=1 td=700n
.meas tran ps3 when v(c3s)='vdd/2' rise=3 td=700n
.meas tran ratio100_slow param='(ps3-ps1)/2/((cs3-cs1)/2)'

* the four high and four low pulses of each output that follow each change of RANGE; the change
* takes effect within four input periods, so a runt pulse would be among them. Widths are taken
* from the edges, in the order that the output's level at the change gives
.meas tran fu_r1 when v(c3f)='vdd/2' rise=1 td={t_up}
.meas tran fu_f1 when v(c3f)='vdd/2' fall=1 td={t_up}
.meas tran fu_r2 when v(c3f)='vdd/2' rise=2 td={t_up}
.meas tran fu_f2 when v(c3f)='vdd/2' fall=2 td={t_up}
.meas tran fu_r3 when v(c3f)='vdd/2' rise=3 td={t_up}
.meas tran fu_f3 when v(c3f)='vdd/2' fall=3 td={t_up}
.meas tran fu_r4 when v(c3f)='vdd/2' rise=4 td={t_up}
.meas tran fu_f4 when v(c3f)='vdd/2' fall=4 td={t_up}
.meas tran fu_r5 when v(c3f)='vdd/2' rise=5 td={t_up}
.meas tran fu_f5 when v(c3f)='vdd/2' fall=5 td={t_up}
.meas tran fu_min param='min(min(min(min(min(min(min((fu_r1<fu_f1 ? fu_f1-fu_r1 : fu_f2-fu_r1),(fu_r1<fu_f1 ? fu_f2-fu_r2 : fu_f3-fu_r2)),(fu_r1<fu_f1 ? fu_f3-fu_r3 : fu_f4-fu_r3)),(fu_r1<fu_f1 ? fu_f4-fu_r4 : fu_f5-fu_r4)),(fu_r1<fu_f1 ? fu_r2-fu_f1 : fu_r1-fu_f1)),(fu_r1<fu_f1 ? fu_r3-fu_f2 : fu_r2-fu_f2)),(fu_r1<fu_f1 ? fu_r4-fu_f3 : fu_r3-fu_f3)),(fu_r1<fu_f1 ? fu_r5-fu_f4 : fu_r4-fu_f4))'
.meas tran fd_r1 when v(c3f)='vdd/2' rise=1 td={t_down}
.meas tran fd_f1 when v(c3f)='vdd/2' fall=1 td={t_down}
.meas tran fd_r2 when v(c3f)='vdd/2' rise=2 td={t_down}
.meas tran fd_f2 when v(c3f)='vdd/2' fall=2 td={t_down}
.meas tran fd_r3 when v(c3f)='vdd/2' rise=3 td={t_down}
.meas tran fd_f3 when v(c3f)='vdd/2' fall=3 td={t_down}
.meas tran fd_r4 when v(c3f)='vdd/2' rise=4 td={t_down}
.meas tran fd_f4 when v(c3f)='vdd/2' fall=4 td={t_down}
.meas tran fd_r5 when v(c3f)='vdd/2' rise=5 td={t_down}
.meas tran fd_f5 when v(c3f)='vdd/2' fall=5 td={t_down}
.meas tran fd_min param='min(min(min(min(min(min(min((fd_r1<fd_f1 ? fd_f1-fd_r1 : fd_f2-fd_r1),(fd_r1<fd_f1 ? fd_f2-fd_r2 : fd_f3-fd_r2)),(fd_r1<fd_f1 ? fd_f3-fd_r3 : fd_f4-fd_r3)),(fd_r1<fd_f1 ? fd_f4-fd_r4 : fd_f5-fd_r4)),(fd_r1<fd_f1 ? fd_r2-fd_f1 : fd_r1-fd_f1)),(fd_r1<fd_f1 ? fd_r3-fd_f2 : fd_r2-fd_f2)),(fd_r1<fd_f1 ? fd_r4-fd_f3 : fd_r3-fd_f3)),(fd_r1<fd_f1 ? fd_r5-fd_f4 : fd_r4-fd_f4))'
.meas tran su_r1 when v(c3s)='vdd/2' rise=1 td={t_up}
.meas tran su_f1 when v(c3s)='vdd/2' fall=1 td={t_up}
.meas tran su_r2 when v(c3s)='vdd/2' rise=2 td={t_up}
.meas tran su_f2 when v(c3s)='vdd/2' fall=2 td={t_up}
.meas tran su_r3 when v(c3s)='vdd/2' rise=3 td={t_up}
.meas tran su_f3 when v(c3s)='vdd/2' fall=3 td={t_up}
.meas tran su_r4 when v(c3s)='vdd/2' rise=4 td={t_up}
.meas tran su_f4 when v(c3s)='vdd/2' fall=4 td={t_up}
.meas tran su_r5 when v(c3s)='vdd/2' rise=5 td={t_up}
.meas tran su_f5 when v(c3s)='vdd/2' fall=5 td={t_up}
.meas tran su_min param='min(min(min(min(min(min(min((su_r1<su_f1 ? su_f1-su_r1 : su_f2-su_r1),(su_r1<su_f1 ? su_f2-su_r2 : su_f3-su_r2)),(su_r1<su_f1 ? su_f3-su_r3 : su_f4-su_r3)),(su_r1<su_f1 ? su_f4-su_r4 : su_f5-su_r4)),(su_r1<su_f1 ? su_r2-su_f1 : su_r1-su_f1)),(su_r1<su_f1 ? su_r3-su_f2 : su_r2-su_f2)),(su_r1<su_f1 ? su_r4-su_f3 : su_r3-su_f3)),(su_r1<su_f1 ? su_r5-su_f4 : su_r4-su_f4))'
.meas tran sd_r1 when v(c3s)='vdd/2' rise=1 td={t_down}
.meas tran sd_f1 when v(c3s)='vdd/2' fall=1 td={t_down}
.meas tran sd_r2 when v(c3s)='vdd/2' rise=2 td={t_down}
.meas tran sd_f2 when v(c3s)='vdd/2' fall=2 td={t_down}
.meas tran sd_r3 when v(c3s)='vdd/2' rise=3 td={t_down}
.meas tran sd_f3 when v(c3s)='vdd/2' fall=3 td={t_down}
.meas tran sd_r4 when v(c3s)='vdd/2' rise=4 td={t_down}
.meas tran sd_f4 when v(c3s)='vdd/2' fall=4 td={t_down}
.meas tran sd_r5 when v(c3s)='vdd/2' rise=5 td={t_down}
.meas tran sd_f5 when v(c3s)='vdd/2' fall=5 td={t_down}
.meas tran sd_min param='min(min(min(min(min(min(min((sd_r1<sd_f1 ? sd_f1-sd_r1 : sd_f2-sd_r1),(sd_r1<sd_f1 ? sd_f2-sd_r2 : sd_f3-sd_r2)),(sd_r1<sd_f1 ? sd_f3-sd_r3 : sd_f4-sd_r3)),(sd_r1<sd_f1 ? sd_f4-sd_r4 : sd_f5-sd_r4)),(sd_r1<sd_f1 ? sd_r2-sd_f1 : sd_r1-sd_f1)),(sd_r1<sd_f1 ? sd_r3-sd_f2 : sd_r2-sd_f2)),(sd_r1<sd_f1 ? sd_r4-sd_f3 : sd_r3-sd_f3)),(sd_r1<sd_f1 ? sd_r5-sd_f4 : sd_r4-sd_f4))'
* narrowest of them, as a share of the input's half period
.meas tran narrowest_pulse param='min(min(fu_min,fd_min)/((cf9-cf1)/16),min(su_min,sd_min)/((cs3-cs1)/4))'

* one thread a run, where ngspice's own default is two
.control
set num_threads=1
.endc
.end
