Filter input reactive at the centre
===================================

1. Failure
----------
With the first filter model the tank, its loads and the filter had zero phase at 1.6 GHz near
code 0 instead of code 16 at tt. The trim range was then used up at typical, and the fast
corner fell outside it.

2. Cause
--------
The first filter design met its four figures but had an input impedance of 188 - j79 ohm at
1.6 GHz, about 180 fF of extra capacitance across the tank. Its passband ripple is 0.9 dB and
nothing in the design held the input reactance at the centre.

3. Fix
------
The filter was designed again with the input reactance at 1.6 GHz held near zero and a return
loss of at least 15.9 dB over 1.575 to 1.625 GHz. At 1.6 GHz the series end now shows
207 - j0.7 ohm and the shunt end, which faces the IF port, 203 - j1 ohm. The four figures
still hold (1.6004 GHz, 65.13 MHz, 2.00 dB, 21.0 ns).

4. Run
------
A sweep of the tank testbench circuit at tt with the first filter (codes 0, 16 and 31). Code 16
gave 160 - j57 ohm at 1.6 GHz and code 0 gave 181 - j2 ohm.
