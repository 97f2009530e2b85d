* staircase_10msps  64-level staircase through the converter at 10 MS/s
* ---------------------------------------------------------------------------
* staircase_10msps.sp  whole converter staircase, 10 MS/s
* ---------------------------------------------------------------------------
.param period_warm = 100n
.param period      = 100n
.param speed_level = {vdd}
.param ctl_start   = 0.75
.include converter.inc

* KLU with a 0.2 ns maximum step. With the extracted front cells it took
* 42 CPU-minutes at tt, where a 5 ns step took more than 85.
.option klu
.tran 0.2n {stop_time}
.include staircase.control
.end
