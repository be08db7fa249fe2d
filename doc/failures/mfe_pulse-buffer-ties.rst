Phase buffer share of the LO gap spread
=======================================

1. Failure
----------
The 30 mismatch samples of the lopath testbench on the loaded extraction (commit ce7a62f,
``signoff sim signoff/mixer.toml lopath --samples 30``) gave a least gap of -2.43 ps at tt,
-8.92 ps at ss_cold and 1.39 ps at ff_cold. At ss_cold the least peak was 93.1% of vddlo and
the least window 14.85%. The rows lo_gap_mismatch_ss, lo_peak_mismatch and
lo_window_mismatch need at least 0 ps, 95% and 20% at every sample.

2. Cause
--------
The spread was split by group. On copies of the merged extraction, of the divider and of the
bias cell, the PDK's mismatch was turned off (mm_ok=0) on every device outside one group, and
10 samples were run at tt with the seeds of the sign-off run (scratch configuration, loaded
extraction of commit 8e21514). The table below gives the standard deviation of the gap of each
pair of adjacent pulses over the 10 samples, and the least gap. The nominal gap of these runs
was 4.54 ps.

.. list-table::
   :header-rows: 1

   * - Mismatch only in
     - sigma lo0-lo1 / lo1-lo2 / lo2-lo3 / lo3-lo0 (ps)
     - pooled sigma (ps)
     - least gap (ps)
   * - buffer first stage (Xp1, Xn1)
     - 2.56 / 2.72 / 2.06 / 1.32
     - 2.23
     - 0.10
   * - buffer second stage (Xp2, Xn2)
     - 0.81 / 1.28 / 2.11 / 1.87
     - 1.60
     - 1.88
   * - NAND2 (Xpa, Xpb, Xna, Xnb)
     - 0.97 / 1.64 / 1.20 / 1.18
     - 1.27
     - 2.13
   * - switch driver (Xpy, Xny)
     - 0.64 / 0.69 / 0.44 / 0.74
     - 0.64
     - 3.37
   * - divider and converters
     - 1.46 / 1.53 / 1.80 / 0.96
     - 1.47
     - 1.66
   * - every device
     - 3.46 / 2.96 / 2.21 / 3.53
     - 3.09
     - -2.43

The groups add in quadrature to 3.42 ps, near the 3.09 ps of the run with every device. The
first buffer stage sets the largest share. It is PMOS-light on purpose, so its slow rise
against its fast fall skews the duty of each buffered phase, and that skew holds the gap open
against the slow NMOS stack of the NAND. Each gap compares the rise of one buffered phase
with the fall of its complement, so the same slow edge carries the gate-length error of both
first-stage devices.

3. Trials
---------
Cross-coupled tie inverters were added between the first-stage nodes of complementary
buffers (mip and min, mqp and mqn) and, in some trials, between the buffer outputs (bip and
bin, bqp and bqn), as the divider already has on its converter outputs. The layout script
draws the tie devices in each chain and routes each node to the tie of its complement two
chains away. Four wirings were tried.

.. list-table::
   :header-rows: 1

   * - Wiring
     - Ties
     - Routing
   * - W1
     - first stage and outputs
     - ring tracks above the chains, tie columns over the full chain height, the
       first-stage column beside the column of its complement
   * - W2
     - first stage and outputs
     - as W1, columns regrouped so that no two neighbours carry complementary nodes
   * - W3
     - first stage and outputs
     - tie devices at the well edge, Metal4 tracks of 0.5 um across the chains there
   * - W4
     - first stage only
     - as W3 with tracks of 0.34 um

In W1 the first-stage column and its complement's column ran side by side for the whole
chain, 20 fF that swings both ways, and the wire on each first-stage node rose from 32 fF to
73 fF. W3 and W4 hold it to 50 fF and 48 fF. Trials marked "edited" changed the sizes in
copies of the schematic and of the merged extraction of the wiring given, so their wiring is
that of the drawn sizes. The others were drawn and extracted (``make extract``).

Every figure in the table below is from the lopath testbench on the loaded extraction
(``signoff sim CONFIG lopath --corner C --samples 0``, with CONFIG signoff/mixer.toml or a
scratch copy without the two rows at supplies apart, which leaves the figures at equal
supplies unchanged). Widths are in um, ties N/P, stages P/N, LO power at tt.

