# LUMPA staircase time step

The staircase decks run with a maximum step of 1 ns at 10 MS/s and 20 ns at
1 MS/s through the quiet parts of the clock phases, while the phase edges set
their own points. The sections below follow the steps used over time. This record compares the codes of those steps with runs
at a 0.2 ns maximum step, made outside CI with `signoff sim` at tt. Every
run below simulates the whole converter in transistors with the correction
logic in co-simulation, KLU and xtrtol = 7.

## 1. First converter, flip switches opened at the end of hold

The full 64-level staircase at 10 MS/s was run on the schematic of a work
tree on top of commit a4e5eb0 that already held the capacitor units, the
larger CMFB capacitor Cr and a first bootstrap redesign, but still the
1 kohm ladder segments. The front cell was not drawn yet. Runs other than A
start the common-mode control nodes near their settled values.

| Run | Maximum step | Warm-up | Error (LSB) | CPU (s) |
|---|---|---|---|---|
| A | 1 ns | 25 periods, no set start | 0.809 | 1027 |
| G | 1 ns | 8 periods | 0.784 | 949 |
| C | 5 ns | 8 periods | 0.784 | 706 |
| F | 10 ns | 8 periods | 0.745 | 704 |
| E | 5 ns, Gear integration | 8 periods | 1.314 | 1325 |
| H | 0.2 ns | 8 periods | 1.326 | 1560 |

Runs G and C gave the same 64 codes, and run A differed from them at two
levels. Run H differed at 23 of 64 levels, by one code each, and its error
exceeded the 1 LSB limit. The waveforms showed why: the flip switches
opened 0.6 ns after the early hold edge and dumped the bootstrap charge
into the stage output while the next stage's comparators and the flash
evaluated, so the decisions depended on the step. The steps of 1 ns and
5 ns were therefore not trusted, and the circuit was changed (design note
3.16).

## 2. Flip switches opened with the next sampling phase

Eight levels (k = 20 to 27, codes 80 to 111) were run on the schematic of
commit 9033832, whose flip switches opened at the end of hold, and of the
same commit with the switches opened as the next sampling phase begins.

| Circuit | Maximum step | Codes |
|---|---|---|
| switches opened at the end of hold | 5 ns | 80 85 90 95 96 101 106 111 |
| switches opened at the end of hold | 0.2 ns | 80 84 91 95 96 100 107 111 |
| switches opened with the next sampling phase | 5 ns | 80 85 90 95 96 101 106 111 |
| switches opened with the next sampling phase | 0.2 ns | 80 85 90 95 96 101 106 111 |

With the change both steps gave the ideal codes.

## 3. Whole staircases of the released circuit

The whole staircases were then run with the drawn front residue cell
(extracted netlist in stages 1 and 2), on the tree of commit c7e1ae2 with
the converter deck's control-node names of the extracted cell.

| Run | Step | Corner | Result | CPU (min) |
|---|---|---|---|---|
| 10 MS/s, `signoff sim` outside CI | 0.2 ns | tt | error 0.938 LSB; every code ideal but level 63, which reads 254 | 42.3 |
| 10 MS/s, clean-clone CI of e3d14b8 | 5 ns | ss_cold | error 0.908 LSB; every code ideal but level 0 (1) and level 63 (254) | 45.2 |
| 10 MS/s, clean-clone CI of e3d14b8 | 5 ns | ff_hot | error 0.908 LSB; the same two end levels | 80.8 |
| 10 MS/s, clean-clone CI of e3d14b8 | 5 ns | tt | error 0.908 LSB; the same as the 0.2 ns run but level 0, which reads 1 against 0 | 104.6 |
| 1 MS/s, `signoff sim` outside CI | 0.2 ns | tt | stopped by its 115-minute limit, no codes | 94 |
| 1 MS/s, clean-clone CI of e3d14b8 | 10 ns | tt | had not finished after 90 CPU minutes when this record was written | |

At tt the 5 ns step moved one code against the 0.2 ns step (level 0), so
the 5 ns step was wrong for the extracted cell. The 10 MS/s deck now uses
the 0.2 ns step, which also took less than half the CPU time.
The 1 MS/s staircase keeps its 10 ns step, and its comparison with 0.2 ns
is open.


