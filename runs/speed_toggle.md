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
| Code recovery after the change to 1 MS/s | 2 | 1 | 2 | conversions |
| Code recovery after the change to 10 MS/s | 1 | 1 | 2 | conversions |
| Wrong codes in the pipeline at the change to 1 MS/s | 2 | 2 | 2 | codes |
| Wrong codes in the pipeline at the change to 10 MS/s | 0 | 0 | 2 | codes |
| Full recovery after the change to 1 MS/s | 5 | not measured | not measured | conversions |
| Full recovery after the change to 10 MS/s | not measured | not measured | not measured | conversions |
| Common mode after the change to 1 MS/s, largest distance from settled | 256.39 | 193.35 | 340.46 | mV |
| Common mode after the change to 10 MS/s, largest distance from settled | 255.64 | 193.97 | 311.13 | mV |
| Common mode, largest change between the last two cycles at 1 MS/s | 1.84 | 2.18 | 4.70 | mV |
| Common mode, largest change between the last two cycles at 10 MS/s | 2.34 | 2.60 | 18.56 | mV |
| Codes of the last cycle at 10 MS/s, after against before | 0 | 0 | 0 | LSB |
| Supply power, last four conversions at 10 MS/s before the change | 3.11806 | 2.24785 | 4.48723 | mW |
| Supply power, last four conversions at 1 MS/s | 0.725727 | 0.503307 | 1.11037 | mW |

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
| 0 | 10 | -127.5 | 0 | 3 | no | 0 | 421.36 | pure |
| 1 | 10 | 29.5 | 157 | 157 | yes | 0 | 192.78 | pure |
| 2 | 10 | -34.5 | 93 | 93 | yes | 0 | 82.44 | pure |
| 3 | 10 | 127.5 | 255 | 255 | yes | 0 | 38.99 | pure |
| 4 | 10 | -29.5 | 98 | 98 | yes | 0 | 17.63 | pure |
| 5 | 10 | 34.5 | 162 | 162 | yes | 0 | 10.82 | pure |
| 6 | 10 | -127.5 | 0 | 0 | yes | 0 | 5.58 | pure |
| 7 | 10 | 127.5 | 255 | 255 | yes | 0 | 6.72 | pure |
| 8 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.89 | pure |
| 9 | 10 | 29.5 | 157 | 157 | yes | 0 | 4.35 | pure |
| 10 | 10 | -34.5 | 93 | 93 | yes | 0 | -8.24 | pure |
| 11 | 10 | 127.5 | 255 | 255 | yes | 0 | 0.43 | pure |
| 12 | 10 | -29.5 | 98 | 98 | yes | 0 | 0.55 | pure |
| 13 | 10 | 34.5 | 162 | 162 | yes | 0 | 3.13 | pure |
| 14 | 10 | -127.5 | 0 | 0 | yes | 0 | 2.07 | pure |
| 15 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.11 | pure |
| 16 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.16 | pure |
| 17 | 10 | 29.5 | 157 | 157 | yes | 0 | 4.02 | pure |
| 18 | 10 | -34.5 | 93 | 93 | yes | 0 | 2.47 | pure |
| 19 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.94 | pure |
| 20 | 10 | -29.5 | 98 | 98 | yes | 0 | 1.78 | settled |
| 21 | 10 | 34.5 | 162 | 162 | yes | 0 | 3.58 | settled |
| 22 | 10 | -127.5 | 0 | 0 | yes | 0 | 2.26 | settled |
| 23 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.18 | settled |
| 24 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.19 | settled |
| 25 | 10 | 29.5 | 157 | 157 | yes | 0 | 4.04 | settled |
| 26 | 10 | -34.5 | 93 | 93 | yes | 0 | 2.47 | settled |
| 27 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.94 | settled |
| 28 | 10 | -29.5 | 98 | 98 | yes | 0 | 1.78 | mixed |
| 29 | 10 | 34.5 | 162 | 161 | yes | 0 | 3.58 | mixed |
| 30 | 10 | -127.5 | 0 | 4 | no | 0 | 2.26 | mixed |
| 31 | 10 | 127.5 | 255 | 239 | no | 0 | 5.18 | mixed |
| 32 | 1 | -127.5 | 0 | 32 | no | 0 | -251.31 | pure |
| 33 | 1 | 29.5 | 157 | 157 | yes | 0 | -80.03 | pure |
| 34 | 1 | -34.5 | 93 | 93 | yes | 0 | -23.66 | pure |
| 35 | 1 | 127.5 | 255 | 255 | yes | 0 | 2.24 | pure |
| 36 | 1 | -29.5 | 98 | 98 | yes | 0 | 3.29 | pure |
| 37 | 1 | 34.5 | 162 | 162 | yes | 0 | 6.12 | pure |
| 38 | 1 | -127.5 | 0 | 0 | yes | 0 | 5.40 | pure |
| 39 | 1 | 127.5 | 255 | 255 | yes | 0 | 8.42 | pure |
| 40 | 1 | -127.5 | 0 | 0 | yes | 0 | 5.05 | pure |
| 41 | 1 | 29.5 | 157 | 157 | yes | 0 | 7.89 | pure |
| 42 | 1 | -34.5 | 93 | 93 | yes | 0 | 6.39 | pure |
| 43 | 1 | 127.5 | 255 | 255 | yes | 0 | 7.66 | pure |
| 44 | 1 | -29.5 | 98 | 98 | yes | 0 | 5.13 | settled |
| 45 | 1 | 34.5 | 162 | 162 | yes | 0 | 6.73 | settled |
| 46 | 1 | -127.5 | 0 | 0 | yes | 0 | 5.61 | settled |
| 47 | 1 | 127.5 | 255 | 255 | yes | 0 | 8.49 | settled |
| 48 | 1 | -127.5 | 0 | 0 | yes | 0 | 5.08 | settled |
| 49 | 1 | 29.5 | 157 | 157 | yes | 0 | 7.90 | settled |
| 50 | 1 | -34.5 | 93 | 93 | yes | 0 | 6.40 | settled |
| 51 | 1 | 127.5 | 255 | 255 | yes | 0 | 7.66 | settled |
| 52 | 1 | -29.5 | 98 | 98 | yes | 0 | 5.14 | mixed |
| 53 | 1 | 34.5 | 162 | 163 | yes | 0 | 6.73 | mixed |
| 54 | 1 | -127.5 | 0 | 0 | yes | 0 | 5.61 | mixed |
| 55 | 1 | 127.5 | 255 | 254 | yes | 0 | 8.49 | mixed |
| 56 | 10 | -127.5 | 0 | 0 | yes | 0 | 256.83 | pure |
| 57 | 10 | 29.5 | 157 | 157 | yes | 0 | 106.57 | pure |
| 58 | 10 | -34.5 | 93 | 93 | yes | 0 | 36.40 | pure |
| 59 | 10 | 127.5 | 255 | 255 | yes | 0 | 21.72 | pure |
| 60 | 10 | -29.5 | 98 | 98 | yes | 0 | -0.33 | pure |
| 61 | 10 | 34.5 | 162 | 162 | yes | 0 | 4.54 | pure |
| 62 | 10 | -127.5 | 0 | 0 | yes | 0 | 3.28 | pure |
| 63 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.84 | pure |
| 64 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.54 | pure |
| 65 | 10 | 29.5 | 157 | 157 | yes | 0 | 4.21 | pure |
| 66 | 10 | -34.5 | 93 | 93 | yes | 0 | 2.56 | pure |
| 67 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.98 | pure |
| 68 | 10 | -29.5 | 98 | 98 | yes | 0 | 1.80 | pure |
| 69 | 10 | 34.5 | 162 | 162 | yes | 0 | 3.59 | pure |
| 70 | 10 | -127.5 | 0 | 0 | yes | 0 | 2.25 | pure |
| 71 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.18 | pure |
| 72 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.19 | pure |
| 73 | 10 | 29.5 | 157 | 157 | yes | 0 | 6.38 | pure |
| 74 | 10 | -34.5 | 93 | 93 | yes | 0 | 3.44 | pure |
| 75 | 10 | 127.5 | 255 | 255 | yes | 0 | 4.29 | pure |
| 76 | 10 | -29.5 | 98 | 98 | yes | 0 | 1.90 | pure |
| 77 | 10 | 34.5 | 162 | 162 | yes | 0 | 3.62 | pure |
| 78 | 10 | -127.5 | 0 | 0 | yes | 0 | 2.27 | pure |
| 79 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.18 | pure |
| 80 | 10 | -127.5 | 0 | 0 | yes | 0 | 1.19 | settled |
| 81 | 10 | 29.5 | 157 | 157 | yes | 0 | 4.04 | settled |
| 82 | 10 | -34.5 | 93 | 93 | yes | 0 | 2.47 | settled |
| 83 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.97 | settled |
| 84 | 10 | -29.5 | 98 | 98 | yes | 0 | 1.78 | settled |
| 85 | 10 | 34.5 | 162 | 162 | yes | 0 | 3.58 | settled |
| 86 | 10 | -127.5 | 0 | 0 | yes | 0 | 2.25 | settled |
| 87 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.18 | settled |

