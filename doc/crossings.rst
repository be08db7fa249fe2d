.. ============================================================================
.. crossings.rst  block testbenches at the corner crossings
.. ============================================================================

=========================
Corner crossings
=========================

1. Crossings
============

Each block's shortest testbench was run once, outside CI, at four crossings that the
specification's ranges allow but the sign-off corners do not hold. They are defined in
crossings/crossings.toml and run by ``make crossings``, which writes every figure, failures
too, to build/crossings/summary.txt.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.32
     - -20
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_passives_bcs
     - ss
     - 1.08
     - 85
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.32
     - -20
     - wcs

2. Results
==========

The table below gives the figures of ``make crossings`` run on commit fc9f80b, with the
testbench and measurement repairs of commit aea6129 already in the working tree. The circuit
is the one of the sign-off run in the README. The core was simulated from its extraction
(fingers merged) and every other block from its schematic. Every testbench ran at every
crossing.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14
   * - Figure
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_passives_bcs
     - ff_passives_wcs
   * - R_sw, supplies equal (ohm)
     - 5.5 to 9
     - 7.18
     - 6.46
     - 6.47
     - 8.46
   * - R_sw, vddlo 0.12 V low (ohm)
     - 5.5 to 9
     - 7.51
     - 6.52
     - 6.48
     - 8.85
   * - R_sw, vddlo 0.12 V high (ohm)
     - 5.5 to 9
     - 7.06
     - 6.08
     - 5.55
     - 8.28
   * - vcm (V)
     - 0.1 to 0.5 (plan)
     - 0.363
     - 0.174
     - 0.0929
     - 0.491
   * - trim code
     - 1 to 30
     - 11
     - 24
     - 23
     - 11
   * - CM impedance at 3.5 GHz (ohm)
     - under 20 (plan)
     - 11.6
     - 11.0
     - 11.0
     - 11.6
   * - CM impedance at 7.3 GHz (ohm)
     - under 50 (plan)
     - 46.0
     - 44.6
     - 44.6
     - 46.0
   * - CM impedance at 0.3 GHz (ohm)
     - under 50 (plan)
     - 27.3
     - 33.3
     - 33.3
     - 27.3
   * - divider I duty (%)
     - recorded
     - 50.1
     - 49.9
     - 50.4
     - 49.8
   * - divider quadrature error (deg)
     - recorded
     - 0.0442
     - 0.05
     - 0.0242
     - 0.053
   * - pulse gap, ideal phases (ps)
     - at least 0
     - 4.93
     - 8.71
     - 9.53
     - 6.12
   * - core gap, extracted (ps)
     - at least 0
     - 4.92
     - 8.63
     - 9.28
     - 6.09
   * - LO path gap (ps)
     - at least 0
     - 7.46
     - 10.2
     - 11.4
     - 8.47
   * - conduction window (%)
     - at least 20.5
     - 21.1
     - 22.1
     - 21.0
     - 21.4
   * - slowest gate edge (ps)
     - recorded
     - 18.1
     - 21.0
     - 30.0
     - 13.2
   * - LO-path power (mW)
     - recorded
     - 20.7
     - 16.7
     - 15.8
     - 21.4
   * - start-up (ns)
     - at most 50
     - 20.2
     - 24.2
     - 30.0
     - 18.0

3. Repairs
==========

The first run of the crossings, with the replica at 0.95 um, gave R_sw of 5.44 ohm at
ss_passives_bcs with vddlo 0.12 V above vdd, under the 5.5 ohm floor, while ff_passives_wcs
gave 8.45 ohm. The low rhigh of the bcs corner raises the replica current and lowers vcm to
0.09 V. The replica was widened to 1.02 um, which centres R_sw between the two crossings
(5.55 and 8.85 ohm above) and costs about 0.1% of conduction window at ss_cold. No other
figure missed a row at a crossing, so no crossing row was added. vcm falls to 0.09 V at
ss_passives_bcs, below the 0.1 V that the plan allows, with the switch still inside its
resistance window.
