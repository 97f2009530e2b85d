# LUMPA speed toggle

The speed pin scales the OTA bias between 10 MS/s and 1 MS/s, and a change
takes effect once the bias and the common-mode feedback have settled. This
record gives that time in conversions, from runs of the whole converter in
transistors (cells/lumpa_core.spice) at tt, ss_cold and ff_hot with the
correction logic in co-simulation, made outside CI by `make speed-toggle`.
The front residue cell of stages 1 and 2 is simulated from its
extracted layout, every other block from its schematic.

## 1. Sequence

The testbench benches/speed_toggle.sp converts eight input levels in turn,
on code centres: both full-scale ends and 2.5 LSB either side of each
stage-1 threshold at +-32 LSB. They are the levels that the 1 MS/s
staircase converts after its change back to 10 MS/s, and a speed change
that upsets the OTA bias shows first on them.

| Order | Level (LSB) | Ideal code |
|---|---|---|
| 1 | -127.5 | 0 |
| 2 | 29.5 | 157 |
| 3 | -34.5 | 93 |
| 4 | 127.5 | 255 |
| 5 | -29.5 | 98 |
| 6 | 34.5 | 162 |
| 7 | -127.5 | 0 |
| 8 | 127.5 | 255 |

Each segment holds whole cycles of eight, so the first conversion after
each change is the low full-scale end. The segments are listed below.

| Segment | Rate | Speed pin | Conversions |
|---|---|---|---|
| first | 10 MS/s | high | 32, from the start state of the staircases (.ic) |
| slow | 1 MS/s | low | 24 |
| back | 10 MS/s | high | 32 |

The speed pin and the phases change together, at the rising edge of the
first phi1 of the new rate. The deck runs with KLU, a 1 ns maximum step,
xtrtol=7 and one thread. A conversion is pure when every period from its
sampling to its code runs at one rate, and mixed when it was in the
pipeline at a change. A code is right when valid was high and the code
lies within 1 LSB of the ideal code of its level, the limit of the
staircase.

The code recovery counts the conversions sampled at the new rate, first
included, up to the first from which every code of the segment is right,
so 1 means that no conversion at the new rate is lost. It gives the
conversions that a user discards after a change. The full recovery counts
the same way and also holds the stage-1 output common mode (against tap 4,
2 ns before the stage-1 hold phase ends) within 2 mV of the value of its
level in the last cycle of the segment, and the segment must end on two
such cycles of eight.

## 2. Recovery

The figures of each run are given below. The common-mode distances are
taken against the value of the same level in the last cycle of the
segment. The post of a run exits with status 1 when a segment shows no
settled state or ends on a wrong code, and the run is then recorded as
failed.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Code recovery after the change to 1 MS/s | 3 | 2 | 2 | conversions |
| Code recovery after the change to 10 MS/s | 1 | 1 | 2 | conversions |
| Wrong codes in the pipeline at the change to 1 MS/s | 2 | 2 | 2 | codes |
| Wrong codes in the pipeline at the change to 10 MS/s | 1 | 0 | 1 | codes |
| Full recovery after the change to 1 MS/s | not measured | not measured | not measured | conversions |
| Full recovery after the change to 10 MS/s | not measured | not measured | not measured | conversions |
| Common mode after the change to 1 MS/s, largest distance from settled | 395.94 | 301.62 | 486.82 | mV |
| Common mode after the change to 10 MS/s, largest distance from settled | 382.51 | 264.36 | 501.15 | mV |
| Common mode, largest change between the last two cycles at 1 MS/s | 13.94 | 18.26 | 44.00 | mV |
| Common mode, largest change between the last two cycles at 10 MS/s | 16.20 | 8.47 | 7.46 | mV |
| Codes of the last cycle at 10 MS/s, after against before | 0 | 0 | 0 | LSB |
| Supply power, last four conversions at 10 MS/s before the change | 3.12495 | 2.25357 | 4.49565 | mW |
| Supply power, last four conversions at 1 MS/s | 0.727883 | 0.505003 | 1.11299 | mW |

