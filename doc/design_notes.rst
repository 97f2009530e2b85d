..  -------------------------------------------------------------------------
..  design_notes.rst  design failures met, with cause and fix
..  -------------------------------------------------------------------------

===================
LUMPA design notes
===================

Each note gives a failure met while the converter was designed, its cause
and its fix. Figures are from schematic simulations at the corner named.

1. Bias generator
=================

1.1 Start-up pull-up without a slow-corner model
   A pfet_01v8 of w = 0.42 um and l = 20 um stops ngspice at ss with
   "Pclm not positive". The kit's binned model has no valid bin there.
   The pull-up is w = 0.5 um, l = 20 um.

1.2 Core current moved with the supply
   The core current moved 0.9% per 0.1 V of supply, from drain-induced
   barrier lowering in the wide core NMOS. A cascode biased from the VCMI
   reference node brought it to 0.03% per 0.1 V.

1.3 Slow start-up
   Start-up took 2.7 us at tt. The PMOS gate line carried 18 pF of gate,
   and the loop overshot to 54 uA before it recovered. PMOS mirror units
   of w = 0.5 um, l = 8 um in place of w = 2 um, l = 8 um gave 1.8 us.

1.4 Untrimmed spread
   PMOS units of w = 1 um, l = 4 um gave an untrimmed spread of 8% (one
   sigma). Units of w = 0.5 um, l = 8 um have the same gate area but a
   higher overdrive, and give about 5%.

1.5 False start-up time with the start-up circuit removed
   With the start-up device removed, the ratio of two leakage currents
   settled within 5% and the bench printed 20 us as if the core had
   started. The bench now requires a started current above 1 uA at 20 us,
   so a dead core leaves its measure failed and voids the run.

1.6 Partly started operating point
   Without the start-up circuit the operating point lands on a partly
   started state near 1.5 uA. The trim bench rejects any operating point
   with imon or ib1 below 2 uA.

1.7 Measures on measures
   ``.meas ... par()`` cannot use the results of earlier measures, and
   ``let`` cannot make a vector in the constant plot once a simulation
   plot exists. The start-up and trim benches compute in ``.control`` and
   make their vectors before the first analysis.

1.8 Speed change back to 10 MS/s collapsed every reference
   While speed was low, the gates of the six three-quarter output legs
   (about 4.8 pF) were grounded, and the change back joined them to the
   master node nm (about 3.2 pF). Charge sharing pulled nm below threshold
   and every OTA reference current fell to about 0.7 uA before it
   recovered (speed_dip, 17.2% at tt as the figure is now defined). The
   legs now keep their gates on nm and are switched off in drain and
   source, so no gate node is recharged at either edge. The worst dip is
   0.29 to 0.39% over the three corners.

1.9 A drain switch alone
   Switching the legs in their drains only, the first fix tried, left a
   15% dip at the change to 1 MS/s: a leg that falls from saturation into
   triode draws about 0.4 pC of extra gate charge from nm. With the
   source opened as well, the channel charge stays on the floating leg.
   The source switch is the wider one, so that its leakage holds the leg
   near ground through a long 1 MS/s interval.

1.10 Trapezoidal ringing on the bias nodes
   With the trapezoidal method at a 10 ns step, the small bias nodes rang
   from step to step: the speed-dip bench saw 2.4 uA flow out of an off
   device for 20 us, and bias_startup read 2.55 us at ss_cold where the
   current had settled by 1.99 us. Both decks integrate with Gear.

1.11 m without mult
   ngspice's m copies one mismatch draw, and the kit scales mismatch by
   1/sqrt(l w mult). Every unit line of the bias cell (m = N) now carries
   mult = N. The untrimmed spread at tt fell from -10.2 to 11.6% to -4.5
   to 1.5%, and the ib1/imon sigma stayed near 0.4%, because the output
   devices have no m (runs/trim_mirror_mult.md).

2. Comparator, decoder and clock generator
==========================================

2.1 Offset run read the latch state
   The first offset deck reported -60.5 mV for every seed, because the SR
   latch starts in an arbitrary state and q was already high at t = 0. The
   deck times the first rise of outp instead.

2.2 Comparator offset margin
   Input devices of 4/0.3 um gave sigma = 10 mV, so 3 sigma was 30 mV
   against 40 mV. Devices of 5/0.45 um give sigma = 7.3 mV (20 samples of
   tt_mm). The decision at 10 mV rose from 0.26 ns to 0.28 ns, and the
   common-mode kick through 50 ohm from 2.8 mV to 4.4 mV.

2.3 Late phase delay too long
   Two inverters of L = 1 um delayed the late phases by 1.3 ns (rising) and
   1.5 ns (falling), and the slow edge added 60 ps of complement skew.
   Shorter long-channel inverters followed by a short pair restore the
   edge.

2.4 Late phase delay asymmetric
   With the order long, short, long, short both long stages acted on the
   same output edge, giving 494 ps against 323 ps. Placing the two long
   inverters next to each other, so one rises while the other falls, gave
   417 ps against 411 ps, and L was then set to 0.75 um.

