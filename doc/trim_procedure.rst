==============================
LUMPA production bias trim
==============================

The bias generator of LUMPA is a beta multiplier whose current is set by a
poly resistor, so an untrimmed part can miss its nominal current by tens of
percent. A 4-bit trim on the master mirror scales every bias output, imon
included, by 0.70 + 0.04 × code, from −30 % at code 0 to +30 % at code 15.
The trim pins are pinned at assembly, so the code is chosen once at test.

1. Conditions
=============

The part is trimmed under the conditions below, which are those at which
the sign-off run bias_trim chooses its code.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.8 V
   * - Temperature
     - 27 °C
   * - imon pin
     - forced to 0.9 V, current measured into the pin
   * - speed pin
     - high (10 MS/s bias)
   * - Clocks
     - may run or stop; imon does not depend on them

2. Measurement
==============

imon carries a copy of the bias current with a nominal value of 10 µA.
Either of two measurements is made.

1. imon at every code, 0 to 15, with the trim pins driven by the tester.
2. imon at two codes, for example 4 and 12, with the code chosen from the
   straight line through them. The trim scales the master mirror linearly
   in the code, so the line holds for every code.

The first takes sixteen readings and chooses the same code as the sign-off
bench. The second takes two and gives the same code unless the part sits
within the tester's error of a half step between two codes.

3. Choice of code
=================

The code whose imon lies nearest to 10 µA is chosen, as in the sign-off
bench (scripts/trim.tcl, trim::nearest_code). One step is 4 % of the
untrimmed current, so the nearest code leaves at most about 2 % on imon.
A part whose chosen code leaves more than 2.5 % is outside the trim range
(untrimmed current below about 7.5 µA or above about 14.6 µA) and is
rejected.

The command below takes the measured currents in amperes and prints the
code, its imon and the residual. It exits with status 1 for a part outside
the trim range and for any input that is not a current.

::

    tclsh scripts/trim_code.tcl IMON0 IMON1 ... IMON15
    tclsh scripts/trim_code.tcl -two CODE_A IMON_A CODE_B IMON_B

For a part whose untrimmed current is 10.5 µA, the sixteen readings give

::

    code = 6
    imon_ua = 9.870
    residual_pct = -1.30

Its tests are in tests/trim_code.test.

4. Limits
=========

The limits that the trimmed part is held to are given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Source
   * - Residual on imon at the chosen code, 1.8 V, 27 °C
     - ±2.5 %
     - this procedure (half a code step and margin)
   * - Stage-1 bias current after trim, 1.7 V and 1.9 V, 27 °C
     - ±5 % of nominal
     - specification, section on requirements (row bias_trimmed)

The second limit covers the mirror between imon and each OTA's reference
as well. In the sign-off run bias_trim, with ten mismatch samples at tt,
ss_cold and ff_hot and the code chosen at 1.8 V and 27 °C, the trimmed
stage-1 current stayed within −3.12 % and +2.17 % at 1.7 V and 1.9 V
(transistors, schematic of the bias generator).
