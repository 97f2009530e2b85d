* ---------------------------------------------------------------------------
* lumpa_flash.spice  two-bit flash behind stage six
* ---------------------------------------------------------------------------

.subckt lumpa_flash vdd vss vinp vinn tap2 tap4 tap6 clk q0 q1 q2

* thresholds -VREF/2, 0, +VREF/2
xlow  vdd vss vinp vinn tap2 tap6 clk low_p  low_n  q0 q0b lumpa_comparator
xmid  vdd vss vinp vinn tap4 tap4 clk mid_p  mid_n  q1 q1b lumpa_comparator
xhigh vdd vss vinp vinn tap6 tap2 clk high_p high_n q2 q2b lumpa_comparator

* input load
* Stage 6 drives no next stage, so its outputs carried only the three
* comparator inputs, and their kickback pulled the held residue 115 mV
* down as they decided. About 1 pF on each input holds the kick near 20 mV,
* and stage 6 still settles within 2 mV.
Xloadp vinp vss sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
Xloadn vinn vss sky130_fd_pr__cap_mim_m3_1 w=21.76 l=21.76
.ends lumpa_flash
