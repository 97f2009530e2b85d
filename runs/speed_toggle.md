# LUMPA speed toggle

The speed pin scales the OTA bias between 10 MS/s and 1 MS/s, and a change
takes effect once the bias and the common-mode feedback have settled. This
record gives that time in conversions, from one run of the whole converter
in transistors (cells/lumpa_core.spice) at tt with the correction logic in
co-simulation, made outside CI by `make speed-toggle`.
Every figure comes from transistors: the front residue cell of stages 1
and 2 from its extracted layout, every other block from its schematic.

## 1. Sequence

The testbench benches/speed_toggle.sp converts four input levels in turn,
at the centres of codes 32, 224, 104 and 152, through three segments:

| Segment | Rate | Speed pin | Conversions |
|---|---|---|---|
| first | 10 MS/s | high | 32, from the start state of the staircases (.ic) |
| slow | 1 MS/s | low | 20 |
| back | 10 MS/s | high | 20 |

The speed pin and the phases change together, at the rising edge of the
first phi1 of the new rate. The deck runs with KLU, a 1 ns maximum step and
xtrtol=7. A conversion is pure when every period from its sampling to its
code runs at one rate. The four pure conversions that end each segment give
the settled code and the settled stage-1 output common mode (against tap 4,
2 ns before the stage-1 hold phase ends) of each level. The recovery counts
the conversions sampled at the new rate, first included, up to the one from
which every code equals its settled code and every common mode lies within
2 mV of its settled value, and the segment must end on two cycles of four
that agree. The code recovery counts the same way on the codes alone, and
gives the conversions that a user discards after a change.

## 2. Recovery

The figures of the run are given below.

| Figure | Value | Unit |
|---|---|---|
| Codes settled after the change to 1 MS/s | 3 | conversions |
| Codes settled after the change to 10 MS/s | 3 | conversions |
| Codes and common mode settled after the change to 1 MS/s | not measured | conversions |
| Codes and common mode settled after the change to 10 MS/s | not measured | conversions |
| Settled codes at 10 MS/s, after against before | 0 | LSB |
| Supply power, last four conversions at 10 MS/s before the change | 3.16118 | mW |
| Supply power, last four conversions at 1 MS/s | 0.727801 | mW |

Note that the 1 MS/s segment from conversion 32 shows no settled state by conversion 47.
Note that the 10 MS/s segment from conversion 52 shows no settled state by conversion 71.
The run ended with exit status 1: speed_toggle tt: the post of bench speed_toggle exited with 1: toggle_row conversion rate_msps code error cm_mv state; see build/runs/speed_toggle/sim/spec/speed_toggle/tt/post.log.

## 3. Conversions

Every conversion of the run is listed below. Mixed conversions were in the
pipeline at a change, and are not counted.