## 4. Merged front cells and the KLU pivot threshold

The front cells are now simulated from Magic's netlist with the fingers of
each transistor merged (design note 4.13), and the converter decks set a
KLU pivot threshold of 0.1 (design note 4.14). The runs below were made
with `signoff sim` at tt outside CI, or are the clean-clone CI run of
commit 3ba8074, which shared the machine with other simulations.

| Run | Step | Levels | Result | CPU (min) |
|---|---|---|---|---|
| 10 MS/s, `signoff sim` on the tree of commit bcd84c4 (merged cells, default threshold) | 0.2 ns | 64 | error 0.938 LSB; every code ideal but level 63 (254), the same codes as the unmerged run of section 3 | 25.7 |
| 10 MS/s, ngspice on the deck that `signoff sim` wrote, cut to four levels (merged cells, threshold 0.1) | 0.2 ns | 4 | 0 5 10 15 | 7.8 |
| 10 MS/s, the same four levels | 1 ns | 4 | 1 5 10 15 | 5.1 |
| 1 MS/s, clean-clone CI of 3ba8074 | 10 ns | 64 | error 0.908 LSB; every code ideal but level 0 (1) and level 63 (254) | 27.3 |
| 1 MS/s, `signoff sim` of commit 3ba8074 with the deck cut to its first 16 levels and a 0.2 ns step | 0.2 ns | 16 | 0 5 10 15 16 21 26 31 32 37 42 47 48 53 58 63 | 67.3 |

At 10 MS/s the 1 ns step moved level 0 (1 against 0), so the deck keeps
0.2 ns. At 1 MS/s the 10 ns step of CI agrees with the 0.2 ns step at
levels 1 to 15 and moves level 0 in the same way (1 against 0). The 0.2 ns
run of all 64 levels at 1 MS/s would take about 200 CPU minutes and was
not made, so levels 16 to 63 are not compared. Level 0 is the first
conversion after the warm-up and lies at the bottom of the range, where
every residue is near full scale; its code following the step means that
the CI step at 1 MS/s is not shown to be right there, and the comparison
stays open.

## 5. Wider front OTA and loaded flash inputs

The front OTA was widened (design note 3.18) and each flash input first
given a rear stage's sampling capacitance, about 240 fF (design note 2.5).
On that tree, on top of commit 52cda62, the whole 10 MS/s staircase was run with `signoff sim`
at every corner with the 0.2 ns step, and with ngspice on each of the
decks that `signoff sim` wrote, changed only to a 1 ns step. The 1 MS/s
staircase was run with `signoff sim` at tt with its 10 ns step. The
machine ran eight simulations at once, so the times are wall-clock
minutes of a loaded machine.

| Run | Step | Corner | Result | Minutes |
|---|---|---|---|---|
| 10 MS/s, `signoff sim` | 0.2 ns | tt | every code ideal (0 to 255), error 0.000 LSB | 36.0 |
| 10 MS/s, `signoff sim` | 0.2 ns | ss_cold | every code ideal, error 0.000 LSB | 36.9 |
| 10 MS/s, `signoff sim` | 0.2 ns | ff_hot | every code ideal, error 0.000 LSB | 34.5 |
| 10 MS/s, ngspice on the same deck | 1 ns | tt | the same 64 codes | 23.1 |
| 10 MS/s, ngspice on the same deck | 1 ns | ss_cold | the same 64 codes | 25.1 |
| 10 MS/s, ngspice on the same deck | 1 ns | ff_hot | the same 64 codes | 21.8 |
| 1 MS/s, `signoff sim` | 10 ns | tt | every code ideal, error 0.000 LSB | 24.5 |

The 1 ns and 0.2 ns steps give the same 64 codes at all three corners, so
the 10 MS/s deck now runs with 1 ns. Before the flash inputs were loaded,
the same 0.2 ns run at ss_cold read twelve levels one code off (1.221 LSB)
while its 1 ns run read every code ideal but the two end levels (1 and
254). With the loaded inputs the end levels read 0 and 255 at both steps,
so the flash kickback, which the 0.2 ns step resolves and the 1 ns step
smears, is the likely cause of the step dependence of sections 3 and 4 and
of the end levels read there.

