LO chain on the loaded core
===========================

1. Failure
----------
Magic writes every extracted device with pre_layout=0, which drops the PDK's allowance for
the fringe between gate, contacts and first metal. The merged extraction now keeps
pre_layout=1 on every MOS device. On that loaded core the LO chain of the earlier sign-off
failed at ss_cold. The NAND could not carry the 25% pulse into the last driver stage, the
gates peaked at 90% of vddlo with 46 ps edges, and the conduction window fell to 14.0%
(``signoff sim signoff/mixer.toml lopath --corner ss_cold --samples 0``, loaded extraction,
bias reference already of rppd). At tt the same chain took 24.5 mW.

2. Cause
--------
The allowance adds about a third to every gate and drain in the core. The NAND drove the
last stage at a fan-out of about eight through its NMOS stack, and at ss, -20 C and 1.08 V
its falling edge no longer reached the rail inside the pulse. The PDK's devices are slow at
that corner. An inverter chain there has 20-80% edges of about 20 ps at fan-out one, 33 ps
at fan-out two and 47 ps at fan-out three (scratch decks, schematic devices with the
allowance).

3. Trials
---------
A structure with the AND at the front and a three-stage taper was reviewed first and not
built (design review, section 6). Its narrow pulse shrank to nothing at the slow corners,
as the note "Pulse collapse in a long driver chain" had found for an earlier cut.

The chain of phase buffers, NAND2 and last driver was then re-sized. Trials ran on a scratch
copy of the tree with the core redrawn and extracted for each size set (``make extract``,
then ``signoff sim signoff/mixer.toml lopath --corner C --samples 0``), loaded extraction.
Widths are N/P in um, the NAND figure is each device.

.. list-table::
   :header-rows: 1

   * - Buffer 1, buffer 2, NAND, driver
     - CML tail mirror (um)
     - gap tt / ss_cold (ps)
     - window tt / ss_cold (%)
     - edge ss_cold (ps)
     - LO power tt (mW)
   * - 11/10.25, 33/41, 40/91, 65/130
     - 21
     - -3.2 / -8.0
     - 23.3 / 23.1
     - 36.3
     - 24.7
   * - 11/10.25, 37.4/41, 40/100, 65/130
     - 21
     - 6.3 / 9.2
     - 21.6 / 19.8
     - 37.3
     - 25.1
   * - 11/10.25, 31.8/35, 34/85, 55/110
     - 21
     - 12.8 / 36.3 (peak 86%)
     - 20.1 / 13.3
     - 54.0
     - 22.9
   * - 11/10.25, 37.4/41, 40/100, 60/120
     - 15
     - 5.6 / 6.6
     - 21.7 / 20.2
     - 37.3
     - 24.2
   * - 11/10.25, 36/40, 40/98, 58/116
     - 16
     - 4.5 / 4.7
     - 21.9 / 20.6
     - 37.3
     - 24.0

A chain 15% lighter than the second row collapsed again at ss_cold, so the design sits close
to the cliff at about 24 mW. Every knob that shifts the gap moves it about twice as far at
ss_cold as at tt, except the NAND PMOS against the PMOS of the first buffer stage, which
share the tracking. The last row was taken, with the tail mirror at 15 um.

4. Three views of the final design
----------------------------------
The final design, with the sizes of the note "LO gate edges on the loaded core", was
simulated three ways at tt and ss_cold. The schematic of the core ran with ``signoff sim
signoff/mixer.toml lopath --corner tt,ss_cold --samples 0 --schematic`` and the same for the
frontend. Magic's extraction with pre_layout=0 on every device ran as the merged netlist with
the flag set back, in a scratch copy of the tree. The loaded extraction is that of the CI run
of commit a7a56f9. All three ran on the cells of that commit. LO power is the frontend figure.

.. list-table::
   :header-rows: 1

   * - Core simulated as
     - tt: loss, S11, LO power
     - tt: window, gap, edge, peak
     - ss_cold: loss, S11
     - ss_cold: window, gap, edge, peak
   * - schematic
     - 9.18 dB, -12.4 dB, 19.1 mW
     - 22.8%, 2.2 ps, 18.3 ps, 106%
     - 9.15 dB, -12.1 dB
     - 22.5%, 2.3 ps, 25.3 ps, 109%
   * - extraction, pre_layout=0
     - 9.17 dB, -11.2 dB, 18.0 mW
     - 22.7%, 2.6 ps, 17.0 ps, 104%
     - 9.13 dB, -11.1 dB
     - 22.5%, 2.1 ps, 24.0 ps, 107%
   * - extraction, pre_layout=1
     - 9.46 dB, -10.2 dB, 22.9 mW
     - 22.1%, 2.9 ps, 22.3 ps, 105%
     - 9.54 dB, -10.3 dB
     - 21.6%, 4.1 ps, 30.4 ps, 107%

The loaded extraction costs 0.3 to 0.4 dB of loss, 1 dB of S11 and 4.9 mW of LO power
against the light one, and it slows the gate edges by 5 to 6 ps. The earlier chain of this
note, of commit f03373c, gave 9.53 dB and 23.7 mW at tt and 10.01 dB at ss_cold on the
loaded extraction, with a window of 20.6% at ss_cold.

The configuration of the core alone simulates the light extraction with ideal phases. It
keeps a gap of 0.59 ps at ss_cold, and overlaps its pulses by 0.89 ps at the crossing
ss_cold_high (document "Corner crossings"). The loaded extraction is the one that every row
of the front end reads.

5. Fix and what is left
-----------------------
The chain of this note, with its last stage at 58/116 um, the NAND at 40/98 um and the phase
buffers at 11/10.25 and 36/40 um, was taken first. The divider lost its CML clock buffer, its
CML loads are rppd and the tail mirror is 15 um. Its edges at ss_cold stayed near 37 ps and
its window there near 20.6%. The sizes were then changed as the note "LO gate edges on the
loaded core" records, with a 6 um PMOS on the NAND input that never starts an edge. That
design meets lo_window at every corner and takes 22.9 mW at tt. The edges at the slow
corners stay at 30 to 33 ps against the 20 ps of lo_edge, and the gap under mismatch stays
open, both listed in signoff/pending.
