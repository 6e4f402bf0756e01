pump buffer loop gain

* supply and bias from the reference at the typical trim code
vdd vdd 0 {vdd}
xtie vss 0 vdd vdd high low sky130_fd_sc_hd__conb_1
vss vss 0 0
xtrim vdd vref high low low high low 0 lintock_trim
xref vref iramp nbias pbias en vdd 0 lintock_ref
vramp ramp 0 {vdd}
rramp ramp iramp 1k

* enable
ven enin 0 {vdd}
ren enin ena 1k
xen ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* buffer at VCTRL = 0.4 V, loop broken at INN
vin inpsrc 0 0.4
rin inpsrc inp 10k
xbuf inp inn out nbias en vdd 0 lintock_pumpbuf
lbreak out inn 1g
vinject inject 0 dc 0 ac 1
cinject inject inn 1

* dump node: the extracted wiring of dump, nup and ndn in the core (66, 19 and 5 fF), and the junctions
* of the switches, the up slices and the sink's cascode, estimated
cw_dump out 0 110f

.control
set num_threads=1
ac dec 40 1k 10g
let gain = -v(out) / v(inn)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac ugf when gain_db=0 fall=1
meas ac phase_ugf find phase at=ugf
meas ac dc_gain_db find gain_db at=1k
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo pm_deg = $&pm_deg
echo ugf_mhz = $&ugf_mhz
.endc
.end
