.. ============================================================================
.. design_review.rst  review of the front-end plan and its coverage
.. ============================================================================

=======================
Design review of the plan
=======================

1. Result
=========

The plan was reviewed before circuit work by working concrete cases through
it by hand, with no circuit simulated. Every fault that was shown changed the
plan, and each one is covered by a test or a run of the project, as listed
below. A second reading of the plan added cases C1 and C2.

The table below gives each failing case, its severity, the fix and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Bank halves to vss resonate in common mode with the coil's common-mode
       inductance near 3.2 to 3.8 GHz for k of 0.6 to 0.7, on the n = 0 alias,
       which has no shunt. The loss rises by 1.7 to 3.3 dB and trim cannot
       move it.
     - blocks conv_loss, s11 and nf_85c at every corner
     - Bank connected from p to n, coil coupling 0.8, per-node common-mode
       impedance below 20 ohm at 3.5 GHz and below 50 ohm at 0.3 and 7.3 GHz
     - tank bench (zcm_0g3_ohm, zcm_3g5_ohm, zcm_7g3_ohm, zcm_peak_3to8_ohm,
       present); conv_loss and s11 rows (present); common-mode terms of the
       model (planned)
   * - R2
     - A 10 ns window puts the 130 MHz blocker's IF 1.3 bins from the tone,
       so the small-tone reading moves by 0.6 to 9.7 dB with the blocker phase.
     - blocks blocker_130m, corrupts blocker_65m
     - Coherent windows of 100 ns and 200 ns after 60 ns of settling, at most
       five levels searched from -10 dBm
     - tests/test_blocker.py, a two-tone record with a known 1 dB point in
       both blocker phases (present); blocker rows at tt, ss_hot and ss_cold
       (present)
   * - R3
     - The loss budget left out about 3 ohm of alias resistance and the
       0.7 pF RF node. R_sw of 12 ohm at ss_hot then misses conv_loss and
       nf_85c.
     - blocks conv_loss and nf_85c at the slow corners
     - R_sw window 5.5 to 9 ohm at every corner, width set for 7 ohm at tt,
       vcm from the replica holds the slow corners
     - switch bench, r_sw_ohm at every corner as the project's row r_sw_window
       (present); conv_loss at every corner (present); nf_85c (planned)
   * - R4
     - Each switch gate takes about 0.45 pF, and a taper for 30 ps edges at
       ss_cold triples the gate power, so widening the switch for the slow
       corners misses lo_power.
     - blocks lo_power if width holds R_sw
     - LO budget of 18 mW, slow corners held by vcm and never by width
     - lo_power row at tt and lo_power_mw printed at every corner (present)
   * - R5
     - Seven blocker levels cost 17.5 CPU minutes per corner and the 65 MHz
       bench 29, over the longest-run limit.
     - costs CI time
     - At most five levels from -10 dBm, minutes set on the blocker benches,
       faults aimed at short rows
     - CI duration recorded in the README with its run (present)
   * - R6
     - A signed error passes a lone maximum on its wrong side (model gain
       error, S11 difference), and a start-up time counted from the end of
       the ramp is negative at ff_cold.
     - blocks model_agreement, s11_vs_resistors and startup
     - gain_error_db and s11_delta_db printed as absolute values, ready_ns
       counted from the start of the ramp
     - tests/test_frontend.py (match difference in both orders, present);
       tests/test_pulses.py (ready time with the LO starting before the ramp
       ends, present); gain_error_db test (planned with the model); startup
       row at ff_cold (present)
   * - C1
     - The replica bias saw only vdd while the switch gates swing to vddlo.
       With vdd at 1.20 V and vddlo at 1.08 V at ss_cold, vcm sits 0.12 V too
       high and R_sw reaches about 13 ohm, while every locked corner, having
       a single supply value, still passes.
     - blocks conv_loss and nf_85c with the supplies apart
     - mfe_bias has a vddlo port, and vcm is one replica Vgs below vddlo
     - switch bench, r_sw_lolow_ohm and r_sw_lohigh_ohm at every corner as
       the project's rows (present); frontend at ss_cold with vdd 0.12 V
       above vddlo as the project's row conv_loss_supplies_apart (present)
   * - C2
     - The plan did not say that I leads Q, so a divider with its outputs
       named the other way round reverses the pulse order. Loss, S11, gaps
       and power are unchanged and a magnitude-only image rejection passes,
       but the recombined output keeps the image.
     - wrong sideband at the user's recombination
     - I leads Q by 90 degrees and the pulses follow lo0, lo1, lo2, lo3; the
       image rejection uses one fixed recombination sign, so a reversed order
       reads negative
     - tests/test_phasor.py and tests/test_frontend.py (reversed order reads
       negative, present); quadrature rows on the frontend (present)

The reviewers found these parts sound: the gamma_n table and the
re-radiation resistance, the LO phase order and the sideband, the 10 ns window
for the frontend tones, S11 from the transient, the gap criterion at vdd/2,
the noise estimate of loss plus 0.8 dB at 85 C, the blocker headroom, the cost
of a wrong trim code, the divider start state and the cost of the 30-sample
mismatch run.
