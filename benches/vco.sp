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

* clock pins of the logic: the Liberty pin capacitance of its 29 flip-flops plus 50 fF of wiring, as in
* the whole-loop benches. With the 29 flip-flops as kit transistors the deck took 162 s at tt against
* 12 s, and CI runs it six times (three corners and a planted fault); the floor read 56.107 MHz against
* 56.110 MHz
cpins clk vss 51.8f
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
