* staircase_1msps  64-level staircase through the converter at 1 MS/s
* ---------------------------------------------------------------------------
* staircase_1msps.sp  whole converter staircase, 1 MS/s
* ---------------------------------------------------------------------------
* The common-mode loops warm up at the 10 MS/s rate, with the speed pin
* already low, to keep the run short.
.param period_warm = 100n
.param period      = 1u
.param speed_level = 0
.param ctl_start   = 0.64
.include converter.inc

* KLU with a pivot threshold of 0.1: with the default of 0.001 the solves
* through the long quiet phases were too inexact for Newton, whose
* iterations per time point rose about fivefold (design note 4.14).
* A 20 ns step through the quiet phases gave the same 64 codes as 10 ns
* at every corner (runs/step_check.md, section 6).
.option klu pivrel=0.1
.tran 20n {stop_time}
.include staircase.control
.end
