Blocker searches read a mixing product as desensitization
=========================================================

1. Failure
----------
The 130 MHz blocker search read the small tone over a 50 ns Blackman-Harris window from
100 ns. At 0 dBm it read 1.34 dB of desensitization at tt, and blocker_130m came out at
-1.22 dBm (CI run of commit ce7a62f). A copy of the deck with the window from 60 ns read 0.61
dB at the same level.

2. Cause
--------
The switches mix every LO harmonic with the blocker and its harmonics. With the blocker at
3.63 GHz the products 2 fb - 3 fLO (1.56 GHz) and 2 fRF - 2 fb + fLO (1.64 GHz) fall 40 MHz
from the tone IF, 2 bins off in 50 ns and inside the 4-bin main lobe of the window. They beat
with the tone, so the reading swung with the window start over a 25 ns period. On 300 to
400 ns copies of the run at tt the 50 ns reading moved between -0.5 and +2.0 dB of
desensitization at 0 dBm as the start moved from 50 to 110 ns. The post script checked only
the blocker and its IF against the main lobe.

3. Fix
------
The post script now lists the mixing products of up to three times the blocker, twice the
tone and the seventh LO harmonic, and refuses a window whose main lobe holds any of them.
The 130 MHz search takes a 100 ns window, which puts both products on the first null, 4 bins
off. The nearest product of the 65 MHz search, its blocker IF, stays 6.5 bins off in 100 ns.

The reference and the levels share the window, so the window now opens at 50 ns in both
searches. Both searches start at 0 dBm, and the second level is aimed at 1.2 dB from the
first, so that two levels bracket the 1 dB point.

4. Run
------
Copies of the blocker run decks of the CI run of commit ce7a62f (loaded extraction of the
core, other blocks from the schematic) kept one blocker-free and one blocker transient to
300 or 400 ns. The desensitization was read over a 100 ns Blackman-Harris window stepped
through the record. The table below gives it for three window starts.

.. list-table::
   :header-rows: 1

   * - Blocker, corner
     - start 50 ns (dB)
     - start 100 ns (dB)
     - start 150 ns (dB)
   * - 130 MHz, 0 dBm, tt
     - 0.666
     - 0.669
     - 0.677
   * - 130 MHz, 0 dBm, ss_cold
     - 0.568
     - 0.572
     - 0.575
   * - 65 MHz, +2 dBm, tt
     - 0.994
     - 1.005
     - 1.034

The reading still creeps up with the start, as the DC levels of the RF and IF nodes move
through the vcm feeds with time constants of 200 to 400 ns. Between the 50 ns and the 150 ns
start it moves by 0.01 dB at 130 MHz and 0.04 dB at 65 MHz, about 0.05 and 0.2 dB of blocker
level at the 1 dB point.

The changed decks were run at tt (``signoff sim signoff/mixer.toml blocker --corner tt
--samples 0`` and the same for blocker65, loaded extraction of the core of commit 8e21514,
other blocks from the schematic). The 130 MHz search read 0.666 dB at 0 dBm and 1.272 dB at
+2.56 dBm, for a 1 dB point of +1.61 dBm. The 65 MHz search read 0.603 dB at 0 dBm and
1.280 dB at +2.98 dBm, for +2.01 dBm. Each search took 7.5 minutes of CPU time with two
levels.
