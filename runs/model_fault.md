# LUMPA model fault outside CI

This record is of a fault that no longer runs: CI now plants
`tests/faults/front_dac_ref.patch`, whose faulted runs take as long as
clean ones. The patch recorded here is in the project's history, not in the
tree.

The planted circuit fault `tests/faults/front_cf_open.patch` leaves one
p-side Cf unit of the front residue cell unconnected, in the schematic and
the layout script alike. Its `[[fault]]` entry in `signoff/lumpa.toml`
runs at a release only, because each faulted model run takes several CPU
minutes. This record gives one run of the same check, made outside
CI on 2026-12-21 from about 19:30 UTC.

## 1. Runs

The working tree after commit 4043eb3, whose cells, layout script, model
and bench files are those of that commit, was copied, the patch applied, the
front cell rebuilt and extracted with `make rtl extracted` (its LVS match
passed), and the model bench run with its three mismatch samples:

    signoff sim signoff/lumpa.toml model -j 3 --corner tt --out build/fault_tt
    signoff sim signoff/lumpa.toml model -j 3 --corner ss_cold --out build/fault_ss_cold

The ff_hot corner was not run, to keep the machine free for CI.

## 2. Results

The front stages' fit of the faulted cell at tt, sample 1, reads gain
2.300, DAC weight 1.370 and offset 105 mV with 64 mV rms left over,
against 1.999, 1.000 and 0.15 mV without the fault. The faulted converter
clips, and its sine never reaches the lowest codes, so the histogram gives
no DNL and the bench counts the codes that the record never reaches as
missing codes.

| Corner | Sample | missing_codes | sndr_db | Result |
|---|---|---|---|---|
| tt | 1 | 24 | 23.17 | missed (limit 0) |
| tt | 2 | 25 | 23.28 | missed |
| tt | 3 | 25 | 21.84 | missed |
| ss_cold | 1 | none | none | the bench ran past its 15-minute limit |
| ss_cold | 2 | none | none | the bench stopped: a comparator pair of the block run showed the forbidden state, which the fit then refused |
| ss_cold | 3 | 22 | 22.47 | missed |

Every run that gave a figure misses model_missing_codes. The fit now
takes the forbidden state as the decoder does, as a decision of 0
(`scripts/model_fit.tcl`), so the second ss_cold sample would give a
figure. That change was made after this run, which was not repeated.
