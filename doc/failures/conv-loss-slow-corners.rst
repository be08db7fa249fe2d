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
