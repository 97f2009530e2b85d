* residue_settle  front residue cell settling at 10 MS/s
* ---------------------------------------------------------------------------
* residue_settle.sp  residue error of the drawn front cell, 40 ns into hold
* ---------------------------------------------------------------------------
.include ../cells/lumpa_residue_front.spice

* ---------------------------------------------------------------------------
* Supply, bias and references
* ---------------------------------------------------------------------------
vdd    vdd 0 {vdd}

* the bias generator's output sinks the OTA reference current
iref   ibias 0 10u

vcm_src  vcm_a 0 0.9
rvcm     vcm_a vcm 1k
vcmi_src vcmi_a 0 0.35
rvcmi    vcmi_a vcmi 100

vrefp_src vrefp_a 0 1.15
lrefp     vrefp_a vrefp_b 2n
rrefp     vrefp_b vrefp 25
vrefn_src vrefn_a 0 0.65
lrefn     vrefn_a vrefn_b 2n
rrefn     vrefn_b vrefn 25
cref      vrefp vrefn 10p

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------
* The cell samples while se rises at 10 ns + k * 100 ns and holds from
* 50 ns later. Each late phase trails its early phase by 0.75 ns.
vse   se_a  0 pulse(0      {vdd} 10n    1n 1n 45n 100n)
vseb  seb_a 0 pulse({vdd}  0     10n    1n 1n 45n 100n)
vsl   sl_a  0 pulse(0      {vdd} 10.75n 1n 1n 45n 100n)
vslb  slb_a 0 pulse({vdd}  0     10.75n 1n 1n 45n 100n)
vhe   he_a  0 pulse(0      {vdd} 60n    1n 1n 45n 100n)
vheb  heb_a 0 pulse({vdd}  0     60n    1n 1n 45n 100n)
vhl   hl_a  0 pulse(0      {vdd} 60.75n 1n 1n 45n 100n)
rse   se_a  se  50
rseb  seb_a seb 50
rsl   sl_a  sl  50
rslb  slb_a slb 50
rhe   he_a  he  50
rheb  heb_a heb 50
rhl   hl_a  hl  50

* ---------------------------------------------------------------------------
* DAC controls
* ---------------------------------------------------------------------------
* Each control follows hl in the periods whose level selects it: ahi and bhi
* for D = +1, alo and blo for D = -1, ahi and blo for D = 0. The selections
* change 20 ns into the sampling phase, while hl is low.
vsel_ahi sel_ahi 0 pwl(0n 1 2130n 1 2131n 0 2230n 0 2231n 1 2430n 1 2431n 0
+ 2530n 0 2531n 1 2730n 1 2731n 0 2830n 0 2831n 1 3030n 1 3031n 0)
vsel_bhi sel_bhi 0 pwl(0n 0 2030n 0 2031n 1 2130n 1 2131n 0 2330n 0 2331n 1
+ 2430n 1 2431n 0 2630n 0 2631n 1 2730n 1 2731n 0 2930n 0 2931n 1 3030n 1 3031n 0)
vsel_alo sel_alo 0 pwl(0n 0 2130n 0 2131n 1 2230n 1 2231n 0 2430n 0 2431n 1
+ 2530n 1 2531n 0 2730n 0 2731n 1 2830n 1 2831n 0 3030n 0 3031n 1)
vsel_blo sel_blo 0 pwl(0n 1 2030n 1 2031n 0 2130n 0 2131n 1 2330n 1 2331n 0
+ 2430n 0 2431n 1 2630n 1 2631n 0 2730n 0 2731n 1 2930n 1 2931n 0 3030n 0 3031n 1)

bahi  ahi_a  0 v = v(hl_a) * v(sel_ahi)
bahib ahib_a 0 v = {vdd} - v(hl_a) * v(sel_ahi)
bbhi  bhi_a  0 v = v(hl_a) * v(sel_bhi)
bbhib bhib_a 0 v = {vdd} - v(hl_a) * v(sel_bhi)
balo  alo_a  0 v = v(hl_a) * v(sel_alo)
balob alob_a 0 v = {vdd} - v(hl_a) * v(sel_alo)
bblo  blo_a  0 v = v(hl_a) * v(sel_blo)
bblob blob_a 0 v = {vdd} - v(hl_a) * v(sel_blo)
rahi  ahi_a  ahi  50
rahib ahib_a ahib 50
rbhi  bhi_a  bhi  50
rbhib bhib_a bhib 50
ralo  alo_a  alo  50
ralob alob_a alob 50
rblo  blo_a  blo  50
rblob blob_a blob 50

* ---------------------------------------------------------------------------
* Input
* ---------------------------------------------------------------------------
* Twenty warm-up periods at 0 V, then eleven levels that visit D = +1, -1
* and 0 in turn. Each level is set 25 ns before the se that samples it.
vinp inp_a 0 pwl(0 0.9
+ 1985n 0.900 1986n 1.140
+ 2085n 1.140 2086n 0.660
+ 2185n 0.660 2186n 0.945
+ 2285n 0.945 2286n 1.050
+ 2385n 1.050 2386n 0.750
+ 2485n 0.750 2486n 0.855
+ 2585n 0.855 2586n 0.990
+ 2685n 0.990 2686n 0.810
+ 2785n 0.810 2786n 0.900
+ 2885n 0.900 2886n 1.100
+ 2985n 1.100 2986n 0.700)
vinn inn_a 0 pwl(0 0.9
+ 1985n 0.900 1986n 0.660
+ 2085n 0.660 2086n 1.140
+ 2185n 1.140 2186n 0.855
+ 2285n 0.855 2286n 0.750
+ 2385n 0.750 2386n 1.050
+ 2485n 1.050 2486n 0.945
+ 2585n 0.945 2586n 0.810
+ 2685n 0.810 2686n 0.990
+ 2785n 0.990 2786n 0.900
+ 2885n 0.900 2886n 0.700
+ 2985n 0.700 2986n 1.100)
rinp inp_a vinp 50
rinn inn_a vinn 50

* ---------------------------------------------------------------------------
* Cell under test
* ---------------------------------------------------------------------------
* outputs joined to the feedback terminals, loaded by the next stage's
* Cs + Cf and its wiring
xres vdd 0 vinp vinn outp outn outp outn vrefp vrefn vcm vcmi ibias
+    se seb sl slb he heb hl ahi ahib alo alob bhi bhib blo blob lumpa_residue_front
cloadp outp 0 500f
cloadn outn 0 500f

.save outp outn vrefp vrefn
.option klu
.tran 1n 3110n

* ---------------------------------------------------------------------------
* Residue error
* ---------------------------------------------------------------------------
* Level k is sampled in the period that starts at 10 ns + (20 + k) * 100 ns
* and its residue is read 40 ns after he reaches half swing. D comes from
* the applied level. VREF is read at the reference pins just before he,
* so that the static drop across the source resistors is no error while
* droop during the hold phase still counts.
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
  let tread = 10n + (20 + k) * 100n + 50.5n + 40n
  let tref  = 10n + (20 + k) * 100n + 49n
  meas tran refp find v(vrefp) at=$&tref
  meas tran refn find v(vrefn) at=$&tref
  let vref = refp - refn
  meas tran resp find v(outp) at=$&tread
  meas tran resn find v(outn) at=$&tread
  let err = abs(resp - resn - (2 * vin - dac * vref))
  echo "level $&k at $&vin V, D $&dac: residue $&resp $&resn, off by $&err V"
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
  echo "residue_settle: only $&count of the levels were measured"
end
.endc
.end