At tt the 1 MS/s segment from conversion 32 shows no settled state by conversion 51.
At tt the 10 MS/s segment from conversion 56 shows no settled state by conversion 87.
At tt the run ended with exit status 1: the post of bench speed_toggle exited with 1 (see build/runs/speed_toggle/tt/sim/spec/speed_toggle/tt/post.log).
At ss_cold the 1 MS/s segment from conversion 32 shows no settled state by conversion 51.
At ss_cold the 10 MS/s segment from conversion 56 shows no settled state by conversion 87.
At ss_cold the run ended with exit status 1: the post of bench speed_toggle exited with 1 (see build/runs/speed_toggle/ss_cold/sim/spec/speed_toggle/ss_cold/post.log).
At ff_hot the 1 MS/s segment from conversion 32 shows no settled state by conversion 51.
At ff_hot the 10 MS/s segment from conversion 56 shows no settled state by conversion 87.
At ff_hot the run ended with exit status 1: the post of bench speed_toggle exited with 1 (see build/runs/speed_toggle/ff_hot/sim/spec/speed_toggle/ff_hot/post.log).

## 3. Conversions

Every conversion of each run is listed below. Mixed conversions are not
counted in the recovery, and settled conversions are the last cycle of a
segment.

### 3.1 tt

| Conversion | Rate (MS/s) | Level (LSB) | Ideal code | Code | Right | Error | Common mode (mV) | State |
|---|---|---|---|---|---|---|---|---|
| 0 | 10 | -127.5 | 0 | 2 | no | 0 | 450.07 | pure |
| 1 | 10 | 29.5 | 157 | 157 | yes | 0 | 193.69 | pure |
| 2 | 10 | -34.5 | 93 | 93 | yes | 0 | 75.22 | pure |
| 3 | 10 | 127.5 | 255 | 255 | yes | 0 | 36.66 | pure |
| 4 | 10 | -29.5 | 98 | 98 | yes | 0 | 12.05 | pure |
| 5 | 10 | 34.5 | 162 | 162 | yes | 0 | 7.21 | pure |
| 6 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.20 | pure |
| 7 | 10 | 127.5 | 255 | 255 | yes | 0 | 4.38 | pure |
| 8 | 10 | -127.5 | 0 | 0 | yes | 0 | -3.67 | pure |
| 9 | 10 | 29.5 | 157 | 157 | yes | 0 | 2.60 | pure |
| 10 | 10 | -34.5 | 93 | 93 | yes | 0 | -0.19 | pure |
| 11 | 10 | 127.5 | 255 | 255 | yes | 0 | 2.17 | pure |
| 12 | 10 | -29.5 | 98 | 98 | yes | 0 | -2.02 | pure |
| 13 | 10 | 34.5 | 162 | 162 | yes | 0 | 1.52 | pure |
| 14 | 10 | -127.5 | 0 | 0 | yes | 0 | -1.03 | pure |
| 15 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.54 | pure |
| 16 | 10 | -127.5 | 0 | 0 | yes | 0 | -4.02 | pure |
| 17 | 10 | 29.5 | 157 | 157 | yes | 0 | 2.47 | pure |
| 18 | 10 | -34.5 | 93 | 93 | yes | 0 | -0.24 | pure |
| 19 | 10 | 127.5 | 255 | 255 | yes | 0 | 2.20 | pure |
| 20 | 10 | -29.5 | 98 | 98 | yes | 0 | -2.04 | settled |
| 21 | 10 | 34.5 | 162 | 162 | yes | 0 | 1.48 | settled |
| 22 | 10 | -127.5 | 0 | 0 | yes | 0 | -1.03 | settled |
| 23 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.96 | settled |
| 24 | 10 | -127.5 | 0 | 0 | yes | 0 | -3.08 | settled |
| 25 | 10 | 29.5 | 157 | 157 | yes | 0 | 2.80 | settled |
| 26 | 10 | -34.5 | 93 | 93 | yes | 0 | -0.13 | settled |
| 27 | 10 | 127.5 | 255 | 255 | yes | 0 | 2.24 | settled |
| 28 | 10 | -29.5 | 98 | 98 | yes | 0 | -2.03 | mixed |
| 29 | 10 | 34.5 | 162 | 161 | yes | 0 | 1.51 | mixed |
| 30 | 10 | -127.5 | 0 | 4 | no | 0 | -1.03 | mixed |
| 31 | 10 | 127.5 | 255 | 239 | no | 0 | 8.62 | mixed |
| 32 | 1 | -127.5 | 0 | 32 | no | 0 | -390.60 | pure |
| 33 | 1 | 29.5 | 157 | 160 | no | 0 | -128.30 | pure |
| 34 | 1 | -34.5 | 93 | 93 | yes | 0 | -40.25 | pure |
| 35 | 1 | 127.5 | 255 | 255 | yes | 0 | -37.24 | pure |
| 36 | 1 | -29.5 | 98 | 98 | yes | 0 | -10.85 | pure |
| 37 | 1 | 34.5 | 162 | 162 | yes | 0 | 3.11 | pure |
| 38 | 1 | -127.5 | 0 | 0 | yes | 0 | 4.79 | pure |
| 39 | 1 | 127.5 | 255 | 255 | yes | 0 | 11.57 | pure |
| 40 | 1 | -127.5 | 0 | 0 | yes | 0 | 5.49 | pure |
| 41 | 1 | 29.5 | 157 | 157 | yes | 0 | 11.02 | pure |
| 42 | 1 | -34.5 | 93 | 93 | yes | 0 | 8.17 | pure |
| 43 | 1 | 127.5 | 255 | 255 | yes | 0 | 10.66 | pure |
| 44 | 1 | -29.5 | 98 | 98 | yes | 0 | -24.79 | settled |
| 45 | 1 | 34.5 | 162 | 162 | yes | 0 | -1.32 | settled |
| 46 | 1 | -127.5 | 0 | 0 | yes | 0 | 3.24 | settled |
| 47 | 1 | 127.5 | 255 | 255 | yes | 0 | 11.03 | settled |
| 48 | 1 | -127.5 | 0 | 0 | yes | 0 | 5.34 | settled |
| 49 | 1 | 29.5 | 157 | 157 | yes | 0 | 10.97 | settled |
| 50 | 1 | -34.5 | 93 | 93 | yes | 0 | 8.20 | settled |
| 51 | 1 | 127.5 | 255 | 255 | yes | 0 | 10.70 | settled |
| 52 | 1 | -29.5 | 98 | 98 | yes | 0 | 5.88 | mixed |
| 53 | 1 | 34.5 | 162 | 163 | yes | 0 | 8.94 | mixed |
| 54 | 1 | -127.5 | 0 | 0 | yes | 0 | 6.81 | mixed |
| 55 | 1 | 127.5 | 255 | 252 | no | 0 | 12.28 | mixed |
| 56 | 10 | -127.5 | 0 | 1 | yes | 0 | 378.50 | pure |
| 57 | 10 | 29.5 | 157 | 157 | yes | 0 | 164.25 | pure |
| 58 | 10 | -34.5 | 93 | 93 | yes | 0 | 65.76 | pure |
| 59 | 10 | 127.5 | 255 | 255 | yes | 0 | 31.29 | pure |
| 60 | 10 | -29.5 | 98 | 98 | yes | 0 | 11.39 | pure |
| 61 | 10 | 34.5 | 162 | 162 | yes | 0 | 7.73 | pure |
| 62 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.75 | pure |
| 63 | 10 | 127.5 | 255 | 255 | yes | 0 | 4.77 | pure |
| 64 | 10 | -127.5 | 0 | 0 | yes | 0 | -3.48 | pure |
| 65 | 10 | 29.5 | 157 | 157 | yes | 0 | 2.68 | pure |
| 66 | 10 | -34.5 | 93 | 93 | yes | 0 | -0.16 | pure |
| 67 | 10 | 127.5 | 255 | 255 | yes | 0 | 2.23 | pure |
| 68 | 10 | -29.5 | 98 | 98 | yes | 0 | -2.03 | pure |
| 69 | 10 | 34.5 | 162 | 162 | yes | 0 | 1.51 | pure |
| 70 | 10 | -127.5 | 0 | 0 | yes | 0 | -1.03 | pure |
| 71 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.49 | pure |
| 72 | 10 | -127.5 | 0 | 0 | yes | 0 | -4.02 | pure |
| 73 | 10 | 29.5 | 157 | 157 | yes | 0 | 2.48 | pure |
| 74 | 10 | -34.5 | 93 | 93 | yes | 0 | -0.24 | pure |
| 75 | 10 | 127.5 | 255 | 255 | yes | 0 | 2.21 | pure |
| 76 | 10 | -29.5 | 98 | 98 | yes | 0 | -2.04 | pure |
| 77 | 10 | 34.5 | 162 | 162 | yes | 0 | 1.50 | pure |
| 78 | 10 | -127.5 | 0 | 0 | yes | 0 | -1.04 | pure |
| 79 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.54 | pure |
| 80 | 10 | -127.5 | 0 | 0 | yes | 0 | -4.01 | settled |
| 81 | 10 | 29.5 | 157 | 157 | yes | 0 | 2.47 | settled |
| 82 | 10 | -34.5 | 93 | 93 | yes | 0 | -0.24 | settled |
| 83 | 10 | 127.5 | 255 | 255 | yes | 0 | 2.21 | settled |
| 84 | 10 | -29.5 | 98 | 98 | yes | 0 | -2.04 | settled |
| 85 | 10 | 34.5 | 162 | 162 | yes | 0 | 1.50 | settled |
| 86 | 10 | -127.5 | 0 | 0 | yes | 0 | -1.06 | settled |
| 87 | 10 | 127.5 | 255 | 255 | yes | 0 | -12.66 | settled |

