Trim range short at the fast corner
===================================

1. Failure
----------
With the first bank (28 fF per side for bit 0) the trim search picked code 15 at tt, 7 at
ss_hot and ss_cold, and 26 at ff_cold. Only five codes were left above the fast corner.

2. Cause
--------
In the PDK corner library cap_cmim moves by 10% either side of typical (``cap_bcs`` 0.9,
``cap_wcs`` 1.1), which is 20% between the two, not 10%. The first bank was sized for half of
that spread.

3. Fix
------
Bit 0 and every bit above it were raised by 15% (32 fF per side, switch widths in the same
ratio), and the fixed part was lowered to 2 x 434 fF to hold code 16 at tt. The search now
picks 16 at tt, 8 at ss_hot and ss_cold, and 25 at ff_cold.

4. Run
------
The scratch deck that includes the trim search with other circuitry, run at tt, ss_hot,
ss_cold and ff_cold with the first bank.
