Conversion loss at the slow corners
===================================

The sign-off run on the schematic (signoff run signoff/mixer.toml, commit
d9bb910) gave a conversion loss of 9.79 dB at tt and 9.32 dB at ff_cold, but
11.17 dB at ss_hot and 11.71 dB at ss_cold, against the specification's
10 dB. S11 met its limit at every corner, with at least 3 dB to spare.

The pulses shrink at the slow corners. The lopath testbench gives a gap of
11.9 ps and a pulse of 22.8% of the LO period at tt, but gaps of 34.5 and
35.7 ps and pulses of 18.5% and 18.2% at ss_hot and ss_cold. The gap comes from
the rise-fall skew of the phase buffers and from the NAND stack, and at 1.08 V
both grow by about three times. R_sw rises from 7.1 to 8.1 ohm at the same
corners and adds a few tenths of a dB.

Pulse variants were simulated on copies of the lopath and frontend decks,
outside sign-off, with the trim target then at 1.61 GHz, which moves the loss
by less than 0.05 dB. Every figure below is from the schematic.

.. list-table::
   :header-rows: 1

   * - Phase buffer P/N (um)
     - NAND NMOS (um)
     - gap tt (ps)
     - gap ss_cold (ps)
     - gap ff_cold (ps)
     - loss ss_cold (dB)
   * - 32/36
     - 44
     - 11.9
     - 35.7
     - 10.3
     - 11.71
   * - 34/34
     - 44
     - 6.8
     - 22.9
     - 7.0
     - 10.64
   * - 36/32
     - 44
     - 2.0
     - 11.5
     - 3.8
     - 10.05
   * - 34/34
     - 56
     - -1.1
     - 6.1
     - 1.7
     - not run
   * - 33/35
     - 56
     - 1.4
     - 12.3
     - 3.3
     - not run

Every variant that narrows the gap at ss_cold narrows it at tt too, by about
0.4 ps for each ps at ss_cold. The 30 mismatch samples of the first design at
tt gave gaps from 4.7 to 12.8 ps about its nominal 11.9 ps, so the nominal gap
at tt must stay near 10 ps to keep every sample above zero. The first design
is kept, and conv_loss stays open at ss_hot and ss_cold. The fix needs a gap
that tracks the corners less, faster edges at 1.08 V, or R_sw held nearer
7 ohm at the slow corners, and is left to the corner work.

Second attempt: a flat gap
--------------------------
The gap at vdd/2 came mostly from the NAND2 stack, whose falling edge slowed by half at
ss_cold while the PMOS rise hardly moved. Every driver width was then perturbed by 25% at
tt, ss_cold and ff_cold, and the widths were solved for a gap that does not track the
corners. Together with a 10 nH coil, vcm about 30 mV lower (replica 0.95 um) and the wiring
resistance of the IP, the lopath testbench on the schematic gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - gap (ps)
     - conduction window (%)
     - conv_loss (dB)
   * - tt
     - 1.2
     - 22.9
     - 9.20
   * - ss_cold
     - 7.1
     - 20.8
     - 9.96
   * - ff_cold
     - 2.4
     - 23.0
     - not run

The gap no longer tracks the corners, but 12 mismatch samples at tt fell to -7.8 ps, with a
spread of 2.5 to 4.2 ps per pair of phases. Splitting the converter devices in two (see the
note "LO gap mismatch") cut that spread by about a fifth, and the drivers were then set
for 9 ps at tt. On the extracted core this gives the figures of the third attempt's first
row, 10.27 dB at ss_cold with a window of 19.2%.

Third attempt: a 12 nH coil
---------------------------
The same extracted core with a 12 nH coil (fixed bank part 2 x 228 fF) gave 10.15 dB at
ss_cold and S11 of -10.85 dB, 0.12 dB better than 10 nH, but the coil breaks the
common-mode bound at 7.3 GHz (note "Coil of 12 nH breaks the common-mode bound"), so the
10 nH coil is kept.

