* ---------------------------------------------------------------------------
* lumpa_residue_front.spice  front OTA and MDAC as one drawn cell
* ---------------------------------------------------------------------------
* The OTA outputs (outp, outn) and the MDAC feedback terminals (fbp, fbn)
* are separate, adjacent ports. The stage joins them, and the loop bench
* breaks the hold loop between them.
.include lumpa_ota_front.spice
.include lumpa_mdac_front.spice

.subckt lumpa_residue_front vdd vss vinp vinn outp outn fbp fbn vrefp vrefn vcm vcmi ibias
+ se seb sl slb he heb hl ahi ahib alo alob bhi bhib blo blob

Xmdac vdd vss vinp vinn topp topn fbp fbn vrefp vrefn vcmi se seb sl slb he heb hl
+     ahi ahib alo alob bhi bhib blo blob lumpa_mdac_front
* topp carries the vinp charge, so it goes to the inverting input
Xota  vdd vss topn topp outp outn vcm ibias se seb he heb lumpa_ota_front

.ends lumpa_residue_front
