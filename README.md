# LUMPA

LUMPA is an 8-bit pipelined analog-to-digital converter IP on SKY130 for the
column readout of a CMOS image sensor. Six 1.5-bit stages with flip-around
MDACs and a 2-bit flash feed a digital correction that adds the overlapping
stage codes, so comparator offsets up to VREF/4 cost no linearity. It
converts at 10 MS/s for video and at 1 MS/s for preview, from a 1.7 V to
1.9 V supply, with a full scale of 1.0 V peak-to-peak differential. A
beta-multiplier bias generator with a pinned 4-bit trim sets every OTA
current. The front OTA and MDAC of stages 1 and 2 are one drawn cell,
lumpa_residue_front, whose extracted netlist every converter bench
simulates.

```
 vinp/vinn ── stage 1 ── stage 2 ── stage 3 ── stage 4 ── stage 5 ── stage 6 ── flash
              (front)    (front)    (rear)     (rear)     (rear)     (rear)     2 bit
                 │2         │2         │2         │2         │2         │2        │3
                 └──────────┴──────────┴─ correction logic ─┴──────────┴─────────┘
                                               │
 bias generator, reference ladder, clock generator      code[7:0], valid, error
```

## 1. Results

The figures below come from the sign-off run of the clean-clone CI of
commit 93942d6 (`bash .ci/run` in a fresh clone with an empty HOME and a
copy of the shared documents beside it, 8 cores, started 2026-12-21 15:33
UTC), read from its run folders and its report. Its verdict was SIGNOFF
OPEN for lumpa.toml (every failed item on the pending list) and SIGNOFF
PASS for lumpa_residue_front.toml, and .ci/run ended with 90 passed,
0 failed. Stages 1 and 2 of every converter bench, and the stage-1
benches, simulate the extracted netlist of the drawn front residue cell,
with the fingers of each transistor merged (section 1.1). The rear stages,
the flash, the bias generator, the ladder and the clock generator are
simulated from their schematics with estimated wire loads. The table gives
the worst value at each corner, the range over ten mismatch samples at
1.7 V and 1.9 V for the bias rows, and the worst of 30 samples for the
comparator offset.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Staircase error, 10 MS/s (extracted front cells) | 1 LSB | 0.000 LSB | 0.000 LSB | 0.000 LSB |
| Staircase error, 1 MS/s (extracted front cells) | 1 LSB | 0.000 LSB | | |
| Power, 10 MS/s | 12 mW | 3.17 mW | | |
| Power, 1 MS/s | 1.8 mW | 0.74 mW | | |
| Stage-1 OTA DC gain, 10 MS/s bias (extracted) | 60 dB | 68.3 dB | 68.6 dB | 65.7 dB |
| Stage-1 OTA DC gain, 1 MS/s bias (extracted) | 60 dB | 66.3 dB | 65.6 dB | 66.2 dB |
| Hold-loop phase margin, 10 MS/s (extracted) | 60 deg | 87.3 deg | 97.4 deg | 83.4 deg |
| Hold-loop phase margin, 1 MS/s (extracted) | 60 deg | 86.8 deg | 89.8 deg | 85.7 deg |
| Stage-1 residue error 40 ns into hold (extracted) | 4 mV | 0.78 mV | 0.83 mV | 1.05 mV |
| Bias start-up (schematic) | 10 us (2 us at tt) | 1.82 us | 2.11 us | 1.64 us |
| Bias error after trim, 27 C (schematic), all corners | 5% | -3.12 to 2.17% over 60 samples | | |
| Device stress, front cell (extracted) and rear MDAC (project row) | 1.95 V | 1.889 V | 1.768 V | 1.926 V |
| Comparator trip-point error with ladder, 30 samples (project row, schematic) | 62.5 mV | 22.2 mV (worst of 90) | | |

Every staircase code at every corner and at both rates lies on its ideal
code, from 0 to 255. The stage-1 output common-mode error at the first
level is 59 mV at tt, 50 mV at ss_cold and 76 mV at ff_hot (73 mV at
1 MS/s). The model rows (DNL, missing codes, SNDR, agreement) and the
logic bench, reset test and flow rows are not built yet, and every such
item is listed in `signoff/pending`.

### 1.1 Front residue cell

