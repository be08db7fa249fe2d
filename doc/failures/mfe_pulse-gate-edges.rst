LO gate edges on the loaded core
================================

1. Failure
----------
On the loaded extraction the LO path of commit ce7a62f missed the row lo_edge at every corner
but ff_cold. The slowest 20-80% edge at the switch gates was 24.9 ps at tt, 39.8 ps at ss_hot
and 37.4 ps at ss_cold against 20 ps, and the rising edge was the slower one (39.7 ps rise and
29.3 ps fall at ss_hot). The window at ss_hot and ss_cold was 21.15% and 21.07% against the
21.5% of lo_window (``signoff sim signoff/mixer.toml lopath --corner C --samples 0``, loaded
extraction, the CI run of that commit).

2. Cause
--------
Every stage of the chain was slow at ss_hot, not only the last one. The 20-80% edges of the
inner nodes were read from a scratch copy of the lopath deck at ss_hot that saves them, with
the loaded extraction of ce7a62f. They are given in the table below.

.. list-table::
   :header-rows: 1

   * - Node
     - rise (ps)
     - fall (ps)
   * - converter output (ip)
     - 41.6
     - 39.3
   * - first buffer stage (PMOS 10.25 um)
     - 110.2
     - 46.2
   * - second buffer stage, into two NAND inputs and the ring
     - 88.4
     - 71.3
   * - NAND2 output
     - 59.0
     - 72.6
   * - switch gate
     - 39.7
     - 29.2

The NAND2 output carried 174 um of driver gate and 236 um of its own drains through a stack of
20 um effective width. It fell in 72.6 ps and, inside the pulse, came no lower than 0.16 V.
The last stage alone, driven from an ideal ramp into a 175 um switch gate and 80 fF, rises in
21.7 ps from a 5 ps ramp and in 23.1 ps from a 40 ps ramp at ss_hot (scratch deck, schematic
devices with the layout allowance). Most of the 39.7 ps is therefore the slope of its input.

One NAND PMOS never drives an edge. Input b of each NAND ends the pulse by falling, and input a
falls a quarter period later, when the output is already high. The 98 um PMOS of input a only
held a level, yet it loaded each buffer output with 98 um of gate and each NAND output with
98 um of drain.

3. Trials
---------
Every trial ran on the tree of this branch with the core redrawn and extracted for its sizes
(``make extract``, then ``signoff sim signoff/mixer.toml lopath -j 3 --corner
tt,ss_hot,ss_cold,ff_cold --samples 0``), loaded extraction. Rise and fall were split from the
lopath record of the same runs, 20-80% of vddlo, slowest of the four phases. The sizes of
each trial are given in the first column as buffer stage 1 N/P, buffer stage 2 N/P, NAND
PMOS a, NAND PMOS b, NAND stack a/b and driver N/P, in um. Each figure is given as tt / ss_hot /
ss_cold / ff_cold.

