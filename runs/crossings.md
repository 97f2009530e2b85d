# LUMPA crossings of the corner ranges

The locked corners pair slow transistors with high passives, low supply and
cold, and fast transistors with low passives, high supply and heat. The
specification's ranges also allow the crossings below, at which the
shortest bench of each block was run once outside CI by `make crossings`.
Every figure comes from transistors: the front residue cell of stages 1
and 2 from its extracted layout, every other block from its schematic.

## 1. Crossings

The crossings are configured in runs/lumpa_runs.toml as follows.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low | ss | 1.7 V | -20 C | low |
| ff_hot_low | ff | 1.7 V | 85 C | low |
| ff_hot_high | ff | 1.9 V | 85 C | high |

## 2. Figures

Each figure is held to the limit of its row in the sign-off configuration.
Rows restricted to the typical corner in sign-off are judged here too and
are marked as stretch where they are. The comparator offset is a nominal
run, without the mismatch samples of its sign-off row.

| Bench | Corner | Row | Figure | Limit | Unit | Status |
|---|---|---|---|---|---|---|
| bias_startup | ff_hot_high | Bias generator start-up from a supply ramp, to within 5% of its final current (transistors) | 1.7432 | at most 10 | us | met on the schematic |
| bias_startup | ff_hot_high | Bias generator start-up, typical (transistors) | 1.7432 | at most 2 | us | met on the schematic (stretch) |
| bias_startup | ff_hot_low | Bias generator start-up from a supply ramp, to within 5% of its final current (transistors) | 1.7677 | at most 10 | us | met on the schematic |
| bias_startup | ff_hot_low | Bias generator start-up, typical (transistors) | 1.7677 | at most 2 | us | met on the schematic (stretch) |
| bias_startup | ss_cold_low | Bias generator start-up from a supply ramp, to within 5% of its final current (transistors) | 2.0037 | at most 10 | us | met on the schematic |
| bias_startup | ss_cold_low | Bias generator start-up, typical (transistors) | 2.0037 | at most 2 | us | missed on the schematic (stretch) |
| comparator_offset | ff_hot_high | Worst stage-1 comparator trip point against +-VREF/4 with ladder, nominal (transistors) | 0.31325 | at most 62.5 | mV | met on the schematic |
| comparator_offset | ff_hot_low | Worst stage-1 comparator trip point against +-VREF/4 with ladder, nominal (transistors) | 0.31529 | at most 62.5 | mV | met on the schematic |
| comparator_offset | ss_cold_low | Worst stage-1 comparator trip point against +-VREF/4 with ladder, nominal (transistors) | 1.5626 | at most 62.5 | mV | met on the schematic |
| mdac1_loop | ff_hot_high | Stage-1 OTA DC gain at the hold-phase operating point, 10 MS/s bias (stage-1 MDAC) | 66.038 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_high | Stage-1 OTA DC gain at the hold-phase operating point, 1 MS/s bias (stage-1 MDAC) | 64.035 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_high | Hold-phase loop phase margin, 10 MS/s bias (stage-1 MDAC) | 86.491 | at least 60 | deg | met on the schematic |
| mdac1_loop | ff_hot_high | Hold-phase loop phase margin, 1 MS/s bias (stage-1 MDAC) | 87.425 | at least 60 | deg | met on the schematic |
| mdac1_loop | ff_hot_low | Stage-1 OTA DC gain at the hold-phase operating point, 10 MS/s bias (stage-1 MDAC) | 63.3 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_low | Stage-1 OTA DC gain at the hold-phase operating point, 1 MS/s bias (stage-1 MDAC) | 64.712 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_low | Hold-phase loop phase margin, 10 MS/s bias (stage-1 MDAC) | 73.255 | at least 60 | deg | met on the schematic |
| mdac1_loop | ff_hot_low | Hold-phase loop phase margin, 1 MS/s bias (stage-1 MDAC) | 84.9 | at least 60 | deg | met on the schematic |
| mdac1_loop | ss_cold_low | Stage-1 OTA DC gain at the hold-phase operating point, 10 MS/s bias (stage-1 MDAC) | 67.449 | at least 60 | dB | met on the schematic |
| mdac1_loop | ss_cold_low | Stage-1 OTA DC gain at the hold-phase operating point, 1 MS/s bias (stage-1 MDAC) | 66.245 | at least 60 | dB | met on the schematic |
| mdac1_loop | ss_cold_low | Hold-phase loop phase margin, 10 MS/s bias (stage-1 MDAC) | 94.2 | at least 60 | deg | met on the schematic |
| mdac1_loop | ss_cold_low | Hold-phase loop phase margin, 1 MS/s bias (stage-1 MDAC) | 89.492 | at least 60 | deg | met on the schematic |
| mdac1_settle | ff_hot_high | Worst residue error 40 ns after the hold phase begins, 10 MS/s (stage-1 MDAC) | 2.6138 | at most 4 | mV | met on the schematic |
| mdac1_settle | ff_hot_low | Worst residue error 40 ns after the hold phase begins, 10 MS/s (stage-1 MDAC) | 1.3455 | at most 4 | mV | met on the schematic |
| mdac1_settle | ss_cold_low | Worst residue error 40 ns after the hold phase begins, 10 MS/s (stage-1 MDAC) |  | at most 4 | mV | not measured |
| stress | ff_hot_high | Largest gate-source, gate-drain or drain-source voltage of every device of the front residue cell and the rear MDAC, full-scale input (transistors) | 1.9311 | at most 1.95 | V | met on the schematic |
| stress | ff_hot_low | Largest gate-source, gate-drain or drain-source voltage of every device of the front residue cell and the rear MDAC, full-scale input (transistors) | 1.7732 | at most 1.95 | V | met on the schematic |
| stress | ss_cold_low | Largest gate-source, gate-drain or drain-source voltage of every device of the front residue cell and the rear MDAC, full-scale input (transistors) | 1.7639 | at most 1.95 | V | met on the schematic |

## 3. Misses

The following runs failed or missed a row. They are recorded as they ran, and no block was changed for them.

- mdac1_settle at ss_cold_low gave no figure for its row (not measured): Worst residue error 40 ns after the hold phase begins, 10 MS/s (stage-1 MDAC)
- mdac1_settle at ss_cold_low ended with exit status 1: mdac1_settle ss_cold_low: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/runs/crossings/mdac1_settle.ss_cold_low/sim/spec/mdac1_settle/ss_cold_low/run.log

## 4. Runs

The runs took 80.3 CPU minutes in all, two at a time.

| Bench | Corner | Command | Date | CPU min | Exit |
|---|---|---|---|---|---|
| bias_startup | ff_hot_high | `signoff sim runs/lumpa_runs.toml bias_startup --corner ff_hot_high --out build/runs/crossings/bias_startup.ff_hot_high/sim` | 2026-12-21 09:55 UTC | 0.06 | 0 |
| bias_startup | ff_hot_low | `signoff sim runs/lumpa_runs.toml bias_startup --corner ff_hot_low --out build/runs/crossings/bias_startup.ff_hot_low/sim` | 2026-12-21 09:40 UTC | 0.06 | 0 |
| bias_startup | ss_cold_low | `signoff sim runs/lumpa_runs.toml bias_startup --corner ss_cold_low --out build/runs/crossings/bias_startup.ss_cold_low/sim` | 2026-12-21 09:17 UTC | 0.05 | 0 |
| comparator_offset | ff_hot_high | `signoff sim runs/lumpa_runs.toml comparator_offset --corner ff_hot_high --out build/runs/crossings/comparator_offset.ff_hot_high/sim` | 2026-12-21 10:03 UTC | 0.07 | 0 |
| comparator_offset | ff_hot_low | `signoff sim runs/lumpa_runs.toml comparator_offset --corner ff_hot_low --out build/runs/crossings/comparator_offset.ff_hot_low/sim` | 2026-12-21 09:55 UTC | 0.08 | 0 |
| comparator_offset | ss_cold_low | `signoff sim runs/lumpa_runs.toml comparator_offset --corner ss_cold_low --out build/runs/crossings/comparator_offset.ss_cold_low/sim` | 2026-12-21 09:40 UTC | 0.07 | 0 |
| mdac1_loop | ff_hot_high | `signoff sim runs/lumpa_runs.toml mdac1_loop --corner ff_hot_high --out build/runs/crossings/mdac1_loop.ff_hot_high/sim` | 2026-12-21 09:55 UTC | 6.62 | 0 |
| mdac1_loop | ff_hot_low | `signoff sim runs/lumpa_runs.toml mdac1_loop --corner ff_hot_low --out build/runs/crossings/mdac1_loop.ff_hot_low/sim` | 2026-12-21 09:40 UTC | 6.04 | 0 |
| mdac1_loop | ss_cold_low | `signoff sim runs/lumpa_runs.toml mdac1_loop --corner ss_cold_low --out build/runs/crossings/mdac1_loop.ss_cold_low/sim` | 2026-12-21 09:17 UTC | 12.47 | 0 |
| mdac1_settle | ff_hot_high | `signoff sim runs/lumpa_runs.toml mdac1_settle --corner ff_hot_high --out build/runs/crossings/mdac1_settle.ff_hot_high/sim` | 2026-12-21 09:56 UTC | 6.00 | 0 |
| mdac1_settle | ff_hot_low | `signoff sim runs/lumpa_runs.toml mdac1_settle --corner ff_hot_low --out build/runs/crossings/mdac1_settle.ff_hot_low/sim` | 2026-12-21 09:47 UTC | 5.98 | 0 |
| mdac1_settle | ss_cold_low | `signoff sim runs/lumpa_runs.toml mdac1_settle --corner ss_cold_low --out build/runs/crossings/mdac1_settle.ss_cold_low/sim` | 2026-12-21 09:17 UTC | 24.86 | 1 |
| stress | ff_hot_high | `signoff sim runs/lumpa_runs.toml stress --corner ff_hot_high --out build/runs/crossings/stress.ff_hot_high/sim` | 2026-12-21 10:03 UTC | 5.13 | 0 |
| stress | ff_hot_low | `signoff sim runs/lumpa_runs.toml stress --corner ff_hot_low --out build/runs/crossings/stress.ff_hot_low/sim` | 2026-12-21 09:47 UTC | 6.39 | 0 |
| stress | ss_cold_low | `signoff sim runs/lumpa_runs.toml stress --corner ss_cold_low --out build/runs/crossings/stress.ss_cold_low/sim` | 2026-12-21 09:30 UTC | 6.44 | 0 |

The first run started on commit `bcd84c4 Front cell simulated from its extracted netlist with the fingers of each transistor merged`, with these changes to the committed files:

```
 Makefile                         |  8 ++++----
 benches/speed_toggle.sp          |  2 +-
 benches/staircase_10msps.sp      |  6 +++---
 benches/staircase_1msps.sp       |  5 ++++-
 doc/design_notes.rst             | 19 +++++++++++++++++++
 runs/lumpa_runs.toml             |  6 ++++++
 scripts/run_record.tcl           | 31 ++++++++++++++++++++++++++++---
 signoff/lumpa_residue_front.toml |  7 ++++++-
 8 files changed, 71 insertions(+), 13 deletions(-)
```

Other work changed the tree while the runs went on. The last run started on commit `3ba8074 KLU pivot threshold 0.1 in the converter decks; extraction through make extracted with Magic's netlist; crossings on the drawn front cell`, with these changes to the committed files:

```
 doc/design_review.rst | 8 +++++---
 1 file changed, 5 insertions(+), 3 deletions(-)
```
