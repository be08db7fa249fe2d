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
The final design was simulated three ways at tt and ss_cold: the schematic of the core
(``signoff sim ... --schematic``), Magic's extraction with pre_layout=0 on every device (the
merged netlist with the flag set back, scratch copy), and the loaded extraction of the
sign-off run of commit f03373c. The frontend figures of the schematic are missing, because
both runs passed signoff's 30-minute limit on a loaded machine and were stopped. LO power is
the frontend figure, or the lopath one where marked.

.. list-table::
   :header-rows: 1

   * - Core simulated as
     - tt: loss, S11, LO power
     - tt: window, gap, edge, peak
     - ss_cold: loss, S11
     - ss_cold: window, gap, edge, peak
   * - schematic
     - not run to the end, 20.1 mW (lopath)
     - 22.0%, 6.8 ps, 20.4 ps, 106%
     - not run to the end
     - 21.1%, 7.3 ps, 26.9 ps, 108%
   * - extraction, pre_layout=0
     - 9.15 dB, -11.3 dB, 18.6 mW
     - 22.8%, 1.8 ps, 19.2 ps, 104%
     - 9.22 dB, -11.3 dB
     - 22.8%, -2.3 ps, 26.1 ps, 107%
   * - extraction, pre_layout=1
     - 9.53 dB, -10.3 dB, 23.7 mW
     - 21.9%, 4.6 ps, 25.1 ps, 105%
     - 10.01 dB, -10.9 dB
     - 20.6%, 4.9 ps, 37.3 ps, 105%

The window, gap and edge figures of this table and of the trials come from the lopath
testbench as it was then, with the switch ports tied to vcm. The testbench now holds vcm at
its operating point (note "vcm still settling in the lopath testbench"), and reads the window
0.2% lower, 21.67% at tt and 20.35% at ss_cold, with the gap and the edge unchanged within
0.1 ps.

The light extraction overlaps the pulses at ss_cold, so the configuration of the core alone,
which simulates it, misses its gap row there (-3.1 ps). The loaded extraction is the one that
every row of the front end reads.

5. Fix and what is left
-----------------------
The last stage is 58/116 um, about fan-out one on the loaded gate, the NAND 40/98 um and the
phase buffers 11/10.25 and 36/40 um. The divider lost its CML clock buffer, its CML loads
are rppd and the tail mirror is 15 um. LO power at tt is 23.7 mW on the loaded extraction.

The edges at ss_cold stay near 37 ps against the 20 ps of the row lo_edge, and the window
there stays near 20.6% against the 21.5% of lo_window, and conv_loss is 10.01 dB at
ss_cold and 10.18 dB at ss_hot. Under mismatch at tt the gap spread (sigma about 2.4 ps)
takes the least gap to -2.7 ps. Both need about 1.6 times the drive
of the last two stages, which costs about 4 mW at tt that the LO power limit does not leave.
Both rows are open in signoff/pending with these figures.
