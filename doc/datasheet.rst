==========================================================
LUMPA 8-bit 10 MS/s pipelined ADC for column readout
==========================================================

1. Design
=========

LUMPA is an 8-bit pipelined analog-to-digital converter on SKY130 for the
column readout of a CMOS image sensor. Six 1.5-bit stages and a 2-bit flash
resolve the input, and a correction logic adds the overlapping stage codes,
so that a comparator may miss its threshold by up to VREF/4 (125 mV)
without a code error. There is no front sample-and-hold: the stage-1
comparators latch as the sampling phase ends. The converter runs at
10 MS/s for video and at 1 MS/s for preview, with the OTA bias cut by the
speed pin.

Each stage is a flip-around MDAC on cap_mim_m3_1 capacitors with
bottom-plate sampling, a fully differential folded-cascode OTA with
switched-capacitor common-mode feedback, two StrongARM comparators and a
DAC decoder. Stages 1 and 2 use the front OTA and 250 fF per side, stages
3 to 6 a rear OTA at half the current and 125 fF per side. The flip switch
that closes the hold loop has its NMOS gate bootstrapped. A resistor ladder
sets the thresholds and the common mode, and a beta-multiplier bias
generator with a 4-bit trim feeds every OTA.

The front OTA and MDAC are one drawn cell, lumpa_residue_front, whose
extracted netlist every converter figure of this datasheet simulates. The
rest of the converter is simulated from its schematics with estimated wire
loads.

2. Pins
=======

The pins of the converter are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
     - single supply
   * - vinp, vinn
     - input
     - 0.9 V ± 0.25 V each
     - differential input, 1.0 V peak-to-peak full scale
   * - vrefp, vrefn
     - input
     - 1.15 V, 0.65 V
     - references from the board, decoupled on chip
   * - phi1, phi2
     - input
     - vdd logic
     - non-overlapping phases, gap at least 3 ns
   * - speed
     - input
     - vdd logic
     - 1 for 10 MS/s, 0 for 1 MS/s
   * - trim[3:0]
     - input
     - vdd logic
     - pinned bias trim, code 0 is −30 %, code 15 is +30 %
   * - imon
     - output
     - 0.9 V ± 0.3 V
     - copy of the bias current for production trim
   * - rst_n
     - input
     - vdd logic
     - resets the correction logic
   * - code[7:0], valid, error
     - output
     - vdd logic
     - output code, its valid flag, forbidden-state flag

3. Conditions
=============

The figures below hold over the conditions in the next table. The corners
of the sign-off run are tt (1.8 V, 27 °C, typical passives), ss_cold (slow
process, 1.7 V, −20 °C, passives high) and ff_hot (fast process, 1.9 V,
85 °C, passives low).

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - Temperature
     - −20 °C
     - 27 °C
     - 85 °C
   * - VREF = vrefp − vrefn
     -
     - 0.5 V
     -
   * - Input common mode
     -
     - 0.9 V
     -
   * - Source impedance of the bench (references, phases, input)
     -
     - 25 Ω and 2 nH (references), 50 Ω (phases, input)
     -

3.1 Absolute maximum ratings
----------------------------

Beyond the ratings below the 1.8 V devices of the six residue cells may
pass their 1.95 V rating between terminals. The input range comes from the
stress run of the sign-off (section 4), which starts from a 1 µs supply
ramp, converts eight full-scale levels, then full scale, 2% over full scale
and 0.60 V against 1.20 V single-ended, each sign, and judges every device
of the six residue cells at every corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Note
   * - Supply vdd to vss
     -
     - 1.9 V
     - the highest supply simulated; the devices are rated to 1.95 V
   * - Input vinp, vinn, each pin
     - 0.60 V
     - 1.20 V
     - every device of the six residue cells within 1.95 V at every corner, 1.929 V at most (ff_hot). The output devices of the front decoders pass 1.95 V even within these ratings, because their outputs pass the rails (section 4, excursion row).
   * - vrefp, vrefn
     - 0.65 V
     - 1.15 V
     - the references are not simulated beyond their nominal values
   * - Supply ramp from 0 V
     - 1 µs
     -
     - the power-up of the sign-off's stress run uses 1 µs; every device of the six residue cells stays within 1.95 V, 1.928 V at most (ff_hot)

4. Electrical characteristics
=============================

The table below gives each figure over the three corners. Unless a row
says otherwise, every figure comes from the sign-off run of the clean-clone
CI of commit 499cefa (`bash .ci/run`, 2026-12-22 14:35 UTC), which ended with
SIGNOFF PASS for lumpa.toml and for lumpa_residue_front.toml. The source column says whether a figure comes from the
transistors (front residue cells extracted from their layout, every other
block from its schematic), from the extracted cell alone, or from the
real-number model. Min and max are the extremes over the corners, and over
the mismatch samples where the row has them.

