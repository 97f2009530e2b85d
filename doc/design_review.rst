..  -------------------------------------------------------------------------
..  design_review.rst  findings against the plan and their cover
..  -------------------------------------------------------------------------

=============================
LUMPA design review findings
=============================

1. Findings
===========

The plan was reviewed against the specification before any circuit was
designed, and read again later for cases that the first review missed (C1
to C3). Each finding is a concrete failing case worked through the plan. The
table below gives the case, its severity, the fix now in the design and the
run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.7 V and -20 C a mid-rail transmission gate of 10/20 um
       reaches about 15 kohm near 0.95 V, so the flip switch puts a pole near
       the hold loop's unity-gain frequency and a mid-rail DAC switch barely
       conducts.
     - serious
     - Cs is split in halves that go to VREFP and VREFN for D = 0, so the DAC
       has no mid-rail switch. The flip switch is an NMOS with a bootstrapped
       gate. Switches are sized to 1 kohm (flip, DAC) and 5 kohm (sampling)
       over 0.6 to 1.2 V at ss_cold.
     - mdac1_loop and mdac1_settle at ss_cold in every sign-off run
       (68.6 dB, 94.1 deg and 0.87 mV in the first clean-clone run)
   * - R2
     - In the hold phase the summing and CMFB nodes are set only by leakage,
       so an operating point can leave the input pair off, and Tian's probe
       gives loop gain, not OTA gain.
     - serious
     - A transient settles the switched-capacitor nodes, 1 Gohm bench
       resistors hold them, T is read near 1 kHz, and A = T/beta with beta
       from the same run.
     - mdac1_loop prints beta = 0.373 at tt against 250/642 = 0.39 from
       the netlist (Cp of 142 fF with the input pair's overlap), 4.4% apart
   * - R3
     - Start-up time counted from the end of the ramp went negative, and the
       ramp's displacement current could start the core without its start-up
       circuit.
     - serious
     - Time is counted from t = 0, and a second instance starts at full
       supply from the zero-current state set by .ic. The later time counts.
     - bias_startup, whose zero-state instance starts in 0.98 us at tt
   * - R4
     - With beta near 0.3 the finite-gain term is 1.8 mV at 60 dB, and the
       residue budget summed to 4.6 mV, with no term for the extracted
       Cs/Cf ratio.
     - serious
     - The budget is set at beta 0.3 with 66 dB aimed for, 0.5 mV for the
       extracted ratio and 0.6 mV reserve.
     - mdac1_loop (beta 0.355 to 0.391, gain 64.3 dB or more) and
       mdac1_settle (residue 1.08 mV or less) at all three corners
   * - R5
     - The CMFB keeps about 80% of its error each period, so a short warm-up
       fails the first level, and a speed change upsets it for 10 to 15
       conversions.
     - serious
     - Both staircases run 25 warm-up periods and print the stage-1 output
       common-mode error at the first level.
     - cm_error_mv of staircase_10msps and staircase_1msps. The speed toggle
       run is not made yet.
   * - R6
     - VCMI at 0.5 V left the PMOS tail in triode at ss_cold.
     - minor
     - VCMI near 0.35 V, input pair in its own well tied to its source.
     - mdac1_loop at ss_cold
   * - R7
     - The CI budget ignored corners, samples and faults.
     - minor
     - Benches set minutes, and the CI time of each landing is measured.
     - wall time printed by the CI script
   * - R8
     - Reference droop depended on an undefined source.
     - minor
     - Every bench drives VREFP and VREFN through 25 ohm and 2 nH, with
       10 pF on chip.
     - all converter and stage benches
   * - R9
     - The trim has no x1.00 code, and mirror mismatch was unbudgeted.
     - minor
     - The untrimmed error is taken at code 8 divided by 1.02, and the
       mirrors from imon to each OTA reference are sized for sigma at or
       below 1.5%.
     - bias_trim over ten mismatch samples
   * - C1
     - With levels (4k - 125.5) LSB every conversion reaches the flash at
       +32 LSB, so the flash always reads 2. A flash stuck at 2 passes every
       staircase and leaves no odd codes.
     - serious
     - Levels are (4k + (k mod 4) - 127.5) LSB. They are code centres, reach
       codes 0 and 255, and drive the flash to all four counts (0 and 3 once
       each, 1 and 2 31 times).
     - staircase_10msps and staircase_1msps, and the level tests of
       tests/staircase.test
   * - C2
     - The bias trim was chosen again at each supply, so a generator whose
       current rises 8% from 1.7 to 1.9 V passed.
     - serious
     - The code is chosen once at 1.8 V and 27 C for each corner and sample
       and kept while the error is measured at 1.7 V and 1.9 V.
     - bias_trim
   * - C3
     - The wiring between the stage-1 OTA and MDAC escapes extraction when
       the two leaves are drawn apart. 1 fF of unbalanced coupling from an
       output to a summing node moves the residue by 2 mV.
     - serious
     - The front OTA and MDAC are drawn and extracted as one cell,
       lumpa_residue_front, with their wiring and the loop-break terminals
       as adjacent ports. Both front stages of every converter bench use its
       extracted netlist.
     - the lumpa_residue_front configuration (DRC, LVS, extraction and
       residue settling) and every row of lumpa.toml

2. Findings on the first transistor build
=========================================

The netlists, benches and results of the first transistor build were read
against the changed plan, and the cases below were worked through. The
table gives each case with its severity, fix and cover, as in section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1, D1
     - The PMOS that joined the bootstrap capacitor to the flip-switch gate
       had its gate at 0 V while its source rode at vdd plus the output, up
       to 3.61 V at ff_hot, against the 1.95 V rating.
     - serious
     - The bootstrap was redesigned so that the PMOS gate follows the
       bottom plate, and the gate pull-down lands on the bottom plate
       (design notes 3.10 to 3.17).
     - project row stress (stress bench over the whole core, every device
       of the front residue cell and a rear MDAC, ten full-scale
       conversions at every corner)
   * - S2, D2
     - Each staircase took about 50 CPU-min and the first clean-clone CI
       270 CPU-min, more than a 2-core machine finishes in 120 minutes.
     - serious
     - KLU with a pivot threshold of 0.1 (design note 4.14), a 0.2 ns
       step at 10 MS/s and 10 ns at 1 MS/s, a CMFB whose Cr is twice Cc,
       eight warm-up periods from control nodes set near their settled
       value, and the front cell's fingers merged in its extracted
       netlist (design note 4.13).
     - CPU minutes of each bench in the README, from the clean-clone CI
       run
   * - S3, D3
     - A trim step is 4% of the untrimmed current, so the residual after
       trim grows to about 2.6% at +31% untrimmed, and the mirrors had
       about 2.4% left.
     - serious
     - Measured over 30 samples at each corner, the mirror ratio has a
       sigma of 0.44%, so three sigma and the worst residual stay within
       5%. The mirrors were kept.
     - runs/trim_mirror_30.txt (``make trim-mirror``), and bias_trimmed
       over ten samples in every sign-off run
   * - S4
     - The staircase error was the distance in codes, which equals the
       error in input LSB only at a slope of 1.
     - minor
     - The distance is divided by the fitted slope.
     - tests/staircase.test, cases fit-6, fit-7 and fit-10 to fit-13
   * - S5
     - The staircase error had 5% margin at ff_hot. The gain was 0.6% high
       from the ladder current in the reference source resistance, so the
       end levels clipped.
     - serious
     - The ladder segments are 4 kohm, which leaves 0.8 mV of drop. The
       flip switches no longer disturb the output while the next stage
       decides (design note 3.16).
     - staircase_10msps and staircase_1msps, and the runs with a 0.2 ns step
       in runs/step_check.md
   * - S6, D4
     - At 64.3 dB the finite-gain term took 1.02 mV of its 1.0 mV, and
       0.3 fF of unbalanced coupling would take 0.6 mV of 0.5 mV.
     - minor
     - The summing nodes and outputs run on balanced tracks between vss
       shields. The extraction shows no coupling element between an output
       or feedback terminal and a summing node.
     - residue_settling on the extracted cell at every corner
   * - S7
     - Cf was one rectangle and each Cs half a square, matched by area and
       perimeter only.
     - minor
     - Every capacitor is built from one 125 fF unit, eight units in a
       common-centroid array inside a ring of dummies.
     - LVS of lumpa_residue_front
   * - S8
     - With the 0.2 ns step the 10 MS/s staircase at ss_cold reads levels
       5, 9, 13, 17 and 21 one code low and levels 30 and 46 one code
       high, 1.108 LSB against 1 (1.126 LSB with the unmerged front cells;
       the 5 ns step had hidden it). With the merged front cells the stress
       and settling decks at ss_cold failed their operating points.
     - serious
     - The flash kickback pulled the positive side of the last residue
       115 mV down as the flash decided. Each flash input now carries about
       1 pF (design notes 2.5 and 4.16). The drawn wiring had slowed the
       front OTA, whose current devices are now 1.6 times as wide (design
       note 3.18). The stress deck sets KLU's pivot threshold of
       0.1, and the settling bench starts its control nodes as the
       converter decks do (design note 4.15).
     - staircase_10msps and stress at ss_cold in every sign-off run, and
       runs/step_check.md section 5
   * - S9
     - The settling bench read VREF 2 ns after the stage-1 comparators
       decided, while their kick still lifted it by up to 1.2 mV, and
       charged that to the residue.
     - minor
     - VREF is read 40 ns into the sampling phase (design note 4.17).
     - residue_settling at every corner
   * - C4
     - The flip switches opened 0.6 ns after the early hold edge and dumped
       the bootstrap charge into the output while the next stage's
       comparators and the flash decided, so the codes followed the
       simulator's time step.
     - serious
     - The switches open as the next sampling phase begins.
     - runs/step_check.md
   * - C5
     - The comparator offset with kickback and the ladder's tap error were
       never run under mismatch.
     - minor
     - None needed. The worst trip-point error stays inside half the
       overlap.
     - project row comparator_offset, 30 samples at every corner
   * - M1
     - Under mismatch the residues drift from their ideal values stage by
       stage, and the held levels of the model's block run left stage 6 of
       one sample without a decision of -1, so a fit that asked for all
       three decisions failed.
     - serious
     - The fit asks for two decisions and three points, which fix gain,
       weight and offset because the weight is shared by +1 and -1
       (design note 5.1). It uses the decisions that the comparators took.
     - tests/model_fit.test (residue-6, residue-10, residue-11) and the
       model rows at every corner and sample
   * - M2
     - The sine histogram needs a record over full scale, whose clipped
       peaks read as distortion: an ideal quantizer gives 41.45 dB there.
     - serious
     - SNDR comes from a second record 0.5 dB below full scale (design
       note 5.4).
     - tests/sine_histogram.test (sndr-1) and model_sndr
   * - M3
     - Twelve stage comparators searched at one clock edge kick taps 3 and
       5 together and read trip points 12.8 mV inside ±VREF/4, where the
       converter fires six at a time.
     - minor
     - The model's threshold run clocks odd stages and the flash on one
       phase and even stages on the other, as the converter does.
     - tests/model.test (thresholds) and the model rows
   * - M4
     - The model's stage noise holds the sampled kT/C noise of .noise but
       not the OTA's noise in the hold phase, so model_sndr reads high.
     - minor
     - None yet. The row is a stretch row, and the gap stands in
       signoff/pending as model_ota_noise.
     - not covered
   * - M5
     - A reset held low from time zero is no event for the logic, whose
       registers then stay unknown until the first clock edge.
     - minor
     - Every bench pulses rst_n after start-up (design note 5.5).
     - logic_reset, and the model bench's check of valid on every code
   * - M6
     - A layout slip in the front residue cell that changes its wiring
       fails LVS, and signoff then writes no netlist, so such a slip cannot
       reach the model rows.
     - minor
     - The planted circuit fault ties one DAC switch of the front cell to
       the wrong reference in the schematic and the layout script alike,
       so LVS passes and only the model rows see it. Its faulted runs take
       as long as clean ones, so it runs in CI. It replaced a fault that
       left one Cf unit unconnected, whose clipping runs took about 6 CPU
       minutes each and ran at a release only.
     - [[fault]] front_dac_ref against model_missing_codes
   * - M7
     - The speed toggle deck's operating point did not converge with the
       extracted front cells, so the record ran past its limit.
     - minor
     - The deck starts as the staircases do and ramps its input from
       mid-scale (design note 4.18).
     - runs/speed_toggle.md

3. Findings on the built converter
==================================

The built circuit was read again, and the common mode of every stage was
measured, for cases that no bench of the specification sees: power-up,
speed changes, overrange inputs and nodes beyond the rails. The table below
gives each finding with its fix and the run that covers it. Unless a row
says otherwise, the figures come from the sign-off run named in section 1
of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - While speed is low the gates of the six three-quarter output legs
       are grounded, and the change back to 10 MS/s joins them to the
       master node, which falls below threshold, so every OTA reference
       collapses (17.2% below its new value at tt as speed_dip measures
       it).
     - serious
     - The legs keep their gates on the master node and are switched off
       in drain and source, and imon has always-on twins of the switches
       (design notes 1.8 and 1.9).
     - project rows speed_dip at every corner and speed_recovery at tt
       (the 1 MS/s staircase ends with a change back to 10 MS/s and eight
       full-scale and near-threshold levels); runs/speed_toggle.md at
       tt, ss_cold and ff_hot
   * - T2
     - The front residues sat 58 to 64 mV above VCM, which costs the next
       stage's comparators about 40 mV of their 62.5 mV share.
     - serious
     - Clock coupling in the drawn front cell pumped charge into the CMFB
       control node. The control node and the CMFB plates lie on shielded
       tracks (design note 3.19), Cc and Cr are twice as large and the
       CMFB replicas 5% and 9% wider (notes 3.21 and 3.26).
     - project rows cm_error_10msps at every corner and cm_error_1msps at
       tt; comparator_offset with its input common mode at VCM and
       VCM +- 15 mV
   * - T3
     - A real power-up leaves every CMFB control node near ground, so
       every OTA output starts at a rail, and 132 devices passed 1.95 V at
       ff_hot.
     - serious
     - The output clamps of U1 keep the outputs and the sampled plates
       within the rails, the rear cascode bias is decoupled to vdd (note
       3.20), and seb is shielded in the front cell (note 3.27). The
       0.1 V dip of the early phase lines that remained at ff_hot (note
       3.28) was the ringing of the trapezoidal rule at the clock edges
       (note 3.29); the stress bench damps it and keeps a 0.2 ns step.
     - the stress bench, which starts from a 1 us supply ramp with no
       initial condition: project row powerup_stress at every corner; the
       10 MS/s staircase, from the same ramp: project row powerup_time at
       every corner
   * - U1
     - An input beyond full scale doubles from stage to stage, and at 0.60
       and 1.20 V single-ended devices of stages 4 to 6 reached 2.09 V at
       ff_hot; the stress bench judged stages 1 and 3 only.
     - serious
     - Output clamps on each MDAC output and summing-node clamps (design
       notes 3.22 and 3.23). The flip switch's on-resistance at ss_cold is
       0.241 kohm against 1 kohm. The 2.014 V that remained at ff_hot was
       the ringing of the trapezoidal rule (note 3.29).
     - project row stress over every device of the six residue cells at
       full scale, 2% over and 0.60/1.20 V, every corner, after the
       power-up of the same run; the absolute maximum ratings of the
       datasheet; runs/switch_sweep.md
   * - U2
     - The drawn core could not be signed off as first planned (ideal wire
       loads in its schematic, hierarchical probes).
     - serious
     - Later work: the core is drawn and assembled in a later release.
     - not covered in this release
   * - U3
     - The new checks would break the CPU budget if each ran on its own.
     - serious
     - The power-up time rides on the 10 MS/s staircase, the power-up
       stress with the overrange and the rails on one stress run, the
       speed change on the 1 MS/s staircase; the full speed toggles are
       recorded runs. The model's block runs go beside the staircase.
       The model's residue block run holds the six residue stages with
       ideal decisions in place of the whole core, and a bench runs its
       decks one after another (design notes 4.28 and 4.29), which
       brought the clean-clone CI of commit 499cefa to 139.7 ngspice CPU
       minutes and 23.9 minutes of wall time on 8 cores.
     - the CPU report of the final clean-clone run (README, section 4)
   * - U4
     - The stage-1 calibration cannot measure the weights at zero input.
     - serious
     - Later work: the calibration mode is a later release.
     - not covered in this release
   * - U5
     - Merged fingers carried the mismatch of one finger (m without mult).
     - moderate
     - The finger merge writes mult = m, and the bias cell's unit lines
       carry mult (design note 1.11).
     - tests/merge_fingers.test (mult-1, mult-2, bad-6); the sign-off's
       extraction check accepts the lines; runs/trim_mirror_mult.md
   * - V1
     - The comparator's delay node swung 0.8 V beyond both rails at every
       edge, decoder stack nodes reached -0.37 V and latch nodes vdd +
       0.25 V.
     - serious
     - Starved delay stages into MOS capacitors in the comparator and the
       clock generator, holding devices on the floating stack nodes
       (design notes 2.6 to 2.9). The comparator, decoder and clock
       generator nodes stay within 0.27 V of the rails at every corner.
     - project row rail over every node of the six stages, the flash and
       the clock generator, every corner
   * - V2
     - The datasheet called every 1 MS/s code ideal, gave one power-up time
       for all inputs and put every device within 1.95 V.
     - minor
     - Datasheet and README name the levels, warm-up and cells each figure
       holds for.
     - none (documents)
