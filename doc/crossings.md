# Crossings of the ranges

The specification's corners pair slow transistors with a low supply, cold and high R·C (ss), and fast
transistors with a high supply, hot and low R·C (ff). `make crossings` runs each block's shortest bench
where the ranges cross instead, and the whole loop at the typical code 18 where the passives move
against the transistors. The runs use the configuration in signoff/sweeps, outside CI.

| Crossing | Process | Supply (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ss | ss | 1.62 | -40 | high |
| ff_low | ff | 1.62 | 105 | low |
| ss_rc_low | ss | 1.62 | -40 | low |
| ff_rc_high | ff | 1.98 | 105 | high |

## Blocks

The figures below are from `make crossings` on 2026-12-25 at commit b3c2704 (the divider of 66
transistors), on the schematics of the trim array, the reference, the ring, the divider and the pump
buffer; the startup bench holds the extracted lintock_core. The vco and ring benches run both ranges,
the divider bench its own clocks in both. The ramp deck draws mismatch, so it ran two fixed-seed
samples at each crossing; its mismatch row over two samples means nothing and is not quoted. The logic
bench has no corner, because it runs the RTL in Icarus, so it was not run here.

| Figure | Limit | ss | ff_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| vco floor_mhz | 30 to 80 | 45.81 | 59.37 | 58.74 | 47.90 |
| vco floor25_mhz | 7.5 to 20 | 11.45 | 14.84 | 14.69 | 11.98 |
| ring curve_error_pct, 4·f25 against f100 | at most 1 | 0.009 | 0.016 | 0.040 | 0.001 |
| divider ratio25, 330 MHz and 40 MHz clocks | 3.999 to 4.001 | 4.0000, 4.0005 | 4.0000, 4.0005 | 4.0000, 4.0005 | 4.0000, 4.0004 |
| divider narrowest pulse at a change of RANGE, share of a half period | at least 0.8 | 0.976 | 0.981 | 0.976 | 0.992 |
| pumpbuf pm_deg | at least 60 | 79.69 | 76.89 | 77.24 | 78.88 |
| startup first_up_us | at most 2 | 0.878 | 0.644 | 0.656 | 0.809 |
| ramp interval_ns, two samples | | 195.92, 203.65 | 126.18, 129.90 | 195.92, 203.65L | 211.89, 218.24 |

Every block works at every crossing and meets its row. The first up step comes later than in the run
at commit d2c4d3f (0.587 us at ss); the cause among the changes since then was not looked into, and the
row's 2 us holds at every crossing.

## Whole loop at the typical code

The loop bench at each passive crossing, at its transistors' own supply and temperature, on the
extracted core: 16 intervals in lock in the 100 MHz range, then a change to the 25 MHz range, 16
intervals in lock there, and a change back. Run by `make crossings` on 2026-12-25 at commit b3c2704.

| Crossing | f_mhz | frc | spread_pct | lock_flag | f25_mhz | frc25 | spread25_pct | VCTRL shift (mV) | relock down, up (intervals) |
|---|---|---|---|---|---|---|---|---|---|
| ss_rc_low, 1.62 V, -40 C | 137.00 | 0.96981 | 0.076 | 0 | not reached | | | | |
| ff_rc_high, 1.98 V, 105 C | 74.06 | 0.97117 | 0.046 | 1 | 18.49 | 0.96992 | 0.077 | 0.887 | 12, 10 |

At ss_rc_low the loop reached its balance from the preset and stayed there (VCTRL 0.5541 V to
0.5552 V over 20 us), but LOCK never rose, so RANGE never changed: the decisions ran mostly two up, two
down, with few runs of alternation, where LOCK needs eight. That is the pattern of a decision that
reaches the pump an interval late, as when the comparator does not decide within the 7.3 ns compare
period at 137 MHz, 1.62 V and -40 C (the first run below); the comparator's timing was not probed in
this run. The run at commit d2c4d3f locked at this crossing at 137.02 MHz. A die at this crossing is
trimmed to about 100 MHz before use, where the compare period is 10 ns; that case was not run. The
miss stands as found.

Earlier runs, before the second range:

| Crossing | Commit | f_mhz | frc | spread_pct | lock_flag |
|---|---|---|---|---|---|
| ss_rc_low, 1.62 V, -40 C | d2c4d3f | 137.02 | 0.96991 | 0.067 | 1 |
| ff_rc_high, 1.98 V, 105 C | d2c4d3f | 74.06 | 0.97124 | 0.098 | 1 |

The first run, at commit 5a34785 with the comparator's pair at L=1, missed at ss_rc_low, 1.62 V and
-40 C. The loop stepped down through its balance near 136 MHz without turning (136.00 MHz after 56
intervals, 133.35 MHz after 110, LOCK low), because the comparator did not decide within the 7.35 ns
compare period there. The same die locked at the trim conditions, 1.8 V and 27 C (133.37 MHz,
frc 0.97030), and ff_rc_high locked (74.22 MHz, frc 0.97335). The same slowness kept the trimmed slow
die from locking at its corner in CI, and the pair was shortened to L=0.5 (Design failures, "Slow die at
its extreme, on the drawn core").

A run on the schematics before the core was drawn (commit 01d7230) locked both passive crossings at
136.08 MHz (frc 0.95063) and 74.10 MHz (frc 0.96578).

## Trim with the ramp interval put off by 5%

`make trim_mismatch` runs the trim bench at 1.8 V and 27 C with the ramp interval put about 5% long at
ss and 5% short at ff by a diode copy on VREF or a mirror copy on the ramp current, on the extracted
core, in both ranges.

| Die | Commit | Interval error | Code 18 runs at (MHz) | Fractional code | Code kept | 100 MHz range (MHz) | 25 MHz range (MHz) |
|---|---|---|---|---|---|---|---|
| ff, interval short | b3c2704 | -4.98% | 138.96 | -0.66 (below the range) | 0 | 100.46 | 25.11 |
| ss, interval long | 5e16399 | +5.89% | 74.39 | 30.26 | 30 | 99.61 | 24.90 |

The fast die needs a code below 0 and runs at code 0, 0.46% fast in the 100 MHz range and 0.44% fast in
the 25 MHz range, inside the ±1% window. The slow die trims to code 30 and runs 0.39% slow in the 100 MHz range and
0.41% slow in the 25 MHz range. Its first two runs did not finish: at commit b3c2704 the run at code 18
had 48 intervals, and its preset from the ramp at balance put VCTRL 15 mV under the loop's balance, so
the loop spent 45 intervals climbing and never raised LOCK; with 96 intervals for these two runs the
next try ran past the 30-minute time-out while CI shared the machine. The third, run alone at commit
5e16399 with 8 intervals in lock, finished.