2.5 Flash kickback on the last residue
   Stage 6 drives no further stage, so its outputs carried only the wire
   load and the three flash comparators. The 10 MS/s staircase at ss_cold
   with a 0.2 ns step (tree with the wider front OTA of note 3.18) read
   twelve levels one code off (1.221 LSB). A six-level deck cut from it,
   which saved every residue, showed a residue of 0.70 VREF that the upper
   comparator read as below VREF/2. As the comparators decided, their
   kickback pulled both outputs down, the positive one by 115 mV. At
   ss_cold the upper comparator's devices on the lower input and the lower
   reference are nearly off for such a residue, so it compares the
   positive input with tap 6 alone, and the kick had taken that input
   below tap 6. With a 1 ns step the kick was smeared out and the whole
   staircase read every code ideal but the two end levels. A rear stage's sampling capacitance on each
   flash input (about 240 fF) made every code of the staircase ideal at
   every corner with both steps, but the positive input still dipped
   55 mV, to 4 mV below tap 6, and twice that load left 15 mV above it. On
   a six-level deck of the failing levels at ss_cold, about 1 pF on each
   input holds the dip to 21 mV, 28 mV above tap 6, and stage 6 still
   settles within 2 mV of its ideal residue, which the flash tolerates.
   The inputs now carry about 1 pF each.

2.6 Comparator delay node beyond the rails
   The evaluation delay was a long (L = 2.5 um) inverter driven by the
   clock. At every edge it dumped its channel charge into a node that
   carried only the next inverter's gate, which swung from -0.83 to
   +0.93 V past the rails, and the junctions of all 15 comparators clamped
   it. A short switch now discharges a 2/1 um MOS capacitor through an
   always-on 0.42/1.1 um NMOS, which gives 0.72 ns at tt, and the node
   stays within 0.03 V of the rails.

2.7 Floating stack nodes of the decoder and the latch
   The internal nodes of the decoder's NMOS stacks floated once both
   neighbours turned off as the comparators reset, and gate overlap pulled
   them to -0.51 V. A minimum PMOS to vdd, gated like the NMOS below, now
   holds each such node while that NMOS is off. In the SR latch the PMOS
   stack nodes rose 0.25 V above vdd at every decision. NMOS ties hold
   them low while the outer PMOS is off, and longer set devices slow the
   flip so that the held output moves less than 0.15 V.

2.8 StrongARM drains at the start of evaluation
   When the tail turns on, part of the input pair's inversion charge comes
   from the drains, which rise 0.18 to 0.22 V above vdd before they
   discharge. Smaller reset switches and a slower clock changed this by
   less than 0.02 V. It stays within the 0.3 V of the rail row.

2.9 Late delay nodes beyond the rails
   The long (L = 0.75 um) inverters of the late delay dumped their channel
   charge at every edge into a node that carried only the next gate, and
   in the stress bench at ss_cold d1b and d2b passed both rails by 0.27 V.
   Each stage now discharges a 2/1 um MOS capacitor through a minimum
   switch and an always-on 0.84/1.1 um NMOS, and charges it through a 1 um
   PMOS. The two stages still switch in opposite directions, so every edge
   passes one starved fall. The delay nodes stay within 0.05 V of the
   rails, and the late phases follow by 0.61 ns at tt (0.79 ns at ss_cold,
   0.51 ns at ff_hot), with rising and falling edges within 18 ps of each
   other.

3. OTA, MDAC and stage
======================

3.1 Tail headroom
   A reference unit of 4/1 um left the input-pair tail with 0.15 to 0.2 V
   at ss_cold. The unit is now 8/1 um for each 10 uA, and the tail 128/1 um.

3.2 Gain at 1 MS/s
   The first OTA reached 61.9 dB at the 1 MS/s bias, limited by NMOS
   cascodes of L = 0.3 um and the conductance of the folding nodes.
   Cascodes of 16/0.5 um and sinks of 40/1.5 um give 66 dB at tt. Raising
   the folding nodes to 0.47 V was tried and reverted.

3.3 Operating point of the loop bench
   An operating point with the held nodes at the values that the transient
   left saturated the output common mode at 1.55 V, because the last digits
   of those values are multiplied by the open-loop gain. The bench bisects
   the held CMFB node (within 50 mV) and then the summing node (within
   10 mV) until the operating point reproduces the transient's output, and
   stops if it still misses by more than 20 mV. Bisecting both at once did
   not converge, and ff_hot leakage needs the 50 mV range.

3.4 Feedback factor below the capacitor ratio
   The gate-drain overlap of the input pair sees a folding-node gain of
   about 26 at 1 kHz and adds about 68 fF to the summing node. With it the
   netlist gives beta = 0.39 at tt against 0.373 measured.

3.5 Control-language pitfalls
   ``compose`` reads ``0.48 -0.48`` as a subtraction, so negative values
   need parentheses. Vectors made with ``let`` vanish when the plot
   changes, so values that must outlive an analysis are kept in ``set``
   variables. ``i(vprobe)`` needs ``.save vprobe#branch``.

3.6 Time step of the residue bench
   With a 1 ns maximum step some StrongARM decisions came out wrong in the
   residue bench, which runs the plain trtol. It uses a 0.2 ns step.

3.7 Reference drop
   The ladder current through the two 25 ohm source resistors took 3.1 mV
   off VREF with 1 kohm segments, a gain error of 0.6% that made the end
   levels of the staircase ask for codes beyond 0 and 255. The segments are
   now 4 kohm, which leaves 0.8 mV. The residue error is referred to VREF
   read at the pins just before the hold phase, so droop during the hold
   phase still counts.

