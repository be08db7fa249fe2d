Divider latches without regeneration
====================================

The first divider did not divide at tt. With the 3.8 GHz clock running, both
latches stayed at their balanced point and carried only the clock ripple, and
a 1 mA, 100 ps current kick into master_p decayed within one hold phase.

The latch pairs were 4 um wide at 12 x nbias with 430 ohm loads, so each
device ran at about 90 uA/um. There sg13_lv_nmos at L = 0.13 um has a gm/Id
of about 5, which left gm R of the cross-coupled pair below one, and a DC
sweep of one latch held in its hold phase showed no bistable region. The
tail sat at 0.14 V, in triode, and took a further 25% off the current.

The pairs are now 12 um wide at 7 x nbias with 700 ohm loads, about 25 uA/um
and the same 0.4 V of swing. The clock pairs were widened with them, so the
tail keeps about 0.3 V at tt and 0.17 V at ss. The divider then divides at
every corner and still at a 6 GHz clock at ss_cold.

The failure was shown by scratch transients of the divider at tt, outside
sign-off, before the divider testbench existed.
