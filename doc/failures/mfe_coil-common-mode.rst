Coil of 12 nH breaks the common-mode bound
==========================================

1. Failure
----------
A 12 nH coil saves about 0.3 dB of coil loss against 8 nH, so it was tried first for the
slow corners. With each IF node loaded by one off switch and the bank, the tank testbench at
tt gave a common-mode impedance per node of 69.4 ohm at 7.3 GHz (70.5 ohm at ss_cold), against
the 50 ohm that the n = -2 alias allows, and 101 ohm at 8 GHz. The node resonates in common
mode at 9.4 GHz.

2. Cause
--------
Each node sees the coil's common-mode inductance, Lhalf (1 - k), which is 0.67 nH at 12 nH,
in parallel with about 0.43 pF of switch drain, bank junction and wire. That resonance
lies at 9.4 GHz, close enough to 7.3 GHz to raise the impedance there 1.8 times above the
bare inductance.

3. Fix
------
The coil is 10 nH (0.56 nH in common mode) and the fixed bank part is 2 x 310 fF. The tank
testbench now gives these figures per node, worst over codes 0, 16 and 31.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.3 GHz (ohm)
     - 3.5 GHz (ohm)
     - 7.3 GHz (ohm)
     - CM resonance (GHz)
     - Trim code
   * - tt
     - 29.9
     - 11.3
     - 47.0
     - 10.3
     - 16
   * - ss_hot
     - 27.2
     - 11.6
     - 46.4
     - 10.45
     - 10
   * - ss_cold
     - 27.3
     - 11.6
     - 46.2
     - 10.45
     - 10
   * - ff_cold
     - 33.3
     - 11.0
     - 44.3
     - 10.6
     - 24

4. Run
------
signoff sim signoff/mixer.toml tank, one corner at a time, on the schematic. The 12 nH figures
come from the same testbench with the coil at 3.3333 nH and 4.64 ohm per half and the fixed
part at 2 x 228 fF.