### 3.2 ss_cold

| Conversion | Rate (MS/s) | Level (LSB) | Ideal code | Code | Right | Error | Common mode (mV) | State |
|---|---|---|---|---|---|---|---|---|
| 0 | 10 | -127.5 | 0 | 3 | no | 0 | 402.92 | pure |
| 1 | 10 | 29.5 | 157 | 157 | yes | 0 | 202.37 | pure |
| 2 | 10 | -34.5 | 93 | 93 | yes | 0 | 93.75 | pure |
| 3 | 10 | 127.5 | 255 | 255 | yes | 0 | 49.40 | pure |
| 4 | 10 | -29.5 | 98 | 98 | yes | 0 | 22.50 | pure |
| 5 | 10 | 34.5 | 162 | 162 | yes | 0 | 13.20 | pure |
| 6 | 10 | -127.5 | 0 | 0 | yes | 0 | 6.90 | pure |
| 7 | 10 | 127.5 | 255 | 255 | yes | 0 | -1.20 | pure |
| 8 | 10 | -127.5 | 0 | 0 | yes | 0 | -6.27 | pure |
| 9 | 10 | 29.5 | 157 | 157 | yes | 0 | -0.19 | pure |
| 10 | 10 | -34.5 | 93 | 93 | yes | 0 | -2.03 | pure |
| 11 | 10 | 127.5 | 255 | 255 | yes | 0 | -0.03 | pure |
| 12 | 10 | -29.5 | 98 | 98 | yes | 0 | -4.50 | pure |
| 13 | 10 | 34.5 | 162 | 162 | yes | 0 | -0.96 | pure |
| 14 | 10 | -127.5 | 0 | 0 | yes | 0 | -2.76 | pure |
| 15 | 10 | 127.5 | 255 | 255 | yes | 0 | 2.42 | pure |
| 16 | 10 | -127.5 | 0 | 0 | yes | 0 | -5.76 | pure |
| 17 | 10 | 29.5 | 157 | 157 | yes | 0 | -0.07 | pure |
| 18 | 10 | -34.5 | 93 | 93 | yes | 0 | -2.02 | pure |
| 19 | 10 | 127.5 | 255 | 255 | yes | 0 | 0.03 | pure |
| 20 | 10 | -29.5 | 98 | 98 | yes | 0 | -4.52 | settled |
| 21 | 10 | 34.5 | 162 | 162 | yes | 0 | -0.93 | settled |
| 22 | 10 | -127.5 | 0 | 0 | yes | 0 | -2.79 | settled |
| 23 | 10 | 127.5 | 255 | 255 | yes | 0 | 0.08 | settled |
| 24 | 10 | -127.5 | 0 | 0 | yes | 0 | -5.21 | settled |
| 25 | 10 | 29.5 | 157 | 157 | yes | 0 | 0.28 | settled |
| 26 | 10 | -34.5 | 93 | 93 | yes | 0 | -1.88 | settled |
| 27 | 10 | 127.5 | 255 | 255 | yes | 0 | 0.07 | settled |
| 28 | 10 | -29.5 | 98 | 98 | yes | 0 | -3.15 | mixed |
| 29 | 10 | 34.5 | 162 | 161 | yes | 0 | -0.14 | mixed |
| 30 | 10 | -127.5 | 0 | 4 | no | 0 | -2.47 | mixed |
| 31 | 10 | 127.5 | 255 | 239 | no | 0 | 0.18 | mixed |
| 32 | 1 | -127.5 | 0 | 32 | no | 0 | -300.05 | pure |
| 33 | 1 | 29.5 | 157 | 157 | yes | 0 | -100.35 | pure |
| 34 | 1 | -34.5 | 93 | 93 | yes | 0 | -33.74 | pure |
| 35 | 1 | 127.5 | 255 | 255 | yes | 0 | -19.49 | pure |
| 36 | 1 | -29.5 | 98 | 98 | yes | 0 | -7.21 | pure |
| 37 | 1 | 34.5 | 162 | 162 | yes | 0 | 1.27 | pure |
| 38 | 1 | -127.5 | 0 | 0 | yes | 0 | 4.69 | pure |
| 39 | 1 | 127.5 | 255 | 255 | yes | 0 | 11.43 | pure |
| 40 | 1 | -127.5 | 0 | 0 | yes | 0 | 3.03 | pure |
| 41 | 1 | 29.5 | 157 | 157 | yes | 0 | 6.12 | pure |
| 42 | 1 | -34.5 | 93 | 93 | yes | 0 | 3.38 | pure |
| 43 | 1 | 127.5 | 255 | 255 | yes | 0 | 5.76 | pure |
| 44 | 1 | -29.5 | 98 | 98 | yes | 0 | 1.63 | settled |
| 45 | 1 | 34.5 | 162 | 162 | yes | 0 | 4.36 | settled |
| 46 | 1 | -127.5 | 0 | 0 | yes | 0 | 2.47 | settled |
| 47 | 1 | 127.5 | 255 | 255 | yes | 0 | 7.27 | settled |
| 48 | 1 | -127.5 | 0 | 0 | yes | 0 | 1.57 | settled |
| 49 | 1 | 29.5 | 157 | 157 | yes | 0 | 9.21 | settled |
| 50 | 1 | -34.5 | 93 | 93 | yes | 0 | 4.46 | settled |
| 51 | 1 | 127.5 | 255 | 255 | yes | 0 | -12.50 | settled |
| 52 | 1 | -29.5 | 98 | 98 | yes | 0 | -4.77 | mixed |
| 53 | 1 | 34.5 | 162 | 163 | yes | 0 | 2.12 | mixed |
| 54 | 1 | -127.5 | 0 | 1 | yes | 0 | 7.93 | mixed |
| 55 | 1 | 127.5 | 255 | 255 | yes | 0 | 9.19 | mixed |
| 56 | 10 | -127.5 | 0 | 0 | yes | 0 | 257.48 | pure |
| 57 | 10 | 29.5 | 157 | 157 | yes | 0 | 132.54 | pure |
| 58 | 10 | -34.5 | 93 | 93 | yes | 0 | 66.48 | pure |
| 59 | 10 | 127.5 | 255 | 255 | yes | 0 | 36.91 | pure |
| 60 | 10 | -29.5 | 98 | 98 | yes | 0 | 16.18 | pure |
| 61 | 10 | 34.5 | 162 | 162 | yes | 0 | 3.64 | pure |
| 62 | 10 | -127.5 | 0 | 0 | yes | 0 | 3.68 | pure |
| 63 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.57 | pure |
| 64 | 10 | -127.5 | 0 | 0 | yes | 0 | -5.18 | pure |
| 65 | 10 | 29.5 | 157 | 157 | yes | 0 | 0.29 | pure |
| 66 | 10 | -34.5 | 93 | 93 | yes | 0 | -1.79 | pure |
| 67 | 10 | 127.5 | 255 | 255 | yes | 0 | 0.13 | pure |
| 68 | 10 | -29.5 | 98 | 98 | yes | 0 | -4.42 | pure |
| 69 | 10 | 34.5 | 162 | 162 | yes | 0 | -0.87 | pure |
| 70 | 10 | -127.5 | 0 | 0 | yes | 0 | -1.03 | pure |
| 71 | 10 | 127.5 | 255 | 255 | yes | 0 | 0.95 | pure |
| 72 | 10 | -127.5 | 0 | 0 | yes | 0 | -6.50 | pure |
| 73 | 10 | 29.5 | 157 | 157 | yes | 0 | -0.40 | pure |
| 74 | 10 | -34.5 | 93 | 93 | yes | 0 | -2.16 | pure |
| 75 | 10 | 127.5 | 255 | 255 | yes | 0 | 1.39 | pure |
| 76 | 10 | -29.5 | 98 | 98 | yes | 0 | -3.83 | pure |
| 77 | 10 | 34.5 | 162 | 162 | yes | 0 | -0.56 | pure |
| 78 | 10 | -127.5 | 0 | 0 | yes | 0 | -2.65 | pure |
| 79 | 10 | 127.5 | 255 | 255 | yes | 0 | 0.07 | pure |
| 80 | 10 | -127.5 | 0 | 0 | yes | 0 | -6.88 | settled |
| 81 | 10 | 29.5 | 157 | 157 | yes | 0 | -8.87 | settled |
| 82 | 10 | -34.5 | 93 | 93 | yes | 0 | -4.93 | settled |
| 83 | 10 | 127.5 | 255 | 255 | yes | 0 | -1.31 | settled |
| 84 | 10 | -29.5 | 98 | 98 | yes | 0 | -5.12 | settled |
| 85 | 10 | 34.5 | 162 | 162 | yes | 0 | 1.19 | settled |
| 86 | 10 | -127.5 | 0 | 0 | yes | 0 | 0.87 | settled |
| 87 | 10 | 127.5 | 255 | 255 | yes | 0 | 1.86 | settled |

