Design review
=============

The plan was reviewed before design work by reading it against the specification, with hand
calculation from the PDK's model values and no simulation. A second review later added five cases,
and a review of the layout and model plan four more.
Each row gives the failing case, its severity, the fix in the design, and the test or run that covers it.
Where that test belongs to a part not built yet, the part is named and stands in signoff/pending.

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
     - the model's long LOCK record with seeded noise (not built yet).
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
     - model_agreement row (model not built yet).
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
     - dither row on transistors; the model's long dither record (not built yet).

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
     - The datasheet requires EN low until VDD has reached 1.62 V (no power-on reset yet).
     - listed in signoff/pending until a power-on reset or its test exists.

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