3.8 Sampling switch
   A 25/50 um gate measured 6.0 kohm at 0.95 V at ss_cold, so the front
   sampling gates are 32/64 um (about 4.7 kohm). The rear gates are
   16/32 um, about 9.4 kohm, which keeps the time constant on 125 fF at
   1.2 ns, inside the 1.3 ns that the 5 kohm budget stands for, with half
   the load on the late phases.

3.9 Comparator kickback in the sampled charge
   The comparator clock rose in the same edge that opens the top plates, so
   the StrongARM kick reached vinp and vinn while the sampled charge was
   being frozen. The worst residue error was 2.4 mV at tt, and at ff_hot
   the kick turned three of eleven decisions and gave 496 mV. An inverter
   pair inside the comparator, the first with L = 2.5 um, delays the
   evaluation by 0.70 ns at tt (0.82 ns at ss, 0.62 ns at ff). The worst
   residue error is now 0.74 mV at tt and 1.08 mV at ff_hot.

3.10 Gate oxide of the first bootstrap
   The first bootstrap joined the capacitor to the switch gate through a
   PMOS whose gate sat at 0 V while its source and well rode on the
   capacitor at vdd plus the output. mdac1_settle at ff_hot read 3.61 V on
   the capacitor's top plate, and the device rating is 1.95 V. The PMOS gate
   now follows the capacitor's bottom plate in hold (ng), so it sees vdd.

3.11 Gate pull-down at the end of hold
   A pull-down from the switch gate to hl through a vdd-gated NMOS held only
   the output level in hold, but when hl fell the gate was still a
   bootstrap above the output, and the stress bench read 2.15 V from drain
   to source at ff_hot. The gate is now discharged onto the bottom plate by
   an NMOS driven from ng, so it never falls further than vdd at once.

3.12 Bottom plate below ground
   As hold began the switch gate drew its charge from the capacitor while
   the bottom plate floated, and the bottom plate fell 0.1 V below ground.
   With vdd at 1.9 V that put 2.0 V across two devices. Xf*pre now lifts the
   bottom plate towards the output as hold begins, and the transfer PMOS is
   4 um wide so that the gate follows quickly.

3.13 A hold device that drained the output
   A device that held the bottom plate low until ng had fallen cured the
   undershoot, but ng follows the output in hold, so the device stayed on
   and drained the output to ground through the bootstrap. mdac1_settle
   read 210 mV at ff_hot and 232 mV at ss_cold. The stress bench had passed
   it, because it judges voltages and not function. The device was removed.

3.14 Gate overlap kick on ng
   The 2 um PMOS that sets ng high in the sampling phase kicked ng 0.09 V
   above vdd through its gate overlap when hl rose. It is 0.5 um wide, which
   still overpowers the weak device that keeps ng on the bottom plate.

3.15 Stress judged from the operating point
   Judged from t = 0, the stress bench read 2.75 V, because the operating
   point leaves every common-mode control node near ground and every OTA
   output at a rail, a state the running converter never reaches. The
   bench judges ten conversions after ten of warm-up.

3.16 Flip switches opened while the next stage decided
   The flip switches opened at the end of the late hold phase, 0.6 ns after
   the early edge, and the bootstrap then dumped its charge through the
   bottom-plate device into the output, 0.24 V in 0.4 ns. The next stage's
   comparators and the flash evaluate 0.7 ns after the early edge, so they
   raced the disturbance, and the result followed the simulator's step: a
   staircase gave other codes with a 0.2 ns maximum step than with 1 ns or
   5 ns, 1.33 LSB against 0.78 LSB at tt. The switches now open as the next
   sampling phase begins, 4 ns later, and the output reset follows on the
   late sampling phase. Eight levels around code 100 then gave the same
   codes, all ideal, with 0.2 ns and 5 ns steps.

3.17 Clock undershoot on the PMOS that opens the switch
   Opened from seb, the PMOS that lifts ng saw seb undershoot 50 mV below
   ground with its source on vdd, 1.951 V at ff_hot. An always-on PMOS in
   its source was meant to limit the voltage while it conducts, but it was
   never in the netlist: only the shorted PMOS on se, which cancels the
   kick of seb on ng (it had reached vdd + 0.22 V), went in. A later trial
   of the series PMOS is note 3.25.

3.18 Front OTA slowed by the drawn wiring
   The drawn cell adds about 275 fF of wiring to each output (outp and fbp,
   which the stage joins) and 65 fF to each summing node. The hold loop's
   unity-gain frequency fell to 28 MHz at ss_cold, the settling time
   constant rose from 4.6 ns on the schematic to 6.3 ns, and the residue
   error 40 ns into hold from 0.66 mV to 3.3 mV. Every current device of
   the front OTA and its input pair are now 1.6 times as wide at the same
   current density, so the gain is kept and the unity-gain frequency is
   44 MHz at ss_cold (`signoff sim` of mdac1_loop on the work tree). The
   residue error at ss_cold is 0.83 mV in the clean-clone CI run of commit
   93942d6. The CMFB replica Xbnn keeps its width, because its
   10 uA does not scale. Scaling it with the rest had moved the output
   common mode 65 mV up and cost 6 dB of gain.