.. list-table::
   :header-rows: 1

   * - Circuit at ss_cold
     - conduction window (%)
     - conv_loss (dB)
     - s11 (dB)
   * - extracted core, 10 nH
     - 19.2
     - 10.27
     - -10.54
   * - extracted core, 12 nH
     - 19.2
     - 10.15
     - -10.85

Each figure comes from signoff sim signoff/mixer.toml frontend or lopath at ss_cold, with
the core extracted from its layout and its fingers merged. The sign-off run of commit bcd4fd6,
with the RF trunk redrawn away from the IF lines and the replica at 1.02 um, gave 10.34 dB and
S11 of -11.85 dB at ss_cold with a window of 19.1%, and 9.99 dB at ss_hot with 20.4%. conv_loss stays open at ss_hot and
ss_cold after these three attempts. Closing it needs about 1.5% more conduction window at
ss_cold, which the driver power at tt (24 mW) and the gap spread under mismatch do not leave.

Fourth attempt: the bias reference (scratch runs, not in the product)
-------------------------------------------------------------------
The replica bias takes its current from one Vgs over an rhigh resistor. rhigh moves from
1020 to 1700 ohm per square between bcs and wcs, so the replica current at ss_cold (wcs) was
0.70 of that at ff_cold (bcs), and R_sw spread from 6.1 ohm at ff_cold to 7.7 ohm at ss_cold.
The same current sets the CML tails, and at ss_cold the starved divider widened the gap to
14 ps. Scratch copies of the tree of commit 9c12483 were run with ``signoff sim
signoff/mixer.toml BENCH --corner C --samples 0`` (core extracted, unchanged; bias and
divider from their schematics). Variants: the reference resistor as rppd (1020 and 1700
become 234 and 286 ohm per square) of 1 x 36 um, and the CML tail mirror widened from 14.5 to
21 um (t26) or 24 um with rppd 34 um (t30).

.. list-table::
   :header-rows: 1

   * - Circuit
     - conv_loss tt / ss_hot / ss_cold (dB)
     - lo_window tt / ss_hot / ss_cold / ff_cold (%)
     - gap tt / ss_cold / ff_cold (ps)
     - R_sw ff_cold to ss_hot (ohm)
     - lo_power tt (mW)
   * - product (9c12483)
     - 9.53 / 9.99 / 10.34
     - 21.30 / 20.44 / 19.10 / 21.96
     - 8.96 / 14.16 / 7.99
     - 6.02 to 7.81
     - 18.3
   * - rppd only
     - not run / 9.92 / 9.77
     - 21.42 / 20.58 / 20.31 / 21.97
     - 8.92 / 10.20 / 7.97
     - 5.96 to 7.48
     - 18.6
   * - t26
     - 9.43 / 9.87 / 9.69
     - 21.53 / 20.71 / 20.55 / 22.01
     - 8.32 / 8.82 / 7.77
     - 5.86 to 7.48
     - 19.6
   * - t30
     - 9.37 / 9.81 / 9.59
     - 21.65 / 20.82 / 20.82 / 22.01
     - 8.24 / 7.73 / 8.07
     - 5.64 to about 7.3
     - 20.1

t26 meets conv_loss, conv_loss_supplies_apart (9.71 dB at ss_cold) and lo_window at every
corner in these runs, and its 30 mismatch samples hold lo_gap_mismatch (least 1.62 ps at tt)
and lo_gap_mismatch_ff (2.97 ps at ff_cold). It was not taken into the product in this
step, for two reasons: no full sign-off run of it was made (the blocker, start-up, noise and
model rows were not run), and the 30 mismatch samples at ss_cold found a gap below zero
(note "LO gap under mismatch at ss_cold"). Both rows stay open in signoff/pending with the
figures of the product.

