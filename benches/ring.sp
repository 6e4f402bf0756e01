lintock ring curve in both ranges with the reference at the fixed trim code

.param settle=400n step=300n late=40n

vdd vdd 0 {vdd}
vss vss 0 0

* typical trim code, 10010, and the range pins
rhigh high vdd 100
rlow low vss 100

* enable
ven enin 0 pwl 0 0 5n 0 5.2n {vdd}
xenbuf enin vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* VCTRL staircase, one level a step after the bias lines settle
vctrl vctrl_src 0 pwl(0 0.15 {settle+step} 0.15 {settle+step+100p} 0.3 {settle+2*step} 0.3
+ {settle+2*step+100p} 0.45 {settle+3*step} 0.45 {settle+3*step+100p} 0.6 {settle+4*step} 0.6
+ {settle+4*step+100p} 0.7)

* 100 MHz range
xtrim100 vdd vref100 high low low high low vss lintock_trim
xref100 vref100 vdd nbias100 pbias100 en vdd vss lintock_ref
rctrl100 vctrl_src vctrl100 10k
xvco100 vctrl100 pbias100 en low clk100 vdd vss lintock_vco
cpins100 clk100 vss 39.3f
cpin100 clk100 vss 50f

* 25 MHz range, a separate reference and ring
xtrim25 vdd vref25 high low low high low vss lintock_trim
xref25 vref25 vdd nbias25 pbias25 en vdd vss lintock_ref
rctrl25 vctrl_src vctrl25 10k
xvco25 vctrl25 pbias25 en high clk25 vdd vss lintock_vco
cpins25 clk25 vss 39.3f
cpin25 clk25 vss 50f

.save v(clk100) v(clk25)
.tran 20p 1.9u 0 100p

* eight periods at 100 MHz and two at 25 MHz span about the same time at each level
.meas tran s100_1 when v(clk100)='vdd/2' rise=1 td='settle+late'
.meas tran e100_1 when v(clk100)='vdd/2' rise=9 td='settle+late'
.meas tran s25_1 when v(clk25)='vdd/2' rise=1 td='settle+late'
.meas tran e25_1 when v(clk25)='vdd/2' rise=3 td='settle+late'
.meas tran s100_2 when v(clk100)='vdd/2' rise=1 td='settle+step+late'
.meas tran e100_2 when v(clk100)='vdd/2' rise=9 td='settle+step+late'
.meas tran s25_2 when v(clk25)='vdd/2' rise=1 td='settle+step+late'
.meas tran e25_2 when v(clk25)='vdd/2' rise=3 td='settle+step+late'
.meas tran s100_3 when v(clk100)='vdd/2' rise=1 td='settle+2*step+late'
.meas tran e100_3 when v(clk100)='vdd/2' rise=9 td='settle+2*step+late'
.meas tran s25_3 when v(clk25)='vdd/2' rise=1 td='settle+2*step+late'
.meas tran e25_3 when v(clk25)='vdd/2' rise=3 td='settle+2*step+late'
.meas tran s100_4 when v(clk100)='vdd/2' rise=1 td='settle+3*step+late'
.meas tran e100_4 when v(clk100)='vdd/2' rise=9 td='settle+3*step+late'
.meas tran s25_4 when v(clk25)='vdd/2' rise=1 td='settle+3*step+late'
.meas tran e25_4 when v(clk25)='vdd/2' rise=3 td='settle+3*step+late'
.meas tran s100_5 when v(clk100)='vdd/2' rise=1 td='settle+4*step+late'
.meas tran e100_5 when v(clk100)='vdd/2' rise=9 td='settle+4*step+late'
.meas tran s25_5 when v(clk25)='vdd/2' rise=1 td='settle+4*step+late'
.meas tran e25_5 when v(clk25)='vdd/2' rise=3 td='settle+4*step+late'

* VCTRL 0.15, 0.3, 0.45, 0.6 and 0.7 V
.meas tran f100_015_mhz param='8/(e100_1-s100_1)/1e6'
.meas tran f25_015_mhz param='2/(e25_1-s25_1)/1e6'
.meas tran f100_030_mhz param='8/(e100_2-s100_2)/1e6'
.meas tran f25_030_mhz param='2/(e25_2-s25_2)/1e6'
.meas tran f100_045_mhz param='8/(e100_3-s100_3)/1e6'
.meas tran f25_045_mhz param='2/(e25_3-s25_3)/1e6'
.meas tran f100_060_mhz param='8/(e100_4-s100_4)/1e6'
.meas tran f25_060_mhz param='2/(e25_4-s25_4)/1e6'
.meas tran f100_070_mhz param='8/(e100_5-s100_5)/1e6'
.meas tran f25_070_mhz param='2/(e25_5-s25_5)/1e6'

.meas tran error_015 param='abs(4*f25_015_mhz/f100_015_mhz-1)*100'
.meas tran error_030 param='abs(4*f25_030_mhz/f100_030_mhz-1)*100'
.meas tran error_045 param='abs(4*f25_045_mhz/f100_045_mhz-1)*100'
.meas tran error_060 param='abs(4*f25_060_mhz/f100_060_mhz-1)*100'
.meas tran error_070 param='abs(4*f25_070_mhz/f100_070_mhz-1)*100'
.meas tran curve_error_pct param='max(max(max(error_015,error_030),max(error_045,error_060)),error_070)'

* one thread a run, where ngspice's own default is two
.control
set num_threads=1
.endc
.end
