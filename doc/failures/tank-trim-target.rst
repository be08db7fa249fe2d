Trim target above 1.6 GHz moved the code up
===========================================

1. Failure
----------
Raising ``trim_target_ghz`` a little above 1.6 GHz is meant to leave the tank slightly
inductive at 1.6 GHz, which needs a lower code. With the series end of the filter facing the
IF port the code moved the other way. At tt the search picked code 16 at 1.60 GHz, 19 at
1.61 GHz, 17 at 1.62 GHz and 15 at 1.63 GHz.

2. Cause
--------
A series resonator at the input makes the filter look like a series LC near 1.6 GHz. Its
phase rises with frequency, faster than the phase of the tank falls, so the phase of tank and
filter together rose through the passband. Zero phase above 1.6 GHz then needed a more
capacitive tank to cancel the inductive filter.

3. Fix
------
The filter is connected with its shunt end at ``ip`` and ``in``. Near 1.6 GHz that end looks
like a parallel LC, so the phase of tank and filter together falls with frequency. The
response between 200 ohm terminations is unchanged, because the ladder is reciprocal, and the
input is 203 - j1 ohm at 1.6 GHz. At tt the search now picks 16 at 1.60 GHz, 12 at 1.61 GHz,
6 at 1.62 GHz, 5 at 1.63 GHz and 0 at 1.65 GHz. At 1.61 GHz it picks 5 at ss_hot and
ss_cold and 21 at ff_cold, so a target above about 1.615 GHz runs out of codes at the slow
corners.

4. Run
------
The scratch deck that includes the trim search with other circuitry, run at tt with
``trim_target_ghz`` set to 1.61, 1.62 and 1.63, before and after the change.
