* staircase_10msps  64-level staircase through the converter at 10 MS/s
* ---------------------------------------------------------------------------
* staircase_10msps.sp  whole converter staircase, 10 MS/s
* ---------------------------------------------------------------------------
.param period_warm = 100n
.param period      = 100n
.param speed_level = {vdd}
.param ctl_start   = 0.75
.include converter.inc

* KLU, and a 5 ns step through the quiet parts of the phases. The phase
* edges set their own points, and a 1 ns step gave the same 64 codes.
.option klu
.tran 5n {stop_time}
.include staircase.control
.end