.. list-table::
   :header-rows: 1

   * - Trial
     - Ties, first stage / output
     - Stage 1, stage 2
     - gap tt / ss_cold (ps)
     - window tt / ss_cold (%)
     - edge tt rise / fall (ps)
     - LO power (mW)
   * - before (ce7a62f, CI)
     - none
     - 10.25/11, 40/36
     - 4.54 / 4.47
     - 21.61 / 21.07
     - 24.9
     - 23.67
   * - W1, drawn
     - 2.8/2.6, 7.2/8
     - 10.25/11, 40/36
     - 16.47 / not run
     - 19.21 / not run
     - 24.4 / 18.2
     - 26.63
   * - W1, drawn
     - 0.7/4.2, 1.6/9
     - 10.25/11, 40/36
     - 10.51 / not run
     - 20.37 / not run
     - 24.5 / 18.2
     - 25.77
   * - W2, drawn
     - 0.7/4.2, 1.6/9
     - 10.25/11, 40/36
     - 17.05 / not run
     - 19.14 / not run
     - 24.4 / 18.1
     - 24.64
   * - W2, edited
     - 0.7/4.2, none
     - 10.25/11, 40/36
     - 14.82 / not run
     - 19.57 / not run
     - 24.6 / 18.1
     - 24.18
   * - W2, edited
     - none, 1.6/9
     - 10.25/11, 40/36
     - 4.35 / not run
     - 21.43 / not run
     - 25.0 / 18.1
     - 24.55
   * - W2, edited
     - none, none
     - 10.25/11, 40/36
     - 0.42 / not run
     - 22.16 / not run
     - 25.7 / 18.1
     - 24.08
   * - W2, edited
     - 1.4/1.4, none
     - 10.25/11, 40/36
     - 4.10 / not run
     - 21.53 / not run
     - 25.2 / 18.0
     - 24.22
   * - W3, edited
     - 1.4/1.4, 3.6/4
     - 10.25/11, 40/36
     - 15.18 / not run
     - 19.65 / not run
     - 24.7 / 18.3
     - 24.87
   * - W3, edited
     - 2.8/2.8, 7.2/8
     - 10.25/11, 40/36
     - 25.47 / not run
     - 17.70 / not run
     - 24.8 / 18.2
     - 25.51
   * - W3, edited
     - 2.8/2.8, none
     - 10.25/11, 40/36
     - 9.14 / not run
     - 20.75 / not run
     - 25.0 / 18.2
     - 24.42
   * - W3, edited
     - 2.8/2.8, none
     - 10.25/11, 44/28
     - -11.44 / not run
     - 24.56 / not run
     - 27.2 / 18.2
     - 24.57
   * - W3, edited
     - 2/2, none
     - 10.25/11, 44/30
     - -9.57 / not run
     - 24.23 / not run
     - 27.1 / 18.2
     - 24.51
   * - W3, edited
     - 2.8/2.8, none
     - 10.25/11, 41/34.2
     - 4.81 / not run
     - 21.56 / not run
     - 25.4 / 18.2
     - 24.47
   * - W3, edited
     - 4/4, none
     - 10.25/11, 41/34.2
     - 6.89 / not run
     - 21.16 / not run
     - 25.2 / 18.2
     - 24.59
   * - W3, edited
     - 2.8/2.8, none
     - 10.25/11, 40/35
     - 7.99 / not run
     - 20.97 / not run
     - 25.1 / 18.2
     - 24.42
   * - W4 (0.5 um tracks), drawn
     - 2.8/2.8
     - 10.25/11, 41/34.2
     - 4.01 / 7.53
     - 21.73 / 20.37
     - 25.2 / 18.1
     - 24.12
   * - W4 (0.5 um tracks), edited
     - 2.8/2.8
     - 10.25/11, 40/34.2
     - 6.14 / 12.75
     - 21.33 / 19.34
     - 25.0 / 18.1
     - 24.06
   * - W4 (0.5 um tracks), edited
     - 2.8/2.8
     - 9.5/11, 40/34.2
     - 0.63 / not run
     - 22.36 / not run
     - 25.7 / 18.1
     - 24.12
   * - W4 (0.5 um tracks), edited
     - 2.8/2.8
     - 9.75/11, 40/36
     - 4.56 / 8.01
     - 21.63 / 20.28
     - 25.2 / 18.1
     - 24.12
   * - W4 (0.5 um tracks), edited
     - 2.8/2.8
     - 9.5/11, 40/36
     - 2.64 / not run
     - 21.98 / not run
     - 25.5 / 18.0
     - 24.14
   * - W4 (0.5 um tracks), edited
     - 3.6/2
     - 10.25/11, 40/36
     - 3.97 / 6.80
     - 21.74 / 20.49
     - 25.3 / 18.1
     - 24.13
   * - W4 (0.5 um tracks), edited
     - 4.2/1.4
     - 10.25/11, 40/36
     - 0.46 / not run
     - 22.39 / not run
     - 25.8 / 18.0
     - 24.16
   * - W4 (0.5 um tracks), edited
     - 2.4/2.4
     - 9.75/11, 39/35
     - 4.73 / 8.47
     - 21.59 / 20.15
     - 25.2 / 18.1
     - 24.03
   * - W4 (0.5 um tracks), edited
     - 3/1.8
     - 10/11, 39/35
     - 3.28 / not run
     - 21.86 / not run
     - 25.4 / 18.1
     - 24.05
   * - W4, drawn
     - 2.4/2.4
     - 9.75/11, 39/35
     - 5.16 / 9.46
     - 21.52 / 19.97
     - 25.2 / 18.1
     - 23.99
   * - W4 (0.34 um tracks), edited
     - 1.6/3.2
     - 14.5/6.5, 39/35
     - 77.25 / not run
     - 7.40 / not run
     - 30.5 / 21.0
     - 20.95
   * - W4 (0.34 um tracks), edited
     - 1.6/3.2
     - 14.5/6.5, 44/30
     - 51.74 / not run
     - 12.63 / not run
     - 25.8 / 18.5
     - 22.39
   * - W4 (0.34 um tracks), edited
     - 2.4/2.4
     - 14.5/6.5, 42/32
     - 55.27 / not run
     - 11.94 / not run
     - 26.1 / 18.5
     - 22.29
   * - W4, drawn
     - 1.4/1.4
     - 10.25/11, 40/36
     - 4.98 / 7.26
     - 21.56 / 20.41
     - 25.2 / 18.1
     - 23.97

