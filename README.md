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

## 1. Results

The figures below come from the sign-off run of the clean-clone CI of
commit 499cefa (`bash .ci/run` in a fresh clone with an empty HOME and a
copy of the shared documents beside it, 8 cores, started 2026-12-22 14:35 UTC),
read from its run folders and its report. It ended with SIGNOFF PASS for
lumpa.toml (29 of 29 rows, 4 of 4 faults) and for lumpa_residue_front.toml,
and .ci/run with 233 passed, 0 failed. Stages 1 and 2 of every converter bench simulate
the extracted netlist of the drawn front residue cell, with the fingers of
each transistor merged (section 1.2). The rear stages, the flash, the bias
generator, the ladder and the clock generator are simulated from their
schematics with estimated wire loads. The model rows come from the
real-number model, whose parameters come from block runs of those same
netlists at the corner and mismatch sample of the run (section 1.3). The
table gives the worst value at each corner, over three mismatch samples for
the model rows, ten samples at 1.7 V and 1.9 V for the bias rows and 30
samples for the comparator offset.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Staircase error, 10 MS/s (transistors) | 1 LSB | 0.000 LSB | 0.000 LSB | 0.000 LSB |
| Staircase error, 1 MS/s (transistors) | 1 LSB | 0.000 LSB | | |
| Model against transistor codes, 10 MS/s staircase | 1 LSB | 0 | 0 | 0 |
| DNL by sine histogram, 3 samples (model) | 0.6 LSB | 0.133 LSB | 0.121 LSB | 0.265 LSB |
| Missing codes, 3 samples (model) | 0 | 0 | 0 | 0 |
| SNDR, 3 samples, stretch (model, noise from .noise) | 47 dB | 49.35 dB | 49.39 dB | 49.06 dB |
| Power, 10 MS/s (transistors) | 12 mW | 3.13 mW | | |
| Power, 1 MS/s (transistors) | 1.8 mW | 0.73 mW | | |
| Stage-1 OTA DC gain, 10 MS/s bias (extracted) | 60 dB | 67.6 dB | 67.9 dB | 64.1 dB |
| Stage-1 OTA DC gain, 1 MS/s bias (extracted) | 60 dB | 66.0 dB | 65.2 dB | 64.0 dB |
| Hold-loop phase margin, 10 MS/s (extracted) | 60 deg | 87.1 deg | 93.9 deg | 85.2 deg |
| Hold-loop phase margin, 1 MS/s (extracted) | 60 deg | 87.0 deg | 89.1 deg | 86.5 deg |
| Stage-1 residue error 40 ns into hold (extracted) | 4 mV | 0.82 mV | 0.83 mV | 1.67 mV |
| Bias start-up (schematic) | 10 us (2 us at tt) | 1.79 us | 1.99 us | 1.62 us |
| Bias error after trim, 27 C (schematic), all corners | 5% | -3.12 to 1.79% over 60 samples | | |
| Comparator trip-point error with ladder, 30 samples, input common mode at VCM and VCM +- 15 mV (project row, schematic) | 62.5 mV | 26.6 mV | 29.1 mV | 24.7 mV |
| Device stress, six residue cells, full scale to 0.60/1.20 V single-ended, after the power-up (project row) | 1.95 V | 1.901 V | 1.748 V | 1.929 V |
| Device stress from a 1 us supply ramp, no initial condition, to the end of eight conversions (project row) | 1.95 V | 1.908 V | 1.816 V | 1.928 V |
| Time from the ramp to the first of all right codes, warm-up on inputs from +0.13 to +0.5 V (project row) | 5 us | 1.26 us | 1.66 us | 1.16 us |
| Largest node excursion beyond a rail, bootstrapped nodes aside, from the ramp on (project row) | 0.3 V | 0.248 V | 0.269 V | 0.266 V |
| Residue common mode against VCM as the next stage decides, 10 MS/s (project row) | 15 mV | 8.7 mV | 8.4 mV | 12.1 mV |
| Residue common mode, 1 MS/s (project row) | 15 mV | 7.2 mV | | |
| OTA reference dip at a speed change (project row, schematic) | 5% | 0.36% | 0.39% | 0.29% |
| Conversions after the change back to 10 MS/s until every code is right (project row) | 3 | 0 | | |
| Logic testbench failures (RTL) | 0 | 0 | | |
| Output bits unknown after reset (RTL, Icarus) | 0 | 0 | | |
| Setup and hold slack, slow and fast corners, 5% derate (routed logic) | 0 ns | 8.389 ns and 0.145 ns | | |
| Violations after detailed routing (routed logic) | 0 | 0 | | |

