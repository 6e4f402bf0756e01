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

RESULTS_TABLE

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
| Tcl with tcllib | benches, measurement and build scripts |
| SKY130 (sky130A) under PDK_ROOT | device models and standard cells |

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | lintock_core and lintock, hand-written SPICE above the leaf cells |
| rtl/ | lintock_ctrl and its d_cosim wrapper |
| flow/ | Yosys mapping of the logic, and the script that writes it as SPICE |
| benches/ | one bench per figure: plain decks and Tcl command benches |
| scripts/ | the Tcl that the command benches share: waveform measurement and the whole-loop decks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code; tests/cases holds the inputs the project writes |
| doc/ | design review and design failures |

## Bench run times

CPU_TABLE
