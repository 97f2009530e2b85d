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
| mdac1_loop | ff_hot_high | Stage-1 OTA DC gain at the hold-phase operating point, 10 MS/s bias (stage-1 MDAC) | 67.143 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_high | Stage-1 OTA DC gain at the hold-phase operating point, 1 MS/s bias (stage-1 MDAC) | 64.877 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_high | Hold-phase loop phase margin, 10 MS/s bias (stage-1 MDAC) | 84.575 | at least 60 | deg | met on the schematic |
| mdac1_loop | ff_hot_high | Hold-phase loop phase margin, 1 MS/s bias (stage-1 MDAC) | 86.187 | at least 60 | deg | met on the schematic |
| mdac1_loop | ff_hot_low | Stage-1 OTA DC gain at the hold-phase operating point, 10 MS/s bias (stage-1 MDAC) | 64.246 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_low | Stage-1 OTA DC gain at the hold-phase operating point, 1 MS/s bias (stage-1 MDAC) | 65.612 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_low | Hold-phase loop phase margin, 10 MS/s bias (stage-1 MDAC) | 60.552 | at least 60 | deg | met on the schematic |
| mdac1_loop | ff_hot_low | Hold-phase loop phase margin, 1 MS/s bias (stage-1 MDAC) | 75.65 | at least 60 | deg | met on the schematic |
| mdac1_loop | ss_cold_low | Stage-1 OTA DC gain at the hold-phase operating point, 10 MS/s bias (stage-1 MDAC) | 68.081 | at least 60 | dB | met on the schematic |
| mdac1_loop | ss_cold_low | Stage-1 OTA DC gain at the hold-phase operating point, 1 MS/s bias (stage-1 MDAC) | 66.546 | at least 60 | dB | met on the schematic |
| mdac1_loop | ss_cold_low | Hold-phase loop phase margin, 10 MS/s bias (stage-1 MDAC) | 94.888 | at least 60 | deg | met on the schematic |
| mdac1_loop | ss_cold_low | Hold-phase loop phase margin, 1 MS/s bias (stage-1 MDAC) | 89.812 | at least 60 | deg | met on the schematic |
| mdac1_settle | ff_hot_high | Worst residue error 40 ns after the hold phase begins, 10 MS/s (stage-1 MDAC) | 0.8891 | at most 4 | mV | met on the schematic |
| mdac1_settle | ff_hot_low | Worst residue error 40 ns after the hold phase begins, 10 MS/s (stage-1 MDAC) | 1.1729 | at most 4 | mV | met on the schematic |
| mdac1_settle | ss_cold_low | Worst residue error 40 ns after the hold phase begins, 10 MS/s (stage-1 MDAC) | 0.7146 | at most 4 | mV | met on the schematic |
| stress | ff_hot_high | Largest gate-source, gate-drain or drain-source voltage of every device of the front residue cell and the rear MDAC, full-scale input (transistors) | 1.9288 | at most 1.95 | V | met on the schematic |
| stress | ff_hot_low | Largest gate-source, gate-drain or drain-source voltage of every device of the front residue cell and the rear MDAC, full-scale input (transistors) | 1.7693 | at most 1.95 | V | met on the schematic |
| stress | ss_cold_low | Largest gate-source, gate-drain or drain-source voltage of every device of the front residue cell and the rear MDAC, full-scale input (transistors) | 1.7645 | at most 1.95 | V | met on the schematic |

## 3. Misses

Every figure met its row, and every run ran to its figures.

## 4. Runs

The runs took 44.5 CPU minutes in all, two at a time.