3.19 Clock coupling into the front CMFB
   The front residues sat 58 to 64 mV above VCM at the end of hold, the
   rear ones within 5 mV, and the front cell's schematic gave -8 mV. The
   offset was already there at the end of sampling (+61 mV against
   -22 mV), so the switched-capacitor loop itself settled to a wrong
   level. In the extraction the control-side plates of the CMFB
   capacitors sat next to the he and se tracks (11 fF from he to one
   plate). Such a plate holds vbn in hold and the control node in
   sampling, so a clock coupled into it pumps about 1.8 V times the
   coupling into the control node every period, like a refresh to a wrong
   reference. With the plates on shielded tracks the end of hold read
   -71 mV, because the control node's own track had moved next to he
   (8 fF), and a charge on the control node moves the output common mode
   in hold by that charge over 2 Cc. With the control node shielded as
   well, stage 1 reads +1.8 mV at the end of hold (tt, six-level deck).

3.20 Cascode bias below ground at power-up
   As the rear OTA outputs fell from the supply after power-up, the gate
   overlap of the PMOS cascodes pulled their bias node 0.22 V below
   ground, 2.02 V across the weak diode that sets it. About 0.5 pF from
   the node to vdd holds the diode within 1.73 V at tt.

3.21 Residue common mode that followed the decisions
   With the front CMFB shielded (note 3.19) the 10 MS/s staircase at tt
   still read residue common modes of -12 to -30 mV over the mid-scale
   levels, in every stage, decaying over two or three conversions after a
   decision changed. In hold the control node is floating, so a charge on
   it or a change of the control level that the sinks need is multiplied
   by about 1 + Cg/2Cc at the output, about 11 with Cc of 57 fF against
   1.1 pF of sink gates. On an eight-level mid-scale deck, twice the Cc
   and Cr area (front 114 and 228 fF, rear 55 and 111 fF) gave -3.7 to
   -9.4 mV, four times gave -4.6 to -16.9 mV with a static offset near
   -12 mV in the rear stages, and widening the CMFB replica by 17% moved
   every stage about 17 mV up. Twice the area was kept.

3.22 Overrange beyond the rails
   With every stage deciding D = +1, an input beyond full scale saturates
   the rear OTAs, whose outputs rest on a rail. The DAC switches that open
   at the end of hold push such an output about 0.1 V further out, and the
   next stage samples it on that same edge, adding 0.1 to 0.2 V of its own
   switch charge, so its plates started hold at up to 2.08 V with the
   switch gates at 0. This accounted for every device above 1.95 V in the
   overrange stress run (2.094 V at ff_hot, the flip, sampling, reset and
   pre-charge devices of stages 4 to 6); the bootstrap itself kept the
   flip switch gate about 0.83 vdd above the output. Each output now has
   an NMOS clamp gated by vrefn and a PMOS clamp gated by vrefp, in a well
   on its own output, which hold a saturated output near 0.15 and 1.66 V
   at ff_hot and are off over the 0.53 to 1.27 V of a residue. The stress
   figure fell to 1.931 V at ff_hot.

3.23 Summing node below ground
   Beyond full scale the summing node jumps down as hold begins, while the
   output still slews from its reset level, and the top-plate switch's
   junction caught it at -0.5 V. A diode-connected NMOS from vcmi to each
   summing node holds it near vcmi - Vt and stays off in range. The node
   now stays 0.195 V below ground at ff_hot and 0.279 V at ss_cold, but
   0.345 V at tt, where the clamp's threshold is higher. With 16 um the
   rear clamps gave 0.319 V at tt and with 32 um 0.272 V. With 32 um the
   clean-clone CI run of commit 8b29e18 read the even complement early
   phase 0.114 V below ground at ff_hot in the overrange stress run, and
   2.014 V across the PMOS that it gates (Xf*ngh), where a run with 8 um
   had given 1.936 V. With 8 um again, the CI run of commit 337a77b had a
   model block run at ss_cold that did not finish within the bench's
   30 minutes. The rear clamps are 32 um wide, and the stress row stays
   open at ff_hot (signoff/pending).

3.24 Kick on ng from skewed phases
   seb rises up to 0.2 ns before se falls, so the shorted Xf*ngc cancels
   its kick late, and ng reached vdd + 0.08 V during power-up. A 1/1 um
   NMOS gate load on ng (Xf*ngk) and a wider Xf*ngc keep ng within 1.93 V
   of the bottom plate.

3.25 Series PMOS on the ng pull-up
   An always-on PMOS in the source of Xf*ngh, meant to take the seb
   undershoot off its gate oxide, lowered the peak by 7 mV only, and in
   the extracted cell the rising seb kicked its inner node to vdd + 0.11 V
   (2.008 V). It was removed.

3.26 CMFB replica below the sinks' level
   With the larger Cc of note 3.21, the whole 10 MS/s staircase still read
   every residue about 5 to 8 mV low on average, and 16 to 23 mV low at
   the worst levels, at every corner. The sampling phase restores the
   control node to the replica's gate voltage vbn, but the sinks need a
   level 9 mV (front) to 17 mV (rear) below it, and that difference
   appears at the output. The replicas are 5% (front, 3.25 um) and 9%
   (rear, 3.35 um) wider, and the worst residue common mode fell to
   7.6 mV at tt and 10.7 mV at ff_hot.

