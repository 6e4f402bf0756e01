Design review
=============

The plan was reviewed before design work by reading it against the specification, with hand
calculation from the PDK's model values and no simulation. A second review later added five cases,
a review of the layout and model plan four more, and a review of the model, the flow and the changed
benches six more, worked with runs of the model and of ngspice. The built design was then reviewed
with six more cases, the plan for the second range with five, and the changes made to that plan while
it was built with eight and five more.
Each row gives the failing case, its severity, the fix in the design, and the test or run that covers it.
Where that test belongs to a part not built yet, the part is named as later work.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The trim step near code 31 is 2.35%, so a slow die with a loop residual of -0.5% sits 1.2% off
       at both neighbouring codes.
     - high
     - Base and unit resistance set from the whole-loop runs so that the three process corners land
       near whole codes; the datasheet states the error of a die between corners.
     - trim bench prints the fractional code at every corner (trimmed_frequency row).
   * - 2
     - EN low stops the clock, so a synchronous reset would leave LOCK high through a disable.
     - high
     - Every register is cleared asynchronously by EN low, and the release passes two flip-flops on CLK.
     - startup bench re-enables mid-interval; the Icarus reset test (logic bench, logic_reset row) holds
       CLK still through power-up and a disable mid-interval.
   * - 3
     - LOCK falling after four equal decisions trips on decision noise in lock.
     - medium
     - LOCK falls after six equal decisions.
     - the model's long records with seeded decision noise (make model_records), whose LOCK falls
       are counted in the model's reference.
   * - 4
     - A trim search that locks every code from enable, and a long supply-current run, overrun CI.
     - high
     - The trim bench runs the typical code once, computes the code from R(code), and runs only that
       code again with VCTRL preset. The idd bench starts at the lock VCTRL and averages 8 intervals.
     - CPU time of every bench in the README.
   * - 5
     - A model that takes only R, C and m misses ramp-node parasitics and kickback by 1% to 2.5%.
     - high
     - The model takes the ramp interval at balance from the ramp bench at the same corner.
     - model_agreement row, at every corner.
   * - 6
     - Kickback of the comparator is twice as large on VREF as on the ramp, moving ss against tt by 0.6%.
     - high
     - VREF is sampled onto an equal 2 pF capacitor through a switch drawn like the hold switch.
     - frc rows and the loop-residual goals; ramp bench.
   * - 7
     - The precharge current through a shared EN header disturbs the reference during the pump period.
     - medium
     - R and the reset switch go straight to VDD, the EN switches sit in the sources of the diode and
       the mirror output, the pump moves to period 19, and the bias lines are filtered.
     - loop bench (frc, spread_pct) and startup bench.
   * - 8
     - The vco bench on a fixed bias misreads the floor, and bridges drive switches with ideal edges.
     - low
     - The vco bench runs lintock_trim and lintock_ref at the code with CLK loaded by the logic's clock
       pins and 50 fF; every logic output reaches its switch through a sky130_fd_sc_hd buffer.
     - vco_floor row; loop bench.
   * - 9
     - Decision noise was left out of the dither budget, which then reaches 0.42% to 0.48%.
     - medium
     - Pump step about 0.07% of f, up and down within 5%.
     - dither row on transistors; the model's long records with decision noise (make model_records).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A slow die trimmed at 1.8 V and 27 C must lock near 103.5 MHz at 1.62 V and -40 C, above the
       VCO top that the budget asked for.
     - high
     - The VCO top at ss is at least 120 MHz at VCTRL = 0.9 V.
     - extreme bench: the dies trimmed at ss and ff run at their corners' supply and temperature
       (trimmed_die_locks, trimmed_die_vctrl). The run found a comparator too slow at 1.62 V and -40 C,
       since fixed.
   * - 2
     - No bench puts the extracted core in the loop, so trimmed frequency and loop residual can pass
       on schematics.
     - high
     - lintock_core is drawn, and the loop, trim, extreme, idd, startup and ramp benches run its
       extraction.
     - trimmed_frequency row and the loop-residual goals on the extracted core.
   * - 3
     - Measuring R across the trim array and C at the ramp node hides switch resistance and parasitics
       that the loop residual must show.
     - high
     - R is the sum of the res_high_po bodies in the path and C the sum of the cap_mim_m3_1 devices on
       the ramp node, each simulated alone at the corner. m is fixed at 1.
     - loop bench, frc figure.
   * - 4
     - A trim range of 0.77 to 1.34 leaves no room for a ramp interval 5% off at the slow or fast end.
     - medium
     - The trim range is widened to 0.74 to 1.40 of the typical resistance.
     - make trim_mismatch, which runs the trim search on the extracted core with the interval put off
       at the bench level (results in the README).
   * - 5
     - With EN tied high during power-up, nothing resets the logic and LOCK can start high.
     - medium
     - The datasheet requires EN low until VDD has reached 1.62 V. A power-on clear is later work; the
       specification asks for none, so it is not a pending row.
     - none yet; the datasheet's pin table states the requirement.

