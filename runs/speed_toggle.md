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
| Supply power, last four conversions at 10 MS/s before the change | 2.43238 | mW |
| Supply power, last four conversions at 1 MS/s | 0.558221 | mW |


## 3. Conversions

Every conversion of the run is listed below. Mixed conversions were in the
pipeline at a change, and are not counted.

| Conversion | Rate (MS/s) | Code | Error | Common mode (mV) | State |
|---|---|---|---|---|---|
| 0 | 10 | 63 | 1 | 818.22 | pure |
| 1 | 10 | 192 | 1 | 826.37 | pure |
| 2 | 10 | 111 | 0 | 689.75 | pure |
| 3 | 10 | 152 | 0 | 315.43 | pure |
| 4 | 10 | 32 | 0 | 118.66 | pure |
| 5 | 10 | 224 | 0 | 43.14 | pure |
| 6 | 10 | 104 | 0 | 12.73 | pure |
| 7 | 10 | 152 | 0 | 0.12 | pure |
| 8 | 10 | 32 | 0 | -5.18 | pure |
| 9 | 10 | 224 | 0 | -7.36 | pure |
| 10 | 10 | 104 | 0 | -7.97 | pure |
| 11 | 10 | 152 | 0 | -8.39 | pure |
| 12 | 10 | 32 | 0 | -8.63 | pure |
| 13 | 10 | 224 | 0 | -8.68 | pure |
| 14 | 10 | 104 | 0 | -8.48 | pure |
| 15 | 10 | 152 | 0 | -8.53 | pure |
| 16 | 10 | 32 | 0 | -8.71 | pure |
| 17 | 10 | 224 | 0 | -8.72 | pure |
| 18 | 10 | 104 | 0 | -8.51 | pure |
| 19 | 10 | 152 | 0 | -8.54 | pure |
| 20 | 10 | 32 | 0 | -8.73 | pure |
| 21 | 10 | 224 | 0 | -8.73 | pure |
| 22 | 10 | 104 | 0 | -8.50 | pure |
| 23 | 10 | 152 | 0 | -8.54 | pure |
| 24 | 10 | 32 | 0 | -8.73 | settled |
| 25 | 10 | 224 | 0 | -8.73 | settled |
| 26 | 10 | 104 | 0 | -8.51 | settled |
| 27 | 10 | 152 | 0 | -8.54 | settled |
| 28 | 10 | 32 | 0 | -8.73 | mixed |
| 29 | 10 | 224 | 0 | -8.73 | mixed |
| 30 | 10 | 104 | 0 | -8.51 | mixed |
| 31 | 10 | 156 | 0 | -8.54 | mixed |
| 32 | 1 | 48 | 0 | -294.81 | pure |
| 33 | 1 | 223 | 0 | -101.26 | pure |
| 34 | 1 | 104 | 0 | -35.55 | pure |
| 35 | 1 | 152 | 0 | -13.30 | pure |
| 36 | 1 | 32 | 0 | -5.81 | pure |
| 37 | 1 | 224 | 0 | -3.37 | pure |
| 38 | 1 | 104 | 0 | -2.46 | pure |
| 39 | 1 | 152 | 0 | -2.17 | pure |
| 40 | 1 | 32 | 0 | -2.03 | pure |
| 41 | 1 | 224 | 0 | -2.06 | pure |
| 42 | 1 | 104 | 0 | -2.02 | pure |
| 43 | 1 | 152 | 0 | -1.99 | pure |
| 44 | 1 | 32 | 0 | -1.98 | settled |
| 45 | 1 | 224 | 0 | -2.05 | settled |
| 46 | 1 | 104 | 0 | -2.01 | settled |
| 47 | 1 | 152 | 0 | -1.98 | settled |
| 48 | 1 | 32 | 0 | -1.98 | mixed |
| 49 | 1 | 224 | 0 | -2.05 | mixed |
| 50 | 1 | 104 | 0 | -2.01 | mixed |
| 51 | 1 | 161 | 0 | -1.98 | mixed |
| 52 | 10 | 64 | 0 | -129.90 | pure |
| 53 | 10 | 207 | 0 | -31.05 | pure |
| 54 | 10 | 104 | 0 | 299.43 | pure |
| 55 | 10 | 152 | 0 | 258.66 | pure |
| 56 | 10 | 32 | 0 | 146.19 | pure |
| 57 | 10 | 224 | 0 | 73.72 | pure |
| 58 | 10 | 104 | 0 | 33.55 | pure |
| 59 | 10 | 152 | 0 | 12.35 | pure |
| 60 | 10 | 32 | 0 | 1.31 | pure |
| 61 | 10 | 224 | 0 | -3.97 | pure |
| 62 | 10 | 104 | 0 | -6.32 | pure |
| 63 | 10 | 152 | 0 | -7.61 | pure |
| 64 | 10 | 32 | 0 | -8.30 | pure |
| 65 | 10 | 224 | 0 | -8.51 | pure |
| 66 | 10 | 104 | 0 | -8.45 | pure |
| 67 | 10 | 152 | 0 | -8.52 | pure |
| 68 | 10 | 32 | 0 | -8.71 | settled |
| 69 | 10 | 224 | 0 | -8.83 | settled |
| 70 | 10 | 104 | 0 | -8.52 | settled |
| 71 | 10 | 152 | 0 | -8.55 | settled |

## 4. Run

| Bench | Corner | Command | Date | CPU min | Exit |
|---|---|---|---|---|---|
| speed_toggle | tt | `signoff sim runs/lumpa_runs.toml speed_toggle --corner tt --out /tmp/h3/runs/speed_toggle/sim` | 2026-12-21 01:19 UTC | 15.38 | 0 |

The runs started on commit `9033832 Bootstrap bottom plate lifted as hold begins; staircases with KLU, a longer quiet-phase step and eight warm-up periods from a set start`, with these changes to the committed files:

```
 Makefile              | 54 +++++++++++++++++++++++++++++++++++++++++++++++
 benches/bias_trim.tcl |  2 +-
 doc/design_notes.rst  | 58 ++++++++++++++++++++++++++++++++++++++++++++++++---
 scripts/trim.tcl      | 15 +++++++++++++
 signoff/lumpa.toml    | 42 +++++++++++++++++++++++++++++++++++--
 tests/trim.test       | 17 +++++++++++++++
 6 files changed, 182 insertions(+), 6 deletions(-)
```

The work tree also held these files, not yet committed: benches/comparator_offset.sp, benches/residue_settle.sp, benches/speed_toggle.sp, benches/switch_sweep.sp, doc/lumpa_residue_front.png, layout/lumpa_residue_front.tcl, layout/plot_layout.py, runs/lumpa_runs.toml, runs/switch_sweep.md, scripts/run_bench.sh, scripts/run_record.tcl, scripts/speed_toggle.tcl, scripts/speed_toggle_post.tcl, signoff/lumpa_residue_front.toml, tests/faults/residue_via.patch, tests/speed_toggle.test.