3.27 Clock undershoot through the front cell's channel
   After the clock generator's delay was rebuilt (note 2.9) the
   complement early phase p1eb fell 62 mV below ground at ff_hot, and the
   PMOS that lifts ng, gated by seb with its source on vdd, saw 1.962 V.
   The front cell's seb track ran beside se (36 fF), and se fell before
   seb rose. Restoring the delay's old load on the buffer moved the dip to
   p1e and made p1eb 0.10 V at tt. seb now lies between shields, and the
   dip is 24 mV at ff_hot (stress 1.936 V).

3.28 Clock lines below ground at power-up
   From a supply ramp at ff_hot, about 1.1 us after the clocks start, the
   early phase lines dip 0.10 to 0.11 V below ground as the six OTAs leave
   the rails together, and the PMOS devices of the bootstrap gated by them
   with a source or drain near vdd (Xf*ngh, Xf*ngc) see 2.025 V. The
   output clamps of note 3.22 had brought this from 2.155 V, and shielding
   seb (note 3.27) changed nothing at power-up. Final clock drivers with
   twice the NMOS width held the dip to 0.083 V, still over, so they were
   not kept. The row stays open (signoff/pending); the next step is to
   start the CMFB control nodes near their running level while the bias
   starts, so that the OTAs do not leave the rails together.

3.29 Ringing of the trapezoidal rule at the clock edges
   The dips of notes 3.27 and 3.28 were largely numerical. Every phase
   line of the core was given a zero-volt source per stage, and the
   overrange stress deck was run at ff_hot with a 0.2 ns step. The 0.114 V dip of p2eb lay on a
   single time point at the end of its falling edge (0.368, -0.114,
   0.046, 0.000 V), and the current into stage 2 changed sign at every
   point (-2.34, +1.26, -0.56 mA): the ringing of the trapezoidal rule
   after an edge faster than its step, not a circuit event. The same deck
   with Gear integration put p2eb 12 mV below ground, and with ngspice's
   xmu = 0.4, which damps the trapezoidal rule, 18 mV. On the model's
   residue deck at tt, xmu = 0.4 moved each stage's residue by less than
   0.3 mV and took 10% less time; Gear moved residues by up to 6 mV and
   took 37% more. The stress bench sets xmu = 0.4, since its figures are
   peaks that the ringing raises. The staircases and the model's block
   runs keep the trapezoidal rule (note 4.26). The stress bench stays at
   0.2 ns: at
   ff_hot its worst device read 1.929 V with 0.2 ns, 1.955 V with 0.5 ns
   and 1.955 V with 1 ns, so a longer step adds ringing of its own. The
   clamps of notes 3.22 and 3.23 stay; the trial of note 3.28 (wider
   clock drivers) was judged on the ringing and is not taken up again.
   From the supply ramp the worst device read 1.928 V at ff_hot with
   xmu = 0.4 and 0.2 ns (note 4.24), where the staircase's trapezoidal
   run at 1 ns had read 2.025 V; the power-up dip itself was not traced
   point by point.

4. Benches and co-simulation
============================

4.1 Co-simulation doubled the transient work
   Any XSPICE instance in a deck, even one digital pull-down, doubled the
   accepted timepoints of a clocked test circuit (2056 to 4674 in 1 us), and
   300 ns of the whole converter took 1547 timepoints against 704 without
   the co-simulated logic. The cause is ngspice itself, which lowers trtol
   from 7 to 1 whenever a deck holds an A device. The staircase decks set
   the variable xtrtol to 7, the usual value, which gave back the count of
   the circuit without logic (2056 in the test circuit).

4.2 Nested functions in a behavioural source
   A ``.func`` that calls another ``.func`` inside a conditional expression
   failed with "no such function". The staircase function multiplies the
   ramp term by ``min(1, index)`` in place of the conditional.

4.3 Bit order of the co-simulated vectors
   d_cosim maps the first listed node to the most significant bit of a
   vector port, for inputs and outputs alike. The first staircase wiring
   listed stage 1 where the packed vector holds stage 6. The node lists of
   the deck now follow the vector from its top bit.

4.4 Result files written against the transient's time scale
   ``wrdata`` writes each vector against the scale of its plot, so 64 codes
   made in the transient plot came out as about 20,000 rows, most of them
   stale memory. The codes and measures are copied into plots of their own,
   whose scale is an index of the right length, before they are written.

4.5 Clock edges inside one time step
   With trtol back at 7, phases from behavioural sources (which set no
   breakpoints) let a 1 ns step cover a whole clock edge. At ff_hot the
   first level came out as code 81 in place of 0. The phases are pulse
   sources, whose corners are breakpoints, and the codes are right at every
   corner.

4.6 Time reversal in the Icarus shim
   The 1 MS/s staircase stopped with "time reversal in Icarus Shim VPI"
   twice. ngspice had backed up 1.4 ps after the logic had advanced, and the
   shim reports an error for any backup of more than one tick, which was
   1 ps under a 1ns/1ps time scale. The logic and its wrapper use 1ns/1ns,
   ample for a 100 ns clock, so such a backup falls inside one tick.

