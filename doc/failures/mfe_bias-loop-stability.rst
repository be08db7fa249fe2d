Phase margin of the replica bias loop
=====================================

1. Failure
----------
The stability testbench reads the loop gain of the Vgs-over-R loop of mfe_bias in the whole
IP with the clock held. On the cells of commit 0052d8d it gave 47.3 degrees of phase margin
at tt, 58.8 at ss_hot, 42.2 at ss_cold and 38.4 at ff_cold, against at least 45 (signoff sim
of the stability bench, bias from its schematic, core from its loaded extraction). The
unity-gain frequency was 164 MHz at ss_cold and 179 MHz at ff_cold.

2. Cause
--------
The loop was compensated by 1 pF on ref alone, chosen from one start-up transient at tt. At
the cold corners the loop gain is 1.4 dB higher than at tt, and the bcs capacitors of ff_cold
are 10% smaller, so the crossover rose to meet the loop's second pole. No
testbench read a loop gain, and a loop with 38 degrees still reaches its operating point, so
the start-up and DC testbenches passed.

3. Trials
---------
Each compensation was tried in scratch copies of the whole mfe_top, every cell from its
schematic, with a voltage injection at the gate of Xmfb. The table below gives the phase
margin at the four corners and at the crossing ss_cold_high (ss, 1.32 V, -20 C), and the
least gain margin over eight corners and crossings. The series resistors are rppd, 1 um wide.

.. list-table::
   :header-rows: 1

   * - Compensation on ref
     - tt (deg)
     - ss_hot (deg)
     - ss_cold (deg)
     - ff_cold (deg)
     - ss_cold_high (deg)
     - least gain margin (dB)
   * - 1 pF
     - 47.6
     - 59.1
     - 42.5
     - 38.7
     - 39.1
     - 9.7
   * - 2 pF
     - 65.9
     - 73.8
     - 62.2
     - 59.1
     - 59.6
     - 15.7
   * - 1 pF, 0.8 um in series
     - 60.1
     - 69.3
     - 60.0
     - 52.5
     - 57.4
     - 17.4
   * - 1 pF, 1.2 um in series
     - 64.4
     - 73.0
     - 65.5
     - 56.9
     - 63.0
     - 17.2
   * - 1 pF, 2 um in series
     - 72.0
     - 80.0
     - 74.0
     - 64.4
     - 71.4
     - 14.5
   * - 1 pF, 3 um in series
     - 79.4
     - 87.7
     - 77.8
     - 71.3
     - 74.1
     - 12.0
   * - 1 pF, 5 um in series
     - 83.0
     - 97.2
     - 65.0
     - 72.7
     - 60.5
     - 8.3

2 pF doubled the time nbias takes to settle within 2% after a 1 ns supply ramp, from 19.1 to
41.3 ns at ss_hot and from 16.0 to 33.2 ns at ss_cold (scratch transients of 60 ns). The
series resistor left it within 1.2 ns of 1 pF alone. With 5 um the zero falls well below the
crossover, which then climbs to 430 MHz at ss_cold_high, and the gain margin falls to 8.3 dB.

With the resistor, a voltage injection alone read the loop gain back above one beyond 50 GHz,
because the gate of Xmfb draws its current from ref, which then presents about 580 ohm. The
testbench therefore adds a current injection at the same break and combines the two by
Middlebrook's method, which agrees with the voltage injection within 0.3 degrees on 1 pF.

4. Fix
------
Xccomp keeps its 1 pF and is placed behind Xrcomp, rppd 1 um by 2 um (584 ohm at typ, 532
at bcs and 635 at wcs), which puts a zero near 270 MHz. The stability testbench gives 71.3
degrees at tt, 79.3 at ss_hot, 73.2 at ss_cold and 63.7 at ff_cold, and 70.5 to 76.0 at the
four crossings. nbias settles 5.6 to 20.1 ns after a 1 ns ramp, against 6.0 to 19.2 ns on
1 pF alone, and the LO is ready 13.3 to 27.6 ns after the start of the 10 ns ramp. Each of
these figures is from signoff sim on the fixed circuit, bias from its schematic and core from
its loaded extraction.

Xrcomp takes a mismatch draw of its own and moves every later draw, so the samples of the
mismatch rows differ from the runs before it. In the CI run of commit aeaa9d1 the least gap
under mismatch is -2.05 ps at tt and -3.08 ps at ss_cold, against -2.96 and -3.04 ps in the CI
run of commit a7a56f9.