The 64 staircase levels sit on code centres, level k at the centre of code
4k + (k mod 4). A staircase's error is the largest distance of a code from
the least-squares line of codes against levels, in LSB of input. On these
levels an ideal converter reads 0 LSB and a code one off reads about 1 LSB.
At 10 MS/s every code of the run lay on its ideal code (0 to 255) at every
corner. At 1 MS/s the run read 0.000 LSB at tt, but the transitions near
the top of the range lie close to half an LSB from ideal. In a run of
the same levels at tt from a supply ramp, with each stage bit loading a
standard-cell buffer, a level near the top of the range read one code off
at 1 MS/s, inside the limit.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Source
   * - Staircase error after gain and offset removal, 10 MS/s, 64 levels
     -
     - 0.000 LSB
     - 0.000 LSB
     - ±1 LSB
     - transistors, every code ideal (0 to 255) at every corner in this run
   * - Staircase error, 1 MS/s, 64 levels
     -
     - 0.000 LSB
     -
     - ±1 LSB
     - transistors, tt only (see the note above the table)
   * - DNL by sine histogram, 10 MS/s, 3 mismatch samples a corner
     - 0.043 LSB
     - 0.133 LSB
     - 0.265 LSB
     - ±0.6 LSB
     - model
   * - Missing codes
     -
     - 0
     - 0
     - 0
     - model
   * - SNDR at 629 kHz, 0.5 dB below full scale
     - 49.06 dB
     - 49.35 dB
     - 49.42 dB
     - ≥ 47 dB (stretch)
     - model, noise estimated from .noise (section 4.1)
   * - Model against transistor codes, 64 levels
     -
     - 0 LSB
     - 0 LSB
     - ±1 LSB
     - model against transistors, every corner
   * - Supply power, 10 MS/s, references included
     - 2.25 mW
     - 3.13 mW
     - 4.50 mW
     - ≤ 12 mW at tt
     - transistors (ss_cold, tt, ff_hot)
   * - Supply power, 1 MS/s
     -
     - 0.73 mW
     -
     - ≤ 1.8 mW at tt
     - transistors, tt only
   * - Stage-1 OTA DC gain, 10 MS/s bias
     - 64.1 dB
     - 67.6 dB
     - 67.9 dB
     - ≥ 60 dB
     - extracted cell in the stage-1 MDAC
   * - Stage-1 OTA DC gain, 1 MS/s bias
     - 64.0 dB
     - 66.0 dB
     - 66.0 dB
     - ≥ 60 dB
     - extracted cell in the stage-1 MDAC
   * - Hold-loop phase margin, 10 MS/s
     - 85.2°
     - 87.1°
     - 93.9°
     - ≥ 60°
     - extracted cell in the stage-1 MDAC
   * - Hold-loop phase margin, 1 MS/s
     - 86.5°
     - 87.0°
     - 89.1°
     - ≥ 60°
     - extracted cell in the stage-1 MDAC
   * - Stage-1 residue error 40 ns into hold
     - 0.82 mV
     - 0.82 mV
     - 1.67 mV
     - ≤ 4 mV
     - transistors, stages 1 and 2
   * - Stage-1 comparator trip point against ±VREF/4, 30 mismatch samples a corner, input common mode VCM and VCM ± 15 mV
     -
     - 26.6 mV
     - 29.1 mV
     - ≤ 62.5 mV
     - transistors (comparators and ladder)
   * - Largest voltage across a device of the six residue cells, full scale to 0.60/1.20 V single-ended
     - 1.748 V
     - 1.901 V
     - 1.929 V
     - ≤ 1.95 V
     - transistors
   * - Largest excursion of a node beyond a rail, bootstrapped nodes aside, from the supply ramp through the same input
     - 0.248 V
     - 0.248 V
     - 0.269 V
     - ≤ 0.3 V
     - transistors
   * - Residue common mode against VCM as the next stage decides, 10 MS/s, six stages, 64 levels
     - 8.4 mV
     - 8.7 mV
     - 12.1 mV
     - ≤ 15 mV
     - transistors
   * - Residue common mode, 1 MS/s
     -
     - 7.2 mV
     -
     - ≤ 15 mV
     - transistors, tt only

Start-up and speed-change figures are in section 9. The staircase at tt,
its codes and its error after gain and offset removal are plotted in
doc/staircase.png, and the stage-1 hold-loop gain and phase at tt at both
bias levels in doc/hold_loop.png. Every curve in doc/ (the layout picture
aside) is drawn by `make plots` from the run of this section.

