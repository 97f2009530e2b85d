* speed_toggle  converter recovery after the speed pin and clock rate change
* ---------------------------------------------------------------------------
* speed_toggle.sp  speed pin toggle, 10 MS/s to 1 MS/s and back
* ---------------------------------------------------------------------------
.include ../cells/lumpa_core.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* fast_count conversions at 10 MS/s, slow_count at 1 MS/s with the speed pin
* low, then back_count at 10 MS/s again
.param start      = 10n
.param fast       = 100n
.param slow       = 1u
.param fast_count = 32
.param slow_count = 24
.param back_count = 32
.param latency    = 5
.param edge       = 1n
.param gap        = 4n
.param toggle     = {start + fast_count * fast}
.param back       = {toggle + slow_count * slow}
.param stop_time  = {back + (back_count + latency) * fast + 0.6 * fast}

.csparam start      = {start}
.csparam fast       = {fast}
.csparam slow       = {slow}
.csparam fast_count = {fast_count}
.csparam slow_count = {slow_count}
.csparam back_count = {back_count}
.csparam latency    = {latency}
.csparam gap        = {gap}
.csparam supply     = {vdd}

* ---------------------------------------------------------------------------
* Input levels
* ---------------------------------------------------------------------------
* Eight levels at code centres repeat in turn: both full-scale ends and
* 2.5 LSB either side of each stage-1 threshold (+-32 LSB), in the order
* of staircase::back_levels in scripts/staircase.tcl. Every segment holds
* whole cycles, so each one starts on the low full-scale end. Each level
* starts a quarter of the previous period before its conversion and ramps
* over one edge time, as in the staircases.
.param lsb = {1.0 / 256}
.func cycle_level(i) i < 0.5 ? -127.5 : i < 1.5 ? 29.5 : i < 2.5 ? -34.5 : i < 3.5 ? 127.5
+                  : i < 4.5 ? -29.5 : i < 5.5 ? 34.5 : i < 6.5 ? -127.5 : 127.5
.func step_level(k) lsb * cycle_level(k - 8 * floor(k / 8))
.func step_index(t) t < toggle - 0.25 * fast ? max(0, floor((t - start + 0.25 * fast) / fast))
+                 : (t < back - 0.25 * slow ? fast_count + floor((t - toggle + 0.25 * slow) / slow)
+                 : fast_count + slow_count + max(0, floor((t - back + 0.25 * fast) / fast)))
.func step_start(k) k < fast_count - 0.5 ? start + (k - 0.25) * fast
+                 : (k < fast_count + 0.5 ? toggle - 0.25 * fast
+                 : (k < fast_count + slow_count - 0.5 ? toggle + (k - fast_count - 0.25) * slow
+                 : (k < fast_count + slow_count + 0.5 ? back - 0.25 * slow
+                 : back + (k - fast_count - slow_count - 0.25) * fast)))
.func step_input(t) step_level(step_index(t)) - (step_level(step_index(t)) - step_level(step_index(t) - 1))
+                 * max(0, 1 - (t - step_start(step_index(t))) / edge) * min(1, step_index(t))

* The input starts at mid-scale and reaches the first level 5 ns later,
* before the first phi1: with the .ic below and the first level applied at
* t = 0, the transient operating point stopped with too small a step; from
* mid-scale dynamic gmin stepping converges.
binp vinp_src 0 v = 0.9 + 0.5 * step_input(time) * min(1, time / 5n)
binn vinn_src 0 v = 0.9 - 0.5 * step_input(time) * min(1, time / 5n)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* level of the conversion being sampled, in LSB, for the post
blevel input_lsb 0 v = step_level(step_index(time)) / lsb