A tie pulls the later of two complementary edges onto the earlier one. It takes up the
delay mismatch, and it takes up the designed rise-fall skew in the same share. The output
ties cancelled the skew of both stages and opened the gap by 11 to 25 ps at tt. A first
stage balanced for equal edges (14.5/6.5) showed that this skew is worth about 70 ps of gap
at tt. Moving it into the second stage after a first-stage tie worked at tt, but one um less of
second-stage PMOS opened the gap by 2.1 ps at tt and 5.2 ps at ss_cold, so the gap no longer
tracked over the corners. Only the NAND PMOS tracks against the first buffer
stage (note "LO chain on the loaded core").

The mismatch runs below were made on the same seeds. The ties add devices, and each device
takes its own draws, so the draws of every later device shift and a sample of one design is
no match for the same sample of another. Ten samples resolve a change of spread of about a
fifth at best.

.. list-table::
   :header-rows: 1

   * - Design
     - Corner, samples
     - pooled sigma (ps)
     - least gap (ps)
     - least peak (%)
     - least window (%)
   * - before (scratch, every device)
     - tt, 10
     - 3.09
     - -2.43
     - 104.7
     - 20.13
   * - W2, ties 1.4/1.4, edited
     - tt, 10
     - 2.90
     - -1.55
     - 104.6
     - 20.28
   * - W4, ties 2.4/2.4, stages 9.75/11 and 39/35
     - tt, 9 (stopped)
     - 3.29
     - -4.49
     - 104.7
     - 20.29
   * - W4, ties 1.4/1.4, drawn
     - tt, 30
     - not run to the end
     - not run to the end
     - not run to the end
     - not run to the end

4. Result
---------
No tie was kept. The best wiring, W4 with first-stage ties of 1.4/1.4 um and the buffer sizes
of before, passed DRC and LVS of the core (``make extract``, ``signoff run signoff/core.toml
--only drc,lvs``) and gave the nominal figures below, from ``signoff sim`` on a scratch copy
of the configuration, loaded extraction. Figures before the ties are in parentheses.

.. list-table::
   :header-rows: 1

   * - Corner
     - gap (ps)
     - window (%)
     - edge rise / fall (ps)
     - peak (%)
     - LO power (mW)
   * - tt
     - 4.98 (4.54)
     - 21.56 (21.61)
     - 25.2 / 18.1 (24.9)
     - 104.9
     - 23.97 (23.67)
   * - ss_hot
     - 9.65 (6.99)
     - 20.60 (21.15)
     - 40.0 / 29.5 (39.8)
     - 102.0
     - 17.53
   * - ss_cold
     - 7.26 (4.47)
     - 20.41 (21.07)
     - 37.5 / 27.7 (37.4)
     - 104.3
     - 17.76
   * - ff_cold
     - 7.36 (6.36)
     - 21.51 (21.67)
     - 17.6 / 12.9 (17.5)
     - 104.4
     - 30.31

The ties cost window at the slow corners and 0.3 mW at tt, and ten samples showed no change
of spread that they can resolve. The gap spread of the buffers can't be taken up in the
buffers while they also hold the skew that keeps the pulses apart. A NAND whose NMOS stack is
as fast as its PMOS would let the buffers switch with equal edges. Ties on the first stage
and on the outputs could then take up the spread of the divider and of both buffer stages
(3.1 ps in quadrature at tt), leaving that of the NAND and the driver (1.4 ps).
