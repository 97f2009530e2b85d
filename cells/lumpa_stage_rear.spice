* ---------------------------------------------------------------------------
* lumpa_stage_rear.spice  1.5-bit pipeline stage, rear sizes
* ---------------------------------------------------------------------------

.subckt lumpa_stage_rear vdd vss vinp vinn voutp voutn vrefp vrefn vcm vcmi thp thn ibias se seb sl slb he heb hl qhi qlo

* residue amplifier
Xmdac vdd vss vinp vinn topp topn voutp voutn vrefp vrefn vcmi se seb sl slb he heb hl
+     ahi ahib alo alob bhi bhib blo blob lumpa_mdac_rear
* topp carries the vinp charge, so it goes to the inverting input
Xota  vdd vss topn topp voutp voutn vcm ibias se seb he heb lumpa_ota_rear

* sub-ADC at +VREF/4 and -VREF/4
Xcmphi vdd vss vinp vinn thp thn seb hip hin qhi qhib lumpa_comparator
Xcmplo vdd vss vinp vinn thn thp seb lop lon qlo qlob lumpa_comparator
Xdec   vdd vss hip hin lop lon hl ahi ahib alo alob bhi bhib blo blob lumpa_decode

.ends lumpa_stage_rear
