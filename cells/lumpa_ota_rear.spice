* ---------------------------------------------------------------------------
* lumpa_ota_rear.spice  folded-cascode OTA at half current, SC CMFB
* ---------------------------------------------------------------------------

.subckt lumpa_ota_rear vdd vss inp inn outp outn vcm ibias se seb he heb

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* reference diode, 8/1 per 10 uA unit for a low overdrive on the tail
Xref     ibias  ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink replica for the CMFB reference, 2/13 of a folding sink. 3.08 um
* left the sinks' own control level 17 mV below its gate, so every residue
* sat about 7 mV low with 16 mV at the worst level. It is 9% wider.
Xbnp     vbn    ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbnn     vbn    vbn    vss    vss    sky130_fd_pr__nfet_01v8 w=3.35  l=1.5  ad=0.9715 as=0.9715 pd=7.28 ps=7.28

* NMOS cascode gate, a weak diode sets the folding nodes near 0.4 V
Xbcp     vbnc   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbcn     vbnc   vbnc   vss    vss    sky130_fd_pr__nfet_01v8 w=0.5   l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS cascode gate, a weak diode leaves about 0.3 V on the top sources
Xbpn     vbpc   vbn    vss    vss    sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbpp     vbpc   vbpc   vdd    vdd    sky130_fd_pr__pfet_01v8 w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
* At power-up the outputs fall from the rail through the cascodes' gate
* overlap and pulled vbpc 0.22 V below ground, 2.02 V across Xbpp. About
* 0.5 pF to vdd holds it within 1.73 V at tt.
Xcbp     vbpc   vdd    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
* tail 8 units, about 75 uA
Xtail    tail   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=64    l=1    ad=18.56 as=18.56 pd=128.58 ps=128.58
* moderate inversion, body on the tail in its own well
Xinp     foldn  inp    tail   tail   sky130_fd_pr__pfet_01v8 w=20    l=0.3  ad=5.8 as=5.8 pd=40.58 ps=40.58
Xinn     foldp  inn    tail   tail   sky130_fd_pr__pfet_01v8 w=20    l=0.3  ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------------------
* Folding sinks and cascodes
* ---------------------------------------------------------------------------
* about 60 uA each, long for a low folding-node conductance,
* gates driven by the CMFB
Xsinkp   foldp  vctrl  vss    vss    sky130_fd_pr__nfet_01v8 w=20    l=1.5  ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsinkn   foldn  vctrl  vss    vss    sky130_fd_pr__nfet_01v8 w=20    l=1.5  ad=5.8 as=5.8 pd=40.58 ps=40.58
* 25 uA each, L = 0.5 for gain
Xcasnp   outp   vbnc   foldp  vss    sky130_fd_pr__nfet_01v8 w=8     l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcasnn   outn   vbnc   foldn  vss    sky130_fd_pr__nfet_01v8 w=8     l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcaspp   outp   vbpc   srcp   vdd    sky130_fd_pr__pfet_01v8 w=10    l=0.5  ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcaspn   outn   vbpc   srcn   vdd    sky130_fd_pr__pfet_01v8 w=10    l=0.5  ad=2.9 as=2.9 pd=20.58 ps=20.58
* 25 uA each (2.5 units)
Xtopp    srcp   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=20    l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58
Xtopn    srcn   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=20    l=1    ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------------------
* Switched-capacitor CMFB
* ---------------------------------------------------------------------------
* Cr joins the outputs while the stage samples and its outputs are shorted,
* and is refreshed from vcm and vbn while the stage holds, so the hold phase
* sees only the fixed Cc. Cr is twice Cc, so each sampling phase removes
* two thirds of the common-mode error, and the loop settles within a few
* conversions after power-up or a speed change. Cc is twice its first
* value (55 fF), as in the front OTA, to hold the residue common mode in
* hold.
Xccp     outp   vctrl  sky130_fd_pr__cap_mim_m3_1 w=5.26 l=5.26
Xccn     outn   vctrl  sky130_fd_pr__cap_mim_m3_1 w=5.26 l=5.26
Xcrp     crpo   crpc   sky130_fd_pr__cap_mim_m3_1 w=7.44 l=7.44
Xcrn     crno   crnc   sky130_fd_pr__cap_mim_m3_1 w=7.44 l=7.44

* connect on se
Xsop     outp   se     crpo   vss    sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsopb    outp   seb    crpo   vdd    sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xson     outn   se     crno   vss    sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsonb    outn   seb    crno   vdd    sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xscp     vctrl  se     crpc   vss    sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xscn     vctrl  se     crnc   vss    sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* refresh on he
Xrop     vcm    he     crpo   vss    sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xropb    vcm    heb    crpo   vdd    sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xron     vcm    he     crno   vss    sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xronb    vcm    heb    crno   vdd    sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrcp     vbn    he     crpc   vss    sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrcn     vbn    he     crnc   vss    sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lumpa_ota_rear
