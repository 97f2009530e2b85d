* ---------------------------------------------------------------------------
* lumpa_mdac_rear.spice  flip-around 1.5-bit MDAC, 125 fF per side
* ---------------------------------------------------------------------------

.subckt lumpa_mdac_rear vdd vss vinp vinn topp topn fbp fbn vrefp vrefn vcmi se seb sl slb he heb hl ahi ahib alo alob bhi bhib blo blob

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------
* Cs halves 62.5 fF squares. Cf is the rectangle with twice their area and
* twice their perimeter, so the MIM edge term of every corner cancels in
* the gain.
Xcsap    topp   bsap   sky130_fd_pr__cap_mim_m3_1 w=5.440 l=5.440
Xcsbp    topp   bsbp   sky130_fd_pr__cap_mim_m3_1 w=5.440 l=5.440
Xcfp     topp   bfp    sky130_fd_pr__cap_mim_m3_1 w=18.936 l=3.125
Xcsan    topn   bsan   sky130_fd_pr__cap_mim_m3_1 w=5.440 l=5.440
Xcsbn    topn   bsbn   sky130_fd_pr__cap_mim_m3_1 w=5.440 l=5.440
Xcfn     topn   bfn    sky130_fd_pr__cap_mim_m3_1 w=18.936 l=3.125

* ---------------------------------------------------------------------------
* Top-plate switches
* ---------------------------------------------------------------------------
* vcmi is near 0.35 V, so an NMOS alone stays well on
Xtopp    topp   se     vcmi   vss    sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtopn    topn   se     vcmi   vss    sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* summing-node clamps
* Beyond full scale the summing node is pushed below ground as hold begins,
* while the output still slews from its reset level. Each diode from vcmi
* holds it near vcmi - Vt and leaks nothing in range, where the node stays
* within 0.2 V of vcmi. At 8 um the node of stage 5 still fell 0.33 V
* below ground at tt, hence 32 um (design note 3.23).
Xtopcp   vcmi   vcmi   topp   vss    sky130_fd_pr__nfet_01v8 w=32    l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xtopcn   vcmi   vcmi   topn   vss    sky130_fd_pr__nfet_01v8 w=32    l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ---------------------------------------------------------------------------
* Sampling switches
* ---------------------------------------------------------------------------
* 16/32 gives below 10 kohm in the slow, cold corner, 1.2 ns on 125 fF
Xsapn    vinp   sl     bsap   vss    sky130_fd_pr__nfet_01v8 w=16    l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsapp    vinp   slb    bsap   vdd    sky130_fd_pr__pfet_01v8 w=32    l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsbpn    vinp   sl     bsbp   vss    sky130_fd_pr__nfet_01v8 w=16    l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbpp    vinp   slb    bsbp   vdd    sky130_fd_pr__pfet_01v8 w=32    l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsfpn    vinp   sl     bfp    vss    sky130_fd_pr__nfet_01v8 w=16    l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsfpp    vinp   slb    bfp    vdd    sky130_fd_pr__pfet_01v8 w=32    l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsann    vinn   sl     bsan   vss    sky130_fd_pr__nfet_01v8 w=16    l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsanp    vinn   slb    bsan   vdd    sky130_fd_pr__pfet_01v8 w=32    l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsbnn    vinn   sl     bsbn   vss    sky130_fd_pr__nfet_01v8 w=16    l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbnp    vinn   slb    bsbn   vdd    sky130_fd_pr__pfet_01v8 w=32    l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xsfnn    vinn   sl     bfn    vss    sky130_fd_pr__nfet_01v8 w=16    l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsfnp    vinn   slb    bfn    vdd    sky130_fd_pr__pfet_01v8 w=32    l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ---------------------------------------------------------------------------
* DAC switches
* ---------------------------------------------------------------------------
* VREFP (1.15 V) is passed mostly by the PMOS, hence 10/40. VREFN (0.65 V)
* is passed mostly by the NMOS, hence 10/10.
Xdapn    bsap   ahi    vrefp  vss    sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdapp    bsap   ahib   vrefp  vdd    sky130_fd_pr__pfet_01v8 w=40    l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xdamn    bsap   alo    vrefn  vss    sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdamp    bsap   alob   vrefn  vdd    sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdbpn    bsbp   bhi    vrefp  vss    sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdbpp    bsbp   bhib   vrefp  vdd    sky130_fd_pr__pfet_01v8 w=40    l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xdbmn    bsbp   blo    vrefn  vss    sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdbmp    bsbp   blob   vrefn  vdd    sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdann    bsan   ahi    vrefn  vss    sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdanp    bsan   ahib   vrefn  vdd    sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdamnn   bsan   alo    vrefp  vss    sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdamnp   bsan   alob   vrefp  vdd    sky130_fd_pr__pfet_01v8 w=40    l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xdbnn    bsbn   bhi    vrefn  vss    sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdbnp    bsbn   bhib   vrefn  vdd    sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdbmnn   bsbn   blo    vrefp  vss    sky130_fd_pr__nfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xdbmnp   bsbn   blob   vrefp  vdd    sky130_fd_pr__pfet_01v8 w=40    l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---------------------------------------------------------------------------
* Output reset
* ---------------------------------------------------------------------------
* on the late phase, once the flip switches have opened
Xrstn    fbp    sl     fbn    vss    sky130_fd_pr__nfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrstp    fbp    slb    fbn    vdd    sky130_fd_pr__pfet_01v8 w=8     l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output clamps
* A saturated output rests on a rail, the switch edges at the end of hold
* push it beyond the rail, and the next stage samples it there, so its
* plates start the hold phase outside the supply. The clamps hold each
* output between about vrefn - Vt and vrefp + |Vt|, well outside the 0.53
* to 1.27 V that a residue reaches. Each takes the OTA's whole output
* current (after power-up both outputs are pulled high), and the PMOS sits
* in a well on its own output to keep its threshold low.
Xrsthp   vss    vrefp  fbp    fbp    sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrsthn   vss    vrefp  fbn    fbn    sky130_fd_pr__pfet_01v8 w=10    l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrstlp   vdd    vrefn  fbp    vss    sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrstln   vdd    vrefn  fbn    vss    sky130_fd_pr__nfet_01v8 w=20    l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------------------
* Bootstrapped flip switches
* ---------------------------------------------------------------------------
* Each switch closes as the late hold phase begins and opens only as the
* next sampling phase begins, because the next stage's comparators and the
* flash decide just after the early hold phase ends and must see a quiet
* output. While the stage samples, the bootstrap capacitor charges to vdd,
* ng sits at vdd and the switch gate rests on the bottom plate, which is
* held low. In hold the bottom plate follows the output and ng follows the
* bottom plate. The gate then rides about 0.83 vdd above the output, and no
* device holds more than vdd or the output level between its terminals,
* edges included, as long as the output and the feedback plate stay within
* the rails, which the output clamps ensure. Xf*ngt keeps ng on the bottom
* plate through the gap after hold and is weak, so that Xf*ngh can lift ng
* to open the switch. Xf*pre lifts the bottom plate as hold begins, before
* the charge that the gate draws from the capacitor can push it below
* ground.