4.7 Sign-off time-out of the staircases
   The 10 MS/s staircase needs about 50 minutes of CPU time, and the first
   runs were stopped by a 40-minute limit. The staircase benches allow 100
   and 115 minutes.

4.8 ngspice warnings inside the result lines
   A warning that ngspice wrote to standard error landed inside an echoed
   result line of the stress bench, which then reported one device short
   and failed. Each ngspice run of the bench writes its standard error to a
   file of its own.

4.9 Gear integration
   A staircase with ``method=gear`` took 1325 s of CPU time against 706 s
   with the default trapezoidal rule, and its error rose from 0.78 to
   1.31 LSB at tt. The decks keep the trapezoidal rule.

4.10 Names of nets inside the drawn cell
   In the extracted front cell a net such as the CMFB control node is
   xota_vctrl, not xota.vctrl. The sign-off rewrites a probe only where the
   drawn cell is instantiated by the deck itself, so nested names in the
   staircases (xcore.xs1.xres.xota.vctrl) stopped ngspice with an .ic
   syntax error, and in the loop bench the holding resistor of stage 2
   landed on a new, unconnected node. The operating points then needed gmin
   stepping in each of their 58 solutions. The decks name these nets as the
   extracted cell does, so a run on the front schematic needs the schematic
   names.

4.11 Cost of the extracted cell
   The extracted front cell holds 227 transistors, where its schematic has
   96, because every finger is a device, and about 1000 wiring capacitors.
   An eight-level staircase took at least 1.3 times the CPU time of the
   schematic, and the stress bench, first run over the whole core at
   twenty periods, passed its 10-minute limit. The stress bench now starts
   the control nodes near their settled values and judges six conversions
   after four of warm-up.

4.12 Longer step, longer run
   With the extracted front cells the 10 MS/s staircase took 45 to 81 CPU
   minutes at ss_cold and ff_hot with a 5 ns maximum step, and more than 90
   at tt, where a 0.2 ns step took 42. The deck uses 0.2 ns, which is also
   the step that the codes are checked against. Note 4.21 supersedes the
   step chosen here.

4.13 Fingers simulated as devices
   Magic writes each finger of a drawn transistor as a device of its own,
   so each front cell held 225 MOSFETs against 85 distinct devices. The
   converter benches now simulate the project's own netlist of the cell
   (``extracted =`` in both configurations): Magic's netlist with the
   fingers of each device merged into one line with m = fingers, the
   finger's own width and length, and its diffusion areas and perimeters
   averaged per finger and oriented to the line's drain and source, so
   that every net keeps its junction capacitance (``make extracted``,
   ``scripts/merge_fingers.tcl``). Every wiring capacitor is kept, and the
   sign-off's extraction check matches the netlist to the schematic. The
   typical 10 MS/s staircase at a 0.2 ns step then took 25.7 CPU minutes
   where it took 42, and gave the same error, 0.938 LSB.

4.14 Inexact KLU solves at longer steps
   With the extracted front cell, an eight-warm-up, four-level staircase
   at 10 MS/s took 114,653 Newton iterations with a 1 ns maximum step and
   47,674 with 0.2 ns, about 12 iterations for each attempted time point
   against 4. The 1 MS/s staircase was worse: after its first conversions
   the step fell to 0.15 ns for whole phases, with 60,000 iterations for
   each microsecond, although every node moved by microvolts. The same
   deck with the Sparse solver took 29,089 iterations at 1 ns, so the
   solutions themselves were the cause: at a long step the C/h terms no
   longer dominate the diagonal of nodes held only by off transistors,
   and KLU's default pivot threshold (pivrel = 0.001) left errors above
   the 1 uV convergence bound. With ``pivrel=0.1`` KLU took 29,417
   iterations at 1 ns, and a 1 MS/s deck over 3.5 conversions 19,628
   iterations at 10 ns (3.5 CPU minutes) where it took 142,441 at 2 ns
   (23.7). At 0.2 ns the threshold changed neither the codes nor the
   count (46,176 iterations). Both staircases and the speed toggle set it.
   The 1 ns step still moved the code of level 0 (1 against 0), so the
   10 MS/s staircase keeps 0.2 ns. Note 4.21 supersedes that choice; the
   pivot threshold stands.

4.15 Operating point of the settling bench
   With the merged netlist of the front cells, the operating point of
   mdac1_settle at ss_cold failed dynamic and true gmin stepping and source
   stepping, and ngspice fell back on a transient operating point. With a
   KLU pivot threshold of 0.1 that fallback ended with both stage-1
   outputs near 1.65 V and a residue error of 496 mV, and with the
   default threshold the run took more than 20 CPU minutes. The bench now
   sets the CMFB control nodes and the residues as the converter decks do,
   after which dynamic gmin stepping completes. The converter decks keep
   the threshold of 0.1, and this bench the default.

4.16 Staircase at ss_cold with the 0.2 ns step
   The first 10 MS/s staircases at ss_cold with the 0.2 ns step (clean-clone
   CI runs of commits 3ba8074 and e953199) read levels 5, 9, 13, 17 and 21
   one code low (20 for 21, 36 for 37, and so on) and levels 30 and 46 one
   code high, an error of 1.108 LSB against the 1 LSB limit. The same deck
   with Magic's unmerged netlist of the front cells, run with `signoff sim`
   outside CI, gave 1.126 LSB with the same low levels, so the merge of
   the fingers is not the cause. The earlier CI run at ss_cold with a 5 ns
   step gave 0.908 LSB, so that step hid the error. The low levels all lie
   below stage 1's lower threshold (codes 21 to 85, D1 = -1). The DAC
   path to VREFP in that branch was suspected first, but a deck that saved
   every residue showed each stage's residue within 0.8 mV of its ideal
   and the flash deciding wrongly, so the cause was the flash kickback of
   note 2.5.

