* ---------------------------------------------------------------------------
* lumpa_bias.spice  trimmed bias currents and VCMI
* ---------------------------------------------------------------------------
.subckt lumpa_bias vdd vss speed trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 ib5 ib6 imon vcmi

* ---------------------------------------------------------------------------
* Beta multiplier core, 2.5 uA a branch
* ---------------------------------------------------------------------------
* pmos unit w=0.5 l=8 carries 0.1 uA. Units of w=2 l=8 loaded vp with 18 pF
* and slowed start-up past 2 us; w=1 l=4 doubled the untrimmed spread.
Xcp1  vp    vp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5     l=8       ad=0.145 as=0.145 pd=1.58 ps=1.58 m=25 mult=25
Xcp2  vn    vp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5     l=8       ad=0.145 as=0.145 pd=1.58 ps=1.58 m=25 mult=25

* K = 8, weak inversion at 2.5 uA
Xcn1  vn    vn    vss   vss  sky130_fd_pr__nfet_01v8  w=40      l=2       ad=11.6 as=11.6 pd=80.58 ps=80.58
Xcn2  nd    vn    ns    vss  sky130_fd_pr__nfet_01v8  w=40      l=2       ad=11.6 as=11.6 pd=80.58 ps=80.58 m=8 mult=8

* DIBL of Xcn2 made the core current move 0.9 % per 0.1 V of supply, so its
* drain is held near 0.29 V by a cascode on the VCMI reference gate. The
* cascode is a fifth of Xvd's width to leave vp headroom at ss and 1.7 V.
Xcc   vp    gv    nd    vss  sky130_fd_pr__nfet_01v8  w=2       l=1       ad=0.58 as=0.58 pd=4.58 ps=4.58

* sets I = n Vt ln 8 / R
Xrc   ns    vss   vss   sky130_fd_pr__res_high_po w=1 l=81.5

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* sx sits high while vn is low, so Xsu1 pulls vp down until the loop
* conducts. The long pull-up gives about 0.6 uA, well below what Xsu2 sinks
* at the running vn, and holds Xsu1 fully off once the core runs. Note that
* w=0.42 l=20 has no valid ss model, hence w=0.5.
Xsu3  sx    vss   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5     l=20      ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsu2  sx    vn    vss   vss  sky130_fd_pr__nfet_01v8  w=20      l=1       ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsu1  vp    sx    vss   vss  sky130_fd_pr__nfet_01v8  w=1       l=1       ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------------------
* Trimmed master mirror, 5 uA x (0.70 + 0.04 code)
* ---------------------------------------------------------------------------
* base of 35 units and binary bits of 2 to 16 units, 0.1 uA each
Xmb   nm    vp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5     l=8       ad=0.145 as=0.145 pd=1.58 ps=1.58 m=35 mult=35
Xmt0  d0    vp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5     l=8       ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
Xmt1  d1    vp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5     l=8       ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
Xmt2  d2    vp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5     l=8       ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
Xmt3  d3    vp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5     l=8       ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16

* trim switches, on while the trim bit is high
Xms0  nm    tb0   d0    vdd  sky130_fd_pr__pfet_01v8  w=1       l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms1  nm    tb1   d1    vdd  sky130_fd_pr__pfet_01v8  w=1       l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms2  nm    tb2   d2    vdd  sky130_fd_pr__pfet_01v8  w=1       l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xms3  nm    tb3   d3    vdd  sky130_fd_pr__pfet_01v8  w=1       l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim inverters
Xip0  tb0   trim0 vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84    l=0.15    ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xin0  tb0   trim0 vss   vss  sky130_fd_pr__nfet_01v8  w=0.42    l=0.15    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xip1  tb1   trim1 vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84    l=0.15    ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xin1  tb1   trim1 vss   vss  sky130_fd_pr__nfet_01v8  w=0.42    l=0.15    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xip2  tb2   trim2 vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84    l=0.15    ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xin2  tb2   trim2 vss   vss  sky130_fd_pr__nfet_01v8  w=0.42    l=0.15    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xip3  tb3   trim3 vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84    l=0.15    ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xin3  tb3   trim3 vss   vss  sky130_fd_pr__nfet_01v8  w=0.42    l=0.15    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master diode, half the area of one output
Xmn   nm    nm    vss   vss  sky130_fd_pr__nfet_01v8  w=8       l=8       ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------------------
* Outputs, 10 uA each
* ---------------------------------------------------------------------------
* Every output is a quarter (w=4) and a three-quarter (w=12) device at l=8,
* and imon has the same two halves, all with their gates on nm. Over 30
* mismatch samples ib1/imon has a sigma of 0.37% at every corner (0.40% over
* 100 samples at tt), so three sigma plus the worst trim residual (2.2% at
* ff) is 3.4%, inside the 5% window. Larger devices would add to the gate
* load that the master mirror charges at start-up. A Vdsat near 0.2 V keeps
* them in saturation down to 0.45 V on the pin. At 1.7 V an OTA reference
* pin sits near 0.5 V against 0.9 V on imon, which takes ib1 about 0.75% low.
*
* Speed = 0 opens the three-quarter leg at both ends, so its channel charge
* stays on the floating drain and source and nm moves by about 10 mV at
* either edge. A drain switch alone drew about 0.4 pC from nm as the leg fell
* into triode and took every output 15% below its 1 MS/s value. The source
* switch is four times wider than the drain switch, so that its leakage
* holds the floating leg near vss through a long 1 MS/s interval; the leg
* then gives charge back to nm as it turns on, which raises the outputs
* briefly. imon has always-on twins of both switches, which keep its ratio
* and Vds those of a 10 MS/s output.
Xoa1  ib1   nm    vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=8       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsd1  ib1   speed od1   vss  sky130_fd_pr__nfet_01v8  w=1       l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xob1  od1   nm    os1   vss  sky130_fd_pr__nfet_01v8  w=12      l=8       ad=3.48 as=3.48 pd=24.58 ps=24.58
Xss1  os1   speed vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58