### 3.2 ss_cold

| Conversion | Rate (MS/s) | Level (LSB) | Ideal code | Code | Right | Error | Common mode (mV) | State |
|---|---|---|---|---|---|---|---|---|
| 0 | 10 | -127.5 | 0 | 2 | no | 0 | 370.44 | pure |
| 1 | 10 | 29.5 | 157 | 157 | yes | 0 | 212.24 | pure |
| 2 | 10 | -34.5 | 93 | 93 | yes | 0 | 118.65 | pure |
| 3 | 10 | 127.5 | 255 | 255 | yes | 0 | 76.74 | pure |
| 4 | 10 | -29.5 | 98 | 98 | yes | 0 | 53.86 | pure |
| 5 | 10 | 34.5 | 162 | 162 | yes | 0 | 36.12 | pure |
| 6 | 10 | -127.5 | 0 | 0 | yes | 0 | 24.40 | pure |
| 7 | 10 | 127.5 | 255 | 255 | yes | 0 | 16.67 | pure |
| 8 | 10 | -127.5 | 0 | 0 | yes | 0 | 7.40 | pure |
| 9 | 10 | 29.5 | 157 | 157 | yes | 0 | 7.32 | pure |
| 10 | 10 | -34.5 | 93 | 93 | yes | 0 | 4.33 | pure |
| 11 | 10 | 127.5 | 255 | 255 | yes | 0 | 7.18 | pure |
| 12 | 10 | -29.5 | 98 | 98 | yes | 0 | 0.65 | pure |
| 13 | 10 | 34.5 | 162 | 162 | yes | 0 | 5.26 | pure |
| 14 | 10 | -127.5 | 0 | 0 | yes | 0 | 4.82 | pure |
| 15 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.64 | pure |
| 16 | 10 | -127.5 | 0 | 0 | yes | 0 | -1.24 | pure |
| 17 | 10 | 29.5 | 157 | 157 | yes | 0 | 1.72 | pure |
| 18 | 10 | -34.5 | 93 | 93 | yes | 0 | 1.59 | pure |
| 19 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.19 | pure |
| 20 | 10 | -29.5 | 98 | 98 | yes | 0 | -0.68 | settled |
| 21 | 10 | 34.5 | 162 | 162 | yes | 0 | 4.45 | settled |
| 22 | 10 | -127.5 | 0 | 0 | yes | 0 | 3.24 | settled |
| 23 | 10 | 127.5 | 255 | 255 | yes | 0 | 2.95 | settled |
| 24 | 10 | -127.5 | 0 | 0 | yes | 0 | -1.86 | settled |
| 25 | 10 | 29.5 | 157 | 157 | yes | 0 | 1.34 | settled |
| 26 | 10 | -34.5 | 93 | 93 | yes | 0 | 2.81 | settled |
| 27 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.52 | settled |
| 28 | 10 | -29.5 | 98 | 98 | yes | 0 | -0.49 | mixed |
| 29 | 10 | 34.5 | 162 | 162 | yes | 0 | 4.57 | mixed |
| 30 | 10 | -127.5 | 0 | 4 | no | 0 | 4.35 | mixed |
| 31 | 10 | 127.5 | 255 | 239 | no | 0 | 3.33 | mixed |
| 32 | 1 | -127.5 | 0 | 0 | yes | 0 | -192.04 | pure |
| 33 | 1 | 29.5 | 157 | 157 | yes | 0 | -62.87 | pure |
| 34 | 1 | -34.5 | 93 | 93 | yes | 0 | -20.26 | pure |
| 35 | 1 | 127.5 | 255 | 255 | yes | 0 | -1.81 | pure |
| 36 | 1 | -29.5 | 98 | 98 | yes | 0 | 0.20 | pure |
| 37 | 1 | 34.5 | 162 | 162 | yes | 0 | 2.98 | pure |
| 38 | 1 | -127.5 | 0 | 0 | yes | 0 | -4.48 | pure |
| 39 | 1 | 127.5 | 255 | 255 | yes | 0 | 2.55 | pure |
| 40 | 1 | -127.5 | 0 | 0 | yes | 0 | 1.07 | pure |
| 41 | 1 | 29.5 | 157 | 157 | yes | 0 | 3.73 | pure |
| 42 | 1 | -34.5 | 93 | 93 | yes | 0 | 2.64 | pure |
| 43 | 1 | 127.5 | 255 | 255 | yes | 0 | 1.84 | pure |
| 44 | 1 | -29.5 | 98 | 98 | yes | 0 | 2.06 | settled |
| 45 | 1 | 34.5 | 162 | 162 | yes | 0 | 3.62 | settled |
| 46 | 1 | -127.5 | 0 | 0 | yes | 0 | -2.48 | settled |
| 47 | 1 | 127.5 | 255 | 255 | yes | 0 | 3.23 | settled |
| 48 | 1 | -127.5 | 0 | 0 | yes | 0 | 1.31 | settled |
| 49 | 1 | 29.5 | 157 | 157 | yes | 0 | 3.82 | settled |
| 50 | 1 | -34.5 | 93 | 93 | yes | 0 | 2.66 | settled |
| 51 | 1 | 127.5 | 255 | 255 | yes | 0 | 4.02 | settled |
| 52 | 1 | -29.5 | 98 | 98 | yes | 0 | 2.20 | mixed |
| 53 | 1 | 34.5 | 162 | 163 | yes | 0 | 3.66 | mixed |
| 54 | 1 | -127.5 | 0 | 0 | yes | 0 | 2.47 | mixed |
| 55 | 1 | 127.5 | 255 | 255 | yes | 0 | 4.93 | mixed |
| 56 | 10 | -127.5 | 0 | 0 | yes | 0 | 192.53 | pure |
| 57 | 10 | 29.5 | 157 | 157 | yes | 0 | 108.74 | pure |
| 58 | 10 | -34.5 | 93 | 93 | yes | 0 | 67.96 | pure |
| 59 | 10 | 127.5 | 255 | 255 | yes | 0 | 46.68 | pure |
| 60 | 10 | -29.5 | 98 | 98 | yes | 0 | 33.07 | pure |
| 61 | 10 | 34.5 | 162 | 162 | yes | 0 | 22.31 | pure |
| 62 | 10 | -127.5 | 0 | 0 | yes | 0 | 16.47 | pure |
| 63 | 10 | 127.5 | 255 | 255 | yes | 0 | 13.03 | pure |
| 64 | 10 | -127.5 | 0 | 0 | yes | 0 | 4.66 | pure |
| 65 | 10 | 29.5 | 157 | 157 | yes | 0 | 3.40 | pure |
| 66 | 10 | -34.5 | 93 | 93 | yes | 0 | 4.74 | pure |
| 67 | 10 | 127.5 | 255 | 255 | yes | 0 | 6.78 | pure |
| 68 | 10 | -29.5 | 98 | 98 | yes | 0 | -0.90 | pure |
| 69 | 10 | 34.5 | 162 | 162 | yes | 0 | 4.68 | pure |
| 70 | 10 | -127.5 | 0 | 0 | yes | 0 | 4.31 | pure |
| 71 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.33 | pure |
| 72 | 10 | -127.5 | 0 | 0 | yes | 0 | -0.74 | pure |
| 73 | 10 | 29.5 | 157 | 157 | yes | 0 | -0.18 | pure |
| 74 | 10 | -34.5 | 93 | 93 | yes | 0 | 2.55 | pure |
| 75 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.35 | pure |
| 76 | 10 | -29.5 | 98 | 98 | yes | 0 | -0.60 | pure |
| 77 | 10 | 34.5 | 162 | 162 | yes | 0 | 4.44 | pure |
| 78 | 10 | -127.5 | 0 | 0 | yes | 0 | 4.31 | pure |
| 79 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.29 | pure |
| 80 | 10 | -127.5 | 0 | 0 | yes | 0 | -1.44 | settled |
| 81 | 10 | 29.5 | 157 | 157 | yes | 0 | 2.42 | settled |
| 82 | 10 | -34.5 | 93 | 93 | yes | 0 | 3.49 | settled |
| 83 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.93 | settled |
| 84 | 10 | -29.5 | 98 | 98 | yes | 0 | -0.25 | settled |
| 85 | 10 | 34.5 | 162 | 162 | yes | 0 | 4.68 | settled |
| 86 | 10 | -127.5 | 0 | 0 | yes | 0 | 4.40 | settled |
| 87 | 10 | 127.5 | 255 | 255 | yes | 0 | 3.41 | settled |

