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
       five levels searched from -10 dBm; since replaced by Blackman-Harris windows of
       50 ns (130 MHz) and 100 ns (65 MHz) after 100 ns, at most four levels (R11, F4)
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

2. Review of the first circuit
==============================

The first circuit on transistors was read as a design review, with its netlists,
testbenches, measurements and waveforms at tt and ss_cold. Its figures were recomputed from
the raw records, an ideal-switch time-domain model of the same coil and filter gave the loss
floor, and one recorded LO cycle of each corner was replayed into the transistor switches.
The table below gives each finding with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At ss_cold each switch conducted for 14.6% of the LO period against 20.5% at tt,
       because the half-swing gap grew from 12 to 35 ps with the gate delays and the
       30 ps edges ate the window above half swing.
     - blocks conv_loss at ss_hot and ss_cold, and nf_85c
     - Drivers sized for a gap that no longer tracks the corners (8 to 14 ps on the
       extracted core), a 10 nH coil, vcm about 20 mV lower, converters split against
       mismatch
     - lopath prints window_pct at every corner as the project's row lo_window (present,
       open at ss_cold); conv_loss at every corner (present, open at ss_hot and ss_cold);
       note "Conversion loss at the slow corners" with three recorded attempts
   * - F2
     - The gap measurement skipped a phase that did not run, so a phase held at vddlo or
       collapsed below vdd/2 read 10 ps and passed both gap rows.
     - a broken LO passes lo_gap and lo_gap_mismatch
     - The gap fails unless all four phases run, and a phase held high counts as an overlap
     - tests/test_pulses.py, records with one phase stuck low and one stuck high, each of
       which must fail (present)
   * - F3
     - The long nets outside the core were capacitors only. Metal3 IF lines and the RF
       trunk put 2.7 ohm in series with a 7 ohm switch and cost 0.35 dB at tt.
     - blocks conv_loss at tt
     - Series resistance on every long net of mfe_top from the kit's sheet resistances, IF
       lines on TopMetal2 (0.18 ohm), the DC block's bottom plate (80 fF) on the pad side,
       the core's own wiring resistance estimated by hand (0.03 to 0.30 ohm per path)
     - frontend at every corner with the resistive wire loads (present); note "Simulation
       cost of the extracted core", section 3
   * - F4
     - The filter still rang when the 60 ns window opened, by 0.05 dB at tt and 0.09 dB at
       ss_cold, and the blocker reference used a 10 ns window against 100 ns levels.
     - corrupts conv_loss, s11 and the blocker rows by up to 0.1 dB
     - Every window starts at 100 ns, where the figures stay within 0.02 dB of their
       settled values, and the blocker reference uses the window of its levels
     - one long run at tt and one at ss_cold in the failure note on settling (present);
       tests/test_blocker.py, a reference over the level window (present)
   * - F5
     - vddlo had no on-chip decoupling and every testbench fed it from an ideal source, so
       the gate high level in silicon would droop.
     - optimistic conv_loss at every corner
     - 200 pF of cap_cmim on vddlo and 20 pF on vdd in mfe_top; the frontend testbench
       feeds vddlo through 1 nH and 0.2 ohm
     - frontend prints vddlo_ripple_mv at every corner (present, 0.5 to 2.6 mV);
       tests/test_supply.py (present)

The lesser points were handled as follows. The trim search fails the run on an end code or
on a zero-phase frequency more than half a step from the target, and its replica takes vcm
from mfe_bias. The divider testbench is loaded by one phase buffer per output. The RF DC
block's bottom plate is in the RF-node estimate. The lopath and startup testbenches still
hold vcm with an ideal 10 pF and return the switch terminals through 50 ohm, because they
judge the LO path alone, while the frontend simulates the whole IP.

3. Review of the revised plan
=============================