4.17 VREF read during the comparator kick
   mdac1_settle read VREF at the reference pins 2 ns after the stage-1
   comparators decided. Their kick still lifted it by 0.3 mV, and by
   1.2 mV for levels within 55 mV of a threshold, where the comparators
   decide slowly. The reported error at ±0.18 V was about that much too
   large. The bench reads VREF 40 ns into the sampling phase, where it
   holds its static value.

4.18 Operating point of the speed toggle
   The speed-toggle deck started from a plain operating point. With the
   extracted front cells, gmin and source stepping failed and the transient
   operating point ran past the record's 40-minute limit. With the .ic of
   the staircases added, it stopped with too small a step while the first
   level (code 32) was applied at t = 0. The input now starts at mid-scale
   and reaches its first level 5 ns later, before the first phi1, and
   dynamic gmin stepping completes.

4.19 Common mode of the speed toggle
   In the speed-toggle run of the extracted converter every code is right
   from the third conversion after each change, but the stage-1 output
   common mode of one level still moves by up to 3.7 mV (1 MS/s) and
   5.0 mV (10 MS/s) between the last two cycles of four, so the 2 mV band
   of the record finds no settled state. The record now also gives the
   code recovery, which is what a user discards. The common-mode figure
   stays unmeasured (runs/speed_toggle.md).

4.20 Warm-up of the settling bench
   mdac1_settle kept twenty warm-up periods from before its control nodes
   were started near their settled values (note 4.15). With six, the
   residue errors at tt, ss_cold and ff_hot read 0.781, 0.827 and
   1.052 mV against 0.782, 0.830 and 1.054 mV with twenty (clean-clone CI
   of commit 3320550), and each run takes about 1.9 CPU minutes instead
   of 4.1. The bench now warms up for six periods.

4.21 Staircase step after the flash inputs were loaded
   Notes 4.12 and 4.14 kept the 10 MS/s staircase at 0.2 ns, because a
   1 ns step moved the code of level 0. That code was moved by the flash
   kickback of note 2.5, which the 0.2 ns step resolved and the 1 ns step
   did not. Once each flash input carried about 1 pF, the 1 ns and 0.2 ns
   steps gave the same 64 codes at all three corners (runs/step_check.md,
   section 5), and the 10 MS/s deck runs at 1 ns since.

4.22 A function that chooses between functions
   ngspice refused a .func whose conditional operator calls another
   .func ("no such function"), although the same expression works inside
   a behavioural source. The staircase's choice between the staircase
   level and the levels after the speed change is therefore written as
   products with comparisons, which give 1 or 0.

4.23 Plot names inside a condition
   In the staircase's control section ``if {$run_plot}.warm_read > 0``
   found no vector, although ``let`` accepts the same form. The condition
   is evaluated while the run's plot is current, and only the writing of
   the file switches plots.

4.24 Power-up judged by the stress bench
   The 10 MS/s staircase judged every device from its supply ramp at a
   1 ns step, which note 3.29 shows to overstate a peak. The stress bench
   now starts from the same ramp with no initial condition (supply, pins
   and references from 0 V over 1 us, phases from 1.01 us), converts
   eight full-scale levels of alternating sign and then its overrange
   levels, all at 0.2 ns. It prints powerup_stress_v from t = 0 to the
   end of the eight conversions, stress_v over the overrange levels and
   rail_v over the whole run. Its run took about as long as the old one
   from the set start (8.0 against 8.5 minutes at ff_hot), because the
   ramp is slow and the operating point at t = 0 is trivial. The
   staircase keeps the ramp and its 24 warm-up conversions for
   powerup_us and saves no device node any more. With 10 warm-up
   conversions its codes were right from the seventh at ss_cold, but the
   residue common mode was still 40.9 mV from VCM at the first levels
   (cm_error_mv), and level 0 read code 1, so the 24 stay.

4.25 Block runs beside the staircase
   The model's block runs of the 10 MS/s staircase use nothing of the
   transistor staircase, so the bench starts them while the staircase
   runs, each ngspice on one thread, and waits for both. The core's
   parents file, which both decks included, was written aside and renamed,
   so that no run read it half written. Since note 4.28 only the staircase
   deck includes it, and it is written before any run starts.

4.26 One code of the ff_hot staircase under two changes together
   The 10 MS/s staircase at ff_hot with xmu = 0.4 and 10 warm-up
   conversions read code 189 for level 49, whose code is 197: an error of
   one stage-4 weight, which the correction cannot remove. The same deck
   with xmu = 0.4 and 24 warm-up conversions, and with the trapezoidal
   rule and 10 warm-up conversions, gave every code right. The level was
   not traced further; a stage-4 comparator that resolves late near its
   threshold would fit it. The staircases and the model's block runs keep
   the trapezoidal rule, with which every code at every corner is right.

