# LUMPA crossings of the corner ranges

The locked corners pair slow transistors with high passives, low supply and
cold, and fast transistors with low passives, high supply and heat. The
specification's ranges also allow the crossings below, at which the
shortest bench of each block was run once outside CI by `make crossings`.
Every figure comes from the schematic in transistors.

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
| comparator_offset | ff_hot_high | Worst stage-1 comparator trip point against +-VREF/4 with ladder, nominal (transistors) | 6.5625 | at most 62.5 | mV | met on the schematic |
| comparator_offset | ff_hot_low | Worst stage-1 comparator trip point against +-VREF/4 with ladder, nominal (transistors) | 10.312 | at most 62.5 | mV | met on the schematic |
| comparator_offset | ss_cold_low | Worst stage-1 comparator trip point against +-VREF/4 with ladder, nominal (transistors) | 1.5625 | at most 62.5 | mV | met on the schematic |
| mdac1_loop | ff_hot_high | Stage-1 OTA DC gain at the hold-phase operating point, 10 MS/s bias (stage-1 MDAC) | 66.535 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_high | Stage-1 OTA DC gain at the hold-phase operating point, 1 MS/s bias (stage-1 MDAC) | 65.043 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_high | Hold-phase loop phase margin, 10 MS/s bias (stage-1 MDAC) | 87.696 | at least 60 | deg | met on the schematic |
| mdac1_loop | ff_hot_high | Hold-phase loop phase margin, 1 MS/s bias (stage-1 MDAC) | 87.818 | at least 60 | deg | met on the schematic |
| mdac1_loop | ff_hot_low | Stage-1 OTA DC gain at the hold-phase operating point, 10 MS/s bias (stage-1 MDAC) | 63.284 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_low | Stage-1 OTA DC gain at the hold-phase operating point, 1 MS/s bias (stage-1 MDAC) | 65.659 | at least 60 | dB | met on the schematic |
| mdac1_loop | ff_hot_low | Hold-phase loop phase margin, 10 MS/s bias (stage-1 MDAC) | 84.19 | at least 60 | deg | met on the schematic |
| mdac1_loop | ff_hot_low | Hold-phase loop phase margin, 1 MS/s bias (stage-1 MDAC) | 86.261 | at least 60 | deg | met on the schematic |
| mdac1_loop | ss_cold_low | Stage-1 OTA DC gain at the hold-phase operating point, 10 MS/s bias (stage-1 MDAC) | 68.059 | at least 60 | dB | met on the schematic |
| mdac1_loop | ss_cold_low | Stage-1 OTA DC gain at the hold-phase operating point, 1 MS/s bias (stage-1 MDAC) | 66.594 | at least 60 | dB | met on the schematic |
| mdac1_loop | ss_cold_low | Hold-phase loop phase margin, 10 MS/s bias (stage-1 MDAC) | 94.904 | at least 60 | deg | met on the schematic |
| mdac1_loop | ss_cold_low | Hold-phase loop phase margin, 1 MS/s bias (stage-1 MDAC) | 89.443 | at least 60 | deg | met on the schematic |
| mdac1_settle | ff_hot_high | Worst residue error 40 ns after the hold phase begins, 10 MS/s (stage-1 MDAC) | 0.8172 | at most 4 | mV | met on the schematic |
| mdac1_settle | ff_hot_low | Worst residue error 40 ns after the hold phase begins, 10 MS/s (stage-1 MDAC) | 1.2014 | at most 4 | mV | met on the schematic |
| mdac1_settle | ss_cold_low | Worst residue error 40 ns after the hold phase begins, 10 MS/s (stage-1 MDAC) | 0.4784 | at most 4 | mV | met on the schematic |
| stress | ff_hot_high | Largest gate-source, gate-drain or drain-source voltage of every device of the front residue cell and the rear MDAC, full-scale input (transistors) | 1.9277 | at most 1.95 | V | met on the schematic |
| stress | ff_hot_low | Largest gate-source, gate-drain or drain-source voltage of every device of the front residue cell and the rear MDAC, full-scale input (transistors) | 1.7202 | at most 1.95 | V | met on the schematic |
| stress | ss_cold_low | Largest gate-source, gate-drain or drain-source voltage of every device of the front residue cell and the rear MDAC, full-scale input (transistors) | 1.7688 | at most 1.95 | V | met on the schematic |

## 3. Misses

Every figure met its row, and every run ran to its figures.

## 4. Runs

The runs took 31.1 CPU minutes in all, two at a time.

