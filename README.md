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
commit e3d14b8 (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores,
started 2026-12-21 03:00 UTC), read from its run folders. The run had
not ended when this was written (section 4), so the verdict of its
sign-off is not given here. Stages 1 and 2 of
every converter bench, and the stage-1 benches, simulate the extracted
netlist of the drawn front residue cell. The rear stages, the flash, the
bias generator, the ladder and the clock generator are simulated from their
schematics with estimated wire loads. The table gives the worst value at
each corner, the range over ten mismatch samples at 1.7 V and 1.9 V for the
bias rows, and the worst of 30 samples for the comparator offset.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Staircase error, 10 MS/s (extracted front cells) | 1 LSB | 0.908 LSB (0.938 LSB with a 0.2 ns step, run outside CI) | 0.908 LSB | 0.908 LSB |
| Staircase error, 1 MS/s (extracted front cells) | 1 LSB | not finished in this run (section 4) | | |
| Power, 10 MS/s | 12 mW | 2.59 mW | | |
| Power, 1 MS/s | 1.8 mW | not finished in this run; 0.56 mW from VDD in the speed toggle record | | |
| Stage-1 OTA DC gain, 10 MS/s bias (extracted) | 60 dB | 67.1 dB | 68.0 dB | 64.5 dB |
| Stage-1 OTA DC gain, 1 MS/s bias (extracted) | 60 dB | 65.8 dB | 65.3 dB | 65.2 dB |
| Hold-loop phase margin, 10 MS/s (extracted) | 60 deg | 87.9 deg | 95.3 deg | 85.8 deg |
| Hold-loop phase margin, 1 MS/s (extracted) | 60 deg | 87.7 deg | 89.5 deg | 87.2 deg |
| Stage-1 residue error 40 ns into hold (extracted) | 4 mV | 1.40 mV | 3.31 mV | 1.41 mV |
| Bias start-up (schematic) | 10 us (2 us at tt) | 1.82 us | 2.11 us | 1.64 us |
| Bias error after trim, 27 C (schematic) | 5% | -2.73 to 1.16% | -2.97 to 2.17% | -3.12 to 1.69% |
| Bias error untrimmed, 27 C (reported) | | -8.6 to 12.5% | -19.3 to -0.8% | 7.0 to 31.3% |
| Bias drift from -20 C to 85 C (reported) | | 26.0 to 32.9% | 26.4 to 32.6% | 26.0 to 32.6% |
| Device stress, front cell (extracted) and rear MDAC (project row) | 1.95 V | 1.889 V | 1.768 V | 1.925 V |
| Comparator trip-point error with ladder, 30 samples (project row, schematic) | 62.5 mV | 22.2 mV | 22.2 mV | 22.2 mV |

Every staircase code lies on the ideal code but the end levels: level 63
reads 254 at every corner, and level 0 reads 1 at ss_cold and ff_hot. The
stage-1 output common-mode error at the first level is 44 mV at ss_cold
and 63 mV at ff_hot. The model rows (DNL, missing codes, SNDR, agreement)
and the logic bench, reset test and flow rows are not built yet, and every
such item is listed in `signoff/pending`.

### 1.1 Front residue cell

The front OTA and MDAC are drawn as one cell by the Magic script
`layout/lumpa_residue_front.tcl` from the kit's device generators. Its own
configuration, `signoff/lumpa_residue_front.toml`, checks DRC (KLayout and
Magic), LVS and extraction, and holds the residue settling of the cell
alone, driven by bench clocks, at its own three corners. Its planted fault
(a missing via row in the capacitor array) is caught by LVS. Its whole
sign-off, `signoff run signoff/lumpa_residue_front.toml` on the final
layout in the work tree at 04:51 UTC, ended with SIGNOFF PASS, and the
figures of the table below come from that run.

| Figure | Value | Source |
|---|---|---|
| Size | 574.5 by 97.8 um, 56,510 um2 by the sign-off's count | layout |
| Unbalanced coupling, output or feedback terminal to a summing node | no coupling element in the extracted netlist | extracted layout |
| Transistors | 227 in the extracted netlist (96 in the schematic, split into fingers) | extracted layout |
| Wiring capacitance | 3,470 fF | extracted layout |
| Residue error of the cell alone, 40 ns into hold | 0.87 to 1.16 mV over the three corners | extracted layout |