.. list-table::
   :header-rows: 1

   * - Sizes (um)
     - gap (ps)
     - window (%)
     - edge rise, fall (ps)
     - peak (%)
     - LO power tt (mW)
   * - 11/10.25, 36/40, 98, 98, 40/40, 58/116 (ce7a62f, CI run)
     - 4.5 / 7.0 / 4.5 / 6.4
     - 21.61 / 21.15 / 21.07 / 21.67
     - 24.9, 18.0 / 39.7, 29.3 / 37.4 (slowest) / 17.5 (slowest)
     - 105 / 102 / 105 / 104
     - 23.67
   * - 11/10.25, 36/40, 60, 60, 80/80, 58/116
     - -50.1 / -88.0 / -86.0 / -29.7
     - 32.04 / 39.42 / 38.52 / 28.61
     - 20.5, 21.6 / 31.0, 33.0 / 28.8, 31.3 / 14.4, 14.6
     - 105 / 105 / 107 / 105
     - 24.44
   * - 11/10.25, 36/40, 6, 98, 56/56, 58/116
     - -21.1 / -41.9 / -42.1 / -11.4
     - 26.67 / 30.81 / 30.39 / 25.16
     - 23.0, 16.9 / 33.8, 26.5 / 31.3, 25.0 / 16.3, 12.1
     - 107 / 108 / 110 / 106
     - 22.46
   * - 11/17, 36/40, 6, 98, 56/56, 58/136
     - 12.6 / 32.4 / 30.4 / 10.2
     - 20.28 / 16.42 / 16.30 / 21.12
     - 20.4, 18.5 / 33.0, 29.6 / 31.2, 27.8 / 14.4, 13.1
     - 106 / 100 / 103 / 105
     - 23.10
   * - 11/16, 36/52, 6, 98, 56/56, 58/136
     - -6.7 / -11.3 / -12.9 / -2.1
     - 23.95 / 24.94 / 24.78 / 23.46
     - 21.2, 18.1 / 30.9, 28.6 / 28.7, 27.0 / 14.9, 12.9
     - 106 / 106 / 109 / 105
     - 23.62
   * - 11/18, 36/52, 6, 98, 56/56, 58/136
     - 0.7 / 4.2 / 2.3 / 2.6
     - 22.56 / 22.00 / 21.89 / 22.57
     - 20.6, 18.3 / 30.1, 29.1 / 28.0, 27.5 / 14.5, 13.0
     - 106 / 105 / 108 / 105
     - 23.67
   * - 11/18, 44/52, 6, 98, 56/56, 58/136
     - 7.0 / 16.7 / 13.8 / 7.2
     - 21.38 / 19.62 / 19.68 / 21.71
     - 20.2, 18.4 / 30.2, 29.1 / 28.0, 27.6 / 14.3, 13.0
     - 106 / 104 / 107 / 105
     - 23.87
   * - 11/18, 36/52, 40, 98, 56/56, 58/136
     - 3.1 / 9.8 / 7.7 / 4.5
     - 22.07 / 20.87 / 20.79 / 22.18
     - 20.8, 18.6 / 31.3, 29.9 / 29.1, 28.3 / 14.6, 13.3
     - 105 / 104 / 106 / 105
     - 24.39
   * - 11/18.5, 36/52, 6, 98, 56/56, 58/136
     - 2.6 / 8.5 / 6.2 / 3.9
     - 22.19 / 21.18 / 21.13 / 22.33
     - 20.5, 18.3 / 30.1, 29.2 / 27.9, 27.6 / 14.4, 13.1
     - 106 / 105 / 107 / 105
     - 23.67
   * - 11/18, 36/52, 6, 84, 56/56, 64/136
     - -3.2 / -2.7 / -4.7 / 0.3
     - 23.29 / 23.30 / 23.20 / 23.00
     - 21.1, 18.1 / 30.6, 28.8 / 28.5, 27.2 / 14.8, 12.9
     - 105 / 105 / 108 / 105
     - 23.40
   * - 11/18.5, 36/52, 6, 84, 56/56, 72/136
     - 0.9 / 5.8 / 3.2 / 3.1
     - 22.53 / 21.71 / 21.73 / 22.48
     - 21.1, 17.3 / 30.8, 27.5 / 28.7, 26.0 / 14.8, 12.4
     - 105 / 105 / 107 / 105
     - 23.64
   * - 15/18.5, 36/52, 6, 84, 56/56, 72/136
     - -13.2 / -22.8 / -24.1 / -6.5
     - 25.18 / 27.16 / 26.96 / 24.28
     - 22.1, 17.0 / 32.5, 26.6 / 30.3, 25.1 / 15.6, 12.1
     - 106 / 107 / 109 / 105
     - 23.83
   * - 11/18.5, 36/52, 6, 84, 64/64, 72/136
     - -3.7 / -3.8 / -5.8 / -0.0
     - 23.44 / 23.57 / 23.48 / 23.10
     - 20.7, 17.4 / 30.1, 27.6 / 28.0, 26.0 / 14.5, 12.4
     - 105 / 105 / 107 / 104
     - 24.12
   * - 11/19, 36/52, 6, 84, 56/56, 72/152
     - 1.0 / 8.8 / 6.1 / 3.0
     - 22.50 / 21.11 / 21.14 / 22.49
     - 20.7, 18.0 / 30.5, 28.7 / 28.3, 27.1 / 14.6, 12.8
     - 105 / 104 / 107 / 105
     - 24.19
   * - 11/18.5, 36/52, 6, 84, 56/56, 72/112
     - 3.7 / 8.2 / 5.7 / 5.0
     - 22.00 / 21.26 / 21.26 / 22.13
     - 22.0, 16.5 / 32.3, 26.0 / 30.2, 24.5 / 15.2, 11.8
     - 105 / 104 / 107 / 105
     - 22.97
   * - 11/18.25, 36/52, 6, 84, 56/56, 72/112
     - 2.9 / 6.6 / 4.1 / 4.5
     - 22.15 / 21.57 / 21.57 / 22.22
     - 22.1, 16.4 / 32.4, 26.0 / 30.3, 24.5 / 15.3, 11.8
     - 105 / 105 / 107 / 105
     - 22.97
   * - 11/19, 36/60, 6, 84, 56/56, 72/112
     - -1.7 / -2.6 / -4.7 / 1.5
     - 23.01 / 23.31 / 23.25 / 22.78
     - 22.6, 16.3 / 33.0, 25.8 / 30.9, 24.4 / 15.6, 11.7
     - 105 / 105 / 107 / 105
     - 23.23

