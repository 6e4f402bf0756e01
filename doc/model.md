# Real-number model of the loop

The model in rtl/model runs the loop in Icarus Verilog with real numbers for the analog blocks and the
RTL of lintock_ctrl as its logic. It serves the records that are too long for transistors: the lock from
a discharged pump capacitor, long records in lock with noise, and the trim search. Its parameters come
from block runs that the model bench (benches/model.tcl) makes at the same corner and code on the
extracted core, in the range that the run simulates, so the model follows the design without fitting.
A run is in one range: the parameter range (0 for 100 MHz, 1 for 25 MHz) sets the logic's RANGE, and the
record's frequency counts 20 or 8 periods an interval.

## Equations

| Block | Behaviour in the model | Parameter and where it comes from |
|---|---|---|
| Ring | CLK toggles every 1/(2·f(VCTRL)·(1 + y)), f interpolated on a curve of (VCTRL, f) points from the floor at VCTRL = 0; EN low holds CLK low. y, the ring's own relative frequency noise, is a sum of first-order terms x_i, each updated at every interval start as x_i = a·x_i + σ_i·sqrt(1 − a²)·g with a = exp(−Δt/τ_i) and g a Gaussian draw | the curve at 12 levels from 0 to 1.0 V, one staircase run of trim, reference and ring in the range; τ_i and σ_i from the ring's noise estimate (below), only in the records |
| Ramp and comparator | the ramp lasts from RSTB rising to HOLD rising; at CMP rising, DEC = 1 when ramp + n > T_b, where T_b is the ramp interval at balance and n a Gaussian draw of rms σ; DEC holds until the next compare | T_b from a swept run of the whole loop in the range (below); σ from the decision-noise estimate |
| Pump | while UP is high VCTRL rises at r_up and each UP pulse adds q_up once; DN falls at r_dn with q_dn; VCTRL is clamped to 0 and VDD, and EN low discharges it | r and q from pulses of one and two periods on the extracted core, 10 and 20 ns at 100 MHz and 40 and 80 ns at 25 MHz |
| Logic | rtl/lintock_ctrl.sv, unchanged, with RANGE from the range parameter; in lock its pump pulse ends at CLK's falling edge | |

A step of one period T is r·T + q, and in lock r·T/2 + q, so the locked frequency sits where N/f = T_b
with N = 16 or 4 periods of ramp, within the limit cycle of one step up and one step down, and
f = N·m/(R·C) holds through T_b = k·R·C/m with the kit's R and C and m = 1. The bench prints k at each
corner and range.

The interval at balance is taken from the loop's own surroundings, in each range: the whole loop runs
with the ring and the logic, but VCTRL is driven through 100 ohm along a slow ramp that moves the ring
from 1.5% below to 1.5% above a first estimate over 16 intervals, and T_b is the mean of the last ramp
decided long and the first decided short. The 25 MHz range has the same ramp and ramp time, so its sweep
runs from 0.5% below to 0.5% above the 100 MHz range's T_b over 6 intervals, a step of 0.17% against the
first sweep's 0.19%; in CI at commit b84ee6a the two ranges' T_b differed by 0.01%, 0.04% and 0.20% at
tt, ss and ff. Readings without the ring clocking the logic missed the loop by up to 0.8% (Design
failures, "Interval at balance off the loop by up to 0.8%").

## Figures in CI

