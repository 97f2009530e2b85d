bias generator OTA reference currents across both speed changes
* ---------------------------------------------------------------------------
* speed_dip.sp  reference current dip at the speed changes
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* 10 MS/s until fall, 1 MS/s until rise, then 10 MS/s again until finish
.param edge = 1n
.param fall = 10u
.param rise = 30u
.param finish = 50u

.csparam fall = {fall}
.csparam rise = {rise}
.csparam finish = {finish}

* ---------------------------------------------------------------------------
* Supply, speed and trim
* ---------------------------------------------------------------------------
* trim code 8
vsup   src 0 {vdd}
rsup   src vdd 10

vspeed speed_src 0 pwl(0 {vdd} {fall} {vdd} {fall + edge} 0 {rise} 0 {rise + edge} {vdd})
rspeed speed_src speed 50

xbias vdd 0 speed 0 0 0 vdd ib1 ib2 ib3 ib4 ib5 ib6 imon vcmi lumpa_bias

* ---------------------------------------------------------------------------
* OTA reference diodes, with about 2 pF of mirror gates each
* ---------------------------------------------------------------------------
* Each sense source carries the diode's own drain current, which the OTA
* mirrors copy. The charge that a speed edge couples into a pin goes to the
* gate load and is left out.
vsen1 ib1 sense1 0
vsen2 ib2 sense2 0
vsen3 ib3 sense3 0
vsen4 ib4 sense4 0
vsen5 ib5 sense5 0
vsen6 ib6 sense6 0
xload1 sense1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 sense2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload3 sense3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload4 sense4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload5 sense5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload6 sense6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadm imon imon vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgate1 ib1 vdd 2p
cgate2 ib2 vdd 2p
cgate3 ib3 vdd 2p
cgate4 ib4 vdd 2p
cgate5 ib5 vdd 2p
cgate6 ib6 vdd 2p

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Trapezoidal integration left the sense currents ringing from step to step
* by more than 1 uA for tens of microseconds after an edge.
.option method=gear

.save i(vsen1) i(vsen2) i(vsen3) i(vsen4) i(vsen5) i(vsen6)

* Each current is settled when it moved less than 0.2% over the last 2 us
* of its interval. The 1 MS/s value read as speed rises is the new value of
* the first change, and the value at finish that of the second. After the
* fall a current dips by its distance below the new value. After the rise
* it dips only by what it loses again, its distance below the lower of its
* running maximum and the new value. A current that never dips gives 0. An
* unsettled current leaves the figures out and fails the measure unsettled.
* quarter_pct is the largest ratio of a 1 MS/s to a 10 MS/s current.
.control
tran 10n $&finish

let span = 2u
let limit = 0.002
let times = time
let points = length(times)
let fall_early = fall - span
let rise_early = rise - span
let finish_early = finish - span
let worst_fall = 0
let worst_rise = 0
let worst_ratio = 0
let settled = 1

foreach k 1 2 3 4 5 6
  let current = -i(vsen$k)
  meas tran before find current at=$&fall
  meas tran before_early find current at=$&fall_early
  meas tran low find current at=$&rise
  meas tran low_early find current at=$&rise_early
  meas tran high find current at=$&finish
  meas tran high_early find current at=$&finish_early
  if abs(before/before_early - 1) > limit
    let settled = 0
  end
  if abs(low/low_early - 1) > limit
    let settled = 0
  end
  if abs(high/high_early - 1) > limit
    let settled = 0
  end

  let dip_fall = 0
  let dip_rise = 0
  let top = low
  let index = 0
  while index < points
    if times[index] >= fall
      if times[index] < rise
        let dip = (low - current[index])/low
        if dip > dip_fall
          let dip_fall = dip
        end
      else
        if current[index] > top
          let top = current[index]
        end
        let reach = top
        if high < top
          let reach = high
        end
        let dip = (reach - current[index])/high
        if dip > dip_rise
          let dip_rise = dip
        end
      end
    end
    let index = index + 1
  end

  if dip_fall > worst_fall
    let worst_fall = dip_fall
  end
  if dip_rise > worst_rise
    let worst_rise = dip_rise
  end
  if low/high > worst_ratio
    let worst_ratio = low/high
  end
  echo "ib$k 10 MS/s $&before A, 1 MS/s $&low A, 10 MS/s again $&high A"
end

let dip_fall_pct = 100*worst_fall
let dip_rise_pct = 100*worst_rise
let speed_dip_pct = dip_fall_pct
if dip_rise_pct > dip_fall_pct
  let speed_dip_pct = dip_rise_pct
end
let quarter_pct = 100*worst_ratio
if settled > 0
  echo "dip_fall_pct = $&dip_fall_pct"
  echo "dip_rise_pct = $&dip_rise_pct"
  echo "quarter_pct = $&quarter_pct"
  echo "speed_dip_pct = $&speed_dip_pct"
else
  meas tran unsettled when current=1e3
end
.endc

.end
