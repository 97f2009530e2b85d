* ---------------------------------------------------------------------------
* lumpa_ota_front.spice  folded-cascode OTA with switched-capacitor CMFB
* ---------------------------------------------------------------------------

.subckt lumpa_ota_front vdd vss inp inn outp outn vcm ibias se seb he heb

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* reference diode, 8/1 per 10 uA unit for a low overdrive on the tail
Xref     ibias  ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58

* sink replica for the CMFB reference, a folding sink's current density
* at 10 uA. Its gate sets the control level that the sampling phase
* restores, and 3.08 um left the sinks' own level 9 to 17 mV below it, so
* every residue sat about 5 mV low with 20 mV at the worst level. It is
* 5% wider.
Xbnp     vbn    ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbnn     vbn    vbn    vss    vss    sky130_fd_pr__nfet_01v8 w=3.25  l=1.5  ad=0.9425 as=0.9425 pd=7.08 ps=7.08

* NMOS cascode gate, a weak diode sets the folding nodes near 0.4 V
Xbcp     vbnc   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbcn     vbnc   vbnc   vss    vss    sky130_fd_pr__nfet_01v8 w=0.5   l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS cascode gate, a weak diode leaves about 0.3 V on the top sources
Xbpn     vbpc   vbn    vss    vss    sky130_fd_pr__nfet_01v8 w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbpp     vbpc   vbpc   vdd    vdd    sky130_fd_pr__pfet_01v8 w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Input pair
* ---------------------------------------------------------------------------
* tail 25.6 units, about 250 uA
Xtail    tail   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=204.8 l=1    ad=59.39 as=59.39 pd=410.18 ps=410.18
* moderate inversion (gm about 1.4 mS), body on the tail in its own well
Xinp     foldn  inp    tail   tail   sky130_fd_pr__pfet_01v8 w=64    l=0.3  ad=18.56 as=18.56 pd=128.58 ps=128.58
Xinn     foldp  inn    tail   tail   sky130_fd_pr__pfet_01v8 w=64    l=0.3  ad=18.56 as=18.56 pd=128.58 ps=128.58

* ---------------------------------------------------------------------------
* Folding sinks and cascodes
* ---------------------------------------------------------------------------
* about 200 uA each, long for a low folding-node conductance,
* gates driven by the CMFB
Xsinkp   foldp  vctrl  vss    vss    sky130_fd_pr__nfet_01v8 w=64    l=1.5  ad=18.56 as=18.56 pd=128.58 ps=128.58
Xsinkn   foldn  vctrl  vss    vss    sky130_fd_pr__nfet_01v8 w=64    l=1.5  ad=18.56 as=18.56 pd=128.58 ps=128.58
* 80 uA each, L = 0.5 for gain
Xcasnp   outp   vbnc   foldp  vss    sky130_fd_pr__nfet_01v8 w=25.6  l=0.5  ad=7.424 as=7.424 pd=51.78 ps=51.78
Xcasnn   outn   vbnc   foldn  vss    sky130_fd_pr__nfet_01v8 w=25.6  l=0.5  ad=7.424 as=7.424 pd=51.78 ps=51.78
Xcaspp   outp   vbpc   srcp   vdd    sky130_fd_pr__pfet_01v8 w=32    l=0.5  ad=9.28 as=9.28 pd=64.58 ps=64.58
Xcaspn   outn   vbpc   srcn   vdd    sky130_fd_pr__pfet_01v8 w=32    l=0.5  ad=9.28 as=9.28 pd=64.58 ps=64.58
* 80 uA each (8 units)
Xtopp    srcp   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=64    l=1    ad=18.56 as=18.56 pd=128.58 ps=128.58
Xtopn    srcn   ibias  vdd    vdd    sky130_fd_pr__pfet_01v8 w=64    l=1    ad=18.56 as=18.56 pd=128.58 ps=128.58

* ---------------------------------------------------------------------------
* Switched-capacitor CMFB
* ---------------------------------------------------------------------------
* Cr joins the outputs while the stage samples and its outputs are shorted,
* and is refreshed from vcm and vbn while the stage holds, so the hold phase
* sees only the fixed Cc. Cr is twice Cc, so each sampling phase removes
* two thirds of the common-mode error, and the loop settles within a few
* conversions after power-up or a speed change. In hold a charge on vctrl
* moves the output common mode by that charge over 2 Cc, and a change of
* the control level needed by about 1 + Cg/2Cc times that change, with
* about 1.1 pF of sink gates. Cc of 114 fF, twice the first value, holds
* the residue common mode within 10 mV over mid-scale levels at tt.
Xccp     outp   vctrl  sky130_fd_pr__cap_mim_m3_1 w=7.54 l=7.54
Xccn     outn   vctrl  sky130_fd_pr__cap_mim_m3_1 w=7.54 l=7.54
Xcrp     crpo   crpc   sky130_fd_pr__cap_mim_m3_1 w=10.66 l=10.66
Xcrn     crno   crnc   sky130_fd_pr__cap_mim_m3_1 w=10.66 l=10.66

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

.ends lumpa_ota_front
