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

The vco and pumpbuf figures are from `make crossings` on 2026-12-25 at commit 5a34785, on the
schematics of the trim array, the reference, the ring and the pump buffer, which later commits left
alone. The startup and ramp figures are from the same target's commands run again at commit d2c4d3f,
after the comparator's pair was shortened, with the ramp bench's search fixed as in the commit after it;
both benches hold the extracted lintock_core. The ramp deck draws mismatch, so it ran two fixed-seed
samples at each crossing. The logic bench has no corner, because it runs the RTL in Icarus, so it was
not run here.

| Figure | Limit | ss | ff_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| vco floor_mhz | 30 to 80 | 43.66 | 59.85 | 55.71 | 49.21 |
| pumpbuf pm_deg | at least 60 | 79.03 | 75.93 | 76.34 | 78.17 |
| startup first_up_us | at most 2 | 0.587 | 0.402 | 0.430 | 0.502 |
| ramp interval_ns, two samples | | 191.48, 194.30 | 125.08, 126.02 | 113.36, 114.92 | 211.64, 215.70 |

Every block works at every crossing and meets its row.

## Whole loop at the typical code

The loop bench at each passive crossing, at its transistors' own supply and temperature, on the
extracted core.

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
its extreme, on the drawn core"), after which
both crossings lock.

A run on the schematics before the core was drawn (commit 01d7230) locked both passive crossings at
136.08 MHz (frc 0.95063) and 74.10 MHz (frc 0.96578).
