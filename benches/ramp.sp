ramp interval at balance, typical trim code 18
.param mc_mm_switch=1
.param tramp=160n
.param tsettle=20n
.param tstart={tsettle+200n}

vdd vdd 0 {vdd}

* trim code 10010
vtrimhigh trimhigh_in 0 {vdd}
vtrimlow trimlow_in 0 0
xbuftrimhigh trimhigh_in 0 0 vdd vdd trimhigh sky130_fd_sc_hd__buf_2
xbuftrimlow trimlow_in 0 0 vdd vdd trimlow sky130_fd_sc_hd__buf_2

* enabled from an operating point, so every bias line starts settled, then one interval ahead of the
* measured ramp so the held nodes start as in lock
ven en_in 0 {vdd}
vrstb rstb_in 0 pwl(0 0 {tsettle} 0 {tsettle+0.1n} {vdd} {tsettle+180n} {vdd} {tsettle+180.1n} 0
+ {tstart} 0 {tstart+0.1n} {vdd})
vhold hold_in 0 pwl(0 0 {tsettle+160n} 0 {tsettle+160.1n} {vdd} {tstart} {vdd} {tstart+0.1n} 0
+ {tstart+tramp} 0 {tstart+tramp+0.1n} {vdd})
vcmp cmp_in 0 pwl(0 0 {tsettle+170n} 0 {tsettle+170.1n} {vdd} {tsettle+180n} {vdd} {tsettle+180.1n} 0
+ {tstart+tramp+10n} 0 {tstart+tramp+10.1n} {vdd} {tstart+tramp+20n} {vdd} {tstart+tramp+20.1n} 0)
xbufen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbufrstb rstb_in 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xbufhold hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbufcmp cmp_in 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2
xbufup trimlow_in 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbufdn trimlow_in 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2

xtrim vdd vref trimhigh trimlow trimlow trimhigh trimlow 0 lintock_trim
* the core as drawn, so that the ramp node carries its wiring
xcore vref vctrl nbias pbias rstb hold cmp up dn dec en trimlow vdd 0 lintock_core
* trim wire, estimated
cw_vref vref 0 12f

* logic input on the decision
xload dec 0 0 vdd vdd decload sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save dec xcore.vramp xcore.vrefs

* first estimate: a 160 ns ramp extended along its slope to the held reference
tran 0.2n 500n
meas tran early find v(xcore.vramp) at=260n
meas tran late find v(xcore.vramp) at=360n
meas tran held find v(xcore.vramp) at=388n
meas tran reference find v(xcore.vrefs) at=388n
let guess = 160 + (held - reference) / ((early - late) / 100)

* the search's values live in the constant plot, which every later run sees
setplot const
let estimate = tran1.guess

* six halvings of 8 ns about the estimate leave 0.125 ns, a tenth of the spread between samples;
* the estimate lies within 2 ns of the decision at every corner
let low = estimate - 4
let high = estimate + 4
let step = 0
while step < 6
  let middle = (low + high) / 2
  let seconds = middle * 1e-9
  alterparam tramp = $&seconds
  reset

* steps of 0.2 ns give the same interval as 0.05 ns, at a quarter of the time
  tran 0.2n 500n

* a high decision means the ramp fell below the held reference, so the ramp was too long
  let decision = v(dec)[length(v(dec)) - 1]
  if decision > 0.9
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let interval = (low + high) / 2

* an interval at either end of the search is no measurement, so no figure is printed
if interval > estimate - 7.75
  if interval < estimate + 7.75
    echo interval_ns = $&interval
  end
end
.endc
.end
