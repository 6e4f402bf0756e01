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

All figures below come from the transistor-level schematics (no layout is drawn yet), from the
`signoff run` in CI on a clean clone on 2026-12-24, at the corners tt (1.8 V, 27 C), ss (1.62 V, -40 C,
resistor and capacitor high) and ff (1.98 V, 105 C, low). Trim runs are at 1.8 V and 27 C at each
process corner. The loop benches run the typical trim code 18 at every corner, and the extreme bench runs
the code that trim picked for the slow and fast dies at their own corner.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| trimmed_frequency (MHz), fractional code | 99 to 101 | 99.66, 18.16 | 99.77, 28.24 | 99.32, 3.18 |
| clock_typical (MHz) | 99 to 101 | 99.66 | | |
| frc = f·R·C/16 | within 1.5% of tt | 0.96085 | 0.96115 (+0.03%) | 0.95779 (-0.32%) |
| dither, spread_pct (%) | at most 0.4 | 0.086 | 0.085 | 0.130 |
| lock_flag | 1 | 1 | 1 | 1 |
| vco_floor (MHz) | 30 to 80 | 56.2 | 43.9 | 63.4 |
| ramp_mismatch, sigma/mean of 50 samples | at most 1.667% | 0.69% (mean 159.9 ns) | | |
| supply_current (mA) | at most 0.8 | 0.196 | | |
| startup, first_up_us | at most 2 | 0.43 | 0.58 | 0.36 |
| pump_buffer_stability (deg) | at least 60 | 77.5 | 79.0 | 75.3 |
| logic_reset, unknown outputs | 0 | 0 | | |
| trimmed die at its corner: f (MHz), VCTRL (V), LOCK | locks, VCTRL 0.15 to 0.7 | | 102.27, 0.459, 1 | 95.15, 0.479, 1 |
| stretch: f over supply and temperature at tt (MHz) | 97 to 103 | 95.42 to 102.42 | | |

The loop residual is the frequency times the PDK's R·C (the res_high_po bodies in the path at the code
and the cap_mim_m3_1 devices on the ramp node, each simulated alone at the corner) over 16. It sits near
0.96 because the ramp interval at balance is about 4% longer than R·C, mostly from the comparator's
input capacitance on the ramp node, and it moves by less than 0.4% between corners. The trimmed fast die
runs at 95.15 MHz at 105 C, and the stretch row misses at 105 C (95.4 MHz), because the resistor's
temperature coefficient is not compensated. A die between the corners can sit up to half a trim step,
1.1% to 1.5%, from 100 MHz. EN must be held low until VDD has reached 1.62 V. Rows for the model, the
logic's self-checking bench, the flow and the layout are open and listed in signoff/pending.

## Use

Two commands, from the project's root:

| Command | What it does |
|---|---|
| `make loop` | builds everything and runs the whole loop once at typical, printing the locked frequency (f_mhz) |
| `make test` | the project's tests: the measurement code's cases, then `signoff run` on every configuration in signoff/, then the pending list |

`make test` is what CI runs, through `.ci/run`. It needs the tools below on the machine.

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: it runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice 45 with d_cosim | every simulation; the logic runs inside it through Verilator |
| xschem | netlists the leaf cells |
| Yosys | maps the logic to sky130_fd_sc_hd |
| Verilator | compiles the logic for d_cosim (through ngspice's vlnggen script) |
| Icarus Verilog | the logic's reset test |
| Tcl with tcllib | benches, measurement and build scripts |
| SKY130 (sky130A) under PDK_ROOT | device models and standard cells |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, typed out by the Python scripts in xschem/gen (`make schematics`) |
| spice/ | lintock_core and lintock, hand-written SPICE above the leaf cells |
| rtl/ | lintock_ctrl, its d_cosim wrapper and its reset testbench |
| flow/ | Yosys mapping of the logic, and the script that writes it as SPICE |
| benches/ | one bench per figure: plain decks and Tcl command benches |
| scripts/ | the Tcl that the command benches share: waveform measurement and the whole-loop decks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code; tests/cases holds the inputs the project writes |
| doc/ | design review and design failures |

## Bench run times

Wall time of one run of each bench in the `signoff run` of 2026-12-24, with all eight cores busy and
one ngspice thread per run. The whole `signoff run` took 23 minutes on 8 cores, and `.ci/run` 25 minutes.

| Bench | Kind | Runs | Time of one run |
|---|---|---|---|
| loop | Tcl command: passives, ramp at balance, VCO curve, 56 intervals of the whole loop | tt, ss, ff and four supply and temperature points at tt | 3.7 to 4.4 min |
| trim | Tcl command: two whole-loop runs of 48 intervals | tt, ss, ff at 1.8 V and 27 C | 6.5 to 7 min |
| extreme | Tcl command: one whole-loop run of 56 intervals at the trimmed code | ss, ff | 4 to 4.3 min |
| logic | Icarus reset test | once | 1 s |
| idd | Tcl command: 14 intervals with the logic as transistor-level kit cells | tt | 15.7 min (the longest) |
| vco | deck | tt, ss, ff | 1.5 to 1.8 min |
| ramp | deck, 12-step bisection | 50 mismatch samples at tt | 27 s |
| startup | deck, 2.2 us from discharge | tt, ss, ff | 20 s |
| pumpbuf | deck, AC | tt, ss, ff | 1 s |

The whole-loop benches load CLK with the Liberty pin capacitance of the logic's 22 clock pins plus
50 fF, because transistor-level flip-flops as that load made a run seven times slower. The vco bench
keeps the transistor-level flip-flops.
