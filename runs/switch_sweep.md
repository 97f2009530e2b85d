# LUMPA switch on-resistance at ss_cold

The MDAC switches that pass mid-rail signals are held to on-resistance
budgets over 0.6 to 1.2 V at ss_cold (ss, 1.7 V, -20 C, passives high).
The flip switch is an NMOS whose gate is bootstrapped in the hold phase,
the sampling switches are CMOS transmission gates (32/64 in the front MDAC,
16/32 in the rear), and the DAC switches pass only VREFP (1.15 V) or VREFN
(0.65 V) and are reported at that level.

## 1. Method

The testbench benches/switch_sweep.sp instantiates the front and the rear
MDAC schematics as they are, clocked at 10 MS/s by the clock generator,
with the DAC held at D = 0. The input, the feedback terminals and the
capacitor bottom plates are held by test sources at each level, one level
per period in steps of 20 mV. The flip switches therefore run with their own bootstrap
circuits, which charge in the sampling phase and lift the gate in the hold
phase. In each phase the held side of every switch steps by 10 mV, and the
resistance is the step divided by the change of the test source's current.
Each entry is the largest of the switches of its kind in that MDAC, both
sides included. The run is a schematic simulation in transistors, made
outside CI by `make switch-sweep`.

## 2. Sweep

The on-resistance at each level is given below, with the gate-source
voltage of the p-side flip switch 1 ns before its test step.

| Level (V) | Flip, front (kohm) | Flip, rear (kohm) | Sampling, front (kohm) | Sampling, rear (kohm) | DAC to VREFP (kohm) | DAC to VREFN (kohm) | Flip Vgs, front (V) | Flip Vgs, rear (V) |
|---|---|---|---|---|---|---|---|---|
| 0.60 | 0.212 | 0.212 | 0.07 | 0.14 | 0.505 | 0.298 | 1.465 | 1.465 |
| 0.62 | 0.213 | 0.213 | 0.08 | 0.16 | 0.505 | 0.298 | 1.462 | 1.462 |
| 0.64 | 0.214 | 0.214 | 0.09 | 0.17 | 0.505 | 0.298 | 1.462 | 1.462 |
| 0.66 | 0.215 | 0.215 | 0.10 | 0.20 | 0.505 | 0.298 | 1.461 | 1.461 |
| 0.68 | 0.216 | 0.216 | 0.11 | 0.23 | 0.505 | 0.298 | 1.460 | 1.460 |
| 0.70 | 0.217 | 0.217 | 0.13 | 0.26 | 0.505 | 0.298 | 1.459 | 1.459 |
| 0.72 | 0.218 | 0.218 | 0.16 | 0.32 | 0.505 | 0.298 | 1.458 | 1.458 |
| 0.74 | 0.219 | 0.219 | 0.19 | 0.39 | 0.505 | 0.298 | 1.458 | 1.458 |
| 0.76 | 0.220 | 0.220 | 0.25 | 0.50 | 0.505 | 0.298 | 1.457 | 1.457 |
| 0.78 | 0.221 | 0.221 | 0.33 | 0.66 | 0.505 | 0.298 | 1.456 | 1.456 |
| 0.80 | 0.222 | 0.222 | 0.45 | 0.90 | 0.505 | 0.298 | 1.455 | 1.455 |
| 0.82 | 0.223 | 0.223 | 0.63 | 1.28 | 0.505 | 0.298 | 1.455 | 1.455 |
| 0.84 | 0.224 | 0.224 | 0.93 | 1.89 | 0.505 | 0.298 | 1.454 | 1.454 |
| 0.86 | 0.225 | 0.225 | 1.41 | 2.86 | 0.505 | 0.298 | 1.453 | 1.453 |
| 0.88 | 0.226 | 0.226 | 2.15 | 4.35 | 0.505 | 0.298 | 1.453 | 1.453 |
| 0.90 | 0.227 | 0.227 | 3.19 | 6.44 | 0.505 | 0.298 | 1.452 | 1.452 |
| 0.92 | 0.228 | 0.228 | 4.29 | 8.64 | 0.505 | 0.298 | 1.451 | 1.451 |
| 0.94 | 0.229 | 0.229 | 4.82 | 9.62 | 0.505 | 0.298 | 1.450 | 1.450 |
| 0.96 | 0.230 | 0.230 | 4.35 | 8.64 | 0.505 | 0.298 | 1.450 | 1.450 |
| 0.98 | 0.231 | 0.231 | 3.37 | 6.66 | 0.505 | 0.298 | 1.449 | 1.449 |
| 1.00 | 0.232 | 0.232 | 2.42 | 4.79 | 0.505 | 0.298 | 1.449 | 1.449 |
| 1.02 | 0.233 | 0.233 | 1.72 | 3.40 | 0.505 | 0.298 | 1.448 | 1.448 |
| 1.04 | 0.234 | 0.234 | 1.23 | 2.43 | 0.505 | 0.298 | 1.447 | 1.447 |
| 1.06 | 0.234 | 0.234 | 0.90 | 1.78 | 0.505 | 0.298 | 1.447 | 1.447 |
| 1.08 | 0.235 | 0.235 | 0.68 | 1.35 | 0.505 | 0.298 | 1.446 | 1.446 |
| 1.10 | 0.236 | 0.236 | 0.53 | 1.05 | 0.505 | 0.298 | 1.445 | 1.445 |
| 1.12 | 0.237 | 0.237 | 0.42 | 0.84 | 0.505 | 0.298 | 1.445 | 1.445 |
| 1.14 | 0.238 | 0.238 | 0.35 | 0.69 | 0.505 | 0.298 | 1.444 | 1.444 |
| 1.16 | 0.239 | 0.239 | 0.29 | 0.58 | 0.505 | 0.298 | 1.443 | 1.443 |
| 1.18 | 0.240 | 0.240 | 0.25 | 0.50 | 0.505 | 0.298 | 1.443 | 1.443 |
| 1.20 | 0.241 | 0.241 | 0.22 | 0.44 | 0.505 | 0.298 | 1.442 | 1.442 |

## 3. Worst against budget

The worst value of each switch over the sweep is held to its budget below.

| Bench | Corner | Row | Figure | Limit | Unit | Status |
|---|---|---|---|---|---|---|
| switch_sweep | ss_cold | Largest flip-switch on-resistance over 0.6 to 1.2 V, front and rear MDAC, bootstrap in hold (transistors) | 0.24115 | at most 1 | kohm | met on the schematic |
| switch_sweep | ss_cold | Largest front sampling-gate on-resistance over 0.6 to 1.2 V (transistors) | 4.8151 | at most 5 | kohm | met on the schematic |
| switch_sweep | ss_cold | Largest rear sampling-gate on-resistance over 0.6 to 1.2 V (transistors) | 9.622 | at most 10 | kohm | met on the schematic |
| switch_sweep | ss_cold | Largest DAC-switch on-resistance at VREFP and VREFN, front and rear MDAC (transistors) | 0.50535 | at most 1 | kohm | met on the schematic |

Every figure met its row, and every run ran to its figures.

## 4. Run

| Bench | Corner | Command | Date | CPU min | Exit |
|---|---|---|---|---|---|
| switch_sweep | ss_cold | `signoff sim runs/lumpa_runs.toml switch_sweep --corner ss_cold --out build/runs/switch_sweep/sim` | 2026-12-22 01:59 UTC | 1.24 | 0 |

The runs started on commit `8b29e18 Power-up stress at ff_hot left open with its three attempts; layout picture of the front cell redrawn`, with no change to the committed files.