On the same tree the 1 MS/s staircase was run with ngspice at a 0.2 ns
step in four parts of 16 levels each (levels 0 to 15, 16 to 31, 32 to 47
and 48 to 63), each on the deck that `signoff sim` wrote, changed only in
its step, its number of levels and the offset of its levels. Each part
starts with the warm-up of the whole deck, so the first level of each part
is the first conversion after a warm-up. The parts took about 63 minutes
each, four at a time, and read 0 5 10 15 16 21 26 31 32 37 42 47 48 53 58
63, 64 69 74 79 80 85 90 95 96 101 106 111 112 117 122 127, 128 133 138
143 144 149 154 159 160 165 170 175 176 181 186 191 and 192 197 202 207
208 213 218 223 224 229 234 239 240 245 250 255: every code ideal and the
same as the 10 ns run above. The 10 ns step of CI is kept.

The flash inputs were then given about 1 pF each (commit 7e8a52f). On that
commit the typical 10 MS/s staircase was run again with `signoff sim` (the
1 ns step of CI) and with ngspice on the same deck changed to 0.2 ns.

| Run | Step | Corner | Result | Minutes |
|---|---|---|---|---|
| 10 MS/s, `signoff sim` | 1 ns | tt | every code ideal (0 to 255), error 0.000 LSB | 23.1 |
| 10 MS/s, ngspice on the same deck | 0.2 ns | tt | the same 64 codes | 37.3 |

## 6. Cost trials on commit 85d5275

The ss_cold 10 MS/s staircase took 21.0 to 21.8 CPU minutes in CI, over
the aim of 20 minutes for one run. The trials below were made outside CI.
The first ones ran ngspice on the ss_cold deck that `signoff sim` wrote, cut
to its warm-up and eight levels, with `rusage` after the run, four or
six simulations at a time.

| Trial | Timepoints (rejected) | Iterations | Codes | CPU s |
|---|---|---|---|---|
| 1 ns step, as CI | 6,846 (2,070) | 38,434 | 0 5 10 15 16 21 26 31 | 341 |
| 2 ns step | 6,159 (2,137) | 36,831 | the same | 319 |
| 2 ns step, itl4 = 30 | 6,159 (2,137) | 36,831 | the same | 291 |
| 2 ns step, xtrtol = 10 | 5,205 (1,556) | 31,490 | 0 5 11 15 16 20 26 31 | 252 |

The iteration limit changed no point, so the 10 % between its two runs is
the load of the machine. A looser truncation tolerance moved two codes and
was dropped. The 1 MS/s deck cut the same way took 346 s at 10 ns and
333 s at 20 ns, with the same eight codes.

The whole staircases were then run with `signoff sim` on the changed decks,
six at a time beside the speed-toggle record.

| Run | Step | Corner | Result | Wall-clock minutes |
|---|---|---|---|---|
| 10 MS/s | 2 ns | ss_cold | every code ideal, error 0.000 LSB | 20.0 |
| 10 MS/s | 2 ns | tt | stopped unfinished | over 30 |
| 10 MS/s | 2 ns | ff_hot | stopped unfinished | over 30 |
| 1 MS/s | 20 ns | tt | every code ideal, error 0.000 LSB | 19.6 |
| 1 MS/s | 20 ns | ss_cold | every code ideal, error 0.000 LSB | 21.1 |
| 1 MS/s | 20 ns | ff_hot | every code ideal, error 0.000 LSB | 16.9 |

At tt and ff_hot the 2 ns step made the 10 MS/s run longer than the 19 to
20 minutes of the 1 ns step in CI, as the 5 ns step did before (design
note 4.12), so the 10 MS/s deck keeps 1 ns. The 1 MS/s deck now runs at
20 ns, which gave the same 64 codes at every corner as its 10 ns step in CI
and as the 0.2 ns runs of section 5 (those on the tree with 240 fF flash
loads). The ss_cold 10 MS/s run stays over the aim of 20 CPU minutes.
