* staircase_1msps  64-level staircase through the converter at 1 MS/s
* ---------------------------------------------------------------------------
* staircase_1msps.sp  whole converter staircase, 1 MS/s
* ---------------------------------------------------------------------------
* The converter warms up at 10 MS/s with the speed pin high, as it runs
* before a change to preview. The pin falls at the end of the warm-up, and
* four conversions of level 0 at 1 MS/s follow before the staircase, because
* the stage-1 common mode was still 39 mV low at the first level after two.
* After the staircase the pin rises again and eight levels at 10 MS/s give
* the recovery (speed_recovery).
.param ramp         = 0
.param period_warm  = 100n
.param warm_count   = 8
.param warm_levels  = 0
.param speed_warm   = {vdd}
.param period       = 1u
.param speed_level  = 0
.param settle_count = 4
.param back_count   = 8
.include converter.inc

* Start every CMFB control node near its settled value and every residue
* at the common mode, because the operating point leaves the control nodes
* near ground and the outputs at a rail. This keeps the warm-up at eight
* periods, where 25 were needed without it; the power-up itself is judged
* by the 10 MS/s staircase. The front control nodes carry their names in
* the extracted cell, which the sign-off simulates.
.ic v(xcore.xs1.xres.xota_vctrl)=0.75 v(xcore.xs2.xres.xota_vctrl)=0.75
.ic v(xcore.xs3.xota.vctrl)=0.75 v(xcore.xs4.xota.vctrl)=0.75
.ic v(xcore.xs5.xota.vctrl)=0.75 v(xcore.xs6.xota.vctrl)=0.75
.ic v(xcore.r1p)=0.9 v(xcore.r1n)=0.9 v(xcore.r2p)=0.9 v(xcore.r2n)=0.9
.ic v(xcore.r3p)=0.9 v(xcore.r3n)=0.9 v(xcore.r4p)=0.9 v(xcore.r4n)=0.9
.ic v(xcore.r5p)=0.9 v(xcore.r5n)=0.9 v(xcore.r6p)=0.9 v(xcore.r6n)=0.9

* KLU with a pivot threshold of 0.1: with the default of 0.001 the solves
* through the long quiet phases were too inexact for Newton, whose
* iterations per time point rose about fivefold (design note 4.14).
* A 20 ns step through the quiet phases gave the same 64 codes as 10 ns
* at every corner (runs/step_check.md, section 6).
.option klu pivrel=0.1
.tran 20n {stop_time}
.include staircase.control
.end
