* ---------------------------------------------------------------------------
* lumpa_comparator.spice  StrongARM comparator with SR latch
* ---------------------------------------------------------------------------

.subckt lumpa_comparator vdd vss inp inn refp refn clk outp outn q qb

* ---------------------------------------------------------------------------
* Clock delay
* ---------------------------------------------------------------------------
* clk rises in the same edge that opens the top plates. Evaluation waits
* about 0.7 ns, so the kickback lands after the sampled charge is frozen.
* The delay comes from a starved pull-down into a gate capacitor, not from a
* long-channel inverter, because the channel charge of a long gate driven by
* clk kicked clkm about 0.8 V beyond both rails at every edge.
Xdly1n  clkm clk   dlys vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdly1s  dlys vdd   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.1  ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdly1p  clkm clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xdlyc   vss  clkm  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58 ps=4.58
Xdly2n  clkd clkm  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xdly2p  clkd clkm  vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Tail and input pairs
* ---------------------------------------------------------------------------
* Left side (dp) carries inp and refn, right side (dn) carries inn and refp.
* The 5/0.45 um inputs set the offset (sigma about 7 mV) and each is its own
* instance to draw its own mismatch. The wide tail keeps its drop small, so
* that a 0.65 V common mode still decides in about 1.4 ns at tt.
Xtail   tail clkd  vss  vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xinp    dp   inp   tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.45 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrefn   dp   refn  tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.45 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xinn    dn   inn   tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.45 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrefp   dn   refp  tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.45 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---------------------------------------------------------------------------
* Cross-coupled latch
* ---------------------------------------------------------------------------
Xlatn1  xa   xb    dp   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xlatn2  xb   xa    dn   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xlatp1  xa   xb    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
Xlatp2  xb   xa    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* reset switches, minimum size because reset lasts the whole sampling phase
Xrsta   xa   clkd  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrstb   xb   clkd  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrstp   dp   clkd  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrstn   dn   clkd  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Output inverters
* ---------------------------------------------------------------------------
* xa falls when the left side wins, so outp is taken from xa. The NMOS only
* clears the output at reset, so it is narrow to unload the latch.
Xoutpn  outp xa    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoutpp  outp xa    vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
Xoutnn  outn xb    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoutnp  outn xb    vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* SR latch
* ---------------------------------------------------------------------------
* q = nor(outn, qb), qb = nor(outp, q), small because q drives about 10 fF.
* The set devices are long so that a flip is slow next to the hold devices,
* which keeps the Miller kick on the held node below 0.15 V. Xqk and Xqbk
* tie each PMOS stack node low while its outer PMOS is off, because the
* floating node rose 0.25 V above vdd on every decision.
Xqn1    q    outn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
Xqn2    q    qb    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xqp1    qm   outn  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xqp2    q    qb    qm   vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xqk     qm   outn  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xqbn1   qb   outp  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
Xqbn2   qb   q     vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xqbp1   qbm  outp  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xqbp2   qb   q     qbm  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Xqbk    qbm  outp  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends lumpa_comparator
