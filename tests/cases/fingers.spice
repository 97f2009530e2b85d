* fingers.spice  test case of the finger merge, written for it
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6 as=0.3 ps=2 w=1 l=0.15
C0 a vss 1.5f
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15
X3 a b b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X4 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3
+ as=0.5 ps=3 w=1 l=0.15 m=2
X5 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=1 l=0.15
X6 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X7 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends
