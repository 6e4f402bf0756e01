# lintock: 100 MHz self-calibrating RC oscillator for SKY130

lintock is a crystal-less clock for the housekeeping and boot logic of an optical-link transceiver. It
runs from 1.62 V to 1.98 V and from -40 C to 105 C, needs no pins beyond the supply, an enable, a range
select and five static trim bits, and delivers a 100 MHz or 25 MHz clock and a lock flag. Its period is calibrated against an
on-chip resistor and MIM capacitor, so after a one-time trim at test it holds its frequency within the
accuracy of the R·C product over process, supply and temperature.

The loop follows O'Shaughnessy, "A CMOS, Self Calibrating, 100 MHz RC-Oscillator for ASIC
Applications", section 2. A current I = Vr/R, with Vr = VDD − Vgs across the trim array R, is mirrored
(ratio m = 1) into a 2 pF capacitor C that was precharged to VDD. After 16 periods of the ring the ramp
is held, together with a sample of the diode's gate on an equal capacitor, and a clocked comparator
checks one against the other. The ramp has fallen by exactly Vr only when

    f = 16·m / (R·C)

so gate delay, supply and Vgs cancel. Each decision moves the voltage VCTRL on an integrating charge
pump by one step up or down, and VCTRL steers a current-starved ring with a fixed floor current. In lock
the loop settles into a limit cycle of one step up and one step down, and the step is halved once LOCK
is high.

In the 25 MHz range the ring runs as in the 100 MHz range and its clock is divided by four, the ramp
lasts 4 periods of CLK instead of 16, and the pump's currents are divided by four, so the ramp time, the
trim code and the charge per step are those of the 100 MHz range.

## Block diagram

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

| Block | Contents |
|---|---|
| lintock_trim | base of five res_high_po bodies (W = 1.41 um, L = 48.38 um) and five binary sections of 1 to 16 unit bodies (L = 5.9 um), each shorted by a pfet_01v8_hvt switch |
| lintock_ref | diode-connected nfet_01v8 on VREF, cascoded mirror of ratio 1 with matched enable switches, PBIAS and NBIAS lines filtered by MIM capacitors |
| lintock_ramp | C and Cref of 2 pF each (two cap_mim_m3_1 units of 22.14 um each, common centroid), PMOS reset switch, hold switch that steers the mirror current to a dummy node |
| lintock_comp | StrongARM latch with a pfet_01v8_lvt input pair, and an SR latch that holds DEC between compares |
| lintock_pump | up and down sources steered between the 20 pF pump capacitor and a dump node that a unity-gain buffer holds at VCTRL; the up source and its replica are four slices each, three of which RANGE turns off |
| lintock_vco | five current-starved stages with a floor current from PBIAS and a level-shifted transconductor on VCTRL, the divider, and a buffer to CLK |
| lintock_divider | divide-by-four of the ring's clock (a two-stage Johnson counter) and a clock switch that changes only while both clocks are low: 66 transistors of static latches with clocked keepers |
| lintock_ctrl | counter of 20 or 8 periods, phase decoder and lock detector, RANGE taken through two flip-flops: 29 flip-flops of sky130_fd_sc_hd, placed and routed by the stock OpenROAD flow for timing only |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| EN | input | high runs the oscillator; low stops the ring with CLK low, clears the logic and LOCK at once and discharges the pump capacitor |
| RANGE | input | low selects 100 MHz, high 25 MHz; may change while EN is high, after which LOCK falls and the loop locks again |
| TRIM[4:0] | input | static trim code; a higher code shortens R and raises the frequency |
| CLK | output | clock, 100 MHz or 25 MHz once trimmed and locked; not to be used before LOCK |
| LOCK | output | high after eight intervals of alternating decisions, low after ten equal decisions |

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VDD | 1.62 | 1.98 | V |
| Temperature | -40 | 105 | C |
| Load on CLK | | 50 fF and the logic's clock pins | |
| TRIM[4:0] | static while EN is high | | |
| RANGE | static, or changed while EN is high | | |

EN must be held low until VDD has reached 1.62 V. The block has no power-on clear of its own, and its
logic is cleared only by EN low. Every enable starts from a discharged pump capacitor, at the ring's
floor frequency.

## Operation

Each interval lasts 20 periods of CLK in the 100 MHz range and 8 in the 25 MHz range, counted from the
start of the ramp, and the logic changes its outputs on the rising edge of CLK.

