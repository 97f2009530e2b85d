* ---------------------------------------------------------------------------
* converter.inc  converter, correction logic and sources for the staircases
* ---------------------------------------------------------------------------
* The deck sets the timing and pins below.
*   ramp          supply ramp (s), 0 for a supply that is up at t = 0
*   period_warm   warm-up period (s), warm_count periods with speed_warm
*   warm_levels   1 where the warm-up converts staircase levels, else 0
*   period        staircase period (s), with speed_level on the speed pin
*   settle_count  conversions of level 0 at the staircase rate before it
*   back_count    10 MS/s conversions after the staircase with speed high
.include ../cells/lumpa_core.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
.param start       = {ramp + 10n}
.param levels      = 64
.param latency     = 5
.param edge        = 1n
.param gap         = 4n
.param period_back = 100n
.param slow_start  = {start + warm_count * period_warm}
.param first       = {slow_start + settle_count * period}
.param back_start  = {first + (levels + latency) * period}
.param stop_time   = {back_count > 0 ? back_start + (back_count - 1 + latency) * period_back + 0.6 * period_back : first + (levels - 1 + latency) * period + 0.6 * period}

* for the .control section
.csparam first       = {first}
.csparam period      = {period}
.csparam latency     = {latency}
.csparam gap         = {gap}
.csparam supply      = {vdd}
.csparam warm_read   = {warm_count * warm_levels}
.csparam back_start  = {back_start}
.csparam back_count  = {back_count}
.csparam period_back = {period_back}

* ---------------------------------------------------------------------------
* Staircase
* ---------------------------------------------------------------------------
* Level k starts a quarter period before its conversion, in the middle of
* the previous phi2, and ramps over one edge time. Conversion k counts from
* the first level, so the warm-up has negative counts. With warm_levels = 1
* the warm-up converts the staircase's upper levels (count k gives level
* k + 64), which needs period_warm = period; otherwise it holds level 0.
.param lsb = {1.0 / 256}
.func stair_level(k) lsb * (4 * k + (k - 4 * floor(k / 4)) - 127.5)
.func stair_count(t) min(levels - 1, floor((t - first + 0.25 * period) / period))
.func stair_wrap(k) warm_levels * (k - levels * floor(k / levels)) + (1 - warm_levels) * max(0, k)
.func stair_since(t) t - first + 0.25 * period - stair_count(t) * period
.func stair_step(t) max(warm_levels, min(1, stair_count(t)))
.func stair(t) stair_level(stair_wrap(stair_count(t))) - (stair_level(stair_wrap(stair_count(t))) - stair_level(stair_wrap(stair_count(t) - 1))) * max(0, 1 - stair_since(t) / edge) * stair_step(t)

* After the staircase, with speed high again, back_count levels at
* 10 MS/s: both full-scale ends and 2.5 LSB either side of each stage-1
* threshold (+-32 LSB), on code centres. The list is also in
* scripts/staircase.tcl (back_levels).
.func back_level(i) lsb * (i < 0.5 ? -127.5 : i < 1.5 ? 29.5 : i < 2.5 ? -34.5 : i < 3.5 ? 127.5 : i < 4.5 ? -29.5 : i < 5.5 ? 34.5 : i < 6.5 ? -127.5 : 127.5)
.func back_index(t) max(0, min(back_count - 1, floor((t - back_start + 0.25 * period_back) / period_back)))
.func back_since(t) t - back_start + 0.25 * period_back - back_index(t) * period_back
* A .func whose ternary calls another .func is refused by ngspice, so the
* choices below are products with comparisons, which give 1 or 0.
.func back_prev(i) (i < 0.5) * stair_level(levels - 1) + (i > 0.5) * back_level(i - 1)
.func back_value(t) back_level(back_index(t)) - (back_level(back_index(t)) - back_prev(back_index(t))) * max(0, 1 - back_since(t) / edge)
.func back_on(t) (back_count > 0) * (t > back_start - 0.25 * period_back)
.func input_level(t) back_on(t) * back_value(t) + (1 - back_on(t)) * stair(t)

