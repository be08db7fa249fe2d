LO gap under mismatch on the loaded core
========================================

1. Failure
----------
On the loaded extraction the 30 mismatch samples of the lopath testbench gave a least gap of
-2.68 ps at tt and -10.08 ps at ss_cold, and one sample at ss_cold peaked at 83.0% of vddlo
with a window of 10.8% (``signoff sim signoff/mixer.toml lopath --corner tt,ff_cold,ss_cold``,
commit ef12170). The nominal gap was 4.57 ps at tt and 4.97 ps at ss_cold.

2. Cause
--------
Each gap compares the rising edge of one phase with the falling edge of its neighbour. The
spread was split by group, with the PDK's mismatch turned off (mm_ok=0) on every device
outside the group, 10 samples at tt on copies of the sign-off decks. The table below gives
the spread of the gap per pair of phases.

.. list-table::
   :header-rows: 1

   * - Mismatch only in
     - sigma per pair (ps)
     - least gap (ps)
   * - CML latches and their loads (6 samples)
     - 0.05
     - 4.48
   * - CML output buffers
     - 0.14
     - 4.41
   * - converter first stage (coupling cap, feedback resistor, self-biased inverter)
     - 1.28
     - 1.67
   * - converter gain, taper, tie and output stages
     - 1.39
     - 0.94
   * - pulse block in the core
     - 2.83
     - -1.18
   * - whole divider (8 samples)
     - 1.94
     - 1.53

The CML stages hardly count, because an offset shared by a differential pair moves a line and
its complement alike. The pulse block sets most of the spread. The PDK draws a gate-length
error of 2 nm for every device whatever its width, so every buffer, NAND and driver adds a
fixed share of delay error, and a wider device does not reduce it. The earlier finding that
the converters dominate (note "LO gap mismatch") was made on an earlier chain, simulated as
its schematic with 12 fF on each gate line.

3. Trials
---------
The converters were changed against the spread of the divider alone (8 samples, mismatch
only in the divider, the same seeds each time). Every trial ran on the loaded extraction
with the divider from its schematic. The table below gives the nominal figures from the
lopath testbench and that spread.

.. list-table::
   :header-rows: 1

   * - Converter
     - gap tt / ss_cold (ps)
     - window tt / ss_cold (%)
     - lo_power tt (mW)
     - divider sigma (ps)
   * - before (ef12170)
     - 4.57 / 4.97
     - 21.67 / 20.35
     - 23.83
     - 1.94
   * - second stage AC-coupled and self-biased
     - 2.20 / not run
     - 22.12 / not run
     - 23.87
     - 3.68, with every device mismatched (8 samples)
   * - second half of each output stage driven from the complement's gain stage
     - 5.41 / 5.74
     - 21.52 / 20.20
     - 24.06
     - 2.64, with every device mismatched (7 samples)
   * - stages 1 and 2 at L = 0.2 um, coupling caps 6 x 6 um
     - 4.48 / not run
     - 21.68 / not run
     - 24.05
     - 1.61
   * - taper ties doubled
     - 2.97 / 2.09
     - 21.97 / 20.94
     - 24.06
     - 1.25
   * - output ties 1/2 um per half
     - 4.50 / 5.13
     - 21.68 / 20.32
     - 24.14
     - 1.15
   * - output ties 0.75/1.5 um, taper ties 0.6/1.2 um, CML output buffers at 3 x nbias
     - 4.54 / 4.53
     - 21.68 / 20.46
     - 23.68
     - 1.23

4. Fix and what is left
-----------------------
The last row was taken. Output ties pull each converter output onto the falling edge of its
complement, as the taper ties already did one stage earlier, and the CML output buffers run
at 3 x nbias into 2.5 kohm to pay for them. The divider spread fell from 1.94 to 1.23 ps and
LO power at tt by 0.15 mW. Over the 30 samples the runt at ss_cold is gone (least peak 95.2%
against 83.0%) and the least window rose at every corner, while the least gap did not
improve, because the pulse block keeps about 2.8 ps of spread per pair at tt (30-sample runs
of the decks, bias of commit ef12170).

A gap that holds 30 samples needs about three times that spread as nominal gap, about 9 ps
at tt and, with 5.8 ps of spread at ss_cold, about 17 ps there. The window falls about one
for one with the gap, so ss_cold would lose about 2.3% of window against the 21.5% floor of
lo_window. The gap mismatch rows stay open in signoff/pending with their figures.