4. Fix and what is left
-----------------------
The design takes the sizes 11/18.25, 36/52, 6, 84, 56/56 and 72/112 um. Input a of the NAND
keeps a 6 um PMOS, which unloads each buffer output by 92 um of gate, and the gap is set
for a window of 21.5% at the slow corners rather than for 5 ps at tt. The trials above ran
the lopath testbench as it was before it was shortened to a 6 ns settle with 3 ps steps. The
table below gives the figures of the CI run of commit a7a56f9, loaded extraction, with the
testbench as it is now.

.. list-table::
   :header-rows: 1

   * - Corner
     - gap (ps)
     - window (%)
     - edge (ps)
     - peak (%)
     - LO power (mW)
   * - tt
     - 2.89
     - 22.13
     - 22.3
     - 105.2
     - 22.97
   * - ss_hot
     - 6.56
     - 21.57
     - 32.5
     - 104.5
     - 17.40
   * - ss_cold
     - 4.15
     - 21.56
     - 30.4
     - 106.6
     - 17.60
   * - ff_cold
     - 4.55
     - 22.18
     - 15.6
     - 104.6
     - 29.04

With vddlo 0.12 V below the other supplies the window is 21.54% at ss_hot and ss_cold. The
30 mismatch samples of the same run at each of three corners are summarized below. Every
sample peaks above 104% of vddlo, where the sizes before let one sample at ss_cold stop at
93.1%.

.. list-table::
   :header-rows: 1

   * - Corner
     - least gap (ps)
     - gap sigma (ps)
     - samples below 0 ps
     - least window (%)
     - samples below 20%
     - least peak (%)
   * - tt
     - -2.96
     - 1.49
     - 10
     - 20.07
     - 0
     - 104.88
   * - ss_cold
     - -3.04
     - 2.65
     - 13
     - 17.35
     - 14
     - 104.37
   * - ff_cold
     - 0.34
     - 1.09
     - 0
     - 20.90
     - 0
     - 104.28

The gap sigma is that of the least of the four gaps of each sample. The row lo_edge stays
missed at tt, ss_hot and ss_cold. The last stage alone rises in about 22 ps at ss_hot from an
ideal ramp, so 20 ps there needs a last stage at a fan-out well under one and a faster
NAND, which LO power at tt (1 mW left) does not allow. The rows lo_gap_mismatch,
lo_gap_mismatch_ss and lo_window_mismatch stay missed, with the spread set by the buffers as
the note "Phase buffer share of the LO gap spread" found.
