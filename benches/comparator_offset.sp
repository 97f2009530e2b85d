* comparator_offset  stage-1 sub-ADC thresholds against +-VREF/4
* ---------------------------------------------------------------------------
* comparator_offset.sp  stage-1 comparator trip points under mismatch
* ---------------------------------------------------------------------------
* ---------------------------------------------------------------------------
* Supply, bias and references
* ---------------------------------------------------------------------------
vdd    vdd 0 {vdd}

vrefp_src vrefp_a 0 1.15
lrefp     vrefp_a vrefp_b 2n
rrefp     vrefp_b vrefp 25
vrefn_src vrefn_a 0 0.65
lrefn     vrefn_a vrefn_b 2n
rrefn     vrefn_b vrefn 25
xladder 0 vrefp vrefn tap2 tap3 tap4 tap5 tap6 lumpa_ladder

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------
* The comparators evaluate as the stage-1 sampling phase ends. Their clock
* is the inverted early sampling phase, low from 10 ns + k * 100 ns for
* 46 ns, with 1 ns edges through 50 ohm.
vclk clk_src 0 pulse({vdd} 0 10n 1n 1n 45n 100n)
rclk clk_src clk 50

* ---------------------------------------------------------------------------
* Search source
* ---------------------------------------------------------------------------
* A successive approximation in the bench finds each trip point, one
* decision a period at 58 ns + k * 100 ns, 1 ns after the clock rises. The
* input holds +125 mV for the first four periods while the ladder taps
* settle from the operating point. Each +VREF/4 decision then moves the
* level by 40 mV, 20 mV and so on, down after a high decision and up after
* a low one, so eight decisions span +-80 mV and end 0.625 mV apart. The input then moves to
* -125 mV for eight -VREF/4 decisions in the same way. The whole search runs
* three times, with the input common mode at VCM and at VCM +-15 mV, the
* residue common-mode tolerance, while the taps stay where the ladder puts
* them.
.param warm     = 4
.param decide   = 8
.param first    = {58n + warm * 100n}
.param switch   = {first + (decide - 1) * 100n + 30n}
.param second   = {first + decide * 100n}
.param t_stop   = {second + (decide - 1) * 100n + 13n}
.csparam warm   = {warm}
.csparam decide = {decide}
.csparam t_stop = {t_stop}

* level steps, integrated on 1 pF in a 9 ns window after each decision
vgate gate 0 pulse(0 1 {first + 15n} 1n 1n 8n 100n)
vsel  sel  0 pwl(0 1 {switch} 1 {switch + 1n} 0)
bhi   0 lvl_hi i = v(gate) * v(sel) * (vdd - 2 * v(q1hi)) / vdd
+              * 1p * 40m * pow(0.5, floor((time - first) / 100n)) / 9n
blo   0 lvl_lo i = v(gate) * (1 - v(sel)) * (vdd - 2 * v(q1lo)) / vdd
+              * 1p * 40m * pow(0.5, floor((time - second) / 100n)) / 9n
chi   lvl_hi 0 1p
clo   lvl_lo 0 1p
rhi   lvl_hi 0 1T
rlo   lvl_lo 0 1T

* input common mode, stepped by the control section
vcm  cm 0 0.9
binp inp_src 0 v = v(cm) + 0.5 * (v(sel) * (0.125 + v(lvl_hi)) + (1 - v(sel)) * (v(lvl_lo) - 0.125))
binn inn_src 0 v = v(cm) - 0.5 * (v(sel) * (0.125 + v(lvl_hi)) + (1 - v(sel)) * (v(lvl_lo) - 0.125))
rinp inp_src vinp 50
rinn inn_src vinn 50

* ---------------------------------------------------------------------------
* Stage-1 comparators
* ---------------------------------------------------------------------------
* Each input also carries the front MDAC's sampling capacitance, four
* 125 fF units per side to the top plates, which sit on vcmi while the
* stage samples, so the kickback meets the impedance it meets in the stage.
xcmphi vdd 0 vinp vinn tap5 tap3 clk hip hin q1hi q1hib lumpa_comparator
xcmplo vdd 0 vinp vinn tap3 tap5 clk lop lon q1lo q1lob lumpa_comparator

vvcmi vcmi_src 0 0.35
rvcmi vcmi_src vcmi 100
xsp1 vinp vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xsp2 vinp vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xsp3 vinp vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xsp4 vinp vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xsn1 vinn vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xsn2 vinn vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xsn3 vinn vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xsn4 vinn vcmi sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756

.save q1hi q1lo inp_src inn_src

* The default reltol moved single trip points by up to 5 mV against runs at
* 1e-4 with steps down to 0.1 ns. At 3e-4 they stayed within 1.25 mV, in two
* thirds of the time that 1e-4 takes.
.option klu reltol=3e-4

* ---------------------------------------------------------------------------
* Trip points
* ---------------------------------------------------------------------------
* Each trip point lies between the highest level decided low and the
* lowest level decided high, both read from the source, and counts as
* found only when both exist and lie within 1 mV of each other. Thresholds
* are judged against +-125 mV from the ideal 0.5 V across the source pins,
* so the ladder, its source resistance and the comparator add up.
.control
let tstep = 1n
let worst = 0
let resolved = 1

foreach common 0.9 0.915 0.885
  alter vcm dc = $common
  tran $&tstep $&t_stop
  linearize q1hi q1lo inp_src inn_src

  let hi_low = -1
  let hi_high = 1
  let lo_low = -1
  let lo_high = 1
  let j = 0
  while j < 2 * decide
    let t_decide = 58n + (warm + j) * 100n
    let i_level = floor(t_decide / tstep + 0.5)
    let i_read = floor((t_decide + 12n) / tstep + 0.5)
    let level = v(inp_src)[i_level] - v(inn_src)[i_level]
    if j < decide
      let high = 0
      if v(q1hi)[i_read] > 0.8
        let high = 1
      end
      if high
        if level < hi_high
          let hi_high = level
        end
      else
        if level > hi_low
          let hi_low = level
        end
      end
    else
      let high = 0
      if v(q1lo)[i_read] > 0.8
        let high = 1
      end
      if high
        if level < lo_high
          let lo_high = level
        end
      else
        if level > lo_low
          let lo_low = level
        end
      end
    end
    echo "common mode $common V, decision $&j at $&level V: $&high"
    let j = j + 1
  end

  let found = 1
  if hi_low < 0
    let found = 0
  end
  if hi_high > 0.5
    let found = 0
  end
  if lo_low < -0.5
    let found = 0
  end
  if lo_high > 0
    let found = 0
  end
  if abs(hi_high - hi_low) > 1m
    let found = 0
  end
  if abs(lo_high - lo_low) > 1m
    let found = 0
  end

  if found
    let hi_error = 1000 * ((hi_low + hi_high) / 2 - 0.125)
    let lo_error = 1000 * ((lo_low + lo_high) / 2 + 0.125)
    echo "common mode $common V: threshold errors $&hi_error mV (hi), $&lo_error mV (lo)"
    if abs(hi_error) > worst
      let worst = abs(hi_error)
    end
    if abs(lo_error) > worst
      let worst = abs(lo_error)
    end
  else
    let resolved = 0
    echo "comparator_offset: no trip point resolved to 1 mV within 80 mV of a threshold at common mode $common V"
  end
end

* The figure is printed only when all six trip points were resolved.
if resolved
  echo "offset_mv = $&worst"
end
.endc
.end
