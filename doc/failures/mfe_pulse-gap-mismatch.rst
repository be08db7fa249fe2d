LO gap mismatch
===============

1. Failure
----------
With the drivers first sized for a flat gap, the nominal gap at tt was 1.2 ps, and 12
mismatch samples of the lopath testbench fell to -7.8 ps. The spread per pair of adjacent
phases was 2.5 to 4.2 ps (one standard deviation), so about 9 ps of nominal gap is needed
for the 30 samples of lo_gap_mismatch to stay above zero.

2. Cause
--------
The kit's mismatch model draws, for every device, a width error of 4 nm and a length error of
2 nm besides the threshold error that falls with area. At L = 0.13 um the length error alone
moves the drive by about 1.5%, whatever the width, so widening a device does not reduce it.
Four times the width in the first two converter stages, or three times in the taper and
output stages, left the spread unchanged (3.5 to 4.0 ps and 2.8 to 4.4 ps per pair). Splitting
devices into parallel instances does reduce it, because each instance takes its own draw.
Splitting every converter and pulse device in four gave 1.4 to 3.0 ps, and splitting the
pulse block alone gave no change, so the converters set most of the spread.

3. Fix
------
Every converter device is two devices of the former size in parallel, which gave 2.1 to
3.4 ps per pair for 0.75 mW more at tt. The pulse drivers are sized for a nominal gap of
about 9 ps at tt and 8 ps at ff_cold on the extracted core, and a row of the project runs
the 30 samples at ff_cold, the corner with the least nominal gap. The sign-off run of commit
bcd4fd6 gave a least gap of 2.12 ps over the 30 samples at tt and 3.03 ps at ff_cold.

4. Run
------
Scratch copies of the lopath deck with the kit's mismatch libraries and seeds 1 to 12, run
at tt on the schematic with 12 fF on each gate line.