The front OTA and MDAC are drawn as one cell by the Magic script
`layout/lumpa_residue_front.tcl` from the kit's device generators. Its own
configuration, `signoff/lumpa_residue_front.toml`, checks DRC (KLayout and
Magic), LVS and extraction, and holds the residue settling of the cell
alone, driven by bench clocks, at its own three corners. Its planted fault
(a missing via row in the capacitor array) is caught by LVS. Its whole
sign-off in the clean-clone CI run of section 1 ended with SIGNOFF PASS,
and the figures of the table below come from that run. Its extraction
check matches the merged netlist to the schematic, device by device.

| Figure | Value | Source |
|---|---|---|
| Size | 624.3 by 96.9 um, 60,520 um2 by the sign-off's count | layout |
| Unbalanced coupling, output or feedback terminal to a summing node | no coupling element in the extracted netlist | extracted layout |
| Transistors | 259 transistor lines in Magic's netlist, dummies included, which `make extracted` merges into 85 device lines with m = fingers | extracted layout |
| Wiring capacitance | 3,711 fF in the merged netlist | extracted layout |
| Residue error of the cell alone, 40 ns into hold | 0.83 to 1.08 mV over the three corners | extracted layout |

Every capacitor is built from one 125 fF unit, eight units in a
common-centroid array inside a ring of 16 dummy units, and the input pair
is split into an ABBA pattern between dummies. A picture of the layout is
`doc/lumpa_residue_front.png`, made by `make layout-png`.

### 1.2 Records outside CI

The runs below are recorded in `runs/`, each with its command, date and
commit.

| Record | What was run | Result |
|---|---|---|
| `runs/crossings.md` | the shortest bench of each block at the crossings of the corner ranges (extracted front cells, schematic elsewhere) | every row met at every crossing but the typical start-up goal, a stretch row judged there outside tt (2.004 us at ss_cold_low against 2); the 10 MS/s phase margin at ff_hot_low is 60.6 deg against 60 (section 5) |
| `runs/switch_sweep.md` | on-resistance of the flip, sampling and DAC switches over 0.6 to 1.2 V at ss_cold (schematic) | every switch within its budget, sampling gates 4.82 and 9.62 kohm against 5 and 10 |
| `runs/speed_toggle.md` | one speed toggle of the whole converter at tt (extracted front cells, schematic elsewhere) | every code right from the third conversion after each change; the common mode meets no 2 mV settled state (section 5) |
| `runs/trim_mirror_30.txt` | bias_trim with 30 mismatch samples at each corner (schematic) | mirror ratio sigma 0.44% at every corner, three sigma plus the worst trim residual at most 3.63% |
| `runs/step_check.md` | staircases with a 0.2 ns maximum step against the CI step | every code ideal and the same as with the CI step: 10 MS/s (1 ns in CI) at tt on the final tree and at every corner on the tree with 240 fF flash loads, 1 MS/s (10 ns in CI) at tt on that tree (section 5) |

## 2. Use

Two commands do all the set-up on a fresh machine of this project's image.
The first runs the main job, the typical 10 MS/s staircase through the whole
converter, and prints its 64 codes and its error. The second runs the Tcl
tests and the sign-off of every configuration in `signoff/`.

    make sim
    make check

`make` builds the correction logic for co-simulation, the layout of the
front residue cell (`make layout`, Magic) and the netlist that the benches
simulate for it (`make extracted`: the sign-off's extraction of that
layout, with the fingers of each transistor merged into one line by
`scripts/merge_fingers.tcl`). Missing Debian packages (make,
tcl) are installed by `scripts/deps.sh`, and `.ci/run` installs procps for
its CPU report. The
machine image provides ngspice 45 with Icarus co-simulation, Icarus Verilog,
the SKY130 PDK under `$PDK_ROOT` and the sign-off command.

The project needs the sign-off command `signoff`, which judges the benches
against the locked limits in `signoff/lumpa.limits.toml`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is on the list of open items, `signoff/pending`, which CI
prints.

## 3. Contents

The table below lists the parts of the project.

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE, one block a file, and the parents (stages, flash, core) |
| `layout/` | Magic script of the front residue cell and the script of its picture |
| `rtl/` | correction logic in SystemVerilog |
| `benches/` | ngspice decks, the co-simulation wrapper and the command benches |
| `scripts/` | staircase, stress, trim and CPU measurements in Tcl, the finger merge of the extracted netlist, and the tool set-up |
| `tests/` | Tcl tests of the measurements, with their cases and the planted faults |
| `signoff/` | sign-off configurations, locked limits and open items |
| `runs/` | records of runs outside CI |
| `doc/` | design review findings, design notes and the layout picture |

## 4. Run time