* ---------------------------------------------------------------------------
* Phases and speed pin
* ---------------------------------------------------------------------------
* Three pulse trains in series give each phase its fast, slow and fast
* parts. The speed pin falls as the first slow phi1 rises and comes back as
* the first fast phi1 rises again.
vphi1a phi1_src phi1_b pulse(0 {vdd} {start} {edge} {edge} {fast / 2 - gap - edge} {fast} {fast_count})
vphi1b phi1_b   phi1_c pulse(0 {vdd} {toggle} {edge} {edge} {slow / 2 - gap - edge} {slow} {slow_count})
vphi1c phi1_c   0      pulse(0 {vdd} {back} {edge} {edge} {fast / 2 - gap - edge} {fast})
vphi2a phi2_src phi2_b pulse(0 {vdd} {start + fast / 2} {edge} {edge} {fast / 2 - gap - edge} {fast} {fast_count})
vphi2b phi2_b   phi2_c pulse(0 {vdd} {toggle + slow / 2} {edge} {edge} {slow / 2 - gap - edge} {slow} {slow_count})
vphi2c phi2_c   0      pulse(0 {vdd} {back + fast / 2} {edge} {edge} {fast / 2 - gap - edge} {fast})
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50

vspeed speed_src 0 pwl(0 {vdd} {toggle} {vdd} {toggle + edge} 0 {back} 0 {back + edge} {vdd})
rspeed speed_src speed 50

* ---------------------------------------------------------------------------
* References, supply and static pins
* ---------------------------------------------------------------------------
vrefp_src vrefp_a 0 1.15
lrefp     vrefp_a vrefp_b 2n
rrefp     vrefp_b vrefp 25
vrefn_src vrefn_a 0 0.65
lrefn     vrefn_a vrefn_b 2n
rrefn     vrefn_b vrefn 25

vdd    vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vimon  imon 0 0.9
* reset edge after start-up, because a level at t = 0 is no event for the logic
vrst   rst_n 0 pwl(0 {vdd} 5n {vdd} 6n 0 20n 0 21n {vdd})

xcore vdd 0 vinp vinn vrefp vrefn phi1 phi2 speed trim0 trim1 trim2 trim3 imon
+ q1hi q1lo q2hi q2lo q3hi q3lo q4hi q4lo q5hi q5lo q6hi q6lo f0 f1 f2 lumpa_core

* latch outputs reach the logic over about 200 um of wire
cq1hi q1hi 0 10f
cq1lo q1lo 0 10f
cq2hi q2hi 0 10f
cq2lo q2lo 0 10f
cq3hi q3hi 0 10f
cq3lo q3lo 0 10f
cq4hi q4hi 0 10f
cq4lo q4lo 0 10f
cq5hi q5hi 0 10f
cq5lo q5lo 0 10f
cq6hi q6hi 0 10f
cq6lo q6lo 0 10f
cf0 f0 0 10f
cf1 f1 0 10f
cf2 f2 0 10f

* ---------------------------------------------------------------------------
* Correction logic in co-simulation
* ---------------------------------------------------------------------------
aread [phi1 phi2 rst_n q6hi q5hi q4hi q3hi q2hi q1hi q6lo q5lo q4lo q3lo q2lo q1lo f2 f1 f0]
+     [d_phi1 d_phi2 d_rst d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_f2 d_f1 d_f0] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p

alogic [d_phi1 d_phi2 d_rst d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_f2 d_f1 d_f0]
+      [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_error] correction
.model correction d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lumpa_cosim.vvp"]

awrite [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_error] [c7 c6 c5 c4 c3 c2 c1 c0 valid error] to_volts
.model to_volts dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p

.save c7 c6 c5 c4 c3 c2 c1 c0 valid error i(vdd)
.save xcore.r1p xcore.r1n xcore.tap4 input_lsb

* Start every CMFB control node near its settled value and every residue
* at the common mode, as the staircases do. With the extracted front cell,
* no .ic and the first level applied at t = 0, gmin and source stepping
* failed and the transient operating point ran past 40 minutes. The first
* segment of 32 conversions settles well before the change.
.ic v(xcore.xs1.xres.xota_vctrl)=0.75 v(xcore.xs2.xres.xota_vctrl)=0.75
.ic v(xcore.xs3.xota.vctrl)=0.75 v(xcore.xs4.xota.vctrl)=0.75
.ic v(xcore.xs5.xota.vctrl)=0.75 v(xcore.xs6.xota.vctrl)=0.75
.ic v(xcore.r1p)=0.9 v(xcore.r1n)=0.9 v(xcore.r2p)=0.9 v(xcore.r2n)=0.9
.ic v(xcore.r3p)=0.9 v(xcore.r3n)=0.9 v(xcore.r4p)=0.9 v(xcore.r4n)=0.9
.ic v(xcore.r5p)=0.9 v(xcore.r5n)=0.9 v(xcore.r6p)=0.9 v(xcore.r6n)=0.9

