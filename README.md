# lintock

lintock is a 100 MHz RC oscillator for SKY130 that calibrates its own period against an on-chip
R·C product, with a second, 25 MHz range. It is the crystal-less boot and housekeeping clock of an
optical-link transceiver, and needs no pins beyond the supply, enable, a range select, five static trim
bits, the clock and a lock flag.

A trim array R from VDD feeds a diode-connected nfet_01v8, so the voltage across R is
Vr = VDD − Vgs. A cascoded mirror of ratio m = 1 discharges a 2 pF MIM capacitor, precharged to VDD,
for 16 VCO periods and then holds it, together with a sample of the diode's gate on an equal capacitor.
A clocked comparator checks one against the other. The ramp has fallen by exactly Vr only when
f = 16·m/(R·C), so gate delay, supply and Vgs cancel. Each decision steps an integrating charge pump
up or down, and the pump capacitor voltage VCTRL steers a current-starved ring. Each interval lasts
20 VCO periods: 16 of ramp, then hold, compare, reset and pump. Once LOCK is high the pump pulse ends at
CLK's falling edge, which halves the step. In the 25 MHz range the ring's clock is divided by four, the
ramp lasts 4 periods of CLK in an interval of 8, and the pump's currents are quartered, so the ramp
time, the trim code and the step are those of the 100 MHz range. The loop follows O'Shaughnessy,
"A CMOS, Self Calibrating, 100 MHz RC-Oscillator for ASIC Applications", section 2.