The section of the plan on the first circuit was then reviewed by hand, with only the
specification and the plan. The table below gives each finding with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R7
     - A gap that does not track the corners, less mismatch and faster edges were offered
       as alternatives, but none of them alone reaches a 20% window at ss_cold.
     - blocks conv_loss at the slow corners
     - Both were done together: the gap moves by 5 ps between tt and ss_cold instead of
       23 ps, and the converters were split against mismatch. The edges are 27 ps at
       ss_cold on the extracted core, not the 11 ps of edge loss that the plan aimed at.
     - lopath window_pct and gap_ps at every corner (present); lo_gap_mismatch at tt and
       the project's row lo_gap_mismatch_ff at ff_cold (present)
   * - R8
     - Between the two measured points the loss moves 0.35 dB per percent of window, so a
       20% window leaves ss_cold at 10.0 to 10.15 dB before extraction.
     - blocks conv_loss and nf_85c on the extracted core
     - The window row is set at 20.5%, the least that the loss row needs at ss_cold from
       the runs in the note "Conversion loss at the slow corners"; a 12 nH coil was tried
       and rejected
     - conv_loss at every corner on the extracted core (present, open at ss_hot and
       ss_cold); nf_85c (planned with the model)
   * - R9
     - A 16 nH coil breaks the common-mode bounds once the IF-node capacitance is counted.
     - costs conv_loss and S11
     - A 10 nH coil. 12 nH already gave 69 ohm at 7.3 GHz with the IF-node load.
     - tank testbench with one off switch and the bank on each node (present); note "Coil
       of 12 nH breaks the common-mode bound"
   * - R10
     - Narrowing the switch to buy LO power breaks the R_sw window, and the gate power is
       4.9 mW.
     - blocks lo_power or the R_sw window
     - Switch width kept at 175 um; the drivers stay within lo_power at tt
     - lo_power at tt (present); r_sw_window at every corner (present)
   * - R11
     - A 200 ns window with a matching reference makes the 65 MHz search cost about
       26 CPU minutes, and a settled start shown at tt alone does not cover ss_cold.
     - breaks the CI time budget; an unsettled slow corner
     - The 65 MHz search takes a 100 ns record with a four-term Blackman-Harris window, and
       every search runs at most four levels and the reference
     - tests/test_blocker.py, a windowed two-tone record with a known desensitization in
       both blocker phases (present); long runs at tt and ss_cold (present); the cost of
       each testbench in the README

4. Review of the drawn core
===========================

The corner-and-core step was read as a design review, with its netlists, layout, extraction
and waveforms. The same testbenches were then run on the core as schematic, as Magic's
extraction and as that extraction with the PDK's layout allowance kept on every device. The
table below gives each finding with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F6
     - Magic writes every device with pre_layout=0, which drops the PDK's allowance for the
       fringe between gate, contacts and first metal (85 fF of 263 fF on one switch with
       the gate at 1.0 V), while its 2.5-D extraction puts back 9.5 fF. The extracted core
       was lighter than its schematic, 9.53 dB against 10.15 dB at tt.
     - every transistor row read on the extraction is optimistic
     - The merged extraction writes pre_layout=1 on every MOS device. Magic's own
       gate-to-diffusion coupling is then counted twice, a pessimism stated in the
       datasheet. signoff/core.toml keeps Magic's extraction as it is for the gap row.
     - tests/test_fingers.py, every merged device carries pre_layout=1 (present); note
       "LO chain on the loaded core", three views at tt and ss_cold (present)
   * - F7
     - With the allowance kept, the NAND could not carry the pulse into the loaded last
       stage at ss_cold. The gates peaked at 0.88 V with 64 ps edges, the window fell to
       9.5% and the loss rose to 18.8 dB.
     - blocks conv_loss, s11, nf_85c and lo_window at the slow corners
     - The chain was re-sized for the loaded core, as the notes "LO chain on the loaded
       core" and "LO gate edges on the loaded core" record
     - lopath prints peak_pct and edge_ps with the rows lo_peak and lo_edge at every
       corner, and window_pct with lo_window at 21.5% (present); conv_loss on the loaded
       extraction at every corner (present)
   * - F8
     - No row ran mismatch at ss_cold, where the 30 samples gave a least gap of -9.59 ps
       and one phase that did not conduct.
     - an overlap or a dead phase at ss_cold, unseen
     - The bias reference is an rppd resistor, so the CML tails are not starved at ss with
       wcs resistors, and the row lo_gap_mismatch_ss runs the 30 samples at ss_cold
     - lo_gap_mismatch_ss (present)

5. Review of the plan for the loaded core
=========================================

