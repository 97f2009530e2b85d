* staircase_10msps  64-level staircase through the converter at 10 MS/s
* ---------------------------------------------------------------------------
* staircase_10msps.sp  whole converter staircase, 10 MS/s
* ---------------------------------------------------------------------------
.param period_warm = 100n
.param period      = 100n
.param speed_level = {vdd}
.param ctl_start   = 0.75
.include converter.inc

* KLU with a 1 ns maximum step and a pivot threshold of 0.1 (design note
* 4.14). Runs with a 0.2 ns step gave the same 64 codes (runs/step_check.md).
.option klu pivrel=0.1
.tran 1n {stop_time}
.include staircase.control
.end