### 3.3 ff_hot

| Conversion | Rate (MS/s) | Level (LSB) | Ideal code | Code | Right | Error | Common mode (mV) | State |
|---|---|---|---|---|---|---|---|---|
| 0 | 10 | -127.5 | 0 | 3 | no | 0 | 522.58 | pure |
| 1 | 10 | 29.5 | 157 | 157 | yes | 0 | 223.84 | pure |
| 2 | 10 | -34.5 | 93 | 93 | yes | 0 | 86.60 | pure |
| 3 | 10 | 127.5 | 255 | 255 | yes | 0 | 39.33 | pure |
| 4 | 10 | -29.5 | 98 | 98 | yes | 0 | 14.39 | pure |
| 5 | 10 | 34.5 | 162 | 162 | yes | 0 | 10.60 | pure |
| 6 | 10 | -127.5 | 0 | 0 | yes | 0 | 5.92 | pure |
| 7 | 10 | 127.5 | 255 | 255 | yes | 0 | 10.02 | pure |
| 8 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.76 | pure |
| 9 | 10 | 29.5 | 157 | 157 | yes | 0 | 11.69 | pure |
| 10 | 10 | -34.5 | 93 | 93 | yes | 0 | 5.69 | pure |
| 11 | 10 | 127.5 | 255 | 255 | yes | 0 | 8.38 | pure |
| 12 | 10 | -29.5 | 98 | 98 | yes | 0 | 2.14 | pure |
| 13 | 10 | 34.5 | 162 | 162 | yes | 0 | 5.90 | pure |
| 14 | 10 | -127.5 | 0 | 0 | yes | 0 | 4.28 | pure |
| 15 | 10 | 127.5 | 255 | 255 | yes | 0 | 9.32 | pure |
| 16 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.52 | pure |
| 17 | 10 | 29.5 | 157 | 157 | yes | 0 | 6.89 | pure |
| 18 | 10 | -34.5 | 93 | 93 | yes | 0 | 3.83 | pure |
| 19 | 10 | 127.5 | 255 | 255 | yes | 0 | 7.75 | pure |
| 20 | 10 | -29.5 | 98 | 98 | yes | 0 | 1.94 | settled |
| 21 | 10 | 34.5 | 162 | 162 | yes | 0 | 5.85 | settled |
| 22 | 10 | -127.5 | 0 | 0 | yes | 0 | 4.20 | settled |
| 23 | 10 | 127.5 | 255 | 255 | yes | 0 | 9.34 | settled |
| 24 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.53 | settled |
| 25 | 10 | 29.5 | 157 | 157 | yes | 0 | 6.87 | settled |
| 26 | 10 | -34.5 | 93 | 93 | yes | 0 | 3.83 | settled |
| 27 | 10 | 127.5 | 255 | 255 | yes | 0 | 7.74 | settled |
| 28 | 10 | -29.5 | 98 | 98 | yes | 0 | 1.92 | mixed |
| 29 | 10 | 34.5 | 162 | 161 | yes | 0 | 5.85 | mixed |
| 30 | 10 | -127.5 | 0 | 6 | no | 0 | 4.20 | mixed |
| 31 | 10 | 127.5 | 255 | 231 | no | 0 | 9.31 | mixed |
| 32 | 1 | -127.5 | 0 | 32 | no | 0 | -476.09 | pure |
| 33 | 1 | 29.5 | 157 | 157 | yes | 0 | -210.85 | pure |
| 34 | 1 | -34.5 | 93 | 93 | yes | 0 | -66.22 | pure |
| 35 | 1 | 127.5 | 255 | 255 | yes | 0 | -11.16 | pure |
| 36 | 1 | -29.5 | 98 | 98 | yes | 0 | 1.25 | pure |
| 37 | 1 | 34.5 | 162 | 162 | yes | 0 | 11.02 | pure |
| 38 | 1 | -127.5 | 0 | 0 | yes | 0 | 10.77 | pure |
| 39 | 1 | 127.5 | 255 | 255 | yes | 0 | 17.82 | pure |
| 40 | 1 | -127.5 | 0 | 0 | yes | 0 | 10.63 | pure |
| 41 | 1 | 29.5 | 157 | 157 | yes | 0 | 15.89 | pure |
| 42 | 1 | -34.5 | 93 | 93 | yes | 0 | 12.78 | pure |
| 43 | 1 | 127.5 | 255 | 255 | yes | 0 | 16.11 | pure |
| 44 | 1 | -29.5 | 98 | 98 | yes | 0 | 10.73 | settled |
| 45 | 1 | 34.5 | 162 | 162 | yes | 0 | 14.34 | settled |
| 46 | 1 | -127.5 | 0 | 0 | yes | 0 | 11.92 | settled |
| 47 | 1 | 127.5 | 255 | 255 | yes | 0 | 18.19 | settled |
| 48 | 1 | -127.5 | 0 | 0 | yes | 0 | 10.73 | settled |
| 49 | 1 | 29.5 | 157 | 157 | yes | 0 | 15.93 | settled |
| 50 | 1 | -34.5 | 93 | 93 | yes | 0 | -31.22 | settled |
| 51 | 1 | 127.5 | 255 | 255 | yes | 0 | 0.85 | settled |
| 52 | 1 | -29.5 | 98 | 98 | yes | 0 | 5.43 | mixed |
| 53 | 1 | 34.5 | 162 | 163 | yes | 0 | 12.47 | mixed |
| 54 | 1 | -127.5 | 0 | 1 | yes | 0 | 11.29 | mixed |
| 55 | 1 | 127.5 | 255 | 248 | no | 0 | 17.99 | mixed |
| 56 | 10 | -127.5 | 0 | 3 | no | 0 | 510.16 | pure |
| 57 | 10 | 29.5 | 157 | 157 | yes | 0 | 222.52 | pure |
| 58 | 10 | -34.5 | 93 | 93 | yes | 0 | 90.12 | pure |
| 59 | 10 | 127.5 | 255 | 255 | yes | 0 | 43.64 | pure |
| 60 | 10 | -29.5 | 98 | 98 | yes | 0 | 17.72 | pure |
| 61 | 10 | 34.5 | 162 | 162 | yes | 0 | 12.56 | pure |
| 62 | 10 | -127.5 | 0 | 0 | yes | 0 | 6.92 | pure |
| 63 | 10 | 127.5 | 255 | 255 | yes | 0 | 10.44 | pure |
| 64 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.99 | pure |
| 65 | 10 | 29.5 | 157 | 157 | yes | 0 | 7.03 | pure |
| 66 | 10 | -34.5 | 93 | 93 | yes | 0 | 3.89 | pure |
| 67 | 10 | 127.5 | 255 | 255 | yes | 0 | 7.83 | pure |
| 68 | 10 | -29.5 | 98 | 98 | yes | 0 | 1.95 | pure |
| 69 | 10 | 34.5 | 162 | 162 | yes | 0 | 5.85 | pure |
| 70 | 10 | -127.5 | 0 | 0 | yes | 0 | 4.25 | pure |
| 71 | 10 | 127.5 | 255 | 255 | yes | 0 | 9.32 | pure |
| 72 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.55 | pure |
| 73 | 10 | 29.5 | 157 | 157 | yes | 0 | 14.22 | pure |
| 74 | 10 | -34.5 | 93 | 93 | yes | 0 | 6.69 | pure |
| 75 | 10 | 127.5 | 255 | 255 | yes | 0 | 8.76 | pure |
| 76 | 10 | -29.5 | 98 | 98 | yes | 0 | 8.99 | pure |
| 77 | 10 | 34.5 | 162 | 162 | yes | 0 | 8.59 | pure |
| 78 | 10 | -127.5 | 0 | 0 | yes | 0 | 5.08 | pure |
| 79 | 10 | 127.5 | 255 | 255 | yes | 0 | 9.62 | pure |
| 80 | 10 | -127.5 | 0 | 0 | yes | 0 | 9.01 | settled |
| 81 | 10 | 29.5 | 157 | 157 | yes | 0 | 9.84 | settled |
| 82 | 10 | -34.5 | 93 | 93 | yes | 0 | 4.90 | settled |
| 83 | 10 | 127.5 | 255 | 255 | yes | 0 | 8.07 | settled |
| 84 | 10 | -29.5 | 98 | 98 | yes | 0 | 2.03 | settled |
| 85 | 10 | 34.5 | 162 | 162 | yes | 0 | 5.88 | settled |
| 86 | 10 | -127.5 | 0 | 0 | yes | 0 | 4.17 | settled |
| 87 | 10 | 127.5 | 255 | 255 | yes | 0 | 9.32 | settled |