Every capacitor is built from one 125 fF unit, eight units in a
common-centroid array inside a ring of 16 dummy units, and the input pair
is split into an ABBA pattern between dummies. A picture of the layout is
`doc/lumpa_residue_front.png`, made by `make layout-png`.

### 1.2 Records outside CI

The runs below are recorded in `runs/`, each with its command, date and
commit.

| Record | What was run | Result |
|---|---|---|
| `runs/crossings.md` | the shortest bench of each block at the crossings of the corner ranges (schematic) | every measured row met; the loop bench at ff, 85 C, 1.9 V with passives high and the stress bench at ss, -20 C, 1.7 V with passives low gave no figure (section 5) |
| `runs/switch_sweep.md` | on-resistance of the flip, sampling and DAC switches over 0.6 to 1.2 V at ss_cold (schematic) | every switch within its budget, sampling gates 4.82 and 9.62 kohm against 5 and 10 |
| `runs/speed_toggle.md` | one speed toggle of the whole converter at tt (schematic) | recovery in 6 conversions to 1 MS/s and 12 back to 10 MS/s |
| `runs/trim_mirror_30.txt` | bias_trim with 30 mismatch samples at each corner (schematic) | mirror ratio sigma 0.44% at every corner, three sigma plus the worst trim residual at most 3.63% |
| `runs/step_check.md` | staircases with a 0.2 ns maximum step against the CI step | see the record |

## 2. Use

Two commands do all the set-up on a fresh machine of this project's image.
The first runs the main job, the typical 10 MS/s staircase through the whole
converter, and prints its 64 codes and its error. The second runs the Tcl
tests and the sign-off of every configuration in `signoff/`.

    make sim
    make check

`make` builds the correction logic for co-simulation and the layout of the
front residue cell (`make layout`, Magic). Missing Debian packages (make,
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
| `scripts/` | staircase, stress, trim and CPU measurements in Tcl, and the tool set-up |
| `tests/` | Tcl tests of the measurements, with their cases and the planted faults |
| `signoff/` | sign-off configurations, locked limits and open items |
| `runs/` | records of runs outside CI |
| `doc/` | design review findings, design notes and the layout picture |

## 4. Run time

CI prints the CPU minutes of every ngspice run that it starts, summed by
bench (`scripts/cpu_watch.sh` samples them every 2 s). The figures below are
from the clean-clone run of commit e3d14b8, in CPU minutes on one thread.
That run shared the machine with other simulations for its first half hour.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| staircase_10msps (5 ns step) | 104.6 | 45.2 | 80.8 |
| staircase_1msps | more than 108, unfinished at 04:50 | | |
| mdac1_loop | 9.0 | 16.1 | 8.0 |
| mdac1_settle | 6.9 | 7.4 | 7.5 |
| stress | 5.6 | 6.5 | 6.1 |
| comparator_offset (30 samples) | 0.8 | 1.0 | 0.8 |
| bias_trim (20 runs) | 0.0 | 0.1 | 0.1 |
| bias_startup | 0.0 | 0.0 | 0.0 |

The run had not finished after 110 minutes of wall time and more than
430 CPU minutes, when the 1 MS/s staircase was the last bench still
running, so its verdict was not seen. The aims are 30 minutes of wall
time, 160 CPU minutes in all and 20 for any one bench, and all three are
missed. The staircases with the extracted front cells set the cost, and a
machine with 2 cores would not finish within CI's 120 minutes. The
10 MS/s staircase now runs with a 0.2 ns maximum step, which took 42 CPU
minutes at tt outside CI, against 104.6 with the 5 ns step, and the 5 ns
step moved the code of level 0 (`runs/step_check.md`). Every
ngspice run uses one thread. The staircase decks set the ngspice variable
xtrtol to 7, because a deck with a co-simulated block otherwise runs with
trtol = 1.

## 5. Open points

Beyond the items of `signoff/pending`, the following are open.

- The CI cost is above its aims (section 4).
- The 1 MS/s staircase with a 0.2 ns step did not finish in 115 minutes, so
  its codes are not compared with the CI step.
- Two crossing runs gave no figure. The loop bench names the nets of the
  extracted front cell, which the crossing configuration does not draw,
  and the stress bench hit its time limit in a longer form that is no
  longer used.