| Conversion | Rate (MS/s) | Code | Error | Common mode (mV) | State |
|---|---|---|---|---|---|
| 0 | 10 | 33 | 0 | 505.22 | pure |
| 1 | 10 | 224 | 0 | 253.66 | pure |
| 2 | 10 | 104 | 0 | 134.39 | pure |
| 3 | 10 | 152 | 0 | 90.03 | pure |
| 4 | 10 | 32 | 0 | 67.82 | pure |
| 5 | 10 | 224 | 0 | 64.98 | pure |
| 6 | 10 | 104 | 0 | 56.50 | pure |
| 7 | 10 | 152 | 0 | 57.17 | pure |
| 8 | 10 | 32 | 0 | 53.83 | pure |
| 9 | 10 | 224 | 0 | 59.02 | pure |
| 10 | 10 | 104 | 0 | 57.71 | pure |
| 11 | 10 | 152 | 0 | 57.68 | pure |
| 12 | 10 | 32 | 0 | 54.00 | pure |
| 13 | 10 | 224 | 0 | 59.03 | pure |
| 14 | 10 | 104 | 0 | 53.99 | pure |
| 15 | 10 | 152 | 0 | 56.11 | pure |
| 16 | 10 | 32 | 0 | 53.37 | pure |
| 17 | 10 | 224 | 0 | 58.79 | pure |
| 18 | 10 | 104 | 0 | 53.93 | pure |
| 19 | 10 | 152 | 0 | 56.10 | pure |
| 20 | 10 | 32 | 0 | 53.39 | pure |
| 21 | 10 | 224 | 0 | 58.84 | pure |
| 22 | 10 | 104 | 0 | 53.93 | pure |
| 23 | 10 | 152 | 0 | 56.10 | pure |
| 24 | 10 | 32 | 0 | 53.39 | settled |
| 25 | 10 | 224 | 0 | 62.28 | settled |
| 26 | 10 | 104 | 0 | 55.42 | settled |
| 27 | 10 | 152 | 0 | 56.65 | settled |
| 28 | 10 | 32 | 0 | 53.59 | mixed |
| 29 | 10 | 223 | 0 | 58.90 | mixed |
| 30 | 10 | 104 | 0 | 53.94 | mixed |
| 31 | 10 | 156 | 0 | 56.09 | mixed |
| 32 | 1 | 48 | 0 | -366.41 | pure |
| 33 | 1 | 223 | 0 | -89.41 | pure |
| 34 | 1 | 104 | 0 | 6.78 | pure |
| 35 | 1 | 152 | 0 | 46.04 | pure |
| 36 | 1 | 32 | 0 | 57.30 | pure |
| 37 | 1 | 224 | 0 | 67.82 | pure |
| 38 | 1 | 104 | 0 | 64.95 | pure |
| 39 | 1 | 152 | 0 | 67.53 | pure |
| 40 | 1 | 32 | 0 | 65.24 | pure |
| 41 | 1 | 224 | 0 | 70.77 | pure |
| 42 | 1 | 104 | 0 | 66.04 | pure |
| 43 | 1 | 152 | 0 | 71.71 | pure |
| 44 | 1 | 32 | 0 | 66.80 | settled |
| 45 | 1 | 224 | 0 | 71.35 | settled |
| 46 | 1 | 104 | 0 | 66.25 | settled |
| 47 | 1 | 152 | 0 | 68.02 | settled |
| 48 | 1 | 32 | 0 | 65.41 | mixed |
| 49 | 1 | 224 | 0 | 70.82 | mixed |
| 50 | 1 | 104 | 0 | 66.06 | mixed |
| 51 | 1 | 159 | 0 | 67.95 | mixed |
| 52 | 10 | 60 | 0 | -116.01 | pure |
| 53 | 10 | 214 | 0 | -46.10 | pure |
| 54 | 10 | 104 | 0 | 310.79 | pure |
| 55 | 10 | 152 | 0 | 433.45 | pure |
| 56 | 10 | 32 | 0 | 297.93 | pure |
| 57 | 10 | 224 | 0 | 195.44 | pure |
| 58 | 10 | 104 | 0 | 126.59 | pure |
| 59 | 10 | 152 | 0 | 94.98 | pure |
| 60 | 10 | 32 | 0 | 72.96 | pure |
| 61 | 10 | 224 | 0 | 68.48 | pure |
| 62 | 10 | 104 | 0 | 58.57 | pure |
| 63 | 10 | 152 | 0 | 58.25 | pure |
| 64 | 10 | 32 | 0 | 54.42 | pure |
| 65 | 10 | 224 | 0 | 59.30 | pure |
| 66 | 10 | 104 | 0 | 54.12 | pure |
| 67 | 10 | 152 | 0 | 56.19 | pure |
| 68 | 10 | 32 | 0 | 53.43 | settled |
| 69 | 10 | 224 | 0 | 58.86 | settled |
| 70 | 10 | 104 | 0 | 58.60 | settled |
| 71 | 10 | 152 | 0 | 61.19 | settled |

## 4. Run

| Bench | Corner | Command | Date | CPU min | Exit |
|---|---|---|---|---|---|
| speed_toggle | tt | `signoff sim runs/lumpa_runs.toml speed_toggle --corner tt --out build/runs/speed_toggle/sim` | 2026-12-21 18:13 UTC | 27.75 | 1 |

The runs started on commit `85d5275 Staircase deck comment no longer claims the 0.2 ns match at every corner of the final tree`, with these changes to the committed files:

```
 benches/speed_toggle.sp | 23 ++++++++++++++++++++---
 runs/lumpa_runs.toml    |  2 +-
 scripts/run_record.tcl  |  4 ++--
 3 files changed, 23 insertions(+), 6 deletions(-)
```
