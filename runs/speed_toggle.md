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
| Recovery after the change to 1 MS/s | not measured | conversions |
| Recovery after the change to 10 MS/s | not measured | conversions |
| Settled codes at 10 MS/s, after against before | not measured | LSB |
| Supply power, last four conversions at 10 MS/s before the change | not measured | mW |
| Supply power, last four conversions at 1 MS/s | not measured | mW |

The run ended with exit status 1: speed_toggle tt: ngspice had not finished after 40 minutes (patience = 3 triples every time-out); see build/runs/speed_toggle/sim/spec/speed_toggle/tt/run.log.

## 3. Conversions

Every conversion of the run is listed below. Mixed conversions were in the
pipeline at a change, and are not counted.

| Conversion | Rate (MS/s) | Code | Error | Common mode (mV) | State |
|---|---|---|---|---|---|

## 4. Run

| Bench | Corner | Command | Date | CPU min | Exit |
|---|---|---|---|---|---|
| speed_toggle | tt | `signoff sim runs/lumpa_runs.toml speed_toggle --corner tt --out build/runs/speed_toggle/sim` | 2026-12-21 14:53 UTC | 40.08 | 1 |

The runs started on commit `7e8a52f Flash inputs loaded with about 1 pF each; layout picture of the wider front cell`, with these changes to the committed files:

```
 doc/design_review.rst | 10 +++---
 runs/crossings.md     | 97 ++++++++++++++++++++++-----------------------------
 2 files changed, 46 insertions(+), 61 deletions(-)
```
