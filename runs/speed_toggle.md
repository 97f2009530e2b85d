# LUMPA speed toggle

The speed pin scales the OTA bias between 10 MS/s and 1 MS/s, and a change
takes effect once the bias and the common-mode feedback have settled. This
record gives that time in conversions, from one run of the whole converter
in transistors (cells/lumpa_core.spice) at tt with the correction logic in
co-simulation, made outside CI by `make speed-toggle`. Every figure comes
from the schematic.

## 1. Sequence

The testbench benches/speed_toggle.sp converts four input levels in turn,
at the centres of codes 32, 224, 104 and 152, through three segments:

| Segment | Rate | Speed pin | Conversions |
|---|---|---|---|
| first | 10 MS/s | high | 32, from the operating point |
| slow | 1 MS/s | low | 20 |
| back | 10 MS/s | high | 20 |

The speed pin and the phases change together, at the rising edge of the
first phi1 of the new rate. The deck runs with KLU, a 5 ns maximum step and
xtrtol=7. A conversion is pure when every period from its sampling to its
code runs at one rate. The four pure conversions that end each segment give
the settled code and the settled stage-1 output common mode (against tap 4,
2 ns before the stage-1 hold phase ends) of each level. The recovery counts
the conversions sampled at the new rate, first included, up to the one from
which every code equals its settled code and every common mode lies within
2 mV of its settled value, and the segment must end on two cycles of four
that agree.

## 2. Recovery

The figures of the run are given below.

| Figure | Value | Unit |
|---|---|---|
| Recovery after the change to 1 MS/s | 6 | conversions |
| Recovery after the change to 10 MS/s | 12 | conversions |
| Settled codes at 10 MS/s, after against before | 0 | LSB |
| Supply power, last four conversions at 10 MS/s before the change | 2.44016 | mW |
| Supply power, last four conversions at 1 MS/s | 0.55894 | mW |


## 3. Conversions

Every conversion of the run is listed below. Mixed conversions were in the
pipeline at a change, and are not counted.

