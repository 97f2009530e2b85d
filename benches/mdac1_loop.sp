* mdac1_loop  stage-1 hold-phase loop gain, OTA gain and phase margin
* ---------------------------------------------------------------------------
* mdac1_loop.sp  stage-1 OTA gain and hold-loop phase margin
* ---------------------------------------------------------------------------
.include ../cells/lumpa_stage_front.spice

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

* ib3 to ib6 feed the rear stages, which are absent here
xbias vdd 0 speed trim0 trim1 trim2 trim3 ib1 ib2 vdd vdd vdd vdd imon vcmi lumpa_bias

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
* Twenty periods at 10 MS/s, then phi2 rises once more and stays high, so
* the run ends in the hold phase with every clock static.
.param start = 10n
.param period = 100n
.param edge = 1n
.param hold_start = {start + 20 * period + 0.5 * period}
.param stop_time = {hold_start + 60n}
.csparam stop_time = {stop_time}
.csparam supply = {vdd}
.func phase(t) t - start - period * floor((t - start) / period)
.func high(u, rise, fall) max(0, min(1, min((u - rise) / edge, (fall + edge - u) / edge)))

bphi1 phi1_src 0 v = time < hold_start ? vdd * high(phase(time), 0, 45n) : 0
bphi2 phi2_src 0 v = time < hold_start ? vdd * high(phase(time), 50n, 95n) : vdd * min(1, (time - hold_start) / edge)
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50
xclock vdd 0 phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb lumpa_clockgen

* ---------------------------------------------------------------------------
* Stage 1, OTA outputs apart from the feedback terminals
* ---------------------------------------------------------------------------
* Zero input, with the DAC held at D = 0 (ahi and blo on the late hold phase)
vinp inp_src 0 0.9
vinn inn_src 0 0.9
rinp inp_src vinp 50
rinn inn_src vinn 50

xres1 vdd 0 vinp vinn r1p r1n fbp fbn vrefp vrefn tap4 vcmi ib1 p1e p1eb p1l p1lb p2e p2eb p2l
+     p2l p2lb 0 vdd 0 vdd p2l p2lb lumpa_residue_front

* Tian probe, differential: series sources from the OTA outputs to the
* feedback terminals and shunt currents into the OTA outputs
vprobep r1p fbp dc 0 ac 0
vproben r1n fbn dc 0 ac 0 180
iprobep 0 r1p dc 0 ac 0
iproben 0 r1n dc 0 ac 0 180

* stage 2 samples the stage-1 outputs during the hold phase
x2 vdd 0 r1p r1n r2p r2n vrefp vrefn tap4 vcmi tap5 tap3 ib2
+  p2e p2eb p2l p2lb p1e p1eb p1l q2hi q2lo lumpa_stage_front
cload3p r2p 0 250f
cload3n r2n 0 250f

* ---------------------------------------------------------------------------
* Holding resistors
* ---------------------------------------------------------------------------
* Open during the transient, set to 1 Gohm for the operating point. They
* reach the nodes that only capacitors, gates and off switches touch in the
* hold phase: the summing nodes, both CMFB control nodes and the bootstrapped
* flip-switch gates, under their names in the extracted front cell.
vhtopp  htopp  0 0
vhtopn  htopn  0 0
vhctl1  hctl1  0 0
vhctl2  hctl2  0 0
vhgbp   hgbp   0 0
vhgbn   hgbn   0 0
rhtopp  xres1.topp              htopp 1e15
rhtopn  xres1.topn              htopn 1e15
rhctl1  xres1.xota_vctrl       hctl1 1e15
rhctl2  x2.xres.xota_vctrl     hctl2 1e15
rhgbp   xres1.xmdac_gbp        hgbp  1e15
rhgbn   xres1.xmdac_gbn        hgbn  1e15

.save r1p r1n fbp fbn xres1.topp xres1.topn xres1.xota_vctrl x2.xres.xota_vctrl xres1.xmdac_gbp xres1.xmdac_gbn
.save vprobep#branch vproben#branch

