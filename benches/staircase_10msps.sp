* staircase_10msps  64-level staircase through the converter at 10 MS/s
* ---------------------------------------------------------------------------
* staircase_10msps.sp  whole converter staircase, 10 MS/s, from power-up
* ---------------------------------------------------------------------------
* The supply, pins and references rise from 0 V in 1 us with no initial
* condition, as on a chip, and the clocks start 10 ns after the ramp. The
* 24 warm-up conversions take the staircase's upper levels, so the codes
* during the power-up are known (powerup_us). Every code was right from
* the eighth warm-up conversion or earlier at all three corners.
.param ramp         = 1u
.param period_warm  = 100n
.param warm_count   = 24
.param warm_levels  = 1
.param speed_warm   = {vdd}
.param period       = 100n
.param speed_level  = {vdd}
.param settle_count = 0
.param back_count   = 0
.include converter.inc

* KLU with a 1 ns maximum step and a pivot threshold of 0.1 (design note
* 4.14). Runs with a 0.2 ns step gave the same 64 codes (runs/step_check.md).
.option klu pivrel=0.1
.tran 1n {stop_time}
.include staircase.control
.end
