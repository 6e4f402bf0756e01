lintock start-up from enable with every capacitor discharged, and after a re-enable mid-interval

.include ../spice/lintock.spice
.include logic.spice
.param t_on=50n t_off=1.1u t_again=1.2u

vdd vdd 0 {vdd}
vss vss 0 0

* typical trim code, 10010
rtrim4 trim4 vdd 100
rtrim3 trim3 vss 100
rtrim2 trim2 vss 100
rtrim1 trim1 vdd 100
rtrim0 trim0 vss 100

* enable, off again in the middle of an interval
ven en_in 0 pwl(0 0 {t_on} 0 {t_on+50p} {vdd} {t_off} {vdd} {t_off+50p} 0 {t_again} 0 {t_again+50p} {vdd})
xdrive_en en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* logic, its drivers and its clock pins
* 100 MHz range
vrange range_in 0 0
xdrive_range range_in vss vss vdd vdd range sky130_fd_sc_hd__buf_2

xlogic clk en range dec rstb hold cmp up dn lock vdd vss lintock_logic

xdut en range trim4 trim3 trim2 trim1 trim0 clk dec rstb hold cmp up dn vdd vss lintock

* every capacitor starts discharged
.save v(up) v(lock) v(en)
.tran 50p 2.2u 0 200p uic

.meas tran up_first when v(up)=0.9 fall=1 from=100n
.meas tran up_again when v(up)=0.9 fall=1 from=1.2u
.meas tran lock_during_off max v(lock) from=1.11u to=1.2u
.meas tran first_up_us param='max(up_first - t_on, up_again - t_again) * 1e6'

* one thread a run, where ngspice's own default is two
.control
set num_threads=1
.endc
.end
