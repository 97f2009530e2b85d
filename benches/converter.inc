* ---------------------------------------------------------------------------
* converter.inc  converter, correction logic and sources for the staircases
* ---------------------------------------------------------------------------
* The deck sets period_warm and period (s), speed_level (V) and ctl_start (V).
.include ../cells/lumpa_core.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
.param start      = 10n
.param warm_count = 8
.param levels     = 64
.param latency    = 5
.param edge       = 1n
.param gap        = 4n
.param first      = {start + warm_count * period_warm}
.param stop_time  = {first + (levels - 1 + latency) * period + 0.6 * period}

* Start every CMFB control node near its settled value and every residue
* at the common mode, because the operating point leaves the control nodes
* near ground and the outputs at a rail. Eight periods then settle the
* common-mode loops (cm_error_mv), where 25 were needed without this.
* The front control nodes carry their names in the extracted cell, which
* the sign-off simulates.
.ic v(xcore.xs1.xres.xota_vctrl)={ctl_start} v(xcore.xs2.xres.xota_vctrl)={ctl_start}
.ic v(xcore.xs3.xota.vctrl)={ctl_start} v(xcore.xs4.xota.vctrl)={ctl_start}
.ic v(xcore.xs5.xota.vctrl)={ctl_start} v(xcore.xs6.xota.vctrl)={ctl_start}
.ic v(xcore.r1p)=0.9 v(xcore.r1n)=0.9 v(xcore.r2p)=0.9 v(xcore.r2n)=0.9
.ic v(xcore.r3p)=0.9 v(xcore.r3n)=0.9 v(xcore.r4p)=0.9 v(xcore.r4n)=0.9
.ic v(xcore.r5p)=0.9 v(xcore.r5n)=0.9 v(xcore.r6p)=0.9 v(xcore.r6n)=0.9

* for the .control section
.csparam first   = {first}
.csparam period  = {period}
.csparam latency = {latency}
.csparam gap     = {gap}
.csparam supply  = {vdd}

* ---------------------------------------------------------------------------
* Staircase
* ---------------------------------------------------------------------------
* Level k starts a quarter period before its conversion, in the middle of
* the previous phi2, and ramps over one edge time.
.param lsb = {1.0 / 256}
.func stair_level(k) lsb * (4 * k + (k - 4 * floor(k / 4)) - 127.5)
.func stair_index(t) max(0, min(levels - 1, floor((t - first + 0.25 * period) / period)))
.func stair_since(t) t - first + 0.25 * period - stair_index(t) * period
.func stair(t) stair_level(stair_index(t)) - (stair_level(stair_index(t)) - stair_level(stair_index(t) - 1)) * max(0, 1 - stair_since(t) / edge) * min(1, stair_index(t))

binp vinp_src 0 v = 0.9 + 0.5 * stair(time)
binn vinn_src 0 v = 0.9 - 0.5 * stair(time)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* ---------------------------------------------------------------------------
* Phases, references, supply and static pins
* ---------------------------------------------------------------------------
* Each phase is a warm-up train followed by the measurement train. Pulse
* sources are used because their corners are breakpoints, which keeps the
* clock edges from falling inside one long time step.
vphi1w phi1_w   0      pulse(0 {vdd} {start} {edge} {edge} {period_warm / 2 - gap - edge} {period_warm} {warm_count})
vphi1m phi1_src phi1_w pulse(0 {vdd} {first} {edge} {edge} {period / 2 - gap - edge} {period})
vphi2w phi2_w   0      pulse(0 {vdd} {start + period_warm / 2} {edge} {edge} {period_warm / 2 - gap - edge} {period_warm} {warm_count})
vphi2m phi2_src phi2_w pulse(0 {vdd} {first + period / 2} {edge} {edge} {period / 2 - gap - edge} {period})
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50

vrefp_src vrefp_a 0 1.15
lrefp     vrefp_a vrefp_b 2n
rrefp     vrefp_b vrefp 25
vrefn_src vrefn_a 0 0.65
lrefn     vrefn_a vrefn_b 2n
rrefn     vrefn_b vrefn 25

vdd   vdd 0 {vdd}
vspeed speed 0 {speed_level}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vimon imon 0 0.9
* reset edge after start-up, because a level at t = 0 is no event for the logic
vrst  rst_n 0 pwl(0 {vdd} 5n {vdd} 6n 0 20n 0 21n {vdd})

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
.save xcore.r1p xcore.r1n xcore.tap4