4.27 Cost of the whole-core decks
   The model's residue deck at tt (1.01 us of the whole core, one thread,
   five variants of it running beside it) took 113 CPU seconds, 74% of
   them in device evaluation, with 3,306 accepted and 951 rejected time
   points. Against it: reltol = 2e-3 took 88 s but flipped four comparator
   decisions and moved residues by up to 0.5 V after them; bypass = 1
   took 98 s, flipped two decisions and moved a stage-3 residue by
   3.4 mV; trtol = 10 took 95 s and flipped two decisions; abstol = 1e-10
   took 115 s. Later, with other runs beside them, the front cells from
   their schematic took 107 s, so the extraction costs little, and a
   1.5 ns or 2 ns maximum step took 123 s. None was kept. mdac1_loop runs at a 1 ns step in place of 0.5 ns, with its
   twenty periods; ten periods left its 1 MS/s gain at ff_hot 0.57 dB
   high.

4.28 Residue block run on the six stages
   The model's residue deck simulated the whole core, whose 15
   comparators and six decoders hold more than half of its transistors
   and whose latch decisions force the shortest steps. The deck now holds
   the six residue stages with the core's bias generator, ladder, clock
   generator and wire loads, and applies to each stage's DAC switches the
   decision that ideal comparators take for the held level, gated by the
   stage's late hold phase as the decoder gates it. Each stage input
   carries 10 fF for each comparator gate, and the last residue the flash
   load capacitors. On copies of the run folders of
   `signoff sim signoff/lumpa.toml model` (commit 3a225a9), the deck took
   30.3 CPU seconds at tt without mismatch, where the whole core took 75.
   At tt without mismatch every gain, weight and offset of stages 1 and 2
   came out within 7e-5 and 5 uV of the whole-core run, the gains of
   stages 3 to 5 within 4.3e-4 and that of stage 6 within 1.3e-3; a
   first cut with 20 fF for each comparator gate had left the rear gains
   up to 5.9e-4 low. Under mismatch at an ss_cold and an ff_hot sample it
   took 27 and 39 s, where the whole core took 88 to 149 s over the three
   samples of each corner. Under mismatch the
   two decks give the rear stages other offsets, because ngspice draws
   each device's mismatch in the order of the netlist, and the whole core
   draws for the comparators and decoders of stage 1 before stage 2; each
   deck is a sample of its own. The planted front DAC fault still reads
   132 missing codes at tt. The comparators' errors reach the model through
   the threshold run, as before.

4.29 Runs beside runs
   The sign-off gives each bench run one core, and a bench that started
   its decks side by side ran more ngspice processes than the machine has
   cores. Sixteen copies of the model's residue deck on the eight cores
   took 108 CPU seconds each, where eight took 78 and one alone 75. The
   model bench now runs its three decks one after another. The 10 MS/s
   staircase still starts the block runs beside its transistor run, since
   they now take under a minute of its 15 to 26.

5. Real-number model
====================

5.1 Stage fit without one decision
   The first block run of the model held six levels chosen so that, with
   ideal stages, every stage would see each of the three decisions. Under
   mismatch the residues drift from their ideal values stage by stage, and
   stage 6 of one sample saw no decision of -1, so the fit, which asked for
   all three, failed. Two decisions fix gain, weight and offset as well,
   because the weight is the same for +1 and -1, so the fit now asks for
   two and at least three points.

5.2 Decisions taken from the levels
   A fit that took each stage's decision from its input level would charge
   a comparator offset to the residue. The block run reads each stage's
   comparator outputs before the logic captures them, and the fit uses the
   decision that the MDAC applied.

5.3 Noise read as a square root
   ngspice integrates .noise to volts rms in onoise_total. The first noise
   run took its square root once more and read 10 mV for the front stage
   instead of 104 uV, the kT/C value of 2 × 500 fF.

5.4 SNDR of the over-range record
   The histogram needs a sine slightly over full scale, but its clipped
   peaks count as distortion: an ideal 8-bit quantizer reads 41.45 dB on
   that record. SNDR is taken from a second record 0.5 dB below full scale.

5.5 Reset at time zero
   A reset that is low from time zero is no event for the logic, so its
   registers stay unknown until the first clock edge. The model bench and
   the logic testbenches pulse rst_n after start-up, as the converter
   decks do.

5.6 Icarus limits
   Icarus 13 has no unpacked structs, associative arrays or string case
   items, and a bit select of a member of an array of packed structs
   stopped its elaboration. The model keeps its decisions in plain arrays
   and reads its parameter names with if and else.

5.7 A front-cell fault that LVS hides from the model
   The first circuit fault for the model rows mistyped one Cf unit's net in
   the layout script alone. LVS then failed in the extraction that
   `make extracted` runs, so no netlist reached the model. The fault now
   makes the same slip in the schematic and the layout script, which
   match, and only the model rows see it. Its faulted converter clips, its
   sine reaches no code below 21, and the histogram, which sets offset and
   amplitude from the end codes, gives no DNL. The model bench then counts
   the codes the record never reaches as missing codes, and the fault is
   judged on model_missing_codes. Each faulted model run takes about 6 CPU
   minutes, so the nine runs of the fault would take CI past its budget of
   160 CPU minutes, and the fault runs at a release.