| Periods, 100 MHz | Periods, 25 MHz | Phase | What happens |
|---|---|---|---|
| 0 to 15 | 0 to 3 | ramp | the mirror discharges C; Cref follows VREF |
| 16 | 4 | hold | the mirror current is steered to the dummy node; C and Cref hold |
| 17 | 5 | compare | the comparator decides, and its SR latch keeps DEC |
| 18 | 6 | reset | C is precharged to VDD |
| 19 | 7 | pump | one pump pulse, up when the ramp ended below the held reference (period too long), else down |

While LOCK is low the pump pulse lasts the whole pump period. While LOCK is high it ends at the falling
edge of CLK in that period, so the step in lock is half the step of acquisition. LOCK rises after eight
consecutive alternating decisions and falls after ten equal ones, which is 2.0 us at 100 MHz and 3.2 us
at 25 MHz after a change of the target such as a new trim code.

After EN rises the logic waits two CLK edges, then starts in the reset phase. The first pump pulse
follows the first compare. From a discharged pump capacitor the loop climbs one up step per interval
from the ring's floor, so the lock time is set by the pump step and the distance from the floor.

RANGE reaches the logic through two flip-flops on CLK. A change restarts the interval in the reset
phase, clears LOCK, and drops any decision not yet pumped, so no ramp runs with a mix of the two
lengths. The ring's clock switch takes RANGE on a falling edge of the ring's clock while the divided
clock is low, so CLK has no short pulse at the change. VCTRL needs no new level, since the ring and the
ramp time are the same in both ranges, and the loop locks again within the intervals given under
Electrical characteristics.

CLK runs during acquisition. A change of TRIM while running moves the target, and the loop follows at
one step per interval, dropping LOCK on the way. A supply step moves the ring until the loop has stepped
it back.

## Electrical characteristics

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

The loop residual is the frequency times the kit's R·C (the res_high_po bodies in the path at the code
and the cap_mim_m3_1 devices on the ramp node, each simulated alone at the corner) over 16. It sits
near 0.97 because the ramp interval at balance is about 3% longer than R·C, from the devices and wiring
on the ramp node and the comparator's kickback. Its change from tt stays inside the ±0.75% budgeted
for the extracted core. The stretch row misses at 105 C, and the trimmed fast die runs near 95 MHz
there, because the resistor's temperature coefficient is not compensated. The supply hardly moves the
clock: 1.62 V and 1.98 V differ by 0.04% at -40 C and 0.12% at 105 C.

