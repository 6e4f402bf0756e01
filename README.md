# lintock

lintock is a 100 MHz RC oscillator for SKY130 that calibrates its own period against an on-chip
R·C product. It is the crystal-less boot and housekeeping clock of an optical-link transceiver, and
needs no pins beyond the supply, enable, five static trim bits, the clock and a lock flag.

A trim array R from VDD feeds a diode-connected nfet_01v8, so the voltage across R is
Vr = VDD − Vgs. A cascoded mirror of ratio m = 1 discharges a 2 pF MIM capacitor, precharged to VDD,
for 16 VCO periods and then holds it, together with a sample of the diode's gate on an equal capacitor.
A clocked comparator checks one against the other. The ramp has fallen by exactly Vr only when
f = 16·m/(R·C), so gate delay, supply and Vgs cancel. Each decision steps an integrating charge pump
up or down, and the pump capacitor voltage VCTRL steers a current-starved ring. Each interval lasts
20 VCO periods: 16 of ramp, then hold, compare, reset and pump. The loop follows O'Shaughnessy,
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
| TRIM[4:0] | input | static trim code; a higher code shortens R and raises the frequency |
| CLK | output | clock, 100 MHz once trimmed and locked; not to be used before LOCK |
| LOCK | output | high after eight intervals of alternating decisions, low after six equal ones |

## Results

The figures below come from the `signoff run` of both configurations in `.ci/run` on a clean clone on
2026-12-25 (commit dbad9ec), at the corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistor and
capacitor high) and ff (1.98 V, 105 C, low). Every bench that holds lintock_core (loop, trim, extreme,
idd, startup, ramp, core) simulates its extraction by Magic, capacitance only; the trim array and the
ring stay schematics there. The vco and pumpbuf benches hold only schematics. Trim runs are at 1.8 V
and 27 C at each process corner, the loop benches run the typical code 18 at every corner, and the
extreme bench runs the code that the slow and fast dies trim to, at their own corner.

| Row | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| trimmed_frequency (MHz), fractional code | 99 to 101 | extracted core | 99.81, 18.09 | 99.98, 28.16 | 99.47, 3.07 |
| clock_typical (MHz) | 99 to 101 | extracted core | 99.82 | | |
| frc = f·R·C/16 | within 1.5% of tt | extracted core | 0.97183 | 0.97504 (+0.33%) | 0.96720 (-0.48%) |
| dither, spread_pct (%) | at most 0.4 | extracted core | 0.128 | 0.083 | 0.078 |
| lock_flag | 1 | extracted core | 1 | 1 | 1 |
| vco_floor (MHz) | 30 to 80 | schematic | 55.8 | 43.7 | 63.0 |
| ramp_mismatch, sigma/mean of 50 samples | at most 1.667% | extracted core | 1.13% (mean 160.1 ns) | | |
| supply_current (mA) | at most 0.8 | extracted core | 0.196 | | |
| startup, first_up_us | at most 2 | extracted core | 0.43 | 0.59 | 0.37 |
| pump_buffer_stability (deg) | at least 60 | schematic | 77.5 | 79.0 | 75.3 |
| logic_reset, unknown outputs | 0 | RTL in Icarus | 0 | | |
| trimmed die at its corner: code, f (MHz), VCTRL (V), LOCK | locks, VCTRL 0.15 to 0.7 | extracted core | | 28, 102.88, 0.469, 1 | 3, 94.97, 0.482, 1 |
| stretch: f over supply and temperature at tt (MHz) | 97 to 103 | extracted core | 95.39 to 102.72 | | |
| ramp_balance of lintock_core: interval at balance over the kit's R·C | 1.00 to 1.05 | extracted core | 1.0296 | 1.0224 | 1.0320 |

The loop residual is the frequency times the PDK's R·C (the res_high_po bodies in the path at the code
and the cap_mim_m3_1 devices on the ramp node, each simulated alone at the corner) over 16. It sits near
0.97 because the ramp interval at balance is about 3% longer than R·C, from the devices and wiring
on the ramp node and the comparator's kickback. It moves by +0.33% (ss) and -0.48% (ff) from tt, inside
the ±0.75% budgeted for the extracted core, which leaves at least 1.0% to the specification's ±1.5%. The stretch row misses at 105 C and the trimmed fast die
runs near 95 MHz there, because the resistor's temperature coefficient is not compensated.

The trim array's base was set on the extracted core so that the three process corners land within
0.16 code of a whole code. A die between the corners can sit up to half a trim step from 100 MHz:
0.77% near code 0 and 1.43% near code 31, where a step is 2.9% of R. With the ramp interval put
off at the bench level (`make trim_mismatch` at commit 8f480e3, before the comparator's pair was
shortened), a slow die 5.89% long trims to code 30 and runs at 99.75 MHz, and a fast die 4.99% short
trims to code 0, the end of the range, and runs at 100.62 MHz.