CI prints the CPU minutes of every ngspice run that it starts, summed by
bench (`scripts/cpu_watch.sh` samples them every 2 s). The figures below are
from the clean-clone run of commit 93942d6 (section 1), in CPU minutes on
one thread, summed over the runs of each bench. For its first 7 minutes one
other simulation shared the machine. The minutes of a single staircase run
are wall-clock minutes between its deck and its result in the run folders,
on one thread.

| Bench | Runs | CPU minutes |
|---|---|---|
| staircase_10msps (1 ns step) | tt, ss_cold, ff_hot (19.9, 21.8 and 18.8 wall-clock minutes) | 60.0 |
| staircase_1msps (10 ns step) | tt | 21.2 |
| mdac1_loop | tt, ss_cold, ff_hot | 17.2 |
| mdac1_settle | tt, ss_cold, ff_hot | 12.0 |
| stress | tt, ss_cold, ff_hot | 11.8 |
| comparator_offset | 30 samples at each corner | 1.6 |
| residue_settle (front cell alone) | tt, ss_cold, ff_hot | 0.6 |
| bias_trim | 20 samples at each corner | 0.1 |
| bias_startup | tt, ss_cold, ff_hot | 0.1 |
| all | | 124.7 |

`make check` took 1,352 s (22.5 minutes) of wall time. On 2 cores the 125
CPU minutes need about 63 minutes, within CI's 120. Two of the aims are
met (125 CPU minutes against 160, and 22.5 minutes of wall time against
30 on 8 cores), and the third is missed by two runs: the 10 MS/s staircase
at ss_cold took 21.8 minutes on its one thread and the 1 MS/s staircase
21.2 CPU minutes, against 20 for any one run. A second clean-clone run,
of commit 4cd1287 (only this file and the records had changed), gave the
same figures in 1,319 s of wall time and 124.1 CPU minutes, with 10 MS/s
runs of 19.0, 21.0 and 18.1 wall-clock minutes and 20.6 CPU minutes for
the 1 MS/s staircase. Against the clean-clone run before (177.8 CPU
minutes, 2,101 s), the 10 MS/s staircases run with a 1 ns step, which
gives the same 64 codes as 0.2 ns at every corner now that the flash
kickback is absorbed (`runs/step_check.md` section 5), and the stress run
at ss_cold finds its operating point. Earlier the merged fingers of the
front cells (design note 4.13) and a KLU pivot threshold of 0.1 (design
note 4.14) had cut the cost. Every ngspice run uses one thread. The
staircase decks set the ngspice variable xtrtol to 7, because a deck with
a co-simulated block otherwise runs with trtol = 1.

## 5. Open points

Beyond the items of `signoff/pending`, the following are open.

- The CI cost is above one of its aims: the 10 MS/s staircase at ss_cold
  and the 1 MS/s staircase each take a little more than 20 CPU minutes
  (section 4).
- The flash comparators' kickback still pulls the positive side of the
  last residue about 21 mV down at ss_cold, which leaves 28 mV between it
  and tap 6 for a residue of 0.70 VREF (design note 2.5). The staircases run
  without mismatch and the comparator offset row covers stage 1 only, so
  the flash decision under mismatch has not been simulated. A preamplifier
  or a sampled flash input would remove the kick from the decision.
- At the ff_hot_low crossing the hold-loop phase margin at 10 MS/s is
  60.6 degrees against the 60 of its row (`runs/crossings.md`), down from
  73.3 before the front OTA was widened, most likely because its
  unity-gain frequency rose while the folding-node pole stayed. The row is
  met.
- The 1 MS/s staircase with a 0.2 ns step was run in four parts of 16
  levels on the tree whose flash inputs carried 240 fF, where it read the
  same 64 ideal codes as the 10 ns step. It was not repeated on the final
  tree with 1 pF (`runs/step_check.md` section 5).
- The speed toggle of the extracted converter (`runs/speed_toggle.md`, run
  of 18:13 UTC on the deck and scripts of commit 3320550) gives every code
  right from the third conversion after the change to 1 MS/s and after the
  change back to 10 MS/s. Its stage-1 output common mode still moves by up
  to 3.7 mV (1 MS/s) and 5.0 mV (10 MS/s) between the last two cycles of
  four, so the record's 2 mV band finds no settled state and the run ends
  with exit status 1 (design note 4.19). The deck now starts from the
  state of the staircases and ramps its input from mid-scale, because its
  operating point did not converge (design note 4.18).
- The switch on-resistance sweep was made on the schematic before the front
  cell was drawn (`runs/switch_sweep.md`), and the switches have not
  changed since.
