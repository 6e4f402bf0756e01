lintock_core ramp interval at balance against the kit's R and C, typical trim code 18
.param tramp=160n
.param tsettle=500n
.param tstart={tsettle+200n}

vdd vdd 0 {vdd}

* resistor path of trim code 10010: sections 0, 2 and 3 of unit bodies, then the base
.include trim_lengths.spice
xr0 vdd r1 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr1 r1 r2 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr2 r2 r3 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr3 r3 r4 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr4 r4 r5 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr5 r5 r6 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr6 r6 r7 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr7 r7 r8 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr8 r8 r9 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr9 r9 r10 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr10 r10 r11 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr11 r11 r12 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xr12 r12 b0 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
xrbase0 b0 b1 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_base_length}
xrbase1 b1 b2 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_base_length}
xrbase2 b2 b3 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_base_length}
xrbase3 b3 b4 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_base_length}
xrbase4 b4 vref 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_base_length}

* one body of each size and one ramp capacitor unit alone, for the kit's R and C at the corner
vunit unit 0 1
xunit unit 0 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_unit_length}
vbase base 0 1
xbase base 0 0 sky130_fd_pr__res_high_po w={trim_width} l={trim_base_length}
vcap cap 0 dc 0 ac 1
xcap cap 0 sky130_fd_pr__cap_mim_m3_1 w=22.14 l=22.14

* logic signals through the cells that drive them
ven en_in 0 pwl(0 0 10n 0 10.1n {vdd})
vrstb rstb_in 0 pwl(0 0 {tsettle} 0 {tsettle+0.1n} {vdd} {tsettle+180n} {vdd} {tsettle+180.1n} 0
+ {tstart} 0 {tstart+0.1n} {vdd})
vhold hold_in 0 pwl(0 0 {tsettle+160n} 0 {tsettle+160.1n} {vdd} {tstart} {vdd} {tstart+0.1n} 0
+ {tstart+tramp} 0 {tstart+tramp+0.1n} {vdd})
vcmp cmp_in 0 pwl(0 0 {tsettle+170n} 0 {tsettle+170.1n} {vdd} {tsettle+180n} {vdd} {tsettle+180.1n} 0
+ {tstart+tramp+10n} 0 {tstart+tramp+10.1n} {vdd} {tstart+tramp+20n} {vdd} {tstart+tramp+20.1n} 0)
vpump pump_in 0 0
xbufen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbufrstb rstb_in 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xbufhold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbufcmp cmp_in 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
xbufup pump_in 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbufdn pump_in 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2

* RANGE low: the 100 MHz range
xcore vref vctrl nbias pbias rstb hold cmp up dn dec en 0 vdd 0 lintock_core

* logic input on the decision
xload dec 0 0 vdd vdd decload sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let ohms = 13 / -i(vunit) + 5 / -i(vbase)
set ohms = "$&ohms"
ac lin 1 1meg 1meg
let farads = 2 * -imag(i(vcap)) / (2 * pi * 1e6)
set farads = "$&farads"

save dec
setplot const

* bisection on the ramp length at which the decision flips
let low = 100
let high = 260
let step = 0
while step < 12
  let middle = (low + high) / 2
  let seconds = middle * 1e-9
  alterparam tramp = $&seconds
  reset
  tran 0.2n 985n
* a high decision means the ramp fell below the held reference, so the ramp was too long
  let decision = v(dec)[length(v(dec)) - 1]
  if decision > 0.9
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let interval_ns = (low + high) / 2
let rc_ns = $ohms * $farads * 1e9
let interval_rc = interval_ns / rc_ns
echo interval_ns = $&interval_ns
echo rc_ns = $&rc_ns
echo interval_rc = $&interval_rc
.endc
.end
