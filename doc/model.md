# Real-number model of the loop

The model in rtl/model runs the loop in Icarus Verilog with real numbers for the analog blocks and the
RTL of lintock_ctrl as its logic. It serves the records that are too long for transistors: the lock from
a discharged pump capacitor, long records in lock with decision noise, and the trim search. Its
parameters come from block runs that the model bench (benches/model.tcl) makes at the same corner and
code on the extracted core, so the model follows the design without fitting.

## Equations

| Block | Behaviour in the model | Parameter and where it comes from |
|---|---|---|
| Ring | CLK toggles every 1/(2·f(VCTRL)), f interpolated on a curve of (VCTRL, f) points from the floor at VCTRL = 0; EN low holds CLK low | the curve at 12 levels from 0 to 1.0 V, one staircase run of trim, reference and ring |
| Ramp and comparator | the ramp lasts from RSTB rising to HOLD rising; at CMP rising, DEC = 1 when ramp + n > T_b, where T_b is the ramp interval at balance and n a Gaussian draw of rms σ; DEC holds until the next compare | T_b from a swept run of the whole loop (below); σ from the decision-noise estimate |
| Pump | while UP is high VCTRL rises at r_up and each UP pulse adds q_up once; DN falls at r_dn with q_dn; VCTRL is clamped to 0 and VDD, and EN low discharges it | r and q from pulses of one and two periods on the extracted core |
| Logic | rtl/lintock_ctrl.sv, unchanged | |

A step of one period T is r·T + q, so the locked frequency sits where 16/f = T_b, within the limit
cycle of one step up and one step down, and f = 16·m/(R·C) holds through T_b = k·R·C/m with the kit's
R and C and m = 1. The bench prints k at each corner (1.027 to 1.033).

The interval at balance is taken from the loop's own surroundings: the whole loop runs with the ring and
the logic, but VCTRL is driven through 100 ohm along a slow ramp that moves the ring from 1.5% below to
1.5% above a first estimate over 16 intervals, and T_b is the mean of the last ramp decided long and the
first decided short. Readings without the ring clocking the logic missed the loop by up to 0.8% (Design
failures, "Interval at balance off the loop by up to 0.8%").

## Figures in CI

The model bench runs in `signoff run` at tt, ss and ff. The model locks from VCTRL = 0 at the typical
code 18 and at the code that the process trims to (from the held-voltage interval at 1.8 V and 27 C and
the trim procedure's design ratio), and lock_us is the longer of the two, to within 1% of the final
frequency. agreement_pct compares the model's locked frequency with a transistor run of the whole loop
at code 18 started at the model's VCTRL at lock with every bias line settled, averaged over 16 whole
intervals from the first reversal of the pump's direction, so that a start away from lock walks to the
limit cycle first. The model's locked frequency follows its interval at balance, which comes from a
transistor run, so agreement_pct checks the interval's reading and the model's lock arithmetic; the pump
steps, the curve and the floor, which set lock_us, are checked by the VCTRL at lock that the bench prints
beside the transistors' (within 2 mV at each corner). The figures of the last CI run are in the
datasheet's table.

## Records outside CI

`make model_records` runs, at each corner at code 18, the model for 2,000 intervals in lock after LOCK
first rises, with seeded decision noise (seed 1). `make model_trim` runs the trim search on the model at
1.8 V and 27 C with the ramp interval put 5% long at ss and 5% short at ff: the model's CLK at code 18 is
written as a waveform and read by the production trim procedure, and the chosen code is run again with
its own block figures.

The decision noise is an estimate from .noise, because ngspice has no periodic noise analysis: the ramp
current's noise over the ramp's window, the noise on VREF that the sample holds, and kT/C of the reset
and the sample, referred to the interval by the ramp's slope. Noise slower than twenty intervals is left
to the loop, which follows it as a wander of the locked frequency, and the comparator's own noise and the
correlation between the ramp current and VREF are not included.

The records below were made by `make model_records` on 2026-12-25 with the sources of the commit that
added the five-seed records, on the extracted core. The trim search below was made by `make model_trim`
at commit 1b23b2e; later commits did not change its path.

| Record | tt | ss | ff |
|---|---|---|---|
| decision noise at the ramp's end (uV rms): ramp current, VREF, kT/C, in all | 529, 94, 65, 541 | 446, 77, 54, 456 | 611, 111, 77, 626 |
| decision noise as ramp interval (ns rms) | 0.076 | 0.097 | 0.059 |
| worst spread over five seeds, 2,000 intervals in lock each (%) | 0.338 | 0.335 | 0.329 |
| LOCK falls in the five records | 0 | 0 | 0 |
| worst spread with 1.5 times the noise (%) | 0.423 | 0.389 | 0.400 |
| LOCK falls with 1.5 times the noise | 0 | 1 | 0 |
| lock from discharge with noise (us) | 162.0 to 162.2 | 225.1 to 225.4 | 173.5 |

With the estimated noise every record stays inside the dither row's 0.4%, by 0.06 to 0.07 points, and
LOCK does not fall. The estimate leaves out the comparator's own noise, which a hand estimate puts at
about the size of the rest. With 1.5 times the noise the records reach 0.42% at tt and 0.40% at ff, and
LOCK fell once at ss, so the margin of the noisy records is not shown. The dither row itself is judged on
noiseless transistors, where the spread is 0.07% to 0.13%. Larger C, a larger ramp swing or a smaller
pump step would widen the margin.

| Trim search at 1.8 V and 27 C | ss, interval 5% long | ff, interval 5% short |
|---|---|---|
| model's CLK at code 18, read by the trim procedure (MHz) | 75.022 | 138.188 |
| fractional code | 29.961 | -0.287 (outside the range) |
| code chosen | 30 | 0 |
| model's locked frequency at that code (MHz) | 100.381 | 100.486 |
| lock from discharge at that code (us) | 149.6 | 183.5 |

Both dies trim to within 1% of 100 MHz. The fast die needs a code below 0 and runs at code 0, 0.49%
fast, so a fast die with its interval more than about 5.5% short would leave the ±1% row.