### 3.3 ff_hot

| Conversion | Rate (MS/s) | Level (LSB) | Ideal code | Code | Right | Error | Common mode (mV) | State |
|---|---|---|---|---|---|---|---|---|
| 0 | 10 | -127.5 | 0 | 19 | no | 0 | 436.26 | pure |
| 1 | 10 | 29.5 | 157 | 157 | yes | 0 | 229.98 | pure |
| 2 | 10 | -34.5 | 93 | 93 | yes | 0 | 95.80 | pure |
| 3 | 10 | 127.5 | 255 | 255 | yes | 0 | 44.38 | pure |
| 4 | 10 | -29.5 | 98 | 98 | yes | 0 | 20.58 | pure |
| 5 | 10 | 34.5 | 162 | 162 | yes | 0 | 13.60 | pure |
| 6 | 10 | -127.5 | 0 | 0 | yes | 0 | 9.05 | pure |
| 7 | 10 | 127.5 | 255 | 255 | yes | 0 | 10.75 | pure |
| 8 | 10 | -127.5 | 0 | 0 | yes | 0 | 6.06 | pure |
| 9 | 10 | 29.5 | 157 | 157 | yes | 0 | 8.96 | pure |
| 10 | 10 | -34.5 | 93 | 93 | yes | 0 | 7.12 | pure |
| 11 | 10 | 127.5 | 255 | 255 | yes | 0 | 8.61 | pure |
| 12 | 10 | -29.5 | 98 | 98 | yes | 0 | 5.55 | pure |
| 13 | 10 | 34.5 | 162 | 162 | yes | 0 | 7.81 | pure |
| 14 | 10 | -127.5 | 0 | 0 | yes | 0 | 6.72 | pure |
| 15 | 10 | 127.5 | 255 | 255 | yes | 0 | 9.76 | pure |
| 16 | 10 | -127.5 | 0 | 0 | yes | 0 | 5.65 | pure |
| 17 | 10 | 29.5 | 157 | 157 | yes | 0 | 8.32 | pure |
| 18 | 10 | -34.5 | 93 | 93 | yes | 0 | 6.56 | pure |
| 19 | 10 | 127.5 | 255 | 255 | yes | 0 | 8.47 | pure |
| 20 | 10 | -29.5 | 98 | 98 | yes | 0 | 5.47 | settled |
| 21 | 10 | 34.5 | 162 | 162 | yes | 0 | -1.08 | settled |
| 22 | 10 | -127.5 | 0 | 0 | yes | 0 | 3.80 | settled |
| 23 | 10 | 127.5 | 255 | 255 | yes | 0 | 8.74 | settled |
| 24 | 10 | -127.5 | 0 | 0 | yes | 0 | 5.26 | settled |
| 25 | 10 | 29.5 | 157 | 157 | yes | 0 | 8.62 | settled |
| 26 | 10 | -34.5 | 93 | 93 | yes | 0 | 6.97 | settled |
| 27 | 10 | 127.5 | 255 | 255 | yes | 0 | 8.58 | settled |
| 28 | 10 | -29.5 | 98 | 98 | yes | 0 | 5.89 | mixed |
| 29 | 10 | 34.5 | 162 | 161 | yes | 0 | 7.87 | mixed |
| 30 | 10 | -127.5 | 0 | 4 | no | 0 | 6.66 | mixed |
| 31 | 10 | 127.5 | 255 | 239 | no | 0 | 9.74 | mixed |
| 32 | 1 | -127.5 | 0 | 32 | no | 0 | -332.55 | pure |
| 33 | 1 | 29.5 | 157 | 157 | yes | 0 | -105.88 | pure |
| 34 | 1 | -34.5 | 93 | 93 | yes | 0 | -30.19 | pure |
| 35 | 1 | 127.5 | 255 | 255 | yes | 0 | -2.81 | pure |
| 36 | 1 | -29.5 | 98 | 98 | yes | 0 | 4.06 | pure |
| 37 | 1 | 34.5 | 162 | 162 | yes | 0 | 9.04 | pure |
| 38 | 1 | -127.5 | 0 | 0 | yes | 0 | 7.99 | pure |
| 39 | 1 | 127.5 | 255 | 255 | yes | 0 | 11.56 | pure |
| 40 | 1 | -127.5 | 0 | 0 | yes | 0 | 7.85 | pure |
| 41 | 1 | 29.5 | 157 | 157 | yes | 0 | 11.86 | pure |
| 42 | 1 | -34.5 | 93 | 93 | yes | 0 | 10.20 | pure |
| 43 | 1 | 127.5 | 255 | 255 | yes | 0 | 10.82 | pure |
| 44 | 1 | -29.5 | 98 | 98 | yes | 0 | 8.76 | settled |
| 45 | 1 | 34.5 | 162 | 162 | yes | 0 | 10.65 | settled |
| 46 | 1 | -127.5 | 0 | 0 | yes | 0 | 8.53 | settled |
| 47 | 1 | 127.5 | 255 | 255 | yes | 0 | 11.75 | settled |
| 48 | 1 | -127.5 | 0 | 0 | yes | 0 | 7.91 | settled |
| 49 | 1 | 29.5 | 157 | 157 | yes | 0 | 11.88 | settled |
| 50 | 1 | -34.5 | 93 | 93 | yes | 0 | 10.21 | settled |
| 51 | 1 | 127.5 | 255 | 255 | yes | 0 | 10.82 | settled |
| 52 | 1 | -29.5 | 98 | 98 | yes | 0 | 8.76 | mixed |
| 53 | 1 | 34.5 | 162 | 163 | yes | 0 | 10.65 | mixed |
| 54 | 1 | -127.5 | 0 | 2 | no | 0 | 8.53 | mixed |
| 55 | 1 | 127.5 | 255 | 244 | no | 0 | 11.75 | mixed |
| 56 | 10 | -127.5 | 0 | 6 | no | 0 | 317.39 | pure |
| 57 | 10 | 29.5 | 157 | 157 | yes | 0 | 142.14 | pure |
| 58 | 10 | -34.5 | 93 | 93 | yes | 0 | 62.98 | pure |
| 59 | 10 | 127.5 | 255 | 255 | yes | 0 | 33.20 | pure |
| 60 | 10 | -29.5 | 98 | 98 | yes | 0 | 16.84 | pure |
| 61 | 10 | 34.5 | 162 | 162 | yes | 0 | 12.45 | pure |
| 62 | 10 | -127.5 | 0 | 0 | yes | 0 | 13.29 | pure |
| 63 | 10 | 127.5 | 255 | 255 | yes | 0 | 12.53 | pure |
| 64 | 10 | -127.5 | 0 | 0 | yes | 0 | 6.72 | pure |
| 65 | 10 | 29.5 | 157 | 157 | yes | 0 | 9.19 | pure |
| 66 | 10 | -34.5 | 93 | 93 | yes | 0 | 7.18 | pure |
| 67 | 10 | 127.5 | 255 | 255 | yes | 0 | 8.64 | pure |
| 68 | 10 | -29.5 | 98 | 98 | yes | 0 | 5.55 | pure |
| 69 | 10 | 34.5 | 162 | 162 | yes | 0 | 7.38 | pure |
| 70 | 10 | -127.5 | 0 | 0 | yes | 0 | 6.53 | pure |
| 71 | 10 | 127.5 | 255 | 255 | yes | 0 | 9.70 | pure |
| 72 | 10 | -127.5 | 0 | 0 | yes | 0 | -10.07 | pure |
| 73 | 10 | 29.5 | 157 | 157 | yes | 0 | 3.20 | pure |
| 74 | 10 | -34.5 | 93 | 93 | yes | 0 | 4.77 | pure |
| 75 | 10 | 127.5 | 255 | 255 | yes | 0 | 7.82 | pure |
| 76 | 10 | -29.5 | 98 | 98 | yes | 0 | 5.22 | pure |
| 77 | 10 | 34.5 | 162 | 162 | yes | 0 | 7.24 | pure |
| 78 | 10 | -127.5 | 0 | 0 | yes | 0 | 11.01 | pure |
| 79 | 10 | 127.5 | 255 | 255 | yes | 0 | 11.47 | pure |
| 80 | 10 | -127.5 | 0 | 0 | yes | 0 | 6.26 | settled |
| 81 | 10 | 29.5 | 157 | 157 | yes | 0 | 8.54 | settled |
| 82 | 10 | -34.5 | 93 | 93 | yes | 0 | 6.64 | settled |
| 83 | 10 | 127.5 | 255 | 255 | yes | 0 | 8.49 | settled |
| 84 | 10 | -29.5 | 98 | 98 | yes | 0 | 5.47 | settled |
| 85 | 10 | 34.5 | 162 | 162 | yes | 0 | 7.35 | settled |
| 86 | 10 | -127.5 | 0 | 0 | yes | 0 | -7.55 | settled |
| 87 | 10 | 127.5 | 255 | 255 | yes | 0 | 5.19 | settled |

## 4. Runs

The runs were made two at a time, each ngspice run on one thread.

| Corner | Command | Date | CPU min | Exit |
|---|---|---|---|---|
| tt | `signoff sim runs/lumpa_runs.toml speed_toggle --corner tt --out build/runs/speed_toggle/tt/sim` | 2026-12-22 05:10 UTC | 31.64 | 1 |
| ss_cold | `signoff sim runs/lumpa_runs.toml speed_toggle --corner ss_cold --out build/runs/speed_toggle/ss_cold/sim` | 2026-12-22 05:10 UTC | 33.09 | 1 |
| ff_hot | `signoff sim runs/lumpa_runs.toml speed_toggle --corner ff_hot --out build/runs/speed_toggle/ff_hot/sim` | 2026-12-22 05:41 UTC | 33.44 | 1 |

The runs at tt, ss_cold and ff_hot started on commit `1aae361 One list of the six residue cells' scopes for the stress bench and the 10 MS/s staircase`, with no change to the committed files.

## 5. Not run

The runs are nominal, without mismatch samples, and were made at
tt, ss_cold and ff_hot only, not at the crossings of the corner ranges.
Each change was made once, at one point of the sequence, with the input
levels above.