Xoa2  ib2   nm    vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=8       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsd2  ib2   speed od2   vss  sky130_fd_pr__nfet_01v8  w=1       l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xob2  od2   nm    os2   vss  sky130_fd_pr__nfet_01v8  w=12      l=8       ad=3.48 as=3.48 pd=24.58 ps=24.58
Xss2  os2   speed vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58

Xoa3  ib3   nm    vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=8       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsd3  ib3   speed od3   vss  sky130_fd_pr__nfet_01v8  w=1       l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xob3  od3   nm    os3   vss  sky130_fd_pr__nfet_01v8  w=12      l=8       ad=3.48 as=3.48 pd=24.58 ps=24.58
Xss3  os3   speed vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58

Xoa4  ib4   nm    vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=8       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsd4  ib4   speed od4   vss  sky130_fd_pr__nfet_01v8  w=1       l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xob4  od4   nm    os4   vss  sky130_fd_pr__nfet_01v8  w=12      l=8       ad=3.48 as=3.48 pd=24.58 ps=24.58
Xss4  os4   speed vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58

Xoa5  ib5   nm    vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=8       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsd5  ib5   speed od5   vss  sky130_fd_pr__nfet_01v8  w=1       l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xob5  od5   nm    os5   vss  sky130_fd_pr__nfet_01v8  w=12      l=8       ad=3.48 as=3.48 pd=24.58 ps=24.58
Xss5  os5   speed vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58

Xoa6  ib6   nm    vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=8       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsd6  ib6   speed od6   vss  sky130_fd_pr__nfet_01v8  w=1       l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xob6  od6   nm    os6   vss  sky130_fd_pr__nfet_01v8  w=12      l=8       ad=3.48 as=3.48 pd=24.58 ps=24.58
Xss6  os6   speed vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58

Xia   imon  nm    vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=8       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsdm  imon  vdd   odm   vss  sky130_fd_pr__nfet_01v8  w=1       l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xib   odm   nm    osm   vss  sky130_fd_pr__nfet_01v8  w=12      l=8       ad=3.48 as=3.48 pd=24.58 ps=24.58
Xssm  osm   vdd   vss   vss  sky130_fd_pr__nfet_01v8  w=4       l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* VCMI, 2.5 uA into Rv, buffered by a source follower
* ---------------------------------------------------------------------------
Xvp   gv    vp    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.5     l=8       ad=0.145 as=0.145 pd=1.58 ps=1.58 m=25 mult=25
Xvd   gv    gv    rv    vss  sky130_fd_pr__nfet_01v8  w=10      l=1       ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrv   rv    vss   vss   sky130_fd_pr__res_high_po w=1 l=430

* follower at twice the current and width of Xvd, so vcmi = V(rv); the
* sink copies vn at twice Xcn1's width
Xvf   vdd   gv    vcmi  vss  sky130_fd_pr__nfet_01v8  w=20      l=1       ad=5.8 as=5.8 pd=40.58 ps=40.58
Xvs   vcmi  vn    vss   vss  sky130_fd_pr__nfet_01v8  w=80      l=2       ad=23.2 as=23.2 pd=160.58 ps=160.58

* on-chip decoupling, 20 pF against the MDAC top-plate charge
Xcv   vcmi  vss   sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends lumpa_bias