```
 VDD ─┬──────────────┐
      │ lintock_trim │◀─ TRIM[4:0]
      └──────┬───────┘
           VREF ───────────────┐
      ┌──────┴───────┐  I     ┌─▼────────────┐ VRAMP  ┌──────────────┐
  EN ─┤ lintock_ref  │───────▶│ lintock_ramp │───────▶│ lintock_comp │── DEC ─┐
      └──────┬───────┘        └─────▲────────┘ VREFS  └─────▲────────┘        │
        NBIAS, PBIAS                │ RSTB, HOLD            │ CMP             │
             │                ┌─────┴───────────────────────┴──────────┐      │
             │                │ lintock_ctrl (SystemVerilog)           │◀─────┘
             │                └───┬────────────────▲───────────────────┘──▶ LOCK
      ┌──────▼───────┐ VCTRL  ┌───▼─────────┐      │ CLK
      │ lintock_pump │───────▶│ lintock_vco │──────┴──────────────────────▶ CLK
      └──────────────┘        └─────────────┘
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| EN | input | high runs the oscillator; low stops the ring with CLK low, clears the logic at once and discharges the pump capacitor. Hold EN low until VDD has reached 1.62 V |
| RANGE | input | low selects 100 MHz, high 25 MHz; may change while EN is high, after which LOCK falls and the loop locks again |
| TRIM[4:0] | input | static trim code; a higher code shortens R and raises the frequency |
| CLK | output | clock, 100 MHz or 25 MHz once trimmed and locked; not to be used before LOCK |
| LOCK | output | high after eight intervals of alternating decisions, low after ten equal ones |

## Results

The datasheet (lintock datasheet, Electrical characteristics, in doc/) carries this table with the
trim procedure, the curves and the changes from the original; the two are the same table.

The figures below come from the `signoff run` of both configurations in `.ci/run` on a clean clone on
2026-12-26 at commit b84ee6a, at the corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistor and capacitor
high) and ff (1.98 V, 105 C, low). Every bench that holds lintock_core simulates its extraction by
Magic (capacitance only), with the trim array, the ring and the divider as schematics: that source is
"extracted core". "Schematic" benches hold only schematics, and "model" figures come from the real-number
model, whose parameters are block runs on the extracted core at the same corner and range. Trim runs are
at 1.8 V and 27 C at each process corner, the loop runs the typical code 18 at every corner, and the
trimmed-die runs run the code that the slow and fast dies trim to, at their own corner. The 25 MHz
figures come from the same loop run after a change of RANGE from a lock in the 100 MHz range, and from
the tail of the trim run at the trimmed code.

**100 MHz range**

| Parameter | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| frequency after trim (MHz), fractional code | 99 to 101 | extracted core | 99.82, 18.08 | 100.02, 28.14 | 99.47, 3.06 |
| clock at the typical code 18 (MHz) | 99 to 101 at tt | extracted core | 99.82 | 81.09 | 125.24 |
| loop residual f·R·C/16 at code 18, change from tt | within ±1.5% | extracted core | 0.97181 | 0.97518 (+0.35%) | 0.96669 (-0.53%) |
| dither, peak-to-peak spread of the per-interval frequency in lock (%) | at most 0.4 | extracted core | 0.052 | 0.053 | 0.092 |
| LOCK raised in the whole-loop run | 1 | extracted core | 1 | 1 | 1 |
| ring floor, VCTRL at VSS (MHz) | 30 to 80 | schematic | 56.11 | 45.80 | 61.46 |
| lock from a discharged pump capacitor, longer of code 18 and the trimmed code (us) | at most 500 | model | 163.5 | 253.9 (code 28) | 191.5 (code 3) |
| locked frequency, model against transistors (%) | at most 0.5 | model and extracted core | 0.055 | 0.003 | 0.071 |
| untrimmed ramp interval mismatch, sigma/mean over 50 samples | at most 1.667% | extracted core | 1.24% | | |
| supply current in lock (mA) | at most 0.8 | extracted core, logic as the kit's cell netlists without junction areas or wiring, which understates the logic's share | 0.212 | | |
| start-up to the end of the first up step (us) | at most 2 | extracted core | 0.69 | 0.88 | 0.61 |
| pump buffer phase margin (deg) | at least 60 | schematic | 78.3 | 79.7 | 76.3 |
| trimmed die at its corner: code, f (MHz), VCTRL (V), LOCK | locks, VCTRL 0.15 to 0.7 | extracted core | | 28, 102.86, 0.441, 1 | 3, 94.95, 0.507, 1 |
| stretch: clock at code 18 over supply and temperature (MHz) | 97 to 103 | extracted core | 95.41 to 102.71 | | |
| core's ramp interval at balance over the kit's R·C | 1.00 to 1.05 | extracted core | 1.0281 | 1.0246 | 1.0269 |
| logic bench failures, reset test unknown outputs | 0, 0 | RTL in Icarus | 0, 0 | | |
| logic flow: violations, worst slack slow and fast at 2.9 ns with 5% derate (ns) | 0, at least 0 | stock OpenROAD flow | 0, 0.130, 0.207 | | |

**25 MHz range** (the project's own rows, from the issue that built the range)

| Parameter | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| frequency at the code the 100 MHz trim chose (MHz) | 24.75 to 25.25 | extracted core | 24.955 | 24.998 | 24.861 |
| loop residual f·R·C/4 at code 18, change from tt | within ±1.5% | extracted core | 0.97181 | 0.97536 (+0.37%) | 0.96559 (-0.64%) |
| residual against the 100 MHz range's at the same corner (%) | within 0.5 | extracted core | 0.001 | 0.019 | 0.114 |
| VCTRL in lock against the 100 MHz range's (mV) | within 20 | extracted core | 0.035 | 0.171 | 0.922 |
| dither (%) | at most 0.4 | extracted core | 0.059 | 0.061 | 0.029 |
| LOCK raised after the change of RANGE | 1 | extracted core | 1 | 1 | 1 |
| intervals to LOCK again after a change of RANGE, to 25 MHz and back | at most 40 | extracted core | 18, 9 | 14, 14 | 25, 16 |
| 4·f25 against f100, VCTRL 0.15 V to 0.7 V (%) | within 1 | schematic | 0.013 | 0.009 | 0.005 |
| ring floor, VCTRL at VSS (MHz) | 7.5 to 20 | schematic | 14.03 | 11.45 | 15.36 |
| lock from a discharged pump capacitor (us) | at most 500 | model | 259.0 | 400.0 (code 28) | 301.7 (code 3) |
| locked frequency, model against transistors (%) | at most 0.5 | model and extracted core | 0.059 | 0.018 | 0.002 |
| divider: output period over input period, on a 330 MHz and a 40 MHz clock | 3.999 to 4.001 | schematic | 4.0000, 4.0005 | 4.0000, 4.0005 | 4.0000, 4.0004 |
| divider: narrowest CLK pulse after a change of RANGE, share of the input's half period | at least 0.8 | schematic | 0.991 | 0.976 | 0.992 |
| supply current in lock (mA) | at most 0.8 at tt | extracted core, logic as the kit's cell netlists without junction areas or wiring, which understates the logic's share; `make idd25` at commit b3c2704, outside CI | 0.168 | | |

Every row of the specification is met at the corners of CI except the stretch row, which gates
nothing and misses at 105 C because the resistor's temperature coefficient is not compensated. The
relock into the 25 MHz range takes 18, 14 and 25 intervals of the 40 allowed at tt, ss and ff. The
count turns on small differences: at commit 4fe01fa, before the whole-loop decks ran at SPICE's
default trtol, the same run at tt took 36, because with LOCK low the full step leaves one of the loop's
two levels almost on the comparator's balance, whose decisions there break the run of eight
alternations that LOCK needs. The design aims at dither of 0.3% under the whole noise
estimate and reaches 0.389% at worst in the model's records (Real-number model of the loop).

EN must be held low until VDD has reached 1.62 V, as the datasheet states; a power-on clear is later
work, as are supply steps and the drawing of the ring, the divider and the trim array.

The crossings of the ranges (slow and cold, fast and hot at low supply, passives against transistors)
are run by `make crossings` outside CI. Every block meets its row there. The loop locks in both ranges
at the typical code at ff_rc_high, but at ss_rc_low (137 MHz, 1.62 V, -40 C) it never raises LOCK; that
case stands in signoff/pending (Crossings of the ranges, in doc/). The model's long records with noise
and its trim search with the ramp interval put off by 5% are run by `make model_records` and
`make model_trim` (Real-number model of the loop, in doc/).

## Layout

lintock_core is drawn in Magic, 280.8 um by 197.8 um, from one Tcl script per cell on the kit's device
procedures. The pump runs along the bottom and the reference, ramp and comparator sit in a row above
it, wired through the channel between them in metal2 and metal3 with the supplies on metal3 rails and
metal4 straps. It passes the kit's DRC in KLayout and Magic and matches its schematic in LVS.

![lintock_core](doc/lintock_core.png)

| Cell | Size (um) | Matching |
|---|---|---|
| lintock_ref | 124.0 x 41.7 | mirror units in one row X C D O O D C X with dummies at the ends, cascodes and enable switches alike side by side |
| lintock_ramp | 85.8 x 62.8 | C and Cref as two 22.14 um MIM units each, a common-centroid quad inside a ring of dummies; Mramp and Msample alike |
| lintock_comp | 39.0 x 45.0 | input pair as a common-centroid quad with dummies, symmetric latch |
| lintock_pump | 226.0 x 94.0 | sink and its diode alternating ABBAABBA with dummies, up source and replica as four slices each interleaved in one row between dummies, the pair left on with RANGE high at the centre; buffer pair and load side by side |

VRAMP carries 28.8 fF of extracted capacitance beyond the MIM devices (1.44% of C) and VREFS
25.1 fF, 0.18% of C apart against a budget of 0.2%. About 10 fF of VRAMP's figure is metal4 over
the MIM bottom plate inside the top plate, which Magic counts as wiring although the plate shields it
(see Design failures, "MIM top plate counted twice in extraction"); the rest, 0.94% of C, is the
ramp's tracks, the reset switch's wiring and the join to the comparator. The budget of 1% of C is met
by the wiring alone but not by the extracted figure, and was not pursued further, because the loop
residual on the extracted core stays within its budget. The devices on the node, mostly the ramp
switches and the mirror's output, add about 0.4% to 1% of C more, depending on the corner.

## Use

From the project's root:

| Command | What it does |
|---|---|
| `make loop` | builds everything and runs the whole loop once at typical, printing the locked frequency (f_mhz) |
| `make test` | the project's tests: the measurement code's cases, then `signoff run` on every configuration in signoff/, then the pending list |
| `make layout` | runs the Magic scripts of the drawn cells into build/layout |
| `make crossings` | the block benches and the loop at the crossings of the ranges, into build/sweeps |
| `make trim_mismatch` | the trim search with the ramp interval put off by about 5% at ss and at ff |
| `make trim_die` | the trim search with the ramp interval 1% long at ss and 1% short at ff, a die between corners |
| `make trim25` | the trim search in the 25 MHz range alone, at tt, ss and ff |
| `make idd25` | the supply current in lock in the 25 MHz range at tt |
| `make model_records` | the model's records of 2,000 intervals in lock with decision noise and the ring's own frequency noise, five seeds at each corner in both ranges |
| `make model_trim` | the trim search on the model with the ramp interval 5% long at ss and 5% short at ff |
| `make plots` | draws the datasheet's curves from the last `make test` (needs gnuplot, which it installs) |
| `make doc/lintock_core.png` | draws the core's picture |
| `tclsh scripts/trim_code.tcl FILE ?-start T?` | the production trim procedure: reads CLK from a waveform table at code 18 and prints the code nearest 100 MHz; with `-code C -stage confirm`, from a record at the chosen code C, keeps C or its neighbour on the far side of the target |

`make test` is what CI runs, through `.ci/run`. It needs the tools below on the machine.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: it runs every bench at the typical, slow and fast corners and holds each figure to the specification, and checks the drawn core's DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice 45 with d_cosim | every simulation; the logic runs inside it through Verilator |
| xschem | netlists the leaf cells |
| Magic | draws the layout, and extracts it for signoff |
| Netgen and KLayout | LVS and DRC inside signoff; KLayout also draws the core's picture |
| Yosys | maps the logic to sky130_fd_sc_hd |
| Verilator | compiles the logic for d_cosim (through ngspice's vlnggen script) |
| Icarus Verilog | the logic's reset test and self-checking bench, and the real-number model |
| OpenROAD-flow-scripts under FLOW_HOME, with OpenROAD and OpenSTA | the logic's stock place-and-route flow and its timing at the slow and fast corners |
| Tcl with tcllib | benches, measurement and build scripts |
| SKY130 (sky130A) under PDK_ROOT | device models, device procedures for Magic and standard cells |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics with their symbols; the trim array is typed out by xschem/gen/trim.tcl (`make schematics`) |
| layout/ | one Magic script per drawn cell, and lintock_core.tcl, which places and wires them |
| spice/ | lintock_core (the core's schematic for LVS) and lintock, hand-written SPICE above the leaf cells |
| rtl/ | lintock_ctrl, its d_cosim wrapper, its reset testbench and self-checking bench (rtl/tb), and the real-number model of the loop (rtl/model) |
| flow/ | Yosys mapping of the logic and the script that writes it as SPICE, and the stock OpenROAD flow script with its settings (flow/openroad) |
| benches/ | one bench per figure: plain decks and Tcl command benches |
| scripts/ | the Tcl that the command benches share: waveform measurement, the whole-loop and block decks, the model's runner, and the production trim procedure |
| signoff/ | the sign-off configurations (lintock and lintock_core), the locked limits, the pending list, and in signoff/sweeps the runs outside CI |
| tests/ | tests of the measurement code; tests/cases holds the inputs the project writes, tests/faults the planted faults |
| doc/ | datasheet, model reference, design review, design failures, crossings of the ranges, and the PNGs with their generators |

## Bench run times

`.ci/run` on a clean clone with an empty HOME on 2026-12-26 at commit b84ee6a took 60.0 minutes on
8 cores and 394.4 core-minutes of CPU time in all (user 23,542 s, system 120 s, from /usr/bin/time).
That is over twice the budget of 180 core-minutes that lets CI land on a 2-core machine within CI's
120 minutes: a 2-core machine would need about 200 minutes for it (an estimate from the CPU time; no
2-core machine ran it). The budget is not met.

That run's machine has 8 cores of an Intel Xeon at 2.0 GHz (a virtual machine), on which the benches
ran 1.5 to 3.5 times as long as in the CI run at commit 4fe01fa (the table below), which took 173.8
core-minutes and 25.0 minutes on 8 cores. On a machine with 2.0 GHz cores CI at
commit 45560f6 failed: signoff stopped the loop, trim and model runs at tt at its default time-out of 30
minutes. Two changes followed. The whole-loop decks run at SPICE's default trtol of 7, where ngspice had
cut it to 1 for the logic's d_cosim devices: over 3 us of the loop at tt this took 23% fewer iterations
and moved the intervals of the limit cycle near lock by under 0.01% (LOCK had not yet risen). And the loop, trim, model, idd and extreme benches name
their own time-outs in signoff/lintock.toml. Bringing CI under the budget on this machine needs more
than half of its work cut, which is open. One lever was measured outside CI: in the 100 MHz range the
divider holds its counter's data at zero but its latches stay clocked by the ring, and 3 us of the loop
deck at tt took 105 s of CPU with the divider replaced by two inverters against 145 s with it, the two
run side by side (a measurement of where the time goes, not a design).

The table gives each bench's runs in the `signoff run` of the CI run at b84ee6a, with the sums of the
run at 4fe01fa beside them. One run's time is read from the first and last files that the run wrote;
every simulation runs on one thread, so the sum stands for the bench's CPU time, except the flow's,
which uses two threads.

| Bench | What one run does | Runs | Time of one run | Sum (min) | Sum at 4fe01fa (min) |
|---|---|---|---|---|---|
| loop | Tcl command: passives, ramp at balance, VCO curve, whole loop from a settled start: 8 intervals in lock, a change to the 25 MHz range, LOCK again and 8 intervals there, a change back and LOCK (at the four stretch points 8 intervals in lock in the 100 MHz range only) | tt, ss, ff and four supply and temperature points at tt | 9.0 to 25.4 min | 106.6 | 47.2 |
| model | Tcl command: in each range a VCO staircase, a swept whole-loop run, the model at code 18 and at the trimmed code, and a transistor run for agreement | tt, ss, ff | 24.3 to 33.3 min | 89.7 | 40.5 |
| trim | Tcl command: a whole-loop run read by the trim procedure, then one at the chosen code with a 25 MHz tail, read again by the confirm stage | tt, ss, ff at 1.8 V and 27 C | 17.0 to 30.8 min | 70.3 | 38.0 |
| ramp | deck, estimate and 6-step bisection with mismatch | 50 samples at tt | 38 to 67 s | 42.6 | 17.2 |
| idd | Tcl command: 6 intervals with the logic as transistor-level kit cells | tt | 25.5 min | 25.5 | 7.5 |
| extreme | Tcl command: one whole-loop run at the trimmed code, 8 intervals in lock | ss, ff | 10.1 to 11.1 min | 21.2 | 7.7 |
| ring | deck, both ranges at five VCTRL levels | tt, ss, ff | 2.9 to 3.3 min | 9.1 | 2.6 |
| startup | deck, 2.2 us from discharge | tt, ss, ff | 1.9 to 2.9 min | 7.2 | 2.4 |
| divider | deck, two dividers on 330 MHz and 40 MHz clocks, RANGE up and down | tt, ss, ff | 2.0 to 2.2 min | 6.4 | 2.3 |
| core (lintock_core) | deck, 12-step bisection | tt, ss, ff | 1.4 to 1.6 min | 4.5 | 2.4 |
| flow | stock OpenROAD flow and OpenSTA at two corners | once | 3.4 min | 3.4 | 1.3 |
| vco | deck, floor in both ranges | tt, ss, ff | 19 s | 0.9 | 0.6 |
| logic | Icarus reset test and self-checking bench | once | 4 s | 0.1 | 0.0 |
| pumpbuf | deck, AC | tt, ss, ff | under 1 s | 0.0 | 0.0 |
| benches in all | | | | 387.5 | 169.7 |

The rest is the build (netlists, layout, Verilator, synthesis), DRC, LVS and extraction, and the
planted faults (lintock's: the vco bench at three corners and the logic bench; lintock_core's: a layout
build, LVS and the core bench at three corners).

On the machine of the run at 4fe01fa, three changes brought CI from 243.6 core-minutes (commit
b3c2704, first run with the 25 MHz range and the divider of 66 transistors, while other runs shared the
machine) under the budget: 8 whole intervals
in lock where 16 were taken in the loop, trim and model benches; the 25 MHz balance sweep of the model
bench started from the 100 MHz reading, 6 intervals instead of 16; and the vco bench's clock load as
capacitance, with shorter idd and ramp searches. The divider of 66 transistors in place of six kit cells
(122) had made a whole-loop run 1.37 times faster (59.3 s against 81.3 s of CPU for 1.5 us at tt).

The whole-loop benches and the vco bench load CLK with the Liberty pin capacitance of the logic's 29
clock pins plus 50 fF, because transistor-level flip-flops as that load made a whole-loop run seven
times slower and the vco deck 14 times slower (162 s against 12 s at tt, with the floor 56.107 MHz
against 56.110 MHz). The extracted core makes a whole-loop run about 1.5 times slower
than the schematic did.