* flip switch, 5/0.15 for about 300 ohm at ss_cold
Xflpp    fbp    gbp    bfp    vss    sky130_fd_pr__nfet_01v8 w=5     l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbcp     cbtp   cbbp   sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
Xfpchg   vdd    gbp    cbtp   cbtp   sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfpdis   cbbp   sl     vss    vss    sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide, so that the gate follows the capacitor before the bottom plate rises
Xfpon    gbp    ngp    cbtp   cbtp   sky130_fd_pr__pfet_01v8 w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The shorted Xf*ngc cancels the kick of seb on ng. The two edges can be
* 0.2 ns apart, so the gate load Xf*ngk halves what is left.
Xfpngh   ngp    seb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfpngk   vss    ngp    vss    vss    sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfpngc   ngp    se     ngp    vdd    sky130_fd_pr__pfet_01v8 w=0.55  l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xfpngl   ngp    hl     cbbp   vss    sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfpngt   ngp    gbp    cbbp   vss    sky130_fd_pr__nfet_01v8 w=0.42  l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfpoff   gbp    ngp    cbbp   vss    sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfpref   fbp    gbp    cbbp   vss    sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfppre   fbp    hl     cbbp   vss    sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* flip switch, 5/0.15 for about 300 ohm at ss_cold
Xflnn    fbn    gbn    bfn    vss    sky130_fd_pr__nfet_01v8 w=5     l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbcn     cbtn   cbbn   sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
Xfnchg   vdd    gbn    cbtn   cbtn   sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfndis   cbbn   sl     vss    vss    sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide, so that the gate follows the capacitor before the bottom plate rises
Xfnon    gbn    ngn    cbtn   cbtn   sky130_fd_pr__pfet_01v8 w=6     l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* The shorted Xf*ngc cancels the kick of seb on ng. The two edges can be
* 0.2 ns apart, so the gate load Xf*ngk halves what is left.
Xfnngh   ngn    seb    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xfnngk   vss    ngn    vss    vss    sky130_fd_pr__nfet_01v8 w=1     l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfnngc   ngn    se     ngn    vdd    sky130_fd_pr__pfet_01v8 w=0.55  l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
Xfnngl   ngn    hl     cbbn   vss    sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfnngt   ngn    gbn    cbbn   vss    sky130_fd_pr__nfet_01v8 w=0.42  l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
Xfnoff   gbn    ngn    cbbn   vss    sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfnref   fbn    gbn    cbbn   vss    sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfnpre   fbn    hl     cbbn   vss    sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lumpa_mdac_rear
