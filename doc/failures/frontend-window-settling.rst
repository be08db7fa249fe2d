Windows opened before the filter settled
========================================

1. Failure
----------
The frontend and match testbenches took their 10 ns window from 60 ns, and the blocker
searches took their reference from 60 to 70 ns while the levels ran from 60 to 160 or 260 ns.
At 60 ns the acoustic filter still rings at its band edges, so the loss read 0.012 dB low at
tt and 0.023 dB low at ss_cold, and the swing of the reading between neighbouring starts was
up to 0.12 dB. In the blocker searches the difference in settling between the reference and
the level windows was read as desensitization.

2. Cause
--------
Two transients overlap after the LO starts. The filter's band-edge resonances ring with
time constants of 14 to 21 ns. The DC levels of the IF and RF nodes then drift through the
rhigh feeds of vcm (5 kohm into the 34 pF centre-tap decoupling, 20 kohm into the 18 pF DC
block), with fitted time constants of 230 to 370 ns at tt and longer at ss_cold. The drift
moves the loss by about 0.003 dB per 100 ns after 100 ns, which no affordable window start
removes.

3. Fix
------
Every window starts at 100 ns: the frontend window from 100 to 110 ns, both match runs on
the same window, and the blocker reference and levels from 100 to 150 ns at 130 MHz and to
200 ns at 65 MHz. The reference and the levels of each search share one window, so the
settling that is left cancels in the desensitization. Both searches take a four-term
Blackman-Harris window, because the two IF tones then lie 6.5 bins apart, outside its 4-bin
main lobe, where coherent windows would need 100 and 200 ns.

4. Run
------
Copies of the frontend testbench deck with ``tran 1p 300n 20n 2p``, at tt and ss_cold, on
the schematic with the merged extraction of the core, the 10 nH coil and the top-level wiring
resistance. The conversion loss of the I path (conv_loss_db), its Q twin and S11 were
computed over a 10 ns window whose start was stepped by 1 ns from 20 to 290 ns, and compared
with their mean over the starts from 260 to 290 ns. The table below gives the figures at the
old and the new start and the first start after which each stays within 0.02 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Start 60 ns (dB)
     - Start 100 ns (dB)
     - Settled (dB)
     - Within 0.02 dB from (ns)
   * - tt
     - conv_loss_db
     - 9.537
     - 9.546
     - 9.550
     - 60
   * - tt
     - conv_loss_q_db
     - 9.505
     - 9.539
     - 9.531
     - 89
   * - tt
     - s11_db
     - -10.611
     - -10.608
     - -10.616
     - 72
   * - ss_cold
     - conv_loss_db
     - 10.267
     - 10.299
     - 10.290
     - 89
   * - ss_cold
     - conv_loss_q_db
     - 10.237
     - 10.308
     - 10.307
     - 90
   * - ss_cold
     - s11_db
     - -10.543
     - -10.547
     - -10.547
     - 85

Each run took 14 CPU minutes for 300 ns. With the start at 100 ns a frontend run costs
about 5 CPU minutes at tt, a match run about 10, and a blocker search of three levels and
the reference about 19 (1128 s at 130 MHz and 1115 s at 65 MHz, tt). A search that needs all
four levels costs about 24 CPU minutes.
