* switch_sweep  on-resistance of the MDAC switches over the signal range
* ---------------------------------------------------------------------------
* switch_sweep.sp  flip, sampling and DAC switch on-resistance
* ---------------------------------------------------------------------------
.include ../cells/lumpa_mdac_front.spice

* ---------------------------------------------------------------------------
* Supply, bias and references
* ---------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vspeed speed 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vimon  imon 0 0.9

* only vcmi is used, for the top plates
xbias vdd 0 speed trim0 trim1 trim2 trim3 vdd vdd vdd vdd vdd vdd imon vcmi lumpa_bias

* Every switch terminal that the sweep reaches is held by a test source, so
* the current step that follows a 10 mV step on one side of a switch gives
* its resistance alone.
vrefp vrefp 0 1.15
vrefn vrefn 0 0.65

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------
* phi1 rises at 10 ns + k * 100 ns, phi2 50 ns later. Both MDACs sample on
* phi1 and hold on phi2, as stage 1 does.
vphi1 phi1_src 0 pulse(0 {vdd} 10n 1n 1n 45n 100n)
vphi2 phi2_src 0 pulse(0 {vdd} 60n 1n 1n 45n 100n)
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50
xclock vdd 0 phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb lumpa_clockgen

* ---------------------------------------------------------------------------
* Levels and test steps
* ---------------------------------------------------------------------------
* Two periods charge the bootstrap capacitors, then the level moves from
* 0.6 V to 1.2 V in 20 mV steps, one period each, changing just before phi1
* rises. In every phase the held side of each switch steps up by 10 mV at
* 20 ns, and back down as the phase ends. The sampling-capacitor plates sit
* at the level while the MDAC samples and at their reference while it
* holds with D = 0.
.param start  = 10n
.param period = 100n
.param warm   = 2
.param steps  = 31
.param first  = 0.6
.param pitch  = 20m
.param delta  = 10m
.param stop_time = {start + (warm + steps) * period}
.csparam start  = {start}
.csparam period = {period}
.csparam warm   = {warm}
.csparam steps  = {steps}
.csparam first  = {first}
.csparam pitch  = {pitch}
.csparam delta  = {delta}

.func phase(t) t - start + 1.2n - period * floor((t - start + 1.2n) / period)
.func ramp(u, at) max(0, min(1, (u - at) / 0.5n))
.func level_at(n) first + pitch * max(0, min(steps - 1, n - warm))
.func level(t) level_at(floor((t - start + 1.2n) / period)) - (level_at(floor((t - start + 1.2n) / period))
+            - level_at(floor((t - start + 1.2n) / period) - 1)) * (1 - ramp(phase(t), 0))
.func test_step(t) delta * (ramp(phase(t), 21.2n) - ramp(phase(t), 49.2n) + ramp(phase(t), 71.2n) - ramp(phase(t), 99.2n))
.func in_hold(t) ramp(phase(t), 49.6n) * (1 - ramp(phase(t), 99.4n))
.func plate(t, ref) level(t) * (1 - in_hold(t)) + ref * in_hold(t) + test_step(t)

bin   vin   0 v = level(time)
bfb   vfb   0 v = level(time)

* front MDAC
bfsap xfront.bsap 0 v = plate(time, 1.15)
bfsbp xfront.bsbp 0 v = plate(time, 0.65)
bfsan xfront.bsan 0 v = plate(time, 0.65)
bfsbn xfront.bsbn 0 v = plate(time, 1.15)
bffp  xfront.bfp  0 v = level(time) + test_step(time)
bffn  xfront.bfn  0 v = level(time) + test_step(time)

* rear MDAC
brsap xrear.bsap  0 v = plate(time, 1.15)
brsbp xrear.bsbp  0 v = plate(time, 0.65)
brsan xrear.bsan  0 v = plate(time, 0.65)
brsbn xrear.bsbn  0 v = plate(time, 1.15)
brfp  xrear.bfp   0 v = level(time) + test_step(time)
brfn  xrear.bfn   0 v = level(time) + test_step(time)

* ---------------------------------------------------------------------------
* MDACs
* ---------------------------------------------------------------------------
* The DAC is held at D = 0, ahi and blo on the late hold phase. The top
* plates have no OTA here, so a 10 Gohm leak to vcmi defines them for the
* operating point.
xfront vdd 0 vin vin topfp topfn vfb vfb vrefp vrefn vcmi p1e p1eb p1l p1lb p2e p2eb p2l
+      p2l p2lb 0 vdd 0 vdd p2l p2lb lumpa_mdac_front
xrear  vdd 0 vin vin toprp toprn vfb vfb vrefp vrefn vcmi p1e p1eb p1l p1lb p2e p2eb p2l
+      p2l p2lb 0 vdd 0 vdd p2l p2lb lumpa_mdac_rear
rtopfp topfp vcmi 10G
rtopfn topfn vcmi 10G
rtoprp toprp vcmi 10G
rtoprn toprn vcmi 10G

.save vin bfsap#branch bfsbp#branch bfsan#branch bfsbn#branch bffp#branch bffn#branch
.save brsap#branch brsbp#branch brsan#branch brsbn#branch brfp#branch brfn#branch
.save xfront.gbp xfront.gbn xrear.gbp xrear.gbn

* Trapezoidal integration rang on the test-source currents, step by step
* with alternating sign, so the sweep uses Gear integration.
.option method=gear
.tran 0.1n {stop_time}

* ---------------------------------------------------------------------------
* On-resistance
* ---------------------------------------------------------------------------
* Each resistance is the test step divided by the change of its source's
* current, averaged over 4 ns ending 1 ns before the step and 24 ns after
* it. The sampling gates are read in phi1, the flip and DAC switches in
* phi2.
.control
run

