bias generator start-up from a supply ramp and from the zero-current state
* ---------------------------------------------------------------------------
* bias_startup.sp  bias generator start-up time
* ---------------------------------------------------------------------------

.param tramp = 1u

* ---------------------------------------------------------------------------
* Supplies, 10 ohm source resistance
* ---------------------------------------------------------------------------
vsupa srca 0 pwl(0 0 {tramp} {vdd})
rsupa srca vdda 10
vsupb srcb 0 {vdd}
rsupb srcb vddb 10

* ---------------------------------------------------------------------------
* Instance a, supply ramp
* ---------------------------------------------------------------------------
xa vdda 0 vdda 0 0 0 vdda iba1 iba2 iba3 iba4 iba5 iba6 imona vcmia lumpa_bias

* OTA reference diodes, with about 2 pF of mirror gates each
vsena iba1 diodea1 0
xloada1 diodea1 diodea1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloada2 iba2 iba2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloada3 iba3 iba3 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloada4 iba4 iba4 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloada5 iba5 iba5 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloada6 iba6 iba6 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadam imona imona vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgatea1 diodea1 vdda 2p
cgatea2 iba2    vdda 2p
cgatea3 iba3    vdda 2p
cgatea4 iba4    vdda 2p
cgatea5 iba5    vdda 2p
cgatea6 iba6    vdda 2p

* ---------------------------------------------------------------------------
* Instance b, full supply from the zero-current state
* ---------------------------------------------------------------------------
xb vddb 0 vddb 0 0 0 vddb ibb1 ibb2 ibb3 ibb4 ibb5 ibb6 imonb vcmib lumpa_bias

vsenb ibb1 diodeb1 0
xloadb1 diodeb1 diodeb1 vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadb2 ibb2 ibb2 vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadb3 ibb3 ibb3 vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadb4 ibb4 ibb4 vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadb5 ibb5 ibb5 vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadb6 ibb6 ibb6 vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadbm imonb imonb vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cgateb1 diodeb1 vddb 2p
cgateb2 ibb2    vddb 2p
cgateb3 ibb3    vddb 2p
cgateb4 ibb4    vddb 2p
cgateb5 ibb5    vddb 2p
cgateb6 ibb6    vddb 2p

* Core held off for the operating point: pmos gates at the supply, nmos
* gates, master mirror and cascode reference at ground. Released at t = 0,
* only the start-up circuit can leave this state.
.ic v(xb.vp)={vdd} v(xb.vn)=0 v(xb.gv)=0 v(xb.nm)=0

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* Trapezoidal integration rang on the small bias nodes from step to step and
* read 2.55 us at ss_cold where the current had settled by 1.99 us.
.option method=gear

.save i(vsena) i(vsenb)

* Each error is |I/I(20 us) - 1|, and the start-up time is its last crossing
* of 5 %. Below 1 uA at 20 us the error is raised by 10, because the ratio
* of two leakage currents can cross 5 % by chance. A generator that never
* starts then has no crossing, its measure fails, and so does the run.
.control
tran 10n 20u
meas tran finala find i(vsena) at=20u
meas tran finalb find i(vsenb) at=20u
let raisea = 0
let raiseb = 0
if abs(finala) < 1e-6
  let raisea = 10
end
if abs(finalb) < 1e-6
  let raiseb = 10
end
let errora = abs(i(vsena)/finala - 1) + raisea
let errorb = abs(i(vsenb)/finalb - 1) + raiseb
meas tran starta when errora=0.05 cross=last
meas tran startb when errorb=0.05 cross=last
let slowest = starta
if startb > starta
  let slowest = startb
end
let time_us = 1e6*slowest
echo "time_us = $&time_us"
.endc

.end