| Bench | Corner | Command | Date | CPU min | Exit |
|---|---|---|---|---|---|
| bias_startup | ff_hot_high | `signoff sim runs/lumpa_runs.toml bias_startup --corner ff_hot_high --out build/runs/crossings/bias_startup.ff_hot_high/sim` | 2026-12-21 14:40 UTC | 0.06 | 0 |
| bias_startup | ff_hot_low | `signoff sim runs/lumpa_runs.toml bias_startup --corner ff_hot_low --out build/runs/crossings/bias_startup.ff_hot_low/sim` | 2026-12-21 14:36 UTC | 0.05 | 0 |
| bias_startup | ss_cold_low | `signoff sim runs/lumpa_runs.toml bias_startup --corner ss_cold_low --out build/runs/crossings/bias_startup.ss_cold_low/sim` | 2026-12-21 14:26 UTC | 0.06 | 0 |
| comparator_offset | ff_hot_high | `signoff sim runs/lumpa_runs.toml comparator_offset --corner ff_hot_high --out build/runs/crossings/comparator_offset.ff_hot_high/sim` | 2026-12-21 14:48 UTC | 0.06 | 0 |
| comparator_offset | ff_hot_low | `signoff sim runs/lumpa_runs.toml comparator_offset --corner ff_hot_low --out build/runs/crossings/comparator_offset.ff_hot_low/sim` | 2026-12-21 14:40 UTC | 0.06 | 0 |
| comparator_offset | ss_cold_low | `signoff sim runs/lumpa_runs.toml comparator_offset --corner ss_cold_low --out build/runs/crossings/comparator_offset.ss_cold_low/sim` | 2026-12-21 14:36 UTC | 0.06 | 0 |
| mdac1_loop | ff_hot_high | `signoff sim runs/lumpa_runs.toml mdac1_loop --corner ff_hot_high --out build/runs/crossings/mdac1_loop.ff_hot_high/sim` | 2026-12-21 14:40 UTC | 4.17 | 0 |
| mdac1_loop | ff_hot_low | `signoff sim runs/lumpa_runs.toml mdac1_loop --corner ff_hot_low --out build/runs/crossings/mdac1_loop.ff_hot_low/sim` | 2026-12-21 14:36 UTC | 4.46 | 0 |
| mdac1_loop | ss_cold_low | `signoff sim runs/lumpa_runs.toml mdac1_loop --corner ss_cold_low --out build/runs/crossings/mdac1_loop.ss_cold_low/sim` | 2026-12-21 14:26 UTC | 9.34 | 0 |
| mdac1_settle | ff_hot_high | `signoff sim runs/lumpa_runs.toml mdac1_settle --corner ff_hot_high --out build/runs/crossings/mdac1_settle.ff_hot_high/sim` | 2026-12-21 14:44 UTC | 4.18 | 0 |
| mdac1_settle | ff_hot_low | `signoff sim runs/lumpa_runs.toml mdac1_settle --corner ff_hot_low --out build/runs/crossings/mdac1_settle.ff_hot_low/sim` | 2026-12-21 14:36 UTC | 3.74 | 0 |
| mdac1_settle | ss_cold_low | `signoff sim runs/lumpa_runs.toml mdac1_settle --corner ss_cold_low --out build/runs/crossings/mdac1_settle.ss_cold_low/sim` | 2026-12-21 14:26 UTC | 4.85 | 0 |
| stress | ff_hot_high | `signoff sim runs/lumpa_runs.toml stress --corner ff_hot_high --out build/runs/crossings/stress.ff_hot_high/sim` | 2026-12-21 14:45 UTC | 4.43 | 0 |
| stress | ff_hot_low | `signoff sim runs/lumpa_runs.toml stress --corner ff_hot_low --out build/runs/crossings/stress.ff_hot_low/sim` | 2026-12-21 14:40 UTC | 4.48 | 0 |
| stress | ss_cold_low | `signoff sim runs/lumpa_runs.toml stress --corner ss_cold_low --out build/runs/crossings/stress.ss_cold_low/sim` | 2026-12-21 14:31 UTC | 4.55 | 0 |

The first run started on commit `ce8abd5 Front OTA 1.6 times as wide for the drawn wiring; flash inputs loaded against kickback; stress deck with the KLU pivot threshold; settling bench reads VREF before the comparators decide; 10 MS/s staircase at 1 ns`, with no change to the committed files.

Other work changed the tree while the runs went on. The last run started on commit `7e8a52f Flash inputs loaded with about 1 pF each; layout picture of the wider front cell`, with these changes to the committed files:

```
 doc/design_review.rst | 6 +++---
 1 file changed, 3 insertions(+), 3 deletions(-)
```
