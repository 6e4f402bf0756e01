lintock vco floor with the reference at the fixed trim code

vdd vdd 0 {vdd}
vss vss 0 0
vddvco vddvco 0 {vdd}

* reference at the typical code, 10010
xtrim vdd vref vdd vss vss vdd vss vss lintock_trim
xref vref vdd nbias pbias en vdd vss lintock_ref

* enable, then the 25 MHz range once the floor is measured
ven enin 0 pwl 0 0 5n 0 5.2n {vdd}
xenbuf enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vrange rangein 0 pwl 0 0 670n 0 670.2n {vdd}
xrangebuf rangein vss vss vdd vdd range sky130_fd_sc_hd__buf_2

* pump capacitor clamped to ground
rvctrl vctrl vss 1k

xvco vctrl pbias en range clk vddvco vss lintock_vco

* clock pins of the logic
xload1 clk vss vdd vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xload2 clk vss vdd vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xload3 clk vss vdd vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
xload4 clk vss vdd vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
xload5 clk vss vdd vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtp_1
xload6 clk vss vdd vss vss vdd vdd q6 sky130_fd_sc_hd__dfrtp_1
xload7 clk vss vdd vss vss vdd vdd q7 sky130_fd_sc_hd__dfrtp_1
xload8 clk vss vdd vss vss vdd vdd q8 sky130_fd_sc_hd__dfrtp_1
xload9 clk vss vdd vss vss vdd vdd q9 sky130_fd_sc_hd__dfrtp_1
xload10 clk vss vdd vss vss vdd vdd q10 sky130_fd_sc_hd__dfrtp_1
xload11 clk vss vdd vss vss vdd vdd q11 sky130_fd_sc_hd__dfrtp_1
xload12 clk vss vdd vss vss vdd vdd q12 sky130_fd_sc_hd__dfrtp_1
xload13 clk vss vdd vss vss vdd vdd q13 sky130_fd_sc_hd__dfrtp_1
xload14 clk vss vdd vss vss vdd vdd q14 sky130_fd_sc_hd__dfrtp_1
xload15 clk vss vdd vss vss vdd vdd q15 sky130_fd_sc_hd__dfrtp_1
xload16 clk vss vdd vss vss vdd vdd q16 sky130_fd_sc_hd__dfrtp_1
xload17 clk vss vdd vss vss vdd vdd q17 sky130_fd_sc_hd__dfrtp_1
xload18 clk vss vdd vss vss vdd vdd q18 sky130_fd_sc_hd__dfrtp_1
xload19 clk vss vdd vss vss vdd vdd q19 sky130_fd_sc_hd__dfrtp_1
xload20 clk vss vdd vss vss vdd vdd q20 sky130_fd_sc_hd__dfrtp_1
xload21 clk vss vdd vss vss vdd vdd q21 sky130_fd_sc_hd__dfrtp_1
xload22 clk vss vdd vss vss vdd vdd q22 sky130_fd_sc_hd__dfrtp_1
xload23 clk vss vdd vss vss vdd vdd q23 sky130_fd_sc_hd__dfrtp_1
xload24 clk vss vdd vss vss vdd vdd q24 sky130_fd_sc_hd__dfrtp_1
xload25 clk vss vdd vss vss vdd vdd q25 sky130_fd_sc_hd__dfrtp_1
xload26 clk vss vdd vss vss vdd vdd q26 sky130_fd_sc_hd__dfrtp_1
xload27 clk vss vdd vss vss vdd vdd q27 sky130_fd_sc_hd__dfstp_1
xload28 clk vss vdd vss vss vdd vdd q28 sky130_fd_sc_hd__dfstp_1
xload29 clk vss vdd vss vss vdd vdd q29 sky130_fd_sc_hd__dfrtn_1
cpin clk vss 50f

.save v(clk) i(vddvco)
.tran 100p 1u

* the reference filter settles in about 300 ns, so ten periods are taken after 400 ns
.meas tran tstart when v(clk)='vdd/2' rise=1 td=400n
.meas tran tstop when v(clk)='vdd/2' rise=11 td=400n
.meas tran tfall when v(clk)='vdd/2' fall=1 td=400n
.meas tran floor_mhz param='10/(tstop-tstart)/1e6'
.meas tran duty_pct param='100*((tfall-tstart)*floor_mhz*1e6 - floor((tfall-tstart)*floor_mhz*1e6))'
.meas tran ivco avg i(vddvco) from=400n to=660n
.meas tran vco_supply_ua param='-ivco*1e6'

* 25 MHz range
.meas tran tstart25 when v(clk)='vdd/2' rise=1 td=700n
.meas tran tstop25 when v(clk)='vdd/2' rise=3 td=700n
.meas tran floor25_mhz param='2/(tstop25-tstart25)/1e6'
.meas tran ivco25 avg i(vddvco) from=700n to=1000n
.meas tran vco25_supply_ua param='-ivco25*1e6'

* one thread a run, where ngspice's own default is two
.control
set num_threads=1
.endc
.end