The plan for this step was then reviewed by hand, with only the specification and the plan.
The table below gives each finding with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Two floors of the window, 20.5% and 21.5%, while 20.5% leaves ss_cold at about
       9.8 dB.
     - halves the conv_loss margin at the slow corners
     - One floor of 21.5% at every corner
     - lo_window with its limit at 21.5% (present)
   * - S2
     - A 30 ps edge cannot hold both the window floor and the mismatch gap at ss_cold.
     - fails lo_window and conv_loss, or lo_gap_mismatch
     - Edges of at most 20 ps, a gap of about 5 to 7 ps that does not grow with the corner
     - lo_edge at every corner; lo_gap_mismatch, lo_gap_mismatch_ff and
       lo_gap_mismatch_ss at tt, ff_cold and ss_cold (present)
   * - S3
     - R_sw was read with the gate at vddlo, while the gate may stop at 95% of it.
     - the R_sw rows pass with the switch above 9 ohm
     - Switch kept at 175 um, R_sw read from the lopath Ron sweep at the lowest gate crest
       (at vddlo where a crest overshoots it)
     - r_sw_window, r_sw_vddlo_low and r_sw_vddlo_high on lopath.r_sw_ohm;
       tests/test_pulses.py and tests/test_conduction.py (present)
   * - S4
     - The mismatch runs checked only the gap, so a phase that peaks between vdd/2 and the
       conduction level passed.
     - a dead phase on a die passes lo_gap_mismatch
     - Every sample must also peak at 95% of vddlo and conduct for 20% of the period
     - lo_peak_mismatch and lo_window_mismatch with 30 samples at tt, ff_cold and ss_cold
       (present)

6. Review of a pulse generator with the AND at the front
========================================================

A new structure was proposed for the loaded core and reviewed by hand and with small
ngspice decks, with only the specification and the plan. The phase buffers were to be
removed, each converter output would drive two NAND2 inputs directly, and three inverters
would taper each 25% pulse up to the switch gate. The review showed four faults, and the
structure was not built. The chain keeps its phase buffers on the 50% phases and the AND one
stage before the gate, re-sized for the loaded core (note "LO chain on the loaded core").
The table below gives each finding with its test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - At ss_cold and ss_hot the 25% pulse shrank at every stage of the taper (135 to 108,
       85 and 60 ps at vdd/2), and the gate peaked at 0.45 to 0.80 V. Sizes that kept the
       full swing overlapped by 36 to 42 ps.
     - blocks lo_peak, lo_window, lo_gap and conv_loss at the slow corners
     - Structure not built. Only the NAND and the last stage carry the narrow pulse.
     - lopath peak_pct, window_pct and gap_ps at every corner (present); note "Pulse
       collapse in a long driver chain"
   * - P2
     - A 20 ps edge at ss_cold needs a last stage of at least 80/175 um fed by a pre-driver
       with 25 ps edges. A 55/120 um stage gave 28 ps.
     - blocks lo_edge at ss_cold
     - No fix within the LO power of P4. The last stage is 72/112 um, about fan-out one on
       the loaded gate, and the NAND input that never starts an edge has a 6 um PMOS, which
       unloads the buffers (note "LO gate edges on the loaded core").
     - lo_edge at every corner (present, open at the slow corners)
   * - P3
     - The chain alone gave a gap spread (sigma) of 3.9 ps at tt and 5.1 ps at ss_cold,
       mostly from the PDK's per-device length and width mismatch, so a 21.5% window and a
       gap of 2.5 sigma do not fit into one quarter period at ss_cold.
     - blocks lo_window or lo_gap_mismatch at ss_cold
     - Fewer stages carry the edges that set the gap, and the CML loads are rppd
     - lo_gap_mismatch, lo_gap_mismatch_ff and lo_gap_mismatch_ss with 30 samples
       (present)
   * - P4
     - The taper cost 4.5 times the power of the gate lines, about 26 mW in all at tt.
     - blocks lo_power
     - The CML clock buffer was removed, the tail mirror set to 15 um, and the chain sized
       against the loaded gate within 24 mW
     - lo_power at tt (present); the split of the LO power at tt in the datasheet

7. Replica bias
===============

The replica bias that holds its sink current in triode lowers R_sw at the slow corners, and
with it vcm, to 0.080 V at ss_cold and 0.053 V at the crossing ss_passives_bcs, below the
0.1 V of the plan. Case B1 was worked through against the blocker swing, as given below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 24 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - A blocker at -10 dBm swings the switch nodes by about 70 mV, so at vcm = 0.053 V they
       reach about -20 mV, where the junctions to the bulk are still off.
     - none found, the margin to the blocker row is narrower at the slow corners
     - None. The floor is kept only where R_sw needs it.
     - blocker_130m at ss_hot and ss_cold; lopath at the crossings with the supplies
       apart, note "Conversion loss at the slow corners", fifth attempt
   * - G5
     - The loop's only compensation, 1 pF on ref, gave 38.4 degrees of phase margin at ff_cold
     - blocks bias_stability
     - 580 ohm of rppd in series with the 1 pF
     - stability bench at every corner and crossing; bias start-up rows
