* ---------------------------------------------------------------------------
* lumpa_ladder.spice  reference ladder and thresholds
* ---------------------------------------------------------------------------
.subckt lumpa_ladder vss vrefp vrefn tap2 tap3 tap4 tap5 tap6

* ladder segments
* 4 kohm each, 15.6 uA from 0.5 V across the ladder. The current drops
* about 0.8 mV across the two 25 ohm reference source resistors, a gain
* error of 0.16%, small enough that the end levels do not clip.
Xseg1 vrefn tap1  vss sky130_fd_pr__res_high_po w=2.85 l=33.9
Xseg2 tap1  tap2  vss sky130_fd_pr__res_high_po w=2.85 l=33.9
Xseg3 tap2  tap3  vss sky130_fd_pr__res_high_po w=2.85 l=33.9
Xseg4 tap3  tap4  vss sky130_fd_pr__res_high_po w=2.85 l=33.9
Xseg5 tap4  tap5  vss sky130_fd_pr__res_high_po w=2.85 l=33.9
Xseg6 tap5  tap6  vss sky130_fd_pr__res_high_po w=2.85 l=33.9
Xseg7 tap6  tap7  vss sky130_fd_pr__res_high_po w=2.85 l=33.9
Xseg8 tap7  vrefp vss sky130_fd_pr__res_high_po w=2.85 l=33.9

* tap decoupling
* 2 pF on the comparator taps against kickback, 5 pF on tap 4 because it
* also carries the CMFB charge of every OTA
Xctap2 tap2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xctap3 tap3 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xctap4 tap4 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xctap5 tap5 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xctap6 tap6 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* reference decoupling, 10 pF
Xcref vrefp vrefn sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

.ends lumpa_ladder