The 64 staircase levels sit on code centres, level k at the centre of code
4k + (k mod 4), and a staircase's error is the largest distance of a code
from the least-squares line of codes against levels, in LSB of input. On
these levels an ideal converter reads 0 LSB and a code one off reads
about 1 LSB. At 10 MS/s every code of the run lay on its ideal code at every
corner, and the model gives the same 64 codes at every corner. At 1 MS/s
the run read 0.000 LSB at tt, but the transitions near the top of the
range lie close to half an LSB from ideal. In a run of the same levels at
tt from a supply ramp, with each stage bit loading a standard-cell buffer,
a level near the top of the range read one code off at 1 MS/s, inside the
limit.

The device stress rows were open at ff_hot in the clean-clone CI of commit
308d193 (2.014 V under overrange, 2.025 V from power-up). Those peaks were
the ringing of the trapezoidal rule at the clock edges, one time point
below ground with the current changing sign at every point; the stress
bench now damps the rule (ngspice's xmu = 0.4) and keeps its 0.2 ns step
(design note 3.29). The
datasheet, `doc/datasheet.rst`, gives these figures with their minimum and
maximum and the model's parameters, and its curves are PNG files in `doc/`
made by `make plots` (section 2). The open items are in `signoff/pending`
and in section 5.

### 1.1 Safe operation

Each bench below starts from the state that a chip starts in, or drives
what a column converter sees, and prints a project row.

| Case | Bench | What it does |
|---|---|---|
| power-up | stress, staircase_10msps | both start from a ramp of the supply, pins and references from 0 V in 1 us with no initial condition, clocks from 1.01 us. The stress bench judges every device of the six residue cells from t = 0 to the end of eight full-scale conversions (powerup_stress_v); the staircase converts 24 warm-up conversions of its upper levels 40 to 63 (inputs from +0.13 V to +0.5 V), then the 64 levels, and gives the time to the first conversion from which every code is right (powerup_us). That time holds for this warm-up. In a run at ss_cold, inputs that alternated across the range still converted more than one code off after 1.66 us |
| overrange | stress | after its power-up, full scale, 2% over full scale and 0.60 against 1.20 V single-ended, each sign, one conversion each and alternating; every device of the six residue cells (stress_v), and every node of the six stages, the flash and the clock generator from t = 0 (rail_v) |
| speed change | speed_dip, staircase_1msps | the bias generator across both speed edges (speed_dip_pct); the 1 MS/s staircase warms up at 10 MS/s, changes to 1 MS/s, converts four conversions of level 0 and its 64 levels, and ends with a change back to 10 MS/s and eight full-scale and near-threshold levels (speed_recovery) |
| common mode | both staircases | every residue's common mode against tap 4 as the next stage decides, over all levels (cm_error_mv) |

The settling bench, the model's block runs, the 1 MS/s staircase and the
speed toggle start the CMFB control nodes near their running level with .ic
to save warm-up time, and say so in their decks; the power-up is judged by
the stress bench and the 10 MS/s staircase, which start from the ramp.

### 1.2 Front residue cell

The front OTA and MDAC are drawn as one cell by the Magic script
`layout/lumpa_residue_front.tcl` from the kit's device generators. Its own
configuration, `signoff/lumpa_residue_front.toml`, checks DRC (KLayout and
Magic), LVS and extraction, and holds the residue settling of the cell
alone, driven by bench clocks, at its own three corners. Its planted fault
(a missing via row in the capacitor array) is caught by LVS. Its whole
sign-off in the clean-clone CI run of section 1 ended with SIGNOFF PASS,
and the figures of the table below come from that run and its extraction.
Its extraction check matches the merged netlist to the schematic, device
by device, with mult equal to m on every merged line, so that a merged
device carries the mismatch of all its fingers.

| Figure | Value | Source |
|---|---|---|
| Size | 670.6 by 100.5 um, 67,418 um2 by the sign-off's count | layout |
| Unbalanced coupling, output or feedback terminal to a summing node | no coupling element in the extracted netlist | extracted layout |
| Coupling of a clock into the CMFB control node or its capacitor plates | he and se within 0.2 fF of each other on each | extracted layout |
| Residue error of the cell alone, 40 ns into hold | 1.00 to 1.56 mV over the three corners | extracted layout |

Every capacitor is built from one 125 fF unit, eight units in a
common-centroid array inside a ring of 16 dummy units, and the input pair
is split into an ABBA pattern between dummies. The CMFB control node, the
control-side plates of its capacitors and seb lie on tracks between vss
shields (design notes 3.19 and 3.27). A picture of the layout is
`doc/lumpa_residue_front.png`, made by `make layout-png`.

### 1.3 Real-number model

`model/lumpa_model.sv` is the converter as equations: each stage decides on
its input against two thresholds and passes on gain·v − D·weight·vref +
offset, with its noise added at its input, and the decisions reach the
product correction logic, `rtl/lumpa_correct.sv`, at the instants the
converter gives them. The command bench `model` (`benches/model.tcl`) makes
three block runs at its corner and mismatch sample through the netlist that
signoff gives it (`scripts/model_blocks.tcl`), one after another: the six
residue stages with the core's bias generator, ladder and clock generator,
held levels and the decisions of ideal comparators applied through each
stage's late hold phase, whose residues give each stage's gain, DAC weight
and offset by a least-squares fit (`scripts/model_fit.tcl`); a successive
approximation of
every comparator's trip point with the ladder; and .noise of a front and a
rear stage held in the sampling phase, integrated to the sampled kT/C noise.
It then runs the model in Icarus on a coherent sine of 65,536 conversions
2% over full scale for the sine histogram (`scripts/sine_histogram.tcl`,
the arcsine method of the characterisation thesis, chapter 4) and on a
second record 0.5 dB below full scale for SNDR (a sine fit), because the
clipped peaks of the first would read as distortion. The 10 MS/s staircase
bench (`benches/staircase_10msps.tcl`) makes the same block runs without
noise and runs the model on its own 64 levels for `code_diff_lsb`.

The planted circuit fault `tests/faults/front_dac_ref.patch` ties the NMOS
half of one +VREF switch of the front cell to vrefn, in the schematic and
the layout script alike, so that LVS still passes and only the model sees
it. Its faulted runs take as long as clean ones, so its `[[fault]]` entry
runs in CI against model_missing_codes. It replaced a fault that left one
Cf unit unconnected, whose clipping runs took about 6 CPU minutes each and
ran at a release only (`runs/model_fault.md` records that fault).

### 1.4 Correction logic

The self-checking testbench `benches/logic_tb.sv` drives stage decisions
and flash outputs into `rtl/lumpa_correct.sv` at the instants the
converter gives them, with its own reference sum, and checks code, valid
and error on 6,497 conversions: every stage value with the forbidden state
in each stage, every flash pattern, codes 0 and 255, all 4,096 stage
combinations, 2,400 seeded random conversions and eight resets, mid-run
ones included. It drives the logic of the model directly, not the model's
analog stages. `benches/logic_reset_tb.sv` counts output bits that are x or
z after reset. `scripts/flow.sh` runs the kit's OpenROAD flow on the logic
for sky130hd with phi1 and phi2 as clocks at 100 ns, 50 ns apart, and times
the routed design at the slow and fast Liberty corners with a 5% derate
(`flow/lumpa_correct/`). Two planted logic faults (an even-stage delay one
period short, the forbidden state passed through) are caught by the
testbench in every CI run.

### 1.5 Records outside CI

The runs below are recorded in `runs/`, each with its command, date and
commit.

| Record | What was run | Result |
|---|---|---|
| `runs/speed_toggle.md` | the whole converter at 10, 1 and 10 MS/s at tt, ss_cold and ff_hot, converting the eight full-scale and near-threshold levels (extracted front cells, schematic elsewhere), by `make speed-toggle` on commit 1aae361, whose cells are those of the run of section 1 | every code right from the second conversion (tt, ff_hot) or first (ss_cold) after the change to 1 MS/s and from the first (tt, ss_cold) or second (ff_hot) after the change back; the stage-1 common mode is up to 340 mV from its settled value at the first conversion after a change and finds no 2 mV settled state at any corner |
| `runs/switch_sweep.md` | on-resistance of the flip, sampling and DAC switches over 0.6 to 1.2 V at ss_cold (schematic), on commit 8b29e18 | every switch within its budget: flip 0.241 kohm against 1, sampling gates 4.82 and 9.62 kohm against 5 and 10, DAC 0.505 kohm |
| `runs/trim_mirror_mult.md` | bias_trim with 30 mismatch samples at each corner, before and after mult on the bias cell's unit lines and the speed switches (schematic) | ib1/imon sigma 0.36 to 0.44% at every corner, three sigma plus the worst trim residual at most 3.63% before and 3.36% after |
| `runs/trim_mirror_30.txt` | bias_trim with 30 mismatch samples at each corner (schematic), before the changes above | mirror ratio sigma 0.44% at every corner |
| `runs/crossings.md` | the shortest bench of each block at the crossings of the corner ranges, on an earlier tree (extracted front cells, schematic elsewhere) | every row met at every crossing but the typical start-up goal (2.004 us at ss_cold_low against 2); not repeated on this tree (section 5) |
| `runs/step_check.md` | staircases with a 0.2 ns maximum step against the CI step, and the cost trials of the steps | every code ideal and the same as with the CI step on earlier trees; not repeated on this tree |
| `runs/model_fault.md` | the former front-cell fault (one Cf unit unconnected) against the model rows, at tt and ss_cold | every run that gave a figure missed model_missing_codes |

## 2. Use

Two commands do all the set-up on a fresh machine of this project's image.
The first runs the main job, the typical 10 MS/s staircase through the whole
converter from power-up with the model on the same levels, and prints its
64 codes, its error, the power-up time and the model's difference; while
it runs (about 20 minutes) it prints the simulated time of the staircase
and the step of the model's block runs beside it every 30 s. The second runs the Tcl tests and the sign-off of every
configuration in `signoff/`.

    make sim
    make check

`make` builds the correction logic for co-simulation, the layout of the
front residue cell (`make layout`, Magic) and the netlist that the benches
simulate for it (`make extracted`: the sign-off's extraction of that
layout, with the fingers of each transistor merged into one line by
`scripts/merge_fingers.tcl`). Missing Debian packages (make, tcl, tcllib)
are installed by `scripts/deps.sh`, and `.ci/run` installs procps for its
CPU report. The machine image provides ngspice 45 with Icarus
co-simulation, Icarus Verilog, the OpenROAD flow under `$FLOW_HOME`,
ImageMagick, the SKY130 PDK under `$PDK_ROOT` and the sign-off command.

`make plots` draws the datasheet's curves from the last sign-off run of
`signoff/lumpa.toml`. The production trim code is chosen by
`tclsh scripts/trim_code.tcl` from measured imon currents
(`doc/trim_procedure.rst`).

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
| `model/` | real-number model of the converter and its sine and level testbench |
| `flow/` | OpenROAD settings and constraints of the correction logic |
| `benches/` | ngspice decks, the co-simulation wrapper, the command benches and the logic testbenches |
| `scripts/` | staircase, sine-histogram, model-fit, stress, trim and CPU measurements in Tcl, the model's block runs, the flow and logic scripts, the plots, the finger merge and the tool set-up |
| `tests/` | Tcl tests of the measurements and the model, with their cases and the planted faults |
| `signoff/` | sign-off configurations, locked limits and open items |
| `runs/` | records of runs outside CI |
| `doc/` | datasheet, trim procedure, design review findings, design notes and the PNG curves |

## 4. Run time

CI prints the CPU minutes of every ngspice run that it starts, summed by
bench (`scripts/cpu_watch.sh` samples them every 2 s). The figures below
are from the last clean-clone CI, of commit 78eb85b, which after the run
of section 1 changed documents and rewrote two procedures without changing
the decks they write (8 cores, started 2026-12-23 07:30 UTC, 237 passed,
0 failed, SIGNOFF PASS for both configurations, every figure of the
sign-off equal to the run of section 1), in CPU minutes on one thread,
summed over the runs of each bench, faulted runs included. No other
simulation shared the machine during the run. The logic bench runs in
Icarus and the flow in OpenROAD, which the sampler does not count: the
logic takes about 2 CPU seconds and the flow about 1.9 CPU minutes
(measured with `/usr/bin/time` outside CI).

| Bench | Runs | CPU minutes |
|---|---|---|
| staircase_10msps (1 ns step, from a supply ramp, with the model's block runs beside it) | tt, ss_cold, ff_hot (20.3, 21.2 and 19.5 wall-clock minutes) | 60.9 |
| stress (from a supply ramp, 0.2 ns step, every device and every node) | tt, ss_cold, ff_hot (9.2, 9.6 and 9.2 wall-clock minutes) | 26.6 |
| model, clean and with the planted DAC fault | 3 samples at each corner, each twice | 19.2 |
| staircase_1msps (20 ns step, with the speed changes) | tt | 17.9 |
| mdac1_loop (1 ns step) | tt, ss_cold, ff_hot | 11.1 |
| comparator_offset (three input common modes) | 30 samples at each corner | 6.8 |
| mdac1_settle (6 warm-up periods) | tt, ss_cold, ff_hot | 4.5 |
| residue_settle (front cell alone) | tt, ss_cold, ff_hot | 0.4 |
| speed_dip | tt, ss_cold, ff_hot | 0.3 |
| bias_trim | 20 samples at each corner | 0.1 |
| bias_startup | tt, ss_cold, ff_hot | 0.1 |
| all ngspice | | 147.8 |

`make check` took 1,571 s (26.2 minutes) of wall time on 8 cores: the
sign-off's specification check took 1,278 s, its faults 256 s, and the
front cell's configuration and the tests the rest. With the flow all of it
is about 150 CPU minutes of ngspice and OpenROAD, within the aims of 160
CPU minutes and 30 minutes. The same decks gave other figures in four
earlier clean-clone runs on this machine, with nothing else running:
commit 499cefa, the run of section 1, took 139.7 ngspice CPU minutes and
1,434 s, commit de27e17 136.0 CPU minutes and 1,453 s, commit 1a62c51
156.6 CPU minutes and 1,668 s, close to the aim of 160, and commit
4af6a9c 144.4 CPU minutes and 1,442 s. Each bench's CPU time moved
between these runs of the same decks by as much as a factor of 1.7
(mdac1_settle 5.3, 3.2, 4.2, 4.6 and 4.5 minutes, comparator_offset 5.3,
5.6, 8.0, 5.6 and 6.8), so the machine's speed varied between them; a
figure of one run is not a bound. A clean-clone CI of commit de27e17
pinned to two cores (`taskset -c 0,1 bash .ci/run`, 15:30 to 16:57 UTC,
alone on the machine) passed the same way, with SIGNOFF PASS for both
configurations, in 4,961 s (82.7 minutes) of make check and 146.2 ngspice
CPU minutes, against CI's limit of 120 minutes. The model's Icarus runs and histograms, which
the sampler does not count either, took about 23 seconds of a 64-second
model run at tt outside CI, so about 7 CPU minutes over its 18 runs. The 10 MS/s staircase is
the longest single run (21.2 wall-clock minutes at ss_cold). The sign-off
gives each of the four planted faults a quarter of the cores, so the
model fault's nine runs take two at a time, about 4 minutes after every
bench has ended, while the other three faults end within seconds.

Two changes brought CI within its aims (design notes 4.28 and 4.29). The
model's residue block run simulates the six residue stages with ideal
decisions in place of the whole core, about a third of the CPU time, with
the gains and weights of stages 1 and 2 within 1e-4 of the whole-core run
at tt, those of stages 3 to 6 within 1.4e-3, and every offset within
5 uV. The model bench runs its block runs
one after another, where it started three ngspice processes on the one
core that the sign-off gives a bench: with more ngspice processes than
cores every run took up to 1.4 times the CPU time. The clean-clone CI of
commit 1a94666, before both changes, took 214.1 ngspice CPU minutes and
2,307 s. Earlier cuts that were tried and not kept are in design notes
3.29 and 4.24 to 4.27: a longer step in the stress bench (it raised the
peaks) and in the whole-core decks (no shorter run), solver settings (each
moved residues by millivolts or flipped decisions), ten warm-up
conversions in place of 24 (the common mode was then still 41 mV from VCM
at ss_cold), and the damped trapezoidal rule in the staircases (one wrong
code at ff_hot together with the shorter warm-up). Every ngspice run uses
one thread. The staircase decks set the ngspice variable xtrtol to 7,
because a deck with a co-simulated block otherwise runs with trtol = 1.

## 5. Open points

Beyond the item of `signoff/pending` (the OTA's hold-phase noise in the
model), the following are open.

- The speed toggle's stage-1 output common mode finds no 2 mV settled
  band within its cycles at any corner (design note 4.19).
- The front decoder outputs couple to each other and to the late phases
  in the drawn front cell (up to 49 fF between two of them) and pass the
  rails by up to 0.27 V at ff_hot, inside the rail row's 0.3 V. Their
  output devices therefore pass 1.95 V even within the absolute maximum
  ratings.
- The flash comparators' kickback still pulls the positive side of the
  last residue about 21 mV down at ss_cold (design note 2.5). The
  staircases run without mismatch and the comparator offset row covers
  stage 1 only, so the flash decision under mismatch has not been
  simulated in transistors. The model's threshold runs do include the
  flash comparators' mismatch.
- The crossings and the step checks were not repeated on this tree; at the
  ff_hot_low crossing of an earlier tree the hold-loop phase margin at
  10 MS/s was 60.6 degrees against 60 (`runs/crossings.md`).
- At ff_hot a 10 MS/s staircase with the damped trapezoidal rule and 10
  warm-up conversions read code 189 for level 49 (197), an error that the
  correction cannot remove; each change alone gave every code right, and
  the level was not traced (design note 4.26).
