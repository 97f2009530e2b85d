* ---------------------------------------------------------------------------
* lumpa_stage_front.spice  1.5-bit pipeline stage, front sizes
* ---------------------------------------------------------------------------

.subckt lumpa_stage_front vdd vss vinp vinn voutp voutn vrefp vrefn vcm vcmi thp thn ibias se seb sl slb he heb hl qhi qlo

* residue amplifier, with the OTA outputs joined to the feedback terminals
Xres  vdd vss vinp vinn voutp voutn voutp voutn vrefp vrefn vcm vcmi ibias
+     se seb sl slb he heb hl ahi ahib alo alob bhi bhib blo blob lumpa_residue_front

* sub-ADC at +VREF/4 and -VREF/4
Xcmphi vdd vss vinp vinn thp thn seb hip hin qhi qhib lumpa_comparator
Xcmplo vdd vss vinp vinn thn thp seb lop lon qlo qlob lumpa_comparator
Xdec   vdd vss hip hin lop lon hl ahi ahib alo alob bhi bhib blo blob lumpa_decode

.ends lumpa_stage_front