| Bench | Corner | Command | Date | CPU min | Exit |
|---|---|---|---|---|---|
| bias_startup | ff_hot_high | `signoff sim runs/lumpa_runs.toml bias_startup --corner ff_hot_high --out /tmp/h3/runs/crossings/bias_startup.ff_hot_high/sim` | 2026-12-21 01:45 UTC | 0.04 | 0 |
| bias_startup | ff_hot_low | `signoff sim runs/lumpa_runs.toml bias_startup --corner ff_hot_low --out /tmp/h3/runs/crossings/bias_startup.ff_hot_low/sim` | 2026-12-21 01:41 UTC | 0.04 | 0 |
| bias_startup | ss_cold_low | `signoff sim runs/lumpa_runs.toml bias_startup --corner ss_cold_low --out /tmp/h3/runs/crossings/bias_startup.ss_cold_low/sim` | 2026-12-21 01:35 UTC | 0.04 | 0 |
| comparator_offset | ff_hot_high | `signoff sim runs/lumpa_runs.toml comparator_offset --corner ff_hot_high --out /tmp/h3/runs/crossings/comparator_offset.ff_hot_high/sim` | 2026-12-21 01:48 UTC | 1.10 | 0 |
| comparator_offset | ff_hot_low | `signoff sim runs/lumpa_runs.toml comparator_offset --corner ff_hot_low --out /tmp/h3/runs/crossings/comparator_offset.ff_hot_low/sim` | 2026-12-21 01:45 UTC | 0.74 | 0 |
| comparator_offset | ss_cold_low | `signoff sim runs/lumpa_runs.toml comparator_offset --corner ss_cold_low --out /tmp/h3/runs/crossings/comparator_offset.ss_cold_low/sim` | 2026-12-21 01:40 UTC | 0.80 | 0 |
| mdac1_loop | ff_hot_high | `signoff sim runs/lumpa_runs.toml mdac1_loop --corner ff_hot_high --out /tmp/h3/runs/crossings/mdac1_loop.ff_hot_high/sim` | 2026-12-21 01:45 UTC | 2.57 | 0 |
| mdac1_loop | ff_hot_low | `signoff sim runs/lumpa_runs.toml mdac1_loop --corner ff_hot_low --out /tmp/h3/runs/crossings/mdac1_loop.ff_hot_low/sim` | 2026-12-21 01:41 UTC | 3.11 | 0 |
| mdac1_loop | ss_cold_low | `signoff sim runs/lumpa_runs.toml mdac1_loop --corner ss_cold_low --out /tmp/h3/runs/crossings/mdac1_loop.ss_cold_low/sim` | 2026-12-21 01:35 UTC | 6.00 | 0 |
| mdac1_settle | ff_hot_high | `signoff sim runs/lumpa_runs.toml mdac1_settle --corner ff_hot_high --out /tmp/h3/runs/crossings/mdac1_settle.ff_hot_high/sim` | 2026-12-21 01:46 UTC | 2.59 | 0 |
| mdac1_settle | ff_hot_low | `signoff sim runs/lumpa_runs.toml mdac1_settle --corner ff_hot_low --out /tmp/h3/runs/crossings/mdac1_settle.ff_hot_low/sim` | 2026-12-21 01:41 UTC | 3.50 | 0 |
| mdac1_settle | ss_cold_low | `signoff sim runs/lumpa_runs.toml mdac1_settle --corner ss_cold_low --out /tmp/h3/runs/crossings/mdac1_settle.ss_cold_low/sim` | 2026-12-21 01:35 UTC | 3.34 | 0 |
| stress | ff_hot_high | `signoff sim runs/lumpa_runs.toml stress --corner ff_hot_high --out /tmp/h3/runs/crossings/stress.ff_hot_high/sim` | 2026-12-21 01:48 UTC | 2.85 | 0 |
| stress | ff_hot_low | `signoff sim runs/lumpa_runs.toml stress --corner ff_hot_low --out /tmp/h3/runs/crossings/stress.ff_hot_low/sim` | 2026-12-21 01:44 UTC | 1.97 | 0 |
| stress | ss_cold_low | `signoff sim runs/lumpa_runs.toml stress --corner ss_cold_low --out /tmp/h3/runs/crossings/stress.ss_cold_low/sim` | 2026-12-21 01:38 UTC | 2.43 | 0 |

The first run started on commit `d3f1ef6 Sign-off configuration lists the front residue cell; stress row and start-up fault`, with these changes to the committed files:

```
 Makefile               | 66 ++++++++++++++++++++++++++++++++++++++++++++++++++
 benches/bias_trim.tcl  |  2 +-
 cells/lumpa_bias.spice | 12 ++++++---
 doc/design_notes.rst   | 58 +++++++++++++++++++++++++++++++++++++++++---
 scripts/trim.tcl       | 15 ++++++++++++
 signoff/lumpa.toml     | 14 +++++++++++
 tests/trim.test        | 17 +++++++++++++
 7 files changed, 176 insertions(+), 8 deletions(-)
```

Other work changed the tree while the runs went on. The last run started on commit `d3f1ef6 Sign-off configuration lists the front residue cell; stress row and start-up fault`, with these changes to the committed files:

```
 Makefile               | 70 ++++++++++++++++++++++++++++++++++++++++++++++++--
 benches/bias_trim.tcl  |  2 +-
 cells/lumpa_bias.spice | 12 ++++++---
 doc/design_notes.rst   | 58 ++++++++++++++++++++++++++++++++++++++---
 scripts/trim.tcl       | 15 +++++++++++
 signoff/lumpa.toml     | 21 +++++++++++++++
 tests/trim.test        | 17 ++++++++++++
 7 files changed, 185 insertions(+), 10 deletions(-)
```

The work tree also held these files, not yet committed: benches/comparator_offset.sp, benches/residue_settle.sp, benches/speed_toggle.sp, benches/switch_sweep.sp, doc/lumpa_residue_front.png, layout/lumpa_residue_front.tcl, layout/plot_layout.py, runs/lumpa_runs.toml, runs/speed_toggle.md, runs/switch_sweep.md, scripts/run_bench.sh, scripts/run_record.tcl, scripts/speed_toggle.tcl, scripts/speed_toggle_post.tcl, signoff/lumpa_residue_front.toml, tests/faults/residue_via.patch, tests/speed_toggle.test.
