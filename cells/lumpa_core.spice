* ---------------------------------------------------------------------------
* lumpa_core.spice  converter core, analog blocks only
* ---------------------------------------------------------------------------
* leaf cells, each once, then the parents that use them
.include lumpa_bias.spice
.include lumpa_ladder.spice
.include lumpa_clockgen.spice
.include lumpa_ota_rear.spice
.include lumpa_residue_front.spice
.include lumpa_mdac_rear.spice
.include lumpa_comparator.spice
.include lumpa_decode.spice
.include lumpa_stage_front.spice
.include lumpa_stage_rear.spice
.include lumpa_flash.spice

.subckt lumpa_core vdd vss vinp vinn vrefp vrefn phi1 phi2 speed trim0 trim1 trim2 trim3 imon
+ q1hi q1lo q2hi q2lo q3hi q3lo q4hi q4lo q5hi q5lo q6hi q6lo f0 f1 f2

* ---------------------------------------------------------------------------
* Bias, references and clocks
* ---------------------------------------------------------------------------
xbias  vdd vss speed trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 ib5 ib6 imon vcmi lumpa_bias
xlad   vss vrefp vrefn tap2 tap3 tap4 tap5 tap6 lumpa_ladder
xclock vdd vss phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb lumpa_clockgen

* ---------------------------------------------------------------------------
* Pipeline
* ---------------------------------------------------------------------------
xs1 vdd vss vinp vinn r1p r1n vrefp vrefn tap4 vcmi tap5 tap3 ib1
+ p1e p1eb p1l p1lb p2e p2eb p2l q1hi q1lo lumpa_stage_front
xs2 vdd vss r1p r1n r2p r2n vrefp vrefn tap4 vcmi tap5 tap3 ib2
+ p2e p2eb p2l p2lb p1e p1eb p1l q2hi q2lo lumpa_stage_front
xs3 vdd vss r2p r2n r3p r3n vrefp vrefn tap4 vcmi tap5 tap3 ib3
+ p1e p1eb p1l p1lb p2e p2eb p2l q3hi q3lo lumpa_stage_rear
xs4 vdd vss r3p r3n r4p r4n vrefp vrefn tap4 vcmi tap5 tap3 ib4
+ p2e p2eb p2l p2lb p1e p1eb p1l q4hi q4lo lumpa_stage_rear
xs5 vdd vss r4p r4n r5p r5n vrefp vrefn tap4 vcmi tap5 tap3 ib5
+ p1e p1eb p1l p1lb p2e p2eb p2l q5hi q5lo lumpa_stage_rear
xs6 vdd vss r5p r5n r6p r6n vrefp vrefn tap4 vcmi tap5 tap3 ib6
+ p2e p2eb p2l p2lb p1e p1eb p1l q6hi q6lo lumpa_stage_rear
xflash vdd vss r6p r6n tap2 tap4 tap6 p1eb f0 f1 f2 lumpa_flash

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* Phase lines run the length of the pipeline, about 600 um of metal 2 at
* 0.15 fF/um. References and taps run the same length.
cw_p1e   p1e   vss 90f
cw_p1eb  p1eb  vss 90f
cw_p1l   p1l   vss 90f
cw_p1lb  p1lb  vss 90f
cw_p2e   p2e   vss 90f
cw_p2eb  p2eb  vss 90f
cw_p2l   p2l   vss 90f
cw_p2lb  p2lb  vss 90f
cw_refp  vrefp vss 90f
cw_refn  vrefn vss 90f
cw_tap3  tap3  vss 90f
cw_tap4  tap4  vss 90f
cw_tap5  tap5  vss 90f
cw_vcmi  vcmi  vss 90f

* residue nets between neighbouring stages, about 100 um each
cw_r1p r1p vss 15f
cw_r1n r1n vss 15f
cw_r2p r2p vss 15f
cw_r2n r2n vss 15f
cw_r3p r3p vss 15f
cw_r3n r3n vss 15f
cw_r4p r4p vss 15f
cw_r4n r4n vss 15f
cw_r5p r5p vss 15f
cw_r5n r5n vss 15f
cw_r6p r6p vss 15f
cw_r6n r6n vss 15f

.ends lumpa_core