In lock from discharge the loop climbs one up step (0.35 mV to 0.55 mV of VCTRL) per interval from the
ring's floor. The model's records in lock with the whole noise estimate (decision noise with the
comparator's own noise and the trim array's thermal noise, and the ring's own frequency noise), five
seeds of 2,000 intervals at each corner in each range, spread by at most 0.389%, 0.337% and 0.393% at tt,
ss and ff in the 100 MHz range and 0.356%, 0.306% and 0.347% in the 25 MHz range, with no fall of LOCK
(`make model_records` on 2026-12-25 at commit f188420; Real-number model of the loop, Records outside
CI). They hold the dither row's 0.4%, by as little as 0.007% at ff; the 0.3% that the design aims at is
not reached.

## Trim

A die is trimmed once, at 1.8 V and 27 C, with a single measurement at the typical code 18:

1. Set TRIM to 18, raise EN and wait for LOCK.
2. Record CLK for at least 20 periods after LOCK.
3. Run `tclsh scripts/trim_code.tcl RECORD -start T_LOCK` on the record (an ngspice wrdata table or any
   two-column table of time and v(clk) with a header line). It measures the mean frequency over whole
   periods from the first rising edge after T_LOCK, predicts every code from the trim array's design
   ratio, and prints the code nearest 100 MHz with the fractional code where the prediction crosses it.
4. Program that code, record CLK again at it after LOCK, and run
   `tclsh scripts/trim_code.tcl RECORD2 -start T_LOCK -code C -stage confirm`. It keeps the chosen code
   C, or its neighbour on the far side of the target if that one is predicted nearer, and prints the
   code to keep.
5. Program the code that the second stage printed.

The second stage is there because the prediction from code 18 misses by a few tenths of a percent: at
the slow and fast corners the trim bench saw 98.75 MHz predicted against 99.09 MHz run, and 99.70 MHz
against 99.29 MHz, on dies put between corners (below). The procedure refuses a record whose periods
depart from their median by more than 5%, and counts an edge only after CLK has swung from below a
tenth of its swing to above nine tenths, so ringing on CLK is not read as edges.

At the three process corners the procedure put the dies at codes 18, 28 and 3 (fractional 18.08,
28.14 and 3.06), where they run at 99.82, 100.02 and 99.47 MHz (CI at commit b84ee6a). One code serves both ranges: the 25 MHz
range alone, trimmed by the same procedure (`make trim25`, 2026-12-25, with the divider of 66
transistors), chose the same codes 18, 28 and 3 (fractional 18.09, 28.14 and 3.05), which run there at
24.953, 25.003 and 24.867 MHz.

**A die between corners.** `make trim_die` (2026-12-25, same design) runs the trim bench with the ramp
interval put 0.90% long at ss and 1.23% short at ff, so the dies fall between codes:

| Die | Fractional code | Code kept | 100 MHz range (MHz) | 25 MHz range (MHz) |
|---|---|---|---|---|
| ss, interval 0.90% long | 28.48 | 28 | 99.09 | 24.77 |
| ff, interval 1.23% short | 2.19 | 2 | 99.29 | 24.82 |

The second stage kept the first code in both, since the neighbour on the far side of 100 MHz is
predicted further off: code 29 at 101.78 MHz and code 3 at 100.87 MHz. A die between corners is thus within 0.91% of 100 MHz in the 100 MHz range
and within 0.93% of 25 MHz in the 25 MHz range in these runs. On the model with the ramp interval put
5% long at ss and 5% short at ff, the procedure chose codes 30 and 0, which run at 100.38 and 100.49
MHz; the fast die then needs a code below 0, so a die more than about 5.5% short leaves the ±1% window.

The prediction uses f(code) = f(18)·R(18)/R(code) with R(code) proportional to 34.8877 + (31 − code),
the ratio of the base to one unit body of the kit's res_high_po at typical and 27 C. The procedure fails
with a message on a missing, truncated (last line cut short), garbled or too short record. A step is
1.4% of R near code 0 and 2.9% near code 31, so a die between the process corners can sit up to half a
step from 100 MHz: 0.77% near code 0 and 1.43% near code 31.

## Curves

![VCO curve](vco_curve.png)

![Lock from discharge](lock_from_discharge.png)

![Clock over supply and temperature](supply_temperature.png)

The curves are drawn by `make plots` (doc/plot_curves.tcl with gnuplot) from the outputs of the
sign-off run named under Electrical characteristics.

## Layout

![lintock_core](lintock_core.png)

lintock_core (reference, ramp, comparator and pump) is drawn in Magic, 280.8 um by 197.8 um, and
passes the kit's DRC and LVS. The mirror, the comparator's input pair and the ramp and reference
capacitors are common-centroid with dummies. VRAMP carries 28.8 fF of extracted capacitance beyond
the MIM devices (1.44% of C) and VREFS 25.1 fF. The trim array, the ring and the logic are not drawn.

## Changes from the 1 um, 5 V original

The original was built on a 1 um N-well process for supplies from 2.7 V to 6.0 V, and its measured part
used an external R and C (O'Shaughnessy, section 3, Table 2). lintock keeps the loop and changes three
things.

**On-chip R and C.** A boot clock must not need pins, so R is a res_high_po trim array and C a
cap_mim_m3_1 capacitor. Their product moves by −25% to +28% over the kit's corners, far more than the
external parts' tolerance, so a five-bit trim array spans 0.74 to 1.40 times the typical resistance and
each die is trimmed once. With the resistor's temperature coefficient of about +500 ppm/K, the
frequency at a fixed code falls by about 7% from -40 C to 105 C, which the loop cannot correct because
it tracks R·C.

**Vr headroom at 1.62 V.** At 5 V the voltage across R, Vr = VDD − Vgs, was large. At 1.62 V and
-40 C on a slow die the diode's Vgs approaches 0.8 V, leaving Vr near 0.8 V, so the diode is a wide
long-channel device, the mirror is a high-swing cascode that stays saturated down to VREF − 0.2 V, and
the comparator's input pair is low-threshold PMOS so that it works with both inputs near VREF.

**A latch against the diode's gate in place of an inverter threshold.** The original compared the held
ramp with the switching threshold of a CMOS inverter matched to the diode's Vgs, which needs no
amplifier. At 1.8 V the mismatch between an inverter's threshold and a diode's Vgs is a large share of
Vr and moves with the supply, and the inverter draws current while its input sits near the threshold.
lintock samples the diode's gate onto a capacitor equal to C through a switch drawn like the hold
switch, so both comparator inputs are held alike and the comparator's kickback is common mode, and a
StrongARM latch compares the two. Its decision is kept in an SR latch until the next compare.