let flip_front = 0
let flip_rear = 0
let sample_front = 0
let sample_rear = 0
let dac_vrefp = 0
let dac_vrefn = 0
echo "level_v flip_front flip_rear sample_front sample_rear dac_vrefp dac_vrefn flip_vgs_front flip_vgs_rear"
let k = 0
while k < steps
  let base = start + (warm + k) * period - 1.2n
  let vlevel = first + k * pitch
  let sample_before = base + 20.2n
  let sample_after  = base + 45.2n
  let hold_before   = base + 70.2n
  let hold_after    = base + 95.2n
  let sample_before_from = sample_before - 4n
  let sample_after_from  = sample_after - 4n
  let hold_before_from   = hold_before - 4n
  let hold_after_from    = hold_after - 4n

  * sampling gates, three per side
  let row_sample_front = 0
  foreach source bfsap bfsbp bffp bfsan bfsbn bffn
    meas tran before avg i($source) from=$&sample_before_from to=$&sample_before
    meas tran after  avg i($source) from=$&sample_after_from to=$&sample_after
    let ohms = delta / (abs(before - after) + 1e-15)
    if ohms > row_sample_front
      let row_sample_front = ohms
    end
  end

  let row_sample_rear = 0
  foreach source brsap brsbp brfp brsan brsbn brfn
    meas tran before avg i($source) from=$&sample_before_from to=$&sample_before
    meas tran after  avg i($source) from=$&sample_after_from to=$&sample_after
    let ohms = delta / (abs(before - after) + 1e-15)
    if ohms > row_sample_rear
      let row_sample_rear = ohms
    end
  end

  * flip switches, bootstrap in hold
  let row_flip_front = 0
  foreach source bffp bffn
    meas tran before avg i($source) from=$&hold_before_from to=$&hold_before
    meas tran after  avg i($source) from=$&hold_after_from to=$&hold_after
    let ohms = delta / (abs(before - after) + 1e-15)
    if ohms > row_flip_front
      let row_flip_front = ohms
    end
  end

  let row_flip_rear = 0
  foreach source brfp brfn
    meas tran before avg i($source) from=$&hold_before_from to=$&hold_before
    meas tran after  avg i($source) from=$&hold_after_from to=$&hold_after
    let ohms = delta / (abs(before - after) + 1e-15)
    if ohms > row_flip_rear
      let row_flip_rear = ohms
    end
  end

  * DAC switches at their own reference
  let row_vrefp = 0
  foreach source bfsap bfsbn brsap brsbn
    meas tran before avg i($source) from=$&hold_before_from to=$&hold_before
    meas tran after  avg i($source) from=$&hold_after_from to=$&hold_after
    let ohms = delta / (abs(before - after) + 1e-15)
    if ohms > row_vrefp
      let row_vrefp = ohms
    end
  end

  let row_vrefn = 0
  foreach source bfsbp bfsan brsbp brsan
    meas tran before avg i($source) from=$&hold_before_from to=$&hold_before
    meas tran after  avg i($source) from=$&hold_after_from to=$&hold_after
    let ohms = delta / (abs(before - after) + 1e-15)
    if ohms > row_vrefn
      let row_vrefn = ohms
    end
  end

  * boosted gate drive of the p-side flip switches
  meas tran gate_front find v(xfront.gbp) at=$&hold_before
  meas tran gate_rear  find v(xrear.gbp) at=$&hold_before
  let vgs_front = gate_front - vlevel
  let vgs_rear = gate_rear - vlevel

  let ff = row_flip_front / 1e3
  let fr = row_flip_rear / 1e3
  let sf = row_sample_front / 1e3
  let sr = row_sample_rear / 1e3
  let dp = row_vrefp / 1e3
  let dn = row_vrefn / 1e3
  echo "switch_row $&vlevel $&ff $&fr $&sf $&sr $&dp $&dn $&vgs_front $&vgs_rear"

  if row_flip_front > flip_front
    let flip_front = row_flip_front
  end
  if row_flip_rear > flip_rear
    let flip_rear = row_flip_rear
  end
  if row_sample_front > sample_front
    let sample_front = row_sample_front
  end
  if row_sample_rear > sample_rear
    let sample_rear = row_sample_rear
  end
  if row_vrefp > dac_vrefp
    let dac_vrefp = row_vrefp
  end
  if row_vrefn > dac_vrefn
    let dac_vrefn = row_vrefn
  end
  unlet gate_front
  unlet gate_rear
  let k = k + 1
end

* worst of each switch over the sweep, in kohm
let flip_kohm = flip_front / 1e3
if flip_rear > flip_front
  let flip_kohm = flip_rear / 1e3
end
let dac_kohm = dac_vrefp / 1e3
if dac_vrefn > dac_vrefp
  let dac_kohm = dac_vrefn / 1e3
end
let flip_front_kohm = flip_front / 1e3
let flip_rear_kohm = flip_rear / 1e3
let sample_front_kohm = sample_front / 1e3
let sample_rear_kohm = sample_rear / 1e3
let dac_vrefp_kohm = dac_vrefp / 1e3
let dac_vrefn_kohm = dac_vrefn / 1e3
echo "flip_front_kohm = $&flip_front_kohm"
echo "flip_rear_kohm = $&flip_rear_kohm"
echo "flip_kohm = $&flip_kohm"
echo "sample_front_kohm = $&sample_front_kohm"
echo "sample_rear_kohm = $&sample_rear_kohm"
echo "dac_vrefp_kohm = $&dac_vrefp_kohm"
echo "dac_vrefn_kohm = $&dac_vrefn_kohm"
echo "dac_kohm = $&dac_kohm"
.endc
.end
