* ---------------------------------------------------------------------------
* lumpa_clockgen.spice  Early, late and complement clock phases
* ---------------------------------------------------------------------------

.subckt lumpa_clockgen vdd vss phi1 phi2 p1e p1eb p1l p1lb p2e p2eb p2l p2lb

* ---------------------------------------------------------------------------
* Phase 1
* ---------------------------------------------------------------------------
* input buffer
Xb1n     a1    phi1  vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xb1p     a1    phi1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58

* late delay, about 0.6 ns at tt
* Long inverters here dumped their channel charge into a bare gate node,
* which passed both rails by 0.27 V at ss_cold. Each stage now drives a MOS
* capacitor and falls through a starved pull-down. The two stages switch in
* opposite directions, so every edge passes one starved fall and the rising
* and falling delays match. The short pair restores the edge.
* minimum switch, little channel charge
Xd1an    d1a   a1    d1as  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* always-on, sets the 0.6 ns
Xd1as    d1as  vdd   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=1.1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* 1 um matches rise and fall
Xd1ap    d1a   a1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* 2/1 um gate swamps the switch charge
Xd1ac    vss   d1a   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
* second stage, same sizes
Xd1bn    d1b   d1a   d1bs  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd1bs    d1bs  vdd   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=1.1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xd1bp    d1b   d1a   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xd1bc    vss   d1b   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
Xd1cn    d1c   d1b   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xd1cp    d1c   d1b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
Xd1dn    l1    d1c   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xd1dp    l1    d1c   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58

* p1e and p1eb
* The always-on transmission gate stands in for the split inverter's delay,
* so the true and complement chains start together. Each chain tapers
* 2, 7 and 26 um NMOS (2.5 times that in PMOS) into its 2 pF load.
Xg1en    a1t   vdd   a1    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xg1ep    a1t   vss   a1    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
Xi1en    a1c   a1    vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xi1ep    a1c   a1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
Xp1e1n   p1e1  a1t   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xp1e1p   p1e1  a1t   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
Xp1e2n   p1e2  p1e1  vss   vss  sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
Xp1e2p   p1e2  p1e1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=17   l=0.15 ad=4.93   as=4.93   pd=34.58 ps=34.58
Xp1e3n   p1e   p1e2  vss   vss  sky130_fd_pr__nfet_01v8 w=26   l=0.15 ad=7.54   as=7.54   pd=52.58 ps=52.58
Xp1e3p   p1e   p1e2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=65   l=0.15 ad=18.85  as=18.85  pd=130.58 ps=130.58
Xp1eb1n  p1eb1 a1c   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xp1eb1p  p1eb1 a1c   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
Xp1eb2n  p1eb2 p1eb1 vss   vss  sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
Xp1eb2p  p1eb2 p1eb1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=17   l=0.15 ad=4.93   as=4.93   pd=34.58 ps=34.58
Xp1eb3n  p1eb  p1eb2 vss   vss  sky130_fd_pr__nfet_01v8 w=26   l=0.15 ad=7.54   as=7.54   pd=52.58 ps=52.58
Xp1eb3p  p1eb  p1eb2 vdd   vdd  sky130_fd_pr__pfet_01v8 w=65   l=0.15 ad=18.85  as=18.85  pd=130.58 ps=130.58

* p1l and p1lb
Xg1ln    l1t   vdd   l1    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xg1lp    l1t   vss   l1    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
Xi1ln    l1c   l1    vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xi1lp    l1c   l1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
Xp1l1n   p1l1  l1t   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xp1l1p   p1l1  l1t   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
Xp1l2n   p1l2  p1l1  vss   vss  sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
Xp1l2p   p1l2  p1l1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=17   l=0.15 ad=4.93   as=4.93   pd=34.58 ps=34.58
Xp1l3n   p1l   p1l2  vss   vss  sky130_fd_pr__nfet_01v8 w=26   l=0.15 ad=7.54   as=7.54   pd=52.58 ps=52.58
Xp1l3p   p1l   p1l2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=65   l=0.15 ad=18.85  as=18.85  pd=130.58 ps=130.58
Xp1lb1n  p1lb1 l1c   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xp1lb1p  p1lb1 l1c   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
Xp1lb2n  p1lb2 p1lb1 vss   vss  sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
Xp1lb2p  p1lb2 p1lb1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=17   l=0.15 ad=4.93   as=4.93   pd=34.58 ps=34.58
Xp1lb3n  p1lb  p1lb2 vss   vss  sky130_fd_pr__nfet_01v8 w=26   l=0.15 ad=7.54   as=7.54   pd=52.58 ps=52.58
Xp1lb3p  p1lb  p1lb2 vdd   vdd  sky130_fd_pr__pfet_01v8 w=65   l=0.15 ad=18.85  as=18.85  pd=130.58 ps=130.58

