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
2026-12-25 at commit 24323bc, at the corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistor and capacitor
high) and ff (1.98 V, 105 C, low). Every bench that holds lintock_core simulates its extraction by
Magic (capacitance only), with the trim array and the ring as schematics: that source is "extracted
core". "Schematic" benches hold only schematics, and "model" figures come from the real-number model,
whose parameters are block runs on the extracted core at the same corner. Trim runs are at 1.8 V and
27 C at each process corner, the loop runs the typical code 18 at every corner, and the trimmed-die
runs run the code that the slow and fast dies trim to, at their own corner.

| Parameter | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| frequency after trim (MHz), fractional code | 99 to 101 | extracted core | 99.85, 18.08 | 99.98, 28.14 | 99.50, 3.04 |
| clock at the typical code 18 (MHz) | 99 to 101 | extracted core | 99.85 | 81.10 | 125.32 |
| loop residual f·R·C/16 at code 18, change from tt | within ±1.5% | extracted core | 0.97210 | 0.97523 (+0.32%) | 0.96731 (-0.49%) |
| dither, peak-to-peak spread of the per-interval frequency in lock (%) | at most 0.4 | extracted core | 0.084 | 0.075 | 0.083 |
| LOCK raised in the whole-loop run | 1 | extracted core | 1 | 1 | 1 |
| ring floor, VCTRL at VSS (MHz) | 30 to 80 | schematic | 55.80 | 43.66 | 62.97 |
| lock from a discharged pump capacitor, longer of code 18 and the trimmed code (us) | at most 500 | model | 162.2 | 251.8 (code 28) | 187.0 (code 3) |
| locked frequency, model against transistors (%) | at most 0.5 | model and extracted core | 0.023 | 0.109 | 0.049 |
| untrimmed ramp interval mismatch, sigma/mean over 50 samples | at most 1.667% | extracted core | 1.13% | | |
| supply current in lock, logic as kit transistors (mA) | at most 0.8 | extracted core | 0.196 | | |
| start-up to the end of the first up step (us) | at most 2 | extracted core | 0.43 | 0.59 | 0.37 |
| pump buffer phase margin (deg) | at least 60 | schematic | 77.5 | 79.0 | 75.3 |
| trimmed die at its corner: code, f (MHz), VCTRL (V), LOCK | locks, VCTRL 0.15 to 0.7 | extracted core | | 28, 102.88, 0.469, 1 | 3, 94.97, 0.482, 1 |
| stretch: clock at code 18 over supply and temperature (MHz) | 97 to 103 | extracted core | 95.44 to 102.70 | | |
| core's ramp interval at balance over the kit's R·C | 1.00 to 1.05 | extracted core | 1.0296 | 1.0224 | 1.0320 |
| logic bench failures, reset test unknown outputs | 0, 0 | RTL in Icarus | 0, 0 | | |
| logic flow: violations, worst slack slow and fast at 2.9 ns with 5% derate (ns) | 0, at least 0 | stock OpenROAD flow | 0, 0.264, 0.210 | | |

Every row of the specification is met at the corners of CI except the stretch row, which gates
nothing and misses at 105 C because the resistor's temperature coefficient is not compensated.

EN must be held low until VDD has reached 1.62 V, as the datasheet states; a power-on clear is later
work. The second, 25 MHz range is later work too and stays in signoff/pending.

The crossings of the ranges (slow and cold, fast and hot at low supply, passives against transistors)
are run by `make crossings` outside CI. Every block meets its row there, and the loop locks at the
typical code with the passives against the transistors (Crossings of the ranges, in doc/). The model's
long records with decision noise and its trim search with the ramp interval put off by 5% are run by
`make model_records` and `make model_trim` (Real-number model of the loop, in doc/).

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

`.ci/run` on a clean clone with an empty HOME on 2026-12-25 at commit 24323bc took 26.2 minutes on
8 cores and 143.8 core-minutes of CPU time in all (user 8,568 s, system 58 s, from /usr/bin/time). The
table gives each bench's runs in the `signoff run` of that CI run. One run's time is read from the first
and last files that the run wrote; every simulation runs on one thread, so the sum stands for the
bench's CPU time, except the flow's, which uses two threads and took 79 s of CPU when timed alone.
A repeat on a clean clone at commit 8c64063, after a small refactor of the curve reading, gave every
figure of the table unchanged and took 31.8 minutes and 160.0 core-minutes (user 9,529 s, system
65 s); CPU time between identical runs on this machine has spread by this much before.

| Bench | What one run does | Runs | Time of one run | Sum (min) |
|---|---|---|---|---|
| ramp | deck, 10-step bisection with mismatch | 50 samples at tt | 41 to 50 s | 37.8 |
| loop | Tcl command: passives, ramp at balance, VCO curve, whole loop from a settled start, 48 intervals (36 at the four stretch points) | tt, ss, ff and four supply and temperature points at tt | 3.4 to 4.7 min | 27.3 |
| trim | Tcl command: two whole-loop runs of 48 intervals, the first read by the trim procedure | tt, ss, ff at 1.8 V and 27 C | 8.4 to 9.3 min | 26.5 |
| model | Tcl command: block runs, a swept whole-loop run, the model twice, and a transistor run for agreement | tt, ss, ff | 4.9 to 5.6 min | 15.6 |
| extreme | Tcl command: one whole-loop run of 56 intervals at the trimmed code | ss, ff | 5.3 to 5.8 min | 11.1 |
| idd | Tcl command: 14 intervals with the logic as transistor-level kit cells | tt | 11.0 min | 11.0 |
| core (lintock_core) | deck, 12-step bisection | tt, ss, ff | 47 to 49 s | 2.4 |
| vco | deck | tt, ss, ff | 41 to 47 s | 2.2 |
| startup | deck, 2.2 us from discharge | tt, ss, ff | 26 to 33 s | 1.5 |
| flow | stock OpenROAD flow and OpenSTA at two corners | once | 1.2 min | 1.2 |
| logic | Icarus reset test and self-checking bench | once | under 1 s | 0.0 |
| pumpbuf | deck, AC | tt, ss, ff | under 1 s | 0.0 |
| benches in all | | | | 136.6 |

The rest of the 143.8 core-minutes is the build (netlists, layout, Verilator, synthesis), DRC, LVS and
extraction, and the planted faults: lintock's two took 93 s of wall time (the vco bench at three
corners and the logic bench) and lintock_core's two 56 s (a layout build, LVS and the core bench at
three corners).

The whole-loop benches load CLK with the Liberty pin capacitance of the logic's 22 clock pins plus
50 fF, because transistor-level flip-flops as that load made a run seven times slower. The vco bench
keeps the transistor-level flip-flops. The extracted core makes a whole-loop run about 1.5 times slower
than the schematic did.