* ---------------------------------------------------------------------------
* Loop gain, both speed settings
* ---------------------------------------------------------------------------
* Beta from the netlist is Cf / (Cs + Cf + Cp) per side with Cs = Cf =
* 250 fF. Cp adds up the input device's gate capacitance at the hold
* operating point (cgg = 62 fF at tt), 10 fF of summing-node wire, about
* 2 fF of top-plate switch junction, and the gate-drain overlap of the
* 40/0.3 PMOS (cgdo and cgdl of the kit, about 2.5 fF) times one plus the
* folding-node gain. At 1 kHz the folding node follows the input with a
* gain of about 26 (AC, tt), so the overlap adds about 68 fF. Cp comes to
* about 142 fF and beta to 250 / 642 = 0.39. Above the OTA's dominant pole
* the Miller part vanishes and beta rises to about 0.43.
.control
set pass = 1
repeat 2
  if $pass = 1
    alter vspeed dc = $&supply
  else
    alter vspeed dc = 0
  end
  alter rhtopp = 1e15
  alter rhtopn = 1e15
  alter rhctl1 = 1e15
  alter rhctl2 = 1e15
  alter rhgbp = 1e15
  alter rhgbn = 1e15

  * settle the switched-capacitor nodes and stop in the hold phase; at
  * ff_hot a 1 ns step gave the gains and margins of a 0.5 ns step within
  * 0.05 dB and 0.1 deg, while ten periods in place of twenty left the
  * 1 MS/s gain 0.57 dB high
  tran 1n $&stop_time 0 1n
  let tend = stop_time - 0.1n
  meas tran ttop  find v(xres1.topp) at=$&tend
  meas tran tton  find v(xres1.topn) at=$&tend
  meas tran tctl1 find v(xres1.xota_vctrl) at=$&tend
  meas tran tctl2 find v(x2.xres.xota_vctrl) at=$&tend
  meas tran tgbp  find v(xres1.xmdac_gbp) at=$&tend
  meas tran tgbn  find v(xres1.xmdac_gbn) at=$&tend
  meas tran toutp find v(r1p) at=$&tend
  meas tran toutn find v(r1n) at=$&tend
  let tout = toutp - toutn
  let tcm  = (toutp + toutn) / 2
  echo "transient end: topp $&ttop topn $&tton vctrl $&tctl1 out $&tout cm $&tcm"

  * hold the charge-defined nodes and take the operating point
  alter vhtopp dc = $&ttop
  alter vhtopn dc = $&tton
  alter vhctl1 dc = $&tctl1
  alter vhctl2 dc = $&tctl2
  alter vhgbp dc = $&tgbp
  alter vhgbn dc = $&tgbn
  alter rhtopp = 1e9
  alter rhtopn = 1e9
  alter rhctl1 = 1e9
  alter rhctl2 = 1e9
  alter rhgbp = 1e9
  alter rhgbn = 1e9

  * The output follows the held CMFB node and summing node with the full
  * open-loop gain, so the last digits that the transient leaves can
  * saturate it, and at 85 C the off switches leak into the held nodes.
  * The CMFB node is therefore bisected within 50 mV of its transient value
  * until the operating point gives the transient's output common mode,
  * then the summing node within 10 mV for its differential output.
  set cm_goal = "$&tcm"
  set dm_goal = "$&tout"
  set top_start = "$&ttop"
  let bound = tctl1 - 50m
  set ctl_lo = "$&bound"
  let bound = tctl1 + 50m
  set ctl_hi = "$&bound"
  repeat 20
    let ctl = ($ctl_lo + $ctl_hi) / 2
    alter vhctl1 dc = $&ctl
    op
    let cm_error = (v(r1p) + v(r1n)) / 2 - $cm_goal
    let ctl = ($ctl_lo + $ctl_hi) / 2
    if cm_error > 0
      set ctl_lo = "$&ctl"
    else
      set ctl_hi = "$&ctl"
    end
  end
  let bound = $top_start - 10m
  set top_lo = "$&bound"
  let bound = $top_start + 10m
  set top_hi = "$&bound"
  repeat 20
    let top = ($top_lo + $top_hi) / 2
    alter vhtopp dc = $&top
    op
    let dm_error = v(r1p) - v(r1n) - $dm_goal
    let top = ($top_lo + $top_hi) / 2
    if dm_error > 0
      set top_lo = "$&top"
    else
      set top_hi = "$&top"
    end
  end
  let oout = v(r1p) - v(r1n)
  let ocm  = (v(r1p) + v(r1n)) / 2
  echo "operating point: out $&oout cm $&ocm"
  let cm_miss = abs(ocm - $cm_goal)
  if cm_miss > 20m
    echo "mdac1_loop: operating point misses the transient output by $&cm_miss V"
    quit 1
  end

  * voltage injection, then current injection
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  ac dec 20 10 10g
  set vplot = $curplot
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 1
  alter @iproben[acmag] = 1
  ac dec 20 10 10g
  set iplot = $curplot
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0

  * Differential half-circuit quantities. T = (Tv Ti - 1) / (Tv + Ti + 2)
  * combines the voltage and current return ratios (Tian et al., "Striving
  * for small-signal stability", IEEE Circuits and Devices Magazine, 2001).
  let vx = ({$vplot}.v(r1p) - {$vplot}.v(r1n)) / 2
  let vy = ({$vplot}.v(fbp) - {$vplot}.v(fbn)) / 2
  let vin = ({$vplot}.v(xres1.topn) - {$vplot}.v(xres1.topp)) / 2
  let iy = (i(vprobep) - i(vproben)) / 2
  let tv = -vx / vy
  let ti = -(iy - 1) / iy
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  * loop gain and phase for the datasheet (make plots)
  if $pass = 1
    wrdata hold_loop_10msps.txt loop_db loop_deg
  else
    wrdata hold_loop_1msps.txt loop_db loop_deg
  end
  let ratio = mag(vin / vy)
  meas ac tlow find loop_db at=1k
  meas ac plow find loop_deg at=1k
  meas ac blow find ratio at=1k
  meas ac fcross when loop_db=0 fall=1
  meas ac pcross find loop_deg at=fcross
  let gain = tlow - db(blow)
  let margin = 180 + pcross
  echo "loop gain $&tlow dB with phase $&plow deg at 1 kHz, unity at $&fcross Hz"
  if $pass = 1
    echo "gain_10msps_db = $&gain"
    echo "pm_10msps_deg = $&margin"
    echo "beta = $&blow"
  else
    echo "gain_1msps_db = $&gain"
    echo "pm_1msps_deg = $&margin"
  end
  set pass = 2
end
.endc
.end