* ---------------------------------------------------------------------------
* Phase 2
* ---------------------------------------------------------------------------
* input buffer
Xb2n     a2    phi2  vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xb2p     a2    phi2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58

* late delay, as phase 1
Xd2an    d2a   a2    d2as  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd2as    d2as  vdd   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=1.1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xd2ap    d2a   a2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xd2ac    vss   d2a   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
Xd2bn    d2b   d2a   d2bs  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
Xd2bs    d2bs  vdd   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=1.1  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
Xd2bp    d2b   d2a   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xd2bc    vss   d2b   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58
Xd2cn    d2c   d2b   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xd2cp    d2c   d2b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
Xd2dn    l2    d2c   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xd2dp    l2    d2c   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58

* p2e and p2eb
Xg2en    a2t   vdd   a2    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xg2ep    a2t   vss   a2    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
Xi2en    a2c   a2    vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xi2ep    a2c   a2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
Xp2e1n   p2e1  a2t   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xp2e1p   p2e1  a2t   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
Xp2e2n   p2e2  p2e1  vss   vss  sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
Xp2e2p   p2e2  p2e1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=17   l=0.15 ad=4.93   as=4.93   pd=34.58 ps=34.58
Xp2e3n   p2e   p2e2  vss   vss  sky130_fd_pr__nfet_01v8 w=26   l=0.15 ad=7.54   as=7.54   pd=52.58 ps=52.58
Xp2e3p   p2e   p2e2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=65   l=0.15 ad=18.85  as=18.85  pd=130.58 ps=130.58
Xp2eb1n  p2eb1 a2c   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xp2eb1p  p2eb1 a2c   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
Xp2eb2n  p2eb2 p2eb1 vss   vss  sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
Xp2eb2p  p2eb2 p2eb1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=17   l=0.15 ad=4.93   as=4.93   pd=34.58 ps=34.58
Xp2eb3n  p2eb  p2eb2 vss   vss  sky130_fd_pr__nfet_01v8 w=26   l=0.15 ad=7.54   as=7.54   pd=52.58 ps=52.58
Xp2eb3p  p2eb  p2eb2 vdd   vdd  sky130_fd_pr__pfet_01v8 w=65   l=0.15 ad=18.85  as=18.85  pd=130.58 ps=130.58

* p2l and p2lb
Xg2ln    l2t   vdd   l2    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xg2lp    l2t   vss   l2    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
Xi2ln    l2c   l2    vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
Xi2lp    l2c   l2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
Xp2l1n   p2l1  l2t   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xp2l1p   p2l1  l2t   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
Xp2l2n   p2l2  p2l1  vss   vss  sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
Xp2l2p   p2l2  p2l1  vdd   vdd  sky130_fd_pr__pfet_01v8 w=17   l=0.15 ad=4.93   as=4.93   pd=34.58 ps=34.58
Xp2l3n   p2l   p2l2  vss   vss  sky130_fd_pr__nfet_01v8 w=26   l=0.15 ad=7.54   as=7.54   pd=52.58 ps=52.58
Xp2l3p   p2l   p2l2  vdd   vdd  sky130_fd_pr__pfet_01v8 w=65   l=0.15 ad=18.85  as=18.85  pd=130.58 ps=130.58
Xp2lb1n  p2lb1 l2c   vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
Xp2lb1p  p2lb1 l2c   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
Xp2lb2n  p2lb2 p2lb1 vss   vss  sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
Xp2lb2p  p2lb2 p2lb1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=17   l=0.15 ad=4.93   as=4.93   pd=34.58 ps=34.58
Xp2lb3n  p2lb  p2lb2 vss   vss  sky130_fd_pr__nfet_01v8 w=26   l=0.15 ad=7.54   as=7.54   pd=52.58 ps=52.58
Xp2lb3p  p2lb  p2lb2 vdd   vdd  sky130_fd_pr__pfet_01v8 w=65   l=0.15 ad=18.85  as=18.85  pd=130.58 ps=130.58

.ends lumpa_clockgen