## 4. Runs

The runs were made two at a time, each ngspice run on one thread.

| Corner | Command | Date | CPU min | Exit |
|---|---|---|---|---|
| tt | `signoff sim runs/lumpa_runs.toml speed_toggle --corner tt --out build/runs/speed_toggle/tt/sim` | 2026-12-22 00:06 UTC | 20.09 | 1 |
| ss_cold | `signoff sim runs/lumpa_runs.toml speed_toggle --corner ss_cold --out build/runs/speed_toggle/ss_cold/sim` | 2026-12-22 00:06 UTC | 22.96 | 1 |
| ff_hot | `signoff sim runs/lumpa_runs.toml speed_toggle --corner ff_hot --out build/runs/speed_toggle/ff_hot/sim` | 2026-12-22 00:26 UTC | 25.63 | 1 |

The runs at tt and ss_cold started on commit `3b72764 Stress over all six stages with overrange and rail excursion; 10 MS/s staircase from a supply ramp; speed change in the 1 MS/s staircase; bias legs switched in drain and source; comparator delay and decoder nodes within the rails; CMFB nodes of the front cell shielded; mult on merged fingers; model fault in CI`, with these changes to the committed files:

```
 Makefile                      |  17 +-
 benches/speed_toggle.sp       |  47 ++++--
 scripts/speed_toggle.tcl      | 358 +++++++++++++++++++++++++++++++++++++++---
 scripts/speed_toggle_post.tcl |  82 ++++++----
 4 files changed, 431 insertions(+), 73 deletions(-)
```
The runs at ff_hot started on commit `3b72764 Stress over all six stages with overrange and rail excursion; 10 MS/s staircase from a supply ramp; speed change in the 1 MS/s staircase; bias legs switched in drain and source; comparator delay and decoder nodes within the rails; CMFB nodes of the front cell shielded; mult on merged fingers; model fault in CI`, with these changes to the committed files:

```
 Makefile                      |  17 +-
 benches/speed_toggle.sp       |  47 +++--
 scripts/speed_toggle.tcl      | 426 +++++++++++++++++++++++++++++++++++++++---
 scripts/speed_toggle_post.tcl |  82 +++++---
 tests/speed_toggle.test       | 261 +++++++++++++++++++-------
 5 files changed, 691 insertions(+), 142 deletions(-)
```

## 5. Not run

The runs are nominal, without mismatch samples, and were made at
tt, ss_cold and ff_hot only, not at the crossings of the corner ranges.
Each change was made once, at one point of the sequence, with the input
levels above.
