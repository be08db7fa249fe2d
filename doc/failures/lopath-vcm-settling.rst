vcm still settling in the lopath testbench
==========================================

1. Failure
----------
The R_sw rows read the switch resistance at the mean vcm of the lopath run, and that vcm was
still moving. At tt it fell from the operating point of 0.260 V to 0.204 V within 1 ns of the
LO start and had climbed back only to 0.234 V at 12 ns and 0.242 V at 16 ns. At ss_cold with
vddlo 0.12 V above vdd, r_sw_vddlo_high read 5.497 ohm against its floor of 5.5 ohm, at a
vcm of 0.178 V.

2. Cause
--------
The bench tied the RF and the four IF ports of the switches to vcm through 50 ohm each, so
the gate kick-back of the switches went straight into the replica follower and its 10 pF.
The recovery was still not complete after 16 ns, and its mechanism was not studied further.
In the IP the ports reach vcm through 20 and 5 kohm feeds, so the follower sees little of the
kick-back.

3. Fix
------
The 50 ohm ports now end on a copy of vcm from a controlled source in the bench, so vcm
stays at its operating point through the run. The LO pulses then settle within 0.05 ps of
gap by 6.5 ns at tt and 7.3 ns at ss_cold, and the bench keeps eight cycles after 7 ns in
place of 12 ns. Steps of at most 2 ps in place of 1 ps cut the run time from 53 to 30 CPU
seconds and moved the gap by 0.02 ps, the window by 0.01% and the edge by 0.1 ps.

4. Run
------
``signoff sim signoff/mixer.toml lopath --corner tt,ss_cold --samples 0`` on the loaded
extraction of commit f03373c, with the old and the new bench. Settling was read from copies
of the run decks that keep the whole transient. The table below gives the figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - vcm tt / ss_cold (V)
     - R_sw tt / ss_cold (ohm)
     - gap tt / ss_cold (ps)
     - window tt / ss_cold (%)
     - r_sw_vddlo_high at ss_cold (ohm)
   * - ports at vcm, 12 ns
     - 0.239 / 0.107
     - 6.05 / 6.09
     - 4.56 / 4.91
     - 21.86 / 20.55
     - 5.497
   * - ports at a copy of vcm, 7 ns
     - 0.260 / 0.120
     - 6.44 / 6.36
     - 4.57 / 4.97
     - 21.67 / 20.35
     - 5.856

The gap does not depend on vcm, but the conduction level does, so the window reads 0.2%
less at the settled vcm.

5. Shorter run
--------------
With the replica bias of commit ce7a62f the pulses settle sooner. Copies of the lopath run
decks of the CI run of that commit (loaded extraction) kept the transient from 2 to 14 ns,
and the figures were read from five-cycle and eight-cycle slices started every nanosecond.
From a 6 ns start on, the gap and the edge moved by under 0.01 ps and the window and the peak
by under 0.01%, at tt and at ss_cold. From a 5 ns start the gap at ss_cold read 0.09 ps low.
Five cycles read every figure as eight do, and LO power within 0.02 mW.

The bench now settles for 6 ns and keeps five cycles, with steps of at most 3 ps. The table
below compares the 3 ps steps with 2 ps steps on the same 6 ns, five-cycle run. A run at tt
took 17 s against 36 s before, both on the loaded machine.

.. list-table::
   :header-rows: 1

   * - Steps
     - gap tt / ss_cold (ps)
     - window tt / ss_cold (%)
     - edge tt / ss_cold (ps)
     - peak tt / ss_cold (%)
   * - 2 ps
     - 4.544 / 4.470
     - 21.611 / 21.074
     - 24.89 / 37.39
     - 104.86 / 104.49
   * - 3 ps
     - 4.528 / 4.515
     - 21.597 / 21.062
     - 25.07 / 37.50
     - 104.77 / 104.40

The coarser steps read the window and the peak lower and the edge slower, so the rows that
hold them err on the strict side.