* 1 ns maximum step, as the 10 MS/s staircase (runs/step_check.md)
.option klu pivrel=0.1
.tran 1n {stop_time}

* ---------------------------------------------------------------------------
* Codes and common mode of every conversion
* ---------------------------------------------------------------------------
* Conversion k is sampled in the period that starts at begin[k], and its
* level is read a quarter into that period. Its code is read in the middle
* of the period latency conversions later, and the stage-1 output common
* mode, against tap 4, 2 ns before its hold phase ends.
.control
* The co-simulated logic makes ngspice lower trtol to 1, which doubled the
* converter's timepoints, so it is set back to 7.
set xtrtol=7
set num_threads=1
run

let total = fast_count + slow_count + back_count
let spans = total + latency + 1
let begin = vector(spans)
let duration = vector(spans)
let k = 0
while k < spans
  if k < fast_count
    let begin[k] = start + k * fast
    let duration[k] = fast
  else
    if k < fast_count + slow_count
      let begin[k] = start + fast_count * fast + (k - fast_count) * slow
      let duration[k] = slow
    else
      let begin[k] = start + fast_count * fast + slow_count * slow + (k - fast_count - slow_count) * fast
      let duration[k] = fast
    end
  end
  let k = k + 1
end

let code = 128 * c7 + 64 * c6 + 32 * c5 + 16 * c4 + 8 * c3 + 4 * c2 + 2 * c1 + c0
let cm = (v(xcore.r1p) + v(xcore.r1n)) / 2 - v(xcore.tap4)
let codes  = vector(total)
let valids = vector(total)
let flags  = vector(total)
let cms    = vector(total)
let rates  = vector(total)
let levels = vector(total)
let k = 0
while k < total
  let when = begin[k + latency] + 0.5 * duration[k + latency]
  meas tran code_at find code at=$&when
  meas tran valid_at find valid at=$&when
  meas tran error_at find error at=$&when
  let when = begin[k] + duration[k] - gap - 2n
  meas tran cm_at find cm at=$&when
  let when = begin[k] + 0.25 * duration[k]
  meas tran level_at find v(input_lsb) at=$&when
  let codes[k]  = code_at
  let valids[k] = valid_at
  let flags[k]  = error_at
  let cms[k]    = 1e3 * cm_at
  let rates[k]  = 1e-6 / duration[k]
  let levels[k] = level_at
  unlet code_at
  unlet valid_at
  unlet error_at
  unlet cm_at
  unlet level_at
  let k = k + 1
end

* power over the last four conversions of each rate before it changes
let from = begin[fast_count - 4]
let to = begin[fast_count]
meas tran idd_fast avg i(vdd) from=$&from to=$&to
let from = begin[fast_count + slow_count - 4]
let to = begin[fast_count + slow_count]
meas tran idd_slow avg i(vdd) from=$&from to=$&to
let power_10msps_mw = -1e3 * supply * idd_fast
let power_1msps_mw = -1e3 * supply * idd_slow
echo "power_10msps_mw = $&power_10msps_mw"
echo "power_1msps_mw = $&power_1msps_mw"

* one row per conversion for the post, in a plot of its own length,
* because wrdata writes a vector against the scale of its plot
set run_plot = $curplot
setplot new
let conversion = vector({$run_plot}.total)
setscale conversion
let codes  = {$run_plot}.codes
let valids = {$run_plot}.valids
let flags  = {$run_plot}.flags
let cms    = {$run_plot}.cms
let rates  = {$run_plot}.rates
let levels = {$run_plot}.levels
wrdata conversions.txt codes valids flags cms rates levels
.endc
.end
