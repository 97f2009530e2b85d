# LUMPA bias mirror matching with mult on the unit lines

The SKY130 models scale every mismatch term by 1/sqrt(l·w·mult), and mult
changes nothing else, so a line with m = N and mult left at 1 carries the
mismatch of a single unit. The bias cell now writes mult = N beside m = N on
every unit line (the beta-multiplier pair Xcp1 and Xcp2, Xcn2, the master
mirror units Xmb and Xmt0 to Xmt3, and Xvp). In the same change the
three-quarter output legs are switched in drain and source with their gates
kept on nm, and imon has always-on twins of those switches. This record
gives the ib1/imon matching and the trim residual before and after, from
30 mismatch samples a corner. All figures come from schematic simulation in
transistors.

## 1. Runs

The runs were made outside CI with the commands of `make trim-mirror`,
with the output kept outside build/:

    signoff sim signoff/lumpa.toml bias_trim --corner CORNER --samples 30 --out DIR

The conditions are listed below.

| Item | Value |
|---|---|
| Date | 2026-12-21, 23:17 UTC before the change, 23:32 UTC after it |
| Commit | e753e3c, with the working-tree change to lumpa_bias |
| Corners | tt, ss_cold and ff_hot processes and passives, each at 27 C and at 1.7 V and 1.9 V |
| Trim point | code chosen at 1.8 V and 27 C, imon held at 0.9 V |
| Samples | 30 a corner, sample n with seed n (1 to 30) |
| CPU time | 72 s before and 75 s after, for the 180 runs of each |

A control run with only the mult lines added (the original speed switching
kept) was made from a copy of the configuration whose schematic path points
at that cell. Each set was also run with 100 samples at tt.

## 2. Results

The mirror error is 100 (ib1 / imon − 1) at the trimmed operating point,
and the residual is the error of imon at the chosen code at 1.8 V. The
table below gives the sigma of the mirror error over the 30 samples, in
percent, at 1.7 V and 1.9 V.

| Corner | Before | mult only | After |
|---|---|---|---|
| tt | 0.437, 0.438 | 0.436, 0.437 | 0.365, 0.368 |
| ss_cold | 0.434, 0.436 | 0.435, 0.436 | 0.362, 0.365 |
| ff_hot | 0.437, 0.438 | 0.437, 0.440 | 0.369, 0.372 |
| tt, 100 samples | 0.393, 0.395 | 0.394, 0.395 | 0.400, 0.404 |

The output devices carry no m, so mult leaves the ib1/imon sigma where it
was. The lower sigma after the change is a sampling effect: the added
switches take other random draws, and with 100 samples the three cells
agree within 0.01%. The mean mirror error at 1.7 V moved from −1.00% to
−0.75% at tt, −1.04% to −0.73% at ss_cold and −0.96% to −0.78% at ff_hot,
because the drain switch of imon's three-quarter leg takes part of the
0.4 V between imon and an OTA reference pin.

Where mult does act is the untrimmed spread, set mainly by the
beta-multiplier pair. The table below gives the untrimmed error at code 8
and 1.7 V over the 30 samples, in percent.

| Corner | Before | After |
|---|---|---|
| tt | −10.2 to 11.6 | −4.5 to 1.5 |
| ss_cold | −20.7 to −1.6 | −15.8 to −10.5 |
| ff_hot | 5.2 to 30.3 | 11.8 to 18.6 |

## 3. Budget

The rule that three sigma of the mirror ratio plus the worst residual must
stay within 5% is checked below, in percent, with the larger sigma of the
two supplies.

| Corner | 3 sigma before | Worst residual before | Sum before | 3 sigma after | Worst residual after | Sum after |
|---|---|---|---|---|---|---|
| tt | 1.31 | 1.77 | 3.08 | 1.10 | 2.04 | 3.14 |
| ss_cold | 1.31 | 1.78 | 3.09 | 1.10 | 1.61 | 2.71 |
| ff_hot | 1.31 | 2.32 | 3.63 | 1.12 | 2.24 | 3.36 |

With the 100-sample sigma of 0.40% the sum at tt is 3.24% (1.21 plus a
worst residual of 2.09% over those samples). The rule holds at every corner.

## 4. Locked rows

The locked trim row with its 10 samples (seeds 1 to 10 of the runs above)
gives the trimmed error below, over both supplies.

| Corner | Before | After |
|---|---|---|
| tt | −2.73 to 1.16% | −2.61 to 1.79% |
| ss_cold | −2.97 to 2.17% | −2.16 to 0.77% |
| ff_hot | −3.12 to 1.69% | −3.12 to 0.92% |