4.1 Noise
---------

ngspice has no periodic noise analysis, so the noise of the model is an
estimate from .noise. Each stage's input-referred noise is the charge noise
sampled on its capacitors, from .noise of a front residue cell and a rear
MDAC held in the sampling phase and integrated from 1 kHz to 100 GHz. The
table gives it for mismatch sample 1 of each corner of the model runs. The
OTA's own noise in the hold phase is not in the estimate, which is open.

.. list-table::
   :header-rows: 1

   * - Stage
     - ss_cold
     - tt
     - ff_hot
   * - 1 and 2 (front, 500 fF a side)
     - 87 µV rms
     - 104 µV rms
     - 120 µV rms
   * - 3 to 6 (rear)
     - 127 µV rms
     - 154 µV rms
     - 181 µV rms

5. Model
========

The real-number model (model/lumpa_model.sv) decides each stage on its
input against two thresholds, D = +1 above thr_hi, −1 below thr_lo and
0 between, and passes on the residue gain·v − D·weight·vref + offset, with
the stage noise added at its input. The flash counts the three flash
thresholds that the last residue exceeds. The decisions reach the product
correction logic (rtl/lumpa_correct.sv) at the instants the converter
gives them. Every parameter comes from block runs at the corner and
mismatch sample of the run (scripts/model_blocks.tcl): a transient of the
six residue stages with held levels and the decisions of ideal comparators
for gain, weight and offset, a successive
approximation of every comparator's trip point with the ladder, and .noise.
The table gives the parameters of the agreement runs at tt, without
mismatch.

.. list-table::
   :header-rows: 1

   * - Stage
     - Gain
     - DAC weight
     - Offset
     - Thresholds
   * - 1
     - 1.9983
     - 0.9997
     - 0.09 mV
     - ±118.4 mV
   * - 2
     - 1.9976
     - 0.9989
     - 0.09 mV
     - ±117.2 mV
   * - 3
     - 1.9971
     - 0.9985
     - 0.00 mV
     - ±118.4 mV
   * - 4
     - 1.9968
     - 0.9983
     - −0.01 mV
     - ±117.2 mV
   * - 5
     - 1.9967
     - 0.9983
     - −0.01 mV
     - ±118.4 mV
   * - 6
     - 1.9924
     - 0.9964
     - 0.00 mV
     - ±117.2 mV
   * - flash
     -
     -
     -
     - −247.2, 0.3, +247.2 mV

The measured VREF at the reference pins is 499.2 mV at tt. The comparator
thresholds sit 6 to 8 mV inside ±VREF/4, because the comparators of one
phase kick the ladder taps together, and the redundancy absorbs that. The
DNL and INL curves of mismatch sample 1 at tt are in doc/model_dnl_inl.png
and its spectrum in doc/model_spectrum.png.

6. Timing and latency
=====================

The phases, the pipeline delay and the logic timing are given below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Conversion period
     - 100 ns (10 MS/s), 1 µs (1 MS/s)
     - benches
   * - phi1 and phi2
     - each high 46 ns of 100 ns, 1 ns edges, phi2 half a period after phi1, 4 ns gaps
     - benches
   * - Sampling instant
     - falling edge of phi1
     - design
   * - Latency, sample to code
     - 5 periods: the code of the sample taken in period n is valid in the middle of period n + 5
     - model bench and staircases
   * - valid after reset
     - high from the fifth rising edge of phi1 after rst_n rises
     - logic testbench, 0 failures over 6,497 checked conversions
   * - Output bits unknown after reset
     - 0
     - reset test in Icarus
   * - error
     - high for a code in whose stages a forbidden comparator state occurred
     - logic testbench
   * - Worst setup slack, slow and fast corners, 5 % derate
     - 8.389 ns
     - OpenROAD flow of rtl/lumpa_correct.sv for sky130hd, routed
   * - Worst hold slack, slow and fast corners, 5 % derate
     - 0.145 ns
     - same flow
   * - Violations after detailed routing
     - 0
     - same flow

7. Power
========

The supply power of the whole converter, references included, is given in
section 4 for each corner. No run measures the power of a block on its own.
The plan's budget by block, which the measured totals stay within, is
given below as a budget, not as a figure of a run.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget at 10 MS/s
     - Budget at 1 MS/s
   * - OTAs, front (2) and rear (4)
     - 2.4 mW
     - 0.6 mW
   * - Comparators (15)
     - 0.3 mW
     - 0.03 mW
   * - Clock generator and switch drivers
     - 0.3 mW
     - 0.03 mW
   * - Bias, VCMI, ladder
     - 0.25 mW
     - 0.25 mW
   * - Total (measured at tt: 3.13 and 0.73 mW)
     - 3.3 mW
     - 0.9 mW