| Conversion | Rate (MS/s) | Code | Error | Common mode (mV) | State |
|---|---|---|---|---|---|
| 0 | 10 | 63 | 1 | 818.06 | pure |
| 1 | 10 | 200 | 1 | 825.95 | pure |
| 2 | 10 | 111 | 0 | 689.85 | pure |
| 3 | 10 | 152 | 0 | 315.22 | pure |
| 4 | 10 | 32 | 0 | 118.67 | pure |
| 5 | 10 | 224 | 0 | 43.14 | pure |
| 6 | 10 | 104 | 0 | 12.77 | pure |
| 7 | 10 | 152 | 0 | 0.25 | pure |
| 8 | 10 | 32 | 0 | -4.91 | pure |
| 9 | 10 | 224 | 0 | -7.01 | pure |
| 10 | 10 | 104 | 0 | -7.85 | pure |
| 11 | 10 | 152 | 0 | -8.18 | pure |
| 12 | 10 | 32 | 0 | -8.28 | pure |
| 13 | 10 | 224 | 0 | -6.67 | pure |
| 14 | 10 | 104 | 0 | -7.70 | pure |
| 15 | 10 | 152 | 0 | -8.16 | pure |
| 16 | 10 | 32 | 0 | -8.28 | pure |
| 17 | 10 | 224 | 0 | -8.39 | pure |
| 18 | 10 | 104 | 0 | -8.37 | pure |
| 19 | 10 | 152 | 0 | -8.40 | pure |
| 20 | 10 | 32 | 0 | -15.37 | pure |
| 21 | 10 | 224 | 0 | -10.72 | pure |
| 22 | 10 | 104 | 0 | -9.18 | pure |
| 23 | 10 | 152 | 0 | -8.70 | pure |
| 24 | 10 | 32 | 0 | -8.47 | settled |
| 25 | 10 | 224 | 0 | -8.49 | settled |
| 26 | 10 | 104 | 0 | -8.41 | settled |
| 27 | 10 | 152 | 0 | -8.41 | settled |
| 28 | 10 | 32 | 0 | -8.41 | mixed |
| 29 | 10 | 223 | 0 | -8.44 | mixed |
| 30 | 10 | 104 | 0 | -8.39 | mixed |
| 31 | 10 | 156 | 0 | -8.40 | mixed |
| 32 | 1 | 48 | 0 | -294.84 | pure |
| 33 | 1 | 223 | 0 | -101.29 | pure |
| 34 | 1 | 104 | 0 | -35.57 | pure |
| 35 | 1 | 152 | 0 | -13.41 | pure |
| 36 | 1 | 32 | 0 | -5.85 | pure |
| 37 | 1 | 224 | 0 | -3.42 | pure |
| 38 | 1 | 104 | 0 | -2.49 | pure |
| 39 | 1 | 152 | 0 | -2.23 | pure |
| 40 | 1 | 32 | 0 | -2.06 | pure |
| 41 | 1 | 224 | 0 | -2.16 | pure |
| 42 | 1 | 104 | 0 | -2.22 | pure |
| 43 | 1 | 152 | 0 | -2.18 | pure |
| 44 | 1 | 32 | 0 | -2.04 | settled |
| 45 | 1 | 224 | 0 | -2.15 | settled |
| 46 | 1 | 104 | 0 | -2.22 | settled |
| 47 | 1 | 152 | 0 | -2.17 | settled |
| 48 | 1 | 32 | 0 | -2.03 | mixed |
| 49 | 1 | 223 | 0 | -2.15 | mixed |
| 50 | 1 | 104 | 0 | -2.22 | mixed |
| 51 | 1 | 161 | 0 | -2.17 | mixed |
| 52 | 10 | 63 | 0 | -116.55 | pure |
| 53 | 10 | 211 | 0 | -29.66 | pure |
| 54 | 10 | 104 | 0 | 289.43 | pure |
| 55 | 10 | 152 | 0 | 253.06 | pure |
| 56 | 10 | 32 | 0 | 143.85 | pure |
| 57 | 10 | 224 | 0 | 72.82 | pure |
| 58 | 10 | 104 | 0 | 33.11 | pure |
| 59 | 10 | 152 | 0 | 12.16 | pure |
| 60 | 10 | 32 | 0 | 1.59 | pure |
| 61 | 10 | 224 | 0 | -3.73 | pure |
| 62 | 10 | 104 | 0 | -6.21 | pure |
| 63 | 10 | 152 | 0 | -7.41 | pure |
| 64 | 10 | 32 | 0 | -7.93 | pure |
| 65 | 10 | 224 | 0 | -8.23 | pure |
| 66 | 10 | 104 | 0 | -8.31 | pure |
| 67 | 10 | 152 | 0 | -8.38 | pure |
| 68 | 10 | 32 | 0 | -8.34 | settled |
| 69 | 10 | 224 | 0 | -8.45 | settled |
| 70 | 10 | 104 | 0 | -8.40 | settled |
| 71 | 10 | 152 | 0 | -8.41 | settled |

## 4. Run

| Bench | Corner | Command | Date | CPU min | Exit |
|---|---|---|---|---|---|
| speed_toggle | tt | `signoff sim runs/lumpa_runs.toml speed_toggle --corner tt --out /tmp/runs_final/speed_toggle/sim` | 2026-12-21 02:47 UTC | 20.83 | 0 |

The runs started on commit `7a65b19 Comparator offset under mismatch as a project row; trim mirror record; loop bench names the extracted nets; CI reports the CPU minutes of each bench`, with these changes to the committed files:

```
 benches/bias_trim.tcl |  57 +++++++--------------------
 benches/stress.tcl    |  61 +++++++----------------------
 runs/crossings.md     | 104 +++++++++++++++++++++++---------------------------
 runs/switch_sweep.md  |  81 +++++++++++++++++++--------------------
 4 files changed, 113 insertions(+), 190 deletions(-)
```

The work tree also held these files, not yet committed: scripts/bench.tcl.