The model bench runs in `signoff run` at tt, ss and ff, in both ranges. The model locks from VCTRL = 0
at the typical code 18 and at the code that the process trims to (from the held-voltage interval at 1.8 V and 27 C and
the trim procedure's design ratio), and lock_us is the longer of the two, to within 1% of the final
frequency. agreement_pct compares the model's locked frequency with a transistor run of the whole loop
at code 18 started at the model's VCTRL at lock with every bias line settled, averaged over 8 whole
intervals from the first reversal of the pump's direction, so that a start away from lock walks to the
limit cycle first. The model's locked frequency follows its interval at balance, which comes from a
transistor run, so agreement_pct checks the interval's reading and the model's lock arithmetic; the pump
steps, the curve and the floor, which set lock_us, are checked by the VCTRL at lock that the bench prints
beside the transistors'. The figures, lock_us and agreement_pct for the 100 MHz range and lock25_us and
agreement25_pct for the 25 MHz range, of the last CI run are in the datasheet's table.

## Records outside CI

`make model_records` runs, at each corner at code 18 and in both ranges, the model for 2,000 intervals in
lock after LOCK first rises, five seeds each, with two kinds of noise. `make model_trim` runs the trim
search on the model at 1.8 V and 27 C with the ramp interval put 5% long at ss and 5% short at ff: the
model's CLK at code 18 is written as a waveform and read by the production trim procedure, and the
chosen code is run again with its own block figures.

Both kinds of noise are estimates, because ngspice has no periodic noise analysis and its devices make
no noise in a transient.

The decision noise is drawn at every compare. It sums the ramp current's noise from .noise over the
ramp's window, the noise on VREF that the sample holds (both with the trim array's thermal noise, which
the kit's res_high_po makes in these models), kT/C of the reset and the sample, and the comparator's
input-referred noise. The comparator's term comes from a transient of the comparator alone with both
inputs at VREF: over the window from the tail's turn-on to the outputs' common mode reaching a tenth of
VDD, a side of the input pair integrates its channel noise, so the input variance is
4kT·gamma/∫gm dt, with gamma taken as 1. The sum is referred to the interval by the ramp's slope at its
end. Noise slower than twenty intervals is left to the loop, which follows it as a wander of the locked
frequency, and the correlation of the ramp current and VREF is not included.

The ring's own frequency noise comes from .noise of its bias lines nb and pb at VCTRL held near lock,
weighted by the relative change of the starve current that each gives (gm/Id of copies of the first
stage's starve devices), plus the starve devices' own noise from lone copies at the same bias, ten of
them independent in five stages; the ring follows its starve current to a power taken from its curve
(0.99 to 1.00). The spectrum of y = df/f, weighted by the average over one interval, is cut into decades
from the rate of a 2,000-interval record up to half the interval rate, each a first-order term with the
decade's variance and its corner at the decade's middle, and the rest into one term far faster than an
interval. It is the same ring in both ranges, over intervals of 200 ns and 320 ns at 100 MHz.

The records below were made by `make model_records` on 2026-12-25 on the extracted core with the ring of
commit f188420 (the kit's standard cells dividing its clock); the divider has no part in either noise.

| Record | tt | ss | ff |
|---|---|---|---|
| decision noise at the ramp's end (uV rms): ramp current, VREF, kT/C, comparator, in all | 530, 94, 65, 679, 869 | 446, 77, 54, 442, 635 | 611, 111, 77, 899, 1095 |
| decision noise as ramp interval (ns rms) | 0.122 | 0.135 | 0.103 |
| ring's relative frequency noise over an interval, 100 MHz and 25 MHz range (% rms) | 0.039, 0.034 | 0.034, 0.030 | 0.038, 0.034 |
| worst spread over five seeds, 2,000 intervals in lock each, 100 MHz range (%) | 0.389 | 0.337 | 0.393 |
| worst spread, 25 MHz range (%) | 0.356 | 0.306 | 0.347 |
| LOCK falls in the ten records | 0 | 0 | 0 |
| lock from discharge with noise, 100 MHz and 25 MHz range (us) | 163.3 to 163.7, 259.0 to 259.3 | 224.1 to 224.6, 353.4 to 354.2 | 179.2 to 179.3, 283.5 to 283.8 |

Every record stays inside the dither row's 0.4% and LOCK never falls, but the margin is small, 0.007%
at ff, and the 0.3% that the design aims at is not reached. The comparator's noise is the largest
decision term, and the ring's noise is now limited by the reference's own noise on PBIAS and the thermal
noise of the devices on nb. The dither row itself is judged on noiseless transistors.

The estimates were larger before two changes, each shown by these records: the step in lock was a whole
pump period, with which the records spread 0.42% at tt at 1.4 times the old decision noise and LOCK fell
after six equal decisions, and the ring's bias devices were nfet_01v8 at L = 0.5 um, with which its
noise was 0.109% at tt and the records spread 0.55% to 0.61% (Design failures, "Ring noise from flicker
on nb").

The trim search below was made by `make model_trim` at commit 1b23b2e, before the second range, the
half step in lock and the sliced pump; it was not run again.

| Trim search at 1.8 V and 27 C | ss, interval 5% long | ff, interval 5% short |
|---|---|---|
| model's CLK at code 18, read by the trim procedure (MHz) | 75.022 | 138.188 |
| fractional code | 29.961 | -0.287 (outside the range) |
| code chosen | 30 | 0 |
| model's locked frequency at that code (MHz) | 100.381 | 100.486 |
| lock from discharge at that code (us) | 149.6 | 183.5 |

Both dies trim to within 1% of 100 MHz. The fast die needs a code below 0 and runs at code 0, 0.49%
fast, so a fast die with its interval more than about 5.5% short would leave the ±1% row.