8. Bias trim
============

The bias generator is trimmed once at test, at 1.8 V and 27 °C, by the
procedure in doc/trim_procedure.rst: imon is measured at every code or at
two codes, and the code nearest to 10 µA is pinned. imon against the trim
code of one part is plotted in doc/trim_imon.png. The figures below come
from the sign-off run of section 4, with ten mismatch samples at each
corner, the code chosen at 1.8 V and the current measured at 1.7 V and
1.9 V (transistors, schematic of the bias generator).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Limit
   * - Stage-1 bias current after trim, 27 °C
     - −3.12 %
     - +1.79 %
     - ±5 %
   * - Untrimmed bias current (code 8, reported)
     - −15.6 %
     - +19.7 %
     -
   * - Drift of the trimmed current from −20 °C to 85 °C (reported)
     - 28.4 %
     - 30.7 %
     -

9. Start-up and speed change
============================

The converter starts from a supply ramp without any set state. In the
10 MS/s staircase and the stress run of the sign-off the supply, the pins
and the references rise from 0 V in 1 µs and the clocks start 10 ns later.
The staircase's first 24 conversions convert known levels, and the table
gives the time from the start of the ramp to the first conversion from
which every code is right. The stress run converts eight full-scale
levels, and the table gives the largest voltage across any device of the
six residue cells from t = 0 to their end (transistors, front cells
extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - First conversion from which every code is right
     - 1.66 us
     - 1.26 us
     - 1.16 us
   * - Largest device voltage from t = 0 (rating 1.95 V)
     - 1.816 V
     - 1.908 V
     - 1.928 V
   * - Bias generator start-up, within 5 % (schematic)
     - 1.99 us
     - 1.79 us
     - 1.62 us

The times to the first right code hold for the staircase's warm-up, which
converts its upper levels 40 to 63 (inputs from +0.13 V to +0.5 V), and
not for every input. In a run at ss_cold from the same 1 µs ramp at trim
code 11, a warm-up whose inputs alternated across the range between
−0.45 V and +0.45 V still converted more than one code off after 1.66 µs.
After power-up the stages' output common mode closes only about a fifth
of its distance to its running value in each conversion, and large
residues lack headroom until it has settled. No requirement of the
specification sets a start-up time.

The stress run damps the trapezoidal rule of ngspice (xmu = 0.4) at a
0.2 ns step, because the undamped rule rang at the clock edges and put
phase lines about 0.1 V below ground for one time point, which read as
2.025 V across a bootstrap device at ff_hot in the run before.

A change of the speed pin switches the three-quarter output legs of the
bias generator in drain and source, so no OTA reference current dips more
than 0.39% below its new value at either change (speed_dip, schematic).
In the 1 MS/s staircase at tt, whose pin falls after a 10 MS/s warm-up and
rises again after the staircase, every code of the eight full-scale and
near-threshold levels after the change back to 10 MS/s is right from the
first conversion (0 conversions discarded). The speed toggle record
of the whole converter at tt, ss_cold and ff_hot (runs/speed_toggle.md,
made with the cells of the sign-off run) gives every code right from the
second conversion sampled at the new rate at most, after either change.
A user discards the conversions that were in the pipeline at a change (up
to two of their codes were wrong) and the first at the new rate. The
stage-1 output common mode lies up to 340 mV from its settled value at
that first conversion.

10. Front residue cell
======================

The front OTA and MDAC of stages 1 and 2 are one drawn cell,
lumpa_residue_front, built by a Magic script from the kit's device
generators (doc/lumpa_residue_front.png). Its own sign-off configuration
passes DRC, LVS and extraction.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Size
     - 670.6 × 100.5 µm, 67,418 µm²
   * - Capacitor array
     - eight 125 fF units in common centroid inside a ring of 16 dummies
   * - Input pair
     - ABBA between dummies
   * - CMFB control node, its capacitor plates and seb
     - on tracks between vss shields
   * - Residue error of the cell alone, 40 ns into hold, three corners
     - 1.00 to 1.56 mV

11. Not included
================

The following is not part of this release.

- The foreground gain calibration of stage 1, which a later release adds.
- The OTA's noise in the hold phase, in the model's noise estimate.
- The flash decision under mismatch, which no run simulates; the
  staircases run without mismatch.
- A layout of any block but the front residue cell; the rest is simulated
  from schematics with estimated wire loads.
- Per-block power from a run.
