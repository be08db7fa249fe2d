LO gap under mismatch at ss_cold
================================

1. Failure
----------
The 30 mismatch samples of the lopath testbench run at ss_cold (``signoff sim
signoff/mixer.toml lopath -j 4 --corner ss_cold``, a scratch copy of the tree of commit
9c12483, core extracted) gave a least gap at vdd/2 of -9.59 ps, with two samples below zero
and one sample whose window read 0 (a phase not running). The standard deviation of the gap
was 6.19 ps there, against 1.67 ps at tt. No row of the project runs mismatch at ss_cold: the
second mismatch row runs at ff_cold, the corner of least nominal gap (7.99 ps, against
14.16 ps at ss_cold).

2. Cause
--------
Not yet settled. At ss_cold the CML tails take 0.70 of their ff_cold current (the rhigh
reference, note "Conversion loss at the slow corners", fourth attempt), so the divider swing
into the CML-to-CMOS converters is small, and the threshold mismatch of their 1 um and 2 um
devices turns into edge delay.

3. Trials (scratch runs, seeds of the sign-off run)
---------------------------------------------------
.. list-table::
   :header-rows: 1

   * - Circuit
     - least gap at ss_cold, 30 samples (ps)
     - sigma (ps)
     - nominal window at ss_cold (%)
   * - product (9c12483)
     - -9.59
     - 6.19
     - 19.10
   * - t26: rppd reference, CML tail mirror 21 um
     - -2.50
     - 2.57
     - 20.55
   * - t30: rppd 34 um, CML tail mirror 24 um
     - -7.32
     - 3.03
     - 20.82
   * - cv1: t26 with the converters' first two stages twice as wide, coupling caps 6 x 6 um
     - 1.34
     - 2.19
     - 20.40

4. Fix
------
Open. cv1 holds every sample at ss_cold but gives back 0.15% of window there. The next step
is t26 with wider converters and a CML tail between 21 and 24 um, judged by a row of the
project that runs the 30 samples at ss_cold, which comes with that change.