EN must be held low until VDD has reached 1.62 V. The model, the logic's self-checking bench, the flow,
three of the planted faults, the trim procedure as a command and the datasheet are open and listed in
signoff/pending.

The crossings of the ranges (slow and cold, fast and hot at low supply, passives against transistors)
are run by `make crossings` outside CI. Every block meets its row there, and the loop locks at the
typical code with the passives against the transistors (Crossings of the ranges, in doc/).

## Layout

lintock_core is drawn in Magic, 280.8 um by 193.8 um, from one Tcl script per cell on the kit's device
procedures. The pump runs along the bottom and the reference, ramp and comparator sit in a row above
it, wired through the channel between them in metal2 and metal3 with the supplies on metal3 rails and
metal4 straps. It passes the kit's DRC in KLayout and Magic and matches its schematic in LVS.

![lintock_core](doc/lintock_core.png)

| Cell | Size (um) | Matching |
|---|---|---|
| lintock_ref | 124.0 x 41.7 | mirror units in one row X C D O O D C X with dummies at the ends, cascodes and enable switches alike side by side |
| lintock_ramp | 85.8 x 62.8 | C and Cref as two 22.14 um MIM units each, a common-centroid quad inside a ring of dummies; Mramp and Msample alike |
| lintock_comp | 39.0 x 45.0 | input pair as a common-centroid quad with dummies, symmetric latch |
| lintock_pump | 226.0 x 90.0 | sink and its diode alternating ABBAABBA with dummies, up source and replica alike, buffer pair and load side by side |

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
| `make doc/lintock_core.png` | draws the core's picture for this page |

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
| Icarus Verilog | the logic's reset test |
| Tcl with tcllib | benches, measurement and build scripts |
| SKY130 (sky130A) under PDK_ROOT | device models, device procedures for Magic and standard cells |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics with their symbols; the trim array is typed out by xschem/gen/trim.tcl (`make schematics`) |
| layout/ | one Magic script per drawn cell, and lintock_core.tcl, which places and wires them |
| spice/ | lintock_core (the core's schematic for LVS) and lintock, hand-written SPICE above the leaf cells |
| rtl/ | lintock_ctrl, its d_cosim wrapper and its reset testbench |
| flow/ | Yosys mapping of the logic, and the script that writes it as SPICE |
| benches/ | one bench per figure: plain decks and Tcl command benches |
| scripts/ | the Tcl that the command benches share: waveform measurement and the whole-loop decks |
| signoff/ | the sign-off configurations (lintock and lintock_core), the locked limits, the pending list, and in signoff/sweeps the runs outside CI |
| tests/ | tests of the measurement code; tests/cases holds the inputs the project writes, tests/faults the planted faults |
| doc/ | design review, design failures, crossings of the ranges, and the core's picture with its generator |

## Bench run times

Wall time of one run of each bench in the `signoff run` of 2026-12-25 (commit dbad9ec), with all eight
cores busy and one ngspice thread per run. `.ci/run` took 27.5 minutes on 8 cores and 148 core-minutes of CPU time in all.
A repeat on a clean clone at commit 600f84a, after small changes to the benches and the core's wiring,
took 27.7 minutes and 156 core-minutes. Every figure of the table above lay within 0.1% of its value
there, except the dither, a spread of a few pump steps, which read 0.126%, 0.074% and 0.082%.

| Bench | Kind | Runs | Time of one run |
|---|---|---|---|
| loop | Tcl command: passives, ramp at balance, VCO curve, 56 intervals of the whole loop | tt, ss, ff and four supply and temperature points at tt | 5.3 to 6.3 min |
| trim | Tcl command: two whole-loop runs of 48 intervals | tt, ss, ff at 1.8 V and 27 C | 9.8 to 10.5 min |
| extreme | Tcl command: one whole-loop run of 56 intervals at the trimmed code | ss, ff | 5.4 to 6.2 min |
| idd | Tcl command: 14 intervals with the logic as transistor-level kit cells | tt | 14.5 min (the longest) |
| logic | Icarus reset test | once | under 1 s |
| vco | deck | tt, ss, ff | 1.0 to 1.2 min |
| ramp | deck, 10-step bisection | 50 mismatch samples at tt | 44 to 58 s |
| startup | deck, 2.2 us from discharge | tt, ss, ff | 29 to 38 s |
| pumpbuf | deck, AC | tt, ss, ff | under 1 s |
| core (lintock_core) | deck, 12-step bisection, with DRC (10 s), LVS (3 s), extraction (3 s) and the layout fault (4 s) | tt, ss, ff | 60 to 64 s |

The whole-loop benches load CLK with the Liberty pin capacitance of the logic's 22 clock pins plus
50 fF, because transistor-level flip-flops as that load made a run seven times slower. The vco bench
keeps the transistor-level flip-flops. The extracted core makes a whole-loop run about 1.5 times slower
than the schematic did.