* Pins and references rise with the supply.
.param risen = {ramp > 0 ? 0 : 1}
.func rising(t) min(1, t / max(ramp, 1p) + risen)

binp vinp_src 0 v = (0.9 + 0.5 * input_level(time)) * rising(time)
binn vinn_src 0 v = (0.9 - 0.5 * input_level(time)) * rising(time)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* ---------------------------------------------------------------------------
* Phases, references, supply and static pins
* ---------------------------------------------------------------------------
* Each phase is a warm-up train, the staircase train and, where the deck
* asks for it, a 10 MS/s train after the staircase. Pulse sources are used
* because their corners are breakpoints, which keeps the clock edges from
* falling inside one long time step.
.param main_pulses = {back_count > 0 ? settle_count + levels + latency : 0}
.param back_delay  = {back_count > 0 ? back_start : 1}
vphi1w phi1_w   0      pulse(0 {vdd} {start} {edge} {edge} {period_warm / 2 - gap - edge} {period_warm} {warm_count})
vphi1m phi1_m   phi1_w pulse(0 {vdd} {slow_start} {edge} {edge} {period / 2 - gap - edge} {period} {main_pulses})
vphi1b phi1_src phi1_m pulse(0 {vdd} {back_delay} {edge} {edge} {period_back / 2 - gap - edge} {period_back} {back_count + latency})
vphi2w phi2_w   0      pulse(0 {vdd} {start + period_warm / 2} {edge} {edge} {period_warm / 2 - gap - edge} {period_warm} {warm_count})
vphi2m phi2_m   phi2_w pulse(0 {vdd} {slow_start + period / 2} {edge} {edge} {period / 2 - gap - edge} {period} {main_pulses})
vphi2b phi2_src phi2_m pulse(0 {vdd} {back_delay + period_back / 2} {edge} {edge} {period_back / 2 - gap - edge} {period_back} {back_count + latency})
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50

vrefp_src vrefp_a 0 pwl(0 {ramp > 0 ? 0 : 1.15} {max(ramp, 1p)} 1.15)
lrefp     vrefp_a vrefp_b 2n
rrefp     vrefp_b vrefp 25
vrefn_src vrefn_a 0 pwl(0 {ramp > 0 ? 0 : 0.65} {max(ramp, 1p)} 0.65)
lrefn     vrefn_a vrefn_b 2n
rrefn     vrefn_b vrefn 25

vdd    vdd    0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1p)} {vdd})
* speed_warm through the warm-up, speed_level through the staircase, high
* for the levels after it; each change in the gap before the next phase
vspeed speed  0 pwl(0 {ramp > 0 ? 0 : speed_warm} {max(ramp, 1p)} {speed_warm}
+ {slow_start - 3n} {speed_warm} {slow_start - 2n} {speed_level}
+ {back_start - 3n} {speed_level} {back_start - 2n} {back_count > 0 ? vdd : speed_level})
vtrim0 trim0  0 0
vtrim1 trim1  0 0
vtrim2 trim2  0 0
vtrim3 trim3  0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1p)} {vdd})
vimon  imon   0 pwl(0 {ramp > 0 ? 0 : 0.9} {max(ramp, 1p)} 0.9)
* reset edge after start-up, because a level at t = 0 is no event for the logic
vrst   rst_n  0 pwl(0 {vdd} 5n {vdd} 6n 0 {start + 10n} 0 {start + 11n} {vdd})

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

.save c7 c6 c5 c4 c3 c2 c1 c0 valid error i(vdd) i(vrefp_src) i(vrefn_src)
.save xcore.r1p xcore.r1n xcore.r2p xcore.r2n xcore.r3p xcore.r3n
.save xcore.r4p xcore.r4n xcore.r5p xcore.r5n xcore.r6p xcore.r6n xcore.tap4
