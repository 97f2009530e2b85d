* mdac1_settle  stage-1 residue settling at 10 MS/s
* ---------------------------------------------------------------------------
* mdac1_settle.sp  stage-1 residue error 40 ns into hold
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
* phi1 rises at 10 ns + k * 100 ns, phi2 50 ns later
vphi1 phi1_src 0 pulse(0 {vdd} 10n 1n 1n 45n 100n)
vphi2 phi2_src 0 pulse(0 {vdd} 60n 1n 1n 45n 100n)
rphi1 phi1_src phi1 50
rphi2 phi2_src phi2 50
xclock vdd 0 phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb lumpa_clockgen

* ---------------------------------------------------------------------------
* Input
* ---------------------------------------------------------------------------
* Six warm-up periods at 0 V, then eleven levels that visit D = +1, -1
* and 0 in turn. Each level is set 25 ns before the phi1 that samples it.
vinp inp_src 0 pwl(0 0.9
+ 585n 0.900 586n 1.140
+ 685n 1.140 686n 0.660
+ 785n 0.660 786n 0.945
+ 885n 0.945 886n 1.050
+ 985n 1.050 986n 0.750
+ 1085n 0.750 1086n 0.855
+ 1185n 0.855 1186n 0.990
+ 1285n 0.990 1286n 0.810
+ 1385n 0.810 1386n 0.900
+ 1485n 0.900 1486n 1.100
+ 1585n 1.100 1586n 0.700)
vinn inn_src 0 pwl(0 0.9
+ 585n 0.900 586n 0.660
+ 685n 0.660 686n 1.140
+ 785n 1.140 786n 0.855
+ 885n 0.855 886n 0.750
+ 985n 0.750 986n 1.050
+ 1085n 1.050 1086n 0.945
+ 1185n 0.945 1186n 0.810
+ 1285n 0.810 1286n 0.990
+ 1385n 0.990 1386n 0.900
+ 1485n 0.900 1486n 0.700
+ 1585n 0.700 1586n 1.100)
rinp inp_src vinp 50
rinn inn_src vinn 50

* ---------------------------------------------------------------------------
* Stages 1 and 2
* ---------------------------------------------------------------------------
x1 vdd 0 vinp vinn r1p r1n vrefp vrefn tap4 vcmi tap5 tap3 ib1
+  p1e p1eb p1l p1lb p2e p2eb p2l q1hi q1lo lumpa_stage_front
x2 vdd 0 r1p r1n r2p r2n vrefp vrefn tap4 vcmi tap5 tap3 ib2
+  p2e p2eb p2l p2lb p1e p1eb p1l q2hi q2lo lumpa_stage_front

* stage 3 stand-in, a rear MDAC's Cs + Cf per side
cload3p r2p 0 250f
cload3n r2n 0 250f

* Start the CMFB control nodes near their settled value and the residues
* at the common mode, as the 1 MS/s staircase and the stress bench do.
* This .ic keeps the run short and its operating point solvable: without
* it the operating point of the extracted cells at ss_cold failed gmin and
* source stepping (design note 4.15). The power-up from a supply ramp is
* judged by the 10 MS/s staircase, not here.
.ic v(x1.xres.xota_vctrl)=0.75 v(x2.xres.xota_vctrl)=0.75
.ic v(r1p)=0.9 v(r1n)=0.9 v(r2p)=0.9 v(r2n)=0.9

.save r1p r1n vrefp vrefn

* A 1 ns step lets the StrongARM comparators resolve wrongly.
.option klu
.tran 0.2n 1710n

* ---------------------------------------------------------------------------
* Residue error
* ---------------------------------------------------------------------------
* Level k is sampled in the phi1 that rises at 10 ns + (6 + k) * 100 ns and
* its residue is read 40 ns after the following phi2 reaches half swing.
* D comes from the applied level, so a wrong comparator decision counts
* as a residue error. VREF is read at the reference pins late in the
* sampling phase, because the ladder current drops about 0.8 mV across the
* two 25 ohm source resistors. That static loss is a converter gain error,
* while droop during the hold phase still counts here. The read comes before
* the comparators decide, because their kick lifts VREF at the pins by up to
* 1.2 mV for a few nanoseconds.
.control
run
compose levels values 0.48 (-0.48) 0.09 0.30 (-0.30) (-0.09) 0.18 (-0.18) 0.0 0.40 (-0.40)
let worst = -1
let count = 0
let k = 0
while k < length(levels)
  let vin = levels[k]
  let dac = 0
  if vin > 0.125
    let dac = 1
  end
  if vin < -0.125
    let dac = -1
  end
  let tread = 10n + (6 + k) * 100n + 50.5n + 40n
  let tref  = 10n + (6 + k) * 100n + 40n
  meas tran refp find v(vrefp) at=$&tref
  meas tran refn find v(vrefn) at=$&tref
  let vref = refp - refn
  meas tran resp find v(r1p) at=$&tread
  meas tran resn find v(r1n) at=$&tread
  let err = abs(resp - resn - (2 * vin - dac * vref))
  if err > worst
    let worst = err
  end
  let count = count + 1
  unlet resp
  unlet resn
  unlet refp
  unlet refn
  let k = k + 1
end
if count = length(levels)
  let error_mv = worst * 1000
  echo "error_mv = $&error_mv"
else
  echo "mdac1_settle: only $&count of the levels were measured"
end
.endc
.end