Review of the layout and model plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The interval at balance was measured on the leaves, so it missed the core's wiring on the ramp
       node (99.98 MHz predicted where the loop locked at 99.66 MHz).
     - high
     - Every run of the interval at balance (the loop's preset, the ramp bench, the extreme bench's
       code) instantiates lintock_core, whose extraction carries the wiring.
     - ramp bench and every whole-loop bench on the extracted core; model_agreement once the model
       exists.
   * - 2
     - A row of kind analog fails on a listed cell without a layout, and an unlisted xschem leaf has no
       subcircuit, so the core's own configuration could not pass.
     - medium
     - signoff/lintock_core.toml holds one deck with only lintock_core and kit devices, the typical
       code's resistor path built from res_high_po bodies, and lists the leaves for LVS only.
     - ramp_balance row of signoff/lintock_core.toml at tt, ss and ff.
   * - 3
     - CI's CPU time nears the 2-core machine's limit once the model, the flow, DRC, LVS and the
       extracted loop are added.
     - high
     - Passive crossings and the trim with an interval error are make targets outside CI, and the
       layout fault is caught by LVS, which reruns no simulation.
     - CPU time of every bench in the README, from the clean-clone run.
   * - 4
     - The benches simulate the extracted core, so a fault planted in a drawn cell's schematic moves
       nothing but LVS.
     - medium to high
     - Faults in drawn cells patch their layout script and rebuild with make layout.
     - the layout fault of signoff/lintock_core.toml (the pump's up and down lines swapped in the
       core's channel), caught by LVS.

Review of the model, the flow and the changed benches
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The agreement run averaged the 16 intervals from 300 ns after its start, while the loop walks one
       step an interval from wherever it starts (the 0.5 ns EN pulse alone moves VCTRL by 3 to 6 steps).
       Started where a model with a 1% long interval would lock, the run read 99.05 MHz against 99.82
       MHz in lock, so agreement_pct read 0.19% for a 0.96% error and passed.
     - high
     - The 16 intervals averaged now begin at the first reversal of the pump's direction, and a run
       that does not reach it with 16 intervals to spare fails the bench. The bench prints the model's
       and the transistors' VCTRL at lock side by side.
     - model bench at tt, ss and ff (agreement 0.02% at tt, against 0.11% before the fix).
   * - 2
     - The model's locked frequency follows its interval at balance, which comes from a transistor
       run, so agreement_pct cannot see the pump steps, the curve or the floor that set lock_us.
     - medium
     - The model's reference states what agreement covers; the VCTRL at lock of the model and of the
       transistors are printed together, which the curve and pump steps set.
     - model bench output at every corner.
   * - 3
     - The decision-noise estimate is 0.7 to 0.9 of a pump step, not 0.3 to 0.5, it leaves out the
       comparator's own noise (a hand estimate of about the same size), and it left out noise from the
       record's rate to twenty intervals, which the loop follows inside a 2,000-interval record. At 1.5
       times the noise two of five seeds passed 0.4% at tt.
     - medium
     - The band now starts at the rate of a 2,000-interval record, and the records run five seeds at
       the estimate and five at 1.5 times it. At the estimate the worst is 0.338%; at 1.5 times it is
       0.423% (tt) with one LOCK fall at ss, recorded as a margin not shown. No design change yet.
     - make model_records, recorded in the model's reference.
   * - 4
     - A stretch point that ends before LOCK prints the frequency of its last intervals: a 32-interval
       run from 0 V at 105 C and 1.62 V read 96.43 MHz against 95.44 MHz in lock. From a settled start
       LOCK rose with 11 intervals left.
     - low
     - Stretch points run 36 intervals from the settled start; the stretch row gates nothing.
     - loop bench at the four stretch points in CI.
   * - 5
     - The slow corner of the logic is timed at 2.9 ns, 2.3 times tighter than the ring can run at ss
       (147.1 MHz).
     - low
     - None: with the decision flag registered early the slow corner meets 2.9 ns with 0.264 ns to
       spare, and one clock for both corners keeps the flow script short.
     - flow bench.
   * - 6
     - CI's CPU time, about 171 of 180 core-minutes by estimate, was not measured.
     - low
     - A clean-clone run of .ci/run with its CPU time measured before landing; the bench times are in
       the README.
     - .ci/run on a clean clone.

Review of the built design
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - A 10 mV step on VDD at ss, 1.62 V, -40 C, code 18 moves CLK by +0.89% (17 steps), so LOCK
       falls and the spread is twice the dither row for about 4 us; the floor current follows
       (VDD - Vgs)/R.
     - high
     - Later work: the ring's currents from a quantity that does not follow VDD, with every slow
       filter bypassed at enable.
     - none yet; the failing case stands as later work.
   * - B2
     - The decision noise of the model's records left out the comparator, and at 1.4 to 1.5 times the
       estimate the records reached 0.40% to 0.42% with a fall of LOCK at ss.
     - medium
     - The comparator's noise is estimated and added; the step in lock is halved (the pump pulse ends
       at CLK's falling edge once LOCK is high) and LOCK falls after ten equal decisions.
     - make model_records, both ranges, five seeds (Real-number model of the loop).
   * - B3
     - A slow die 1% long sits 1.3% off at both neighbouring codes near code 31, and the trim
       prediction runs 0.35% to 0.43% off the loop.
     - high
     - The production procedure measures the chosen code and keeps it or its neighbour on the far
       side of that measurement, whichever it predicts nearer.
     - tests/trim.test (the confirm cases and a record at a chosen code); trim bench in CI; make
       trim_die with the ramp interval 1% long at ss and 1% short at ff.
   * - B4
     - LOCK can power up high with EN tied high, and two rows of this document called the model
       unbuilt and the power-on item pending.
     - low
     - The rows are corrected. A power-on clear is later work; the datasheet requires EN low until
       VDD has reached 1.62 V.
     - read.
   * - B5
     - The core bench took C from four 15.6 um MIM units while the drawn ramp has two of 22.14 um.
     - low
     - C is taken from two 22.14 um units.
     - core bench (ramp_balance of signoff/lintock_core.toml).
   * - B6
     - The trim procedure counted every crossing of 0.9 V as an edge, so ringing after each falling
       edge made a 100 MHz record read as code 0, with exit status 0.
     - medium
     - An edge counts only after a swing from the lower to the upper tenth of the record's swing, and
       a record whose periods depart from their median by more than 5% is refused.
     - tests/trim.test: a 100 MHz record with ringing reads code 18; a record with a glitch is refused.

Review of the plan for the second range
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Quartering the ring's starve current leaves 4·f25 3% to 4% below f100 at ss, so VCTRL at lock
       moves 23 to 34 mV and a change of RANGE takes 60 to 100 intervals to lock again.
     - medium
     - Three of four slices of every stage were planned; the review below (C1) showed that they miss
       too. The ring now runs alike in both ranges and its clock is divided by four.
     - ring bench (curve within 1%), vco bench (25 MHz floor), loop bench (VCTRL shift and the relock
       in both directions).
   * - P2
     - An open-loop row on VDD cannot be met by a filter or a follower on the ring's supply.
     - high
     - Later work (supply steps).
     - none yet.
   * - P3
     - A slow filter on the ring's bias delays the first up step to about 3.3 us at ss.
     - high
     - Later work (supply steps).
     - none yet.
   * - P4
     - No single means reaches 0.3% under decision noise, and half the step alone makes LOCK fall.
     - high
     - Half the step once LOCK is high, from a pump pulse that ends at CLK's falling edge, and LOCK
       falling after ten equal decisions.
     - make model_records, both ranges, LOCK falls counted.
   * - P5
     - CI would pass 180 core-minutes with the 25 MHz runs.
     - medium
     - The 25 MHz loop run follows the 100 MHz run's lock by a change of RANGE in the loop bench, the
       trimmed run ends with 8 intervals at 25 MHz, runs end by count after LOCK, the ramp bench
       starts from an operating point, and the 25 MHz trim search and supply current are make targets.
     - the README's table of CPU time from the clean-clone run.

Review of the changes to that plan
----------------------------------

The first change replaced the two-period pump pulse at half current by a half-period pulse in lock,
made LOCK fall after ten equal decisions, sent RANGE straight to the ring and the pump, sliced the
pump's up source and replica, and added the comparator's noise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Gated slices of the ring's stages leave 4·f25 off f100 by -2.6% to -3.9% (tt), +0.9% to +3.2%
       (ss) and -5.2% to -6.0% (ff): the dead slices' inner nodes float on the stage outputs and
       their lvt starve devices leak at 105 C.
     - high
     - The ring's clock is divided by four in the 25 MHz range.
     - ring bench at tt, ss and ff.
   * - C2
     - The bounds of the 25 MHz runs let a relock of about 27 intervals end the run, under the row's
       40, and a 25 MHz miss in the trim bench would fail the trimmed frequency row too.
     - high
     - The bounds allow 40 intervals to lock again in each range; the trim bench prints its 100 MHz
       figures whatever its 25 MHz tail does.
     - loop and trim benches.
   * - C3
     - The 25 MHz runs cost about three times the plan's estimate, since the time step follows
       simulated time.
     - medium
     - The measures of P5, a divider of few devices (D1), and 8 whole intervals in lock where 16
       were taken.
     - the README's table of CPU time.
   * - C4
     - The ring's own frequency noise, mostly flicker of its L = 0.5 um bias mirrors, is larger than
       all the decision noise, and the records with it spread 0.55% to 0.61% at tt with LOCK falls.
     - high
     - The ring's noise is estimated from .noise of its bias lines and starve devices and added to the
       model as noise terms updated each interval; the ring's bias devices are made larger.
     - make model_records; the ring_noise bench of signoff/sweeps.
   * - C5
     - The trim array's thermal noise was added by hand, although the kit's res_high_po makes it in
       ngspice's .noise with these models (one body gave 4kTR).
     - low
     - The hand term is dropped.
     - decision noise in make model_records.
   * - C6
     - Ten equal decisions are 2.0 us only at exactly 100 MHz: 2.5 us at ss and code 18, 3.2 us at 25 MHz.
     - low
     - The datasheet states the fall in intervals, with its time in each range.
     - logic bench (the fall after ten equal decisions).
   * - C7
     - The half pulse doubles the share of the switches' edge charge in a step.
     - low
     - None needed: the half steps, from the pump's rates and edge charges, are 0.25% apart at 100 MHz
       and 0.70% at 25 MHz (tt).
     - model bench output at every corner.
   * - C8
     - The sequencer waited 8 intervals in lock where the plan said 4.
     - low
     - The loop bench takes 8 intervals in lock at 100 MHz for its own figures (16 until CI's CPU time
       called for fewer), then changes RANGE.
     - loop bench.

The second change divides the ring's clock by four in place of the sliced stages (C1).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The divider's 122 standard-cell transistors make every whole-loop run 1.77 times slower (47.5 s
       against 26.8 s of CPU for 1.5 us at tt), so CI passes 180 core-minutes.
     - high
     - A divider cell of its own, lintock_divider: 66 transistors of static latches. The same 1.5 us
       of the loop deck at tt took 59.3 s of CPU with it, 81.3 s with the kit cells and 40.0 s with
       the ring's clock wired straight to CLK, run side by side on this machine.
     - divider bench (ratio in both ranges, no runt pulse at a change of RANGE); the README's table
       of CPU time: CI on a clean clone at commit 4fe01fa took 173.8 core-minutes, after the further
       cuts that the README lists. At commit b84ee6a, on a machine whose 2.0 GHz cores ran the
       benches 1.5 to 3.5 times as long, CI took 394.4 core-minutes, over the budget, which is open
       again.
   * - D2
     - VCTRL's shift between ranges, 0.04 mV, was refused as a figure not in mV.
     - medium
     - The loop bench prints it as it is.
     - range25_vctrl row.
   * - D3
     - No bench starts the loop in the 25 MHz range; at ss the first up step ends 1.19 us after
       enable, inside the 2 us row.
     - low
     - None; the start-up row runs in the 100 MHz range.
     - the review's run at ss.
   * - D4
     - At ff, -40 C and code 31 the ring's top was 344.1 MHz (2.906 ns), and its first periods after
       enable 2.74 ns, under the logic's 2.9 ns timing clock.
     - low
     - The quieter ring's bias (C4) lowered the settled top there to 316.1 MHz (3.16 ns); the logic
       stays timed at 2.9 ns. The first periods after enable were not measured again.
     - flow bench; the ring's top measured by a deck of the ring alone at code 31 and VCTRL at VDD.
   * - D5
     - CI changes RANGE at one point of the clock cycle only.
     - low
     - None; the review's 14 changes at tt at varied timing gave no short CLK phase under 4.95 ns.
     - the review's run at tt.