Fifth attempt: the replica sink at the slow corners
---------------------------------------------------
At ss_hot and ss_cold vcm sat at 0.12 to 0.14 V, where the sink of the replica was in
triode. A plain mirror then gives less current as vcm falls, so the replica current at ss_hot
was 0.81 of that at tt and R_sw rose to 7.42 ohm there. A replica narrowed to 0.8 um lowered
the loss at ss_hot from 10.18 to 9.93 dB for 0.66 ohm less R_sw, about 0.37 dB per ohm, but
took R_sw under the 5.5 ohm floor at ff_cold and at ss_cold with vddlo high.

The product now holds the drain of the mirror diode at a copy of vcm. Xmcopy is half of the
replica at about half its current, so the sink ratio holds in triode and the replica
current barely moves over the corners. The table below gives each variant with its R_sw at
the four corners, the least R_sw of the twelve supply cases, and the loss.

.. list-table::
   :header-rows: 1

   * - Circuit
     - R_sw tt / ss_hot / ss_cold / ff_cold (ohm)
     - least R_sw (ohm)
     - conv_loss ss_hot / ss_cold (dB)
   * - product before (b1d001e)
     - 6.44 / 7.42 / 6.36 / 6.05
     - 5.86, ss_cold, vddlo high
     - 10.18 / 10.01
   * - replica 0.8 um
     - 5.59 / 6.76 / 5.76 / 5.28
     - 5.08, ss_cold, vddlo high
     - 9.93 / not run
   * - sink 128 um and diode 36 um at L = 1 um, replica 1 um
     - 6.06 / 6.83 / 5.94 / 5.67
     - 5.57, ss_cold, vddlo high
     - 9.96 / 9.85
   * - mirror at a copy of vcm, two thirds of its current from a second loop on rhigh
     - 6.23 / 6.15 / 5.87 / 5.95
     - 5.84, ff_cold, vddlo high
     - 9.70 / 9.83
   * - product (mirror at a copy of vcm, rppd loop only)
     - 6.57 / 6.58 / 5.59 / 6.39
     - 5.59, ss_cold
     - 9.86 / 9.72

R_sw comes from ``signoff sim signoff/mixer.toml lopath --corner tt,ss_hot,ss_cold,ff_cold
--samples 0`` and the loss from ``signoff sim signoff/mixer.toml frontend --corner C``, with
the core extracted from its layout and its fingers merged and the bias from its schematic.
The loss of the product before is that of the sign-off run in the README.

The second loop on rhigh gave the flattest R_sw, because its current rises with temperature,
but rhigh moves by 25% between its corners. At the crossing ss_passives_bcs vcm fell below
the 0.05 V at which the lopath testbench stops, and R_sw was 4.88 ohm with vddlo high
(``signoff sim crossings/crossings.toml lopath --at vddlo_apart=-1,0,1``), so the loop was
not kept. The product gives 5.59 to 7.41 ohm at the four crossings, with the supplies apart at the
two ss crossings.

With the product, conv_loss_supplies_apart is 9.73 dB at ss_cold and 9.88 dB at ss_hot, S11 is
-10.35 dB at tt and lo_power 23.71 mW at tt. The conduction window at ss_cold rises from 20.34%
to 20.96%, the gap at tt is 4.58 ps and the start-up at ss_cold 28.3 ns. vcm is 0.080 V at
ss_cold and 0.053 V at ss_passives_bcs, below the 0.1 V floor of the plan. A blocker at -10 dBm
swings the switch nodes by about 70 mV, so they stay above -20 mV there and the junctions to
the bulk stay off. The blocker rows at the slow corners are the check. The CI run of commit
ce7a62f, with the converters of the note "LO gap under mismatch on the loaded core" as well,
gave a loss of 9.88 dB at ss_hot and 9.68 dB at ss_cold, blocker_130m of -1.22 to -2.01 dBm and
nf_85c of 10.28 dB at worst.
