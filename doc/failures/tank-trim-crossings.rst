Extra zero crossings from the filter
====================================

1. Failure
----------
Taking the zero-phase crossing of the differential impedance nearest the target from a wide
sweep (1.0 to 2.4 GHz) picked the wrong code. At tt, code 0 had a crossing at 1.598 GHz,
although its tank resonance lies at 1.73 GHz.

2. Cause
--------
The filter input reactance swings with the passband ripple and at the band edges. In parallel
with a tank of loaded Q near 2, it adds zero crossings of its own between 1.57 and 1.67 GHz,
for every code. The final filter still does this (code 24 at tt crosses zero three times between
1.57 and 1.59 GHz).

3. Fix
------
The trim search sweeps only three points, the target and 5 MHz either side. Each code is
judged by the distance from the target to its zero-phase frequency, estimated from the phase
at the target and the phase slope there. At a fixed frequency the phase falls monotonically
with the code, so the search cannot jump to a far code. The tank testbench reports the
resonance of the tank with its IF-node load alone, which has a single crossing.

4. Run
------
A sweep of the tank testbench circuit at tt with the first filter and the first bank (codes 0,
16 and 31).
