.. ============================================================================
.. datasheet.rst  datasheet of the mixer-first receive front end
.. ============================================================================

================================================
Mixer-first acoustic-filtering receive front end
================================================

1. Description
==============

The IP is the receive front end of a multi-band receiver in IHP SG13G2, built from sg13_lv
devices. A passive mixer translates an LO-tuned RF band onto one acoustic filter at 1.6 GHz.
Four NMOS switches sit directly on the single-ended 50 ohm input and are driven by four
non-overlapping 25% pulses at 1.9 GHz, so an RF tone at 3.5 GHz lands at 1.6 GHz. Switches 0
and 2 drive the differential I port and switches 1 and 3 the Q port. The LO pulses are made
from a differential 3.8 GHz clock by a divide-by-two, which gives the I and Q phases.

Each IF port carries a differential LC tank right behind the switches. The tank is open in the
filter passband and shorts the impedance aliases at 2.2, 3.5 and 5.4 GHz, which would otherwise
spoil the input match and the conversion loss. Its capacitance is a cap_cmim bank set by a
static 5-bit trim code, one code for both tanks. A replica bias holds the RF node and the IF
nodes at the common mode vcm, one switch Vgs below vddlo, so the switch on-resistance stays
near 7 ohm over process, supply and temperature.

The block diagram is shown below. The acoustic filters and their 200 ohm loads are outside the
IP.

::

                18 pF
    rf ──────────┤├──────┬── sw0 ── ifip ──┐
                         │                 ├── I tank: 10 nH coil, trim bank ── I filter
            vcm ── 20 k ─┤── sw2 ── ifin ──┘
                         │
                         ├── sw1 ── ifqp ──┐
                         │                 ├── Q tank: 10 nH coil, trim bank ── Q filter
                         └── sw3 ── ifqn ──┘
                               ▲
                               │ lo0 to lo3, 25% pulses at 1.9 GHz
                               │
    ckp, ckn ──┤├── CML divide-by-two ── CML to CMOS ── phase buffers ── AND gates ── drivers
               1 pF

    replica bias ── vcm to the RF node and the tank centre taps, tail bias of the CML stages

The IP is built from the cells listed below. Each cell is one SPICE file.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Function
   * - mfe_switch
     - Four NMOS switches of 175 um each, bulk at vss
   * - mfe_pulse
     - Phase buffers, four AND gates and the switch drivers, on vddlo
   * - mfe_divider
     - Master-slave CML divide-by-two clocked from the pins, CML output buffers and CML-to-CMOS
       converters
   * - mfe_bias
     - Vgs-over-R reference, CML tail bias and the switch replica that sets vcm
   * - mfe_tankcap
     - cap_cmim bank of one IF tank, fixed part and 5 binary bits, connected p to n
   * - mfe_coil
     - Lumped model of the centre-tapped 10 nH coil (k 0.8, Q 13), the only element that is
       not a kit device
   * - mfe_core
     - Parent of mfe_switch and mfe_pulse, the drawn part of the IP
   * - mfe_top
     - The whole IP with the DC blocks, vcm feeds, supply decoupling and wire loads

2. Operating conditions
=======================

The IP is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - vddlo
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock frequency on ckp, ckn
     -
     - 3.8
     -
     - GHz
   * - RF frequency
     -
     - 3.5
     -
     - GHz
   * - IF frequency, centre of the acoustic filter
     -
     - 1.6
     -
     - GHz

The two supplies are nominally equal. Three rows of section 5 hold the IP to its limits with
the supplies 0.12 V apart.

Sign-off simulates the four corners below. The passive corners apply to the resistors, the
capacitors and the bipolar models of the kit.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 22 30

   * - Corner
     - MOS process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 1.2
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ss_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -20
     - bcs

3. Pins
=======

The pins of mfe_top and their electrical data are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Electrical data
   * - rf
     - input
     - 50 ohm single-ended input, AC-coupled on chip by 18 pF. The switch side sits at vcm
       through 20 kohm. Row s11 of section 5 gives its match.
   * - ckp, ckn
     - input
     - Differential 3.8 GHz clock from 50 ohm per side, 0.3 V peak open-circuit per side, in
       antiphase. Each side is AC-coupled on chip by 1 pF into 500 ohm to an internal bias at
       0.8 times vddlo.
   * - ifip, ifin
     - inout
     - I tank nodes, to the I filter. DC level vcm.
   * - ifqp, ifqn
     - inout
     - Q tank nodes, to the Q filter. DC level vcm.
   * - t0 to t4
     - input
     - Static trim code of section 4, 0 V for 0 and vdd for 1. The pins drive the gates of
       the bank switches only and draw no DC current.
   * - vdd
     - supply
     - Bias and cap-bank switches, 20 pF on chip
   * - vddlo
     - supply
     - LO path from the divider to the switch drivers, 200 pF on chip
   * - vss
     - ground
     -

The DC levels and supply currents below are given with the run that measured them. The
first user deck of section 7 ran on the cells of commit a7a56f9 with ngspice 45, every cell
from its schematic, at tt, 1.2 V and 27 C, with the clock pins held at 0 V and trim code 16.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Quantity
     - Value
     - Run
   * - vcm, DC level of rf and the IF pins
     - 0.267 V
     - first user deck, schematic
   * - vdd current
     - 0.467 mA
     - first user deck, schematic
   * - vddlo current, clock held
     - 4.74 mA
     - first user deck, schematic
   * - vddlo current, 3.8 GHz clock
     - 19.1 mA
     - lo_power of 22.88 mW at 1.2 V, frontend testbench at tt, CI run of commit aeaa9d1,
       loaded extraction of the core

4. Trim procedure
=================

4.1 Trim search
---------------

The tank capacitance is set by one static code from 0 to 31 on t0 to t4, where t0 carries the
weight 1 and t4 the weight 16. Bit 0 adds about 14 fF across the tank, and the fixed part
of the bank places the tank at 1.6 GHz near code 16 at tt. The code is chosen for each corner by the trim
search that every testbench of the whole IP runs before its own analyses.

The search runs on a replica of one tank. The replica holds a cap bank and a coil, the bias
that feeds the centre tap, the drain of one off switch on each IF node, and the acoustic filter
into its load, and is driven by a differential AC current. The search then proceeds as follows.

1. An operating point checks that the replica common mode lies between 0.05 and 0.6 V, so a
   bias that did not start fails the run.
2. For each of the 32 codes, an AC analysis at the 1.6 GHz target and 5 MHz to either side
   gives the phase of the tank impedance and its slope. The offset of the zero-phase frequency
   from the target follows from the two.
3. The code with the least offset is taken. The run fails when that code is 0 or 31, where the
   bank can't reach the target, or when the offset is more than half the step to the
   neighbouring code.

A sweep over a wide band is avoided because the filter ripple adds zero crossings of its own in
the passband. The codes found by the frontend testbench in the CI run of commit aeaa9d1
(loaded extraction of the core) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Corner
     - Code
     - t4 to t0
   * - tt
     - 16
     - 10000
   * - ss_hot
     - 10
     - 01010
   * - ss_cold
     - 10
     - 01010
   * - ff_cold
     - 24
     - 11000

4.2 Trim register
-----------------

The code reaches t0 to t4 from the 3-wire register mfe_ctrl (logic/mfe_ctrl.sv), which is
synthesised and placed apart from the analog cells. While csn is low, sdi is shifted in on each
rising edge of sclk, trim[4] first. The rising edge of csn loads the last five bits shifted in
onto trim, so a longer frame keeps its last five bits and a shorter one keeps the older bits of
the shift stage. rst_n resets both stages to code 16 at once, so a frame without sclk after a
reset loads 16 again. The ports of the register are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 10 62

   * - Port
     - Direction
     - Width
     - Description
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low, to code 16
   * - csn
     - input
     - 1
     - Chip select, active low. Its rising edge loads trim.
   * - sclk
     - input
     - 1
     - Serial clock. sdi is sampled on its rising edge.
   * - sdi
     - input
     - 1
     - Serial data, trim[4] first
   * - trim
     - output
     - 5
     - Trim code, trim[0] to t0 and trim[4] to t4

The bus timing below was met by the OpenROAD flow of section 6 at the slow corner (1.08 V,
125 C) and the fast corner (1.32 V, -40 C) of the standard cells with a 5% derate, a clock
uncertainty of 0.2 ns for setup and 0.05 ns for hold, a sg13g2_buf_4 driving each input and
10 fF on each output.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Value
     - Unit
   * - sclk period, min (high and low 10 ns each)
     - 20
     - ns
   * - sdi setup to sclk rising, min
     - 5
     - ns
   * - sdi hold after sclk rising, min
     - 5
     - ns
   * - csn falling to first sclk rising, min
     - 10
     - ns
   * - last sclk rising to csn rising, min
     - 10
     - ns
   * - csn rising to next sclk rising, min
     - 10
     - ns
   * - csn high between frames, min
     - 10
     - ns
   * - rst_n release to csn falling, min
     - 10
     - ns
   * - csn rising to trim valid, max (0.93 ns at the slow corner)
     - 10
     - ns
   * - rst_n low pulse, min (held by both testbenches, not timed)
     - 20
     - ns

The register is judged by its self-checking Icarus testbench (logic/mfe_ctrl_tb.sv, 539
frames against a model of the register in the testbench), its reset test
(logic/mfe_ctrl_reset_tb.sv, every input unknown before reset) and its flow, rows ctrl_bench,
ctrl_reset, ctrl_route, ctrl_setup_slack and ctrl_hold_slack of section 5.

5. Results
==========

5.1 Sign-off rows
-----------------

The table below gives every row of the specification with its limit and its worst value over
the corners that the row names, generated from one full sign-off run whose files are named in
its first lines. A source of extracted core means that mfe_core was simulated from its
extraction and every other block from its schematic. Noise figures are estimates from .noise
and .ac, because ngspice has no periodic noise analysis.

The table below comes from the CI run of commit aeaa9d1 on a clean clone, with the core
simulated from its loaded extraction (pre_layout=1 on every device). The rows it misses are
listed with their reasons in signoff/pending.

.. include:: datasheet_results.rst

5.2 Harmonic-gain model
-----------------------

The model (mfe/model.py) solves the four switches and the linear network around them over the
LO harmonics -30 to 30. Each switch is a conductance g_k(t) that follows its own gate
waveform, so every switch current holds every harmonic of the RF tone, and the network answers
each harmonic with its impedance matrix. This is the full harmonic-gain solution of the
dissertation "Impedance- and Spatial-Domain Aliasing in Interference Management Techniques"
(Appendix A), with measured pulses in place of ideal 25% switching and with the coupled I and
Q ports of the IP. To first order it reduces to Z_in = R_sw + sum of gamma_n Z(f_RF - n f_LO),
where gamma_n is N times the squared Fourier coefficient of the switching function R_sw g_k(t).
An ideal 25% pulse gives gamma_1 = 2/pi^2 = 0.203. The measured pulses give 0.11 to 0.15,
because the conductance of each switch rises and falls with its gate over the whole edge.

Every input comes from a block simulation at the corner, run by the same command bench
(mfe/bench_model.py) through the corner's models and netlists:

* the gate waveforms of the four switches and the switch's Ron against its gate-source
  voltage at the replica common mode, from the lopath testbench with the extracted core, which
  give g_k(t) and R_sw;
* the 8 x 8 impedance and transfer matrix of the RF input, the switch nodes, the IF ports, the
  tanks with the corner's trim code and the acoustic filters with their loads, from .ac of
  benches/model_network.sp, where the core is held with every switch off;
* the noise, from .noise of the same deck.

The output noise at the IF is the sum of three sources, each folded from every harmonic: the
50 ohm source at 290 K, the switch channels, whose noise current density is 4kT g_k(t), and
the network. The network's noise is 4kT times the Hermitian part of its impedance matrix,
less the parts of the noiseless source and load resistors. Before the model uses them, .noise
checks each source against the thermal noise of its own impedance at 1.6 GHz: the rhigh feed
resistor alone, the coil alone, one switch on at the replica common mode, and the whole
network at the I filter output. The run fails if any ratio leaves 0.8 to 1.25, and the
switch noise is scaled by its ratio. The noise figure is the SSB noise figure at the I filter
output into a noiseless 200 ohm load, with the image band and the harmonics counted as added
noise.

The benches noise and model run the model at 85 C and at the corner's own temperature. The
model bench also runs the frontend transient at the corner and prints the absolute difference
of the two conversion losses, gain_error_db.

The figures of the model bench at each corner's own temperature, and the noise figure of the
noise bench at 85 C, are listed below. They come from the CI run of commit aeaa9d1, with
the model fed by the loaded extraction of the core and the transistor loss from the frontend
transient with the same extraction.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 14 14 14 14

   * - Corner
     - Trim code
     - R_sw (ohm)
     - gamma_1
     - Loss, model (dB)
     - Loss, transistors (dB)
     - S11, model (dB)
     - NF at 85 C (dB)
   * - tt
     - 16
     - 6.57
     - 0.136
     - 9.33
     - 9.46
     - -11.2
     - 9.99
   * - ss_hot
     - 10
     - 6.58
     - 0.110
     - 9.58
     - 9.73
     - -11.3
     - 10.10
   * - ss_cold
     - 10
     - 5.59
     - 0.119
     - 9.35
     - 9.54
     - -11.3
     - 10.10
   * - ff_cold
     - 24
     - 6.39
     - 0.146
     - 9.24
     - 9.37
     - -11.1
     - 9.98

The model reads 0.13 to 0.19 dB less loss than the transistors, and 0.9 to 1.0 dB better S11
than the frontend testbench (-10.22 to -10.43 dB). The model holds the switch capacitances of
the off state at every instant, while an on switch also carries its channel charge, which is a
likely part of both differences. At 85 C the network makes 63 to 64% of the output noise, the
source 23% and the switches 13%. ss_hot and ss_cold give the same noise figure
because the noise bench runs both at 85 C.

The planted fault that leaves the coil centre taps without their 34 pF decoupling moved the
model's noise figure at ss_hot from 10.33 dB to 18.4 dB (loss 18.2 dB) in one run of the noise
bench on a patched copy, and the faults check of the same sign-off run found nf_85c failing on
it.

5.3 Records over the RF band
----------------------------

The model gives the records that are too long for CI. ``make band`` runs the model at each
sign-off corner for RF from 2.5 to 4.5 GHz in steps of 0.2 GHz, with the LO at RF less 1.6 GHz
and the corner's trim code, and at the corner's own temperature. Each point is an LO path run
at that LO frequency and a network run, about 80 s. A point fails when the four phases do not
run at the LO frequency or when the gates peak below 90% of vddlo, and its row keeps the
reason. The table below gives conversion loss (dB), S11 (dB) and noise figure (dB) from the run
on the tree of commit a7a56f9, model fed by the loaded extraction of the core.

.. list-table::
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - RF (GHz)
     - LO (GHz)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 2.5
     - 0.9
     - 9.07 / -8.7 / 8.98
     - 9.12 / -8.8 / 9.58
     - 9.00 / -8.6 / 8.42
     - 9.02 / -8.5 / 8.42
   * - 2.7
     - 1.1
     - 9.35 / -8.5 / 9.23
     - 9.38 / -8.6 / 9.83
     - 9.26 / -8.4 / 8.63
     - 9.32 / -8.4 / 8.67
   * - 2.9
     - 1.3
     - 9.39 / -8.9 / 9.28
     - 9.44 / -9.0 / 9.90
     - 9.30 / -8.8 / 8.68
     - 9.35 / -8.6 / 8.70
   * - 3.1
     - 1.5
     - 9.79 / -7.9 / 9.47
     - 9.77 / -8.0 / 10.08
     - 9.62 / -7.9 / 8.75
     - 9.86 / -7.7 / 8.93
   * - 3.3
     - 1.7
     - 9.56 / -14.0 / 9.38
     - 9.65 / -13.9 / 10.09
     - 9.46 / -13.9 / 8.73
     - 9.55 / -14.0 / 8.77
   * - 3.5
     - 1.9
     - 9.33 / -11.2 / 9.27
     - 9.58 / -11.3 / 10.10
     - 9.35 / -11.3 / 8.77
     - 9.24 / -11.1 / 8.63
   * - 3.7
     - 2.1
     - 9.41 / -11.1 / 9.38
     - 9.83 / -10.7 / 10.36
     - 9.58 / -10.9 / 9.02
     - 9.32 / -11.3 / 8.76
   * - 3.9
     - 2.3
     - 9.52 / -12.4 / 9.50
     - 10.40 / -10.1 / 10.93
     - 10.19 / -10.4 / 9.59
     - 9.44 / -13.0 / 8.90
   * - 4.1
     - 2.5
     - 9.98 / -11.4 / 9.96
     - failed, gates peak at 82%
     - failed, gates peak at 73%
     - 9.95 / -11.5 / 9.39
   * - 4.3
     - 2.7
     - 10.94 / -7.9 / 10.91
     - failed, gates peak at 53%
     - failed, a phase does not run
     - 10.76 / -7.8 / 10.17
   * - 4.5
     - 2.9
     - 11.59 / -5.9 / 11.53
     - failed, a phase does not run
     - failed, a phase does not run
     - 11.11 / -6.1 / 10.50

The LO path reaches 2.9 GHz at tt and ff_cold and 2.3 GHz at ss_hot and ss_cold. Above that
the gates no longer give full pulses. At ss_hot they peak at 82% of vddlo at 2.5 GHz and at
53% at 2.7 GHz, and at ss_cold at 73% at 2.5 GHz, and from there one phase stops. The band
that holds at every corner is therefore 2.5 to 3.9 GHz RF. Within it the model's loss stays
under 10 dB except at 3.9 GHz at ss_hot (10.40 dB) and ss_cold (10.19 dB). At 3.5 GHz the
model read 0.13 to 0.19 dB below the transistors in the CI runs of commits a7a56f9 and
aeaa9d1. S11 is worst at 3.1 GHz (-7.7 dB at ff_cold), where the n = 2 alias falls at
0.1 GHz, below the 0.3 GHz for which the centre-tap decoupling is sized.

.. figure:: plots/model_band_loss.png

   Conversion loss against RF frequency, model, ``make band`` on the tree of commit a7a56f9.

.. figure:: plots/model_band_s11.png

   S11 against RF frequency, model, ``make band`` on the tree of commit a7a56f9.

.. figure:: plots/model_band_nf.png

   SSB noise figure against RF frequency at the corner's temperature, model, ``make band`` on the
   tree of commit a7a56f9.

5.4 LO power
------------

The LO path draws its power from vddlo. The split at tt is given below. It comes from a
scratch copy of the lopath testbench at tt on the loaded extraction, in which each group of
devices on vddlo has its own 0 V source, averaged over five LO cycles after 6 ns. The gate
lines are the charge delivered into the four switch gates and their wiring while each driver
PMOS is on, times vddlo and the LO frequency. The parts add up to 22.97 mW, the lo_power
figure of the same testbench. Driving the core, the divider draws 4.13 mA, against 3.94 mA
in the divider testbench with its own lighter load.

.. list-table::
   :header-rows: 1

   * - Part
     - Power at tt (mW)
   * - Divider, CML latches and output buffers with the CML-to-CMOS converters
     - 5.0
   * - Phase buffers, first stage
     - 2.4
   * - Phase buffers, second stage (two NAND inputs and the ring each)
     - 4.6
   * - NAND2 gates
     - 6.2
   * - Last driver stages, without their gate lines
     - 1.4
   * - Gate lines and switch gates
     - 3.4

5.5 Replica bias
----------------

The replica bias is a Vgs-over-R reference. Its loop holds the current of the 36 um rppd
resistor at one Vgs of the reference NMOS, and PMOS mirrors copy that current into the CML
tail reference nbias and into the sink of the replica follower that sets vcm. Every path of
the loop passes the gate of Xmfb. The dominant pole is set by 1 pF on the high-impedance node ref,
behind 584 ohm of rppd, which adds a zero near 270 MHz. In the zero-current state a PMOS
drives ref until the mirrors conduct, and then turns off.

The stability testbench breaks the loop at the gate of Xmfb in the whole IP with the clock
held, trim code 16 and the filter models at the IF ports. It combines a voltage and a current
injection at that point by Middlebrook's method, from 1 kHz to 100 GHz. The bias start-up
testbench ramps vdd and vddlo together from 0 V, in 1 ns and in 100 us, and gives the time
from the end of the ramp until each node stays within 2% of its final value. The rows
bias_stability (at least 45 degrees) and bias_startup_fast and bias_startup_slow (nbias
within 50 ns) hold them at every corner. vcm is given without a row. It settles over about
1 us while its 20 kohm and 5 kohm feeds charge the RF DC block and the tank centre taps.

The figures of these testbenches are given below. They come from the CI run of commit
aeaa9d1 on a clean clone, the bias from its schematic and the core from its loaded extraction.
After the 100 us ramp, nbias and vcm were within 2% of their final values at the end of the
ramp at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC loop gain (dB)
     - Unity gain (MHz)
     - Phase margin (deg)
     - nbias after 1 ns ramp (ns)
     - vcm after 1 ns ramp (ns)
   * - tt
     - 32.7
     - 147
     - 71.3
     - 10.5
     - 946
   * - ss_hot
     - 29.5
     - 96
     - 79.3
     - 20.1
     - 715
   * - ss_cold
     - 34.1
     - 201
     - 73.2
     - 16.4
     - 699
   * - ff_cold
     - 34.1
     - 199
     - 63.7
     - 5.6
     - 743

The margin at the four corner crossings lies between 70.5 and 76.0 degrees (document "Corner
crossings", section 2).

6. Views
========

The views of the IP that exist are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - View
     - Where
     - Made by
   * - SPICE schematic of every cell
     - spice/, one file per cell
     - SPICE source
   * - Layout of mfe_core
     - build/gds/mfe_core.gds
     - layout/core.py, run by ``make gds``
   * - Extracted netlist of mfe_core, capacitance only, fingers merged
     - build/extracted/mfe_core_merged.spice
     - ``make extract``
   * - Python model of gain, input impedance and noise
     - mfe/model.py, fed by mfe/bench_model.py
     - ``signoff sim signoff/mixer.toml model`` or ``noise`` at a corner, ``make band``
   * - Register logic mfe_ctrl in SystemVerilog
     - logic/mfe_ctrl.sv
     - SystemVerilog source, placed and routed by logic/flow.sh with the stock OpenROAD flow
       scripts, configured in logic/flow/
   * - Include file for a user's deck
     - spice/mfe.inc
     - SPICE source

The merged extraction keeps the PDK's layout allowance (pre_layout=1) on every MOS device,
because Magic's own capacitance extraction puts back only a fifth to a ninth of it. Magic's
gate-to-diffusion coupling, about 9.5 fF per switch, is therefore counted twice. This is a
small pessimism on loss, window, edge and power. The configuration of the core alone
(signoff/core.toml) simulates Magic's extraction as it is, so that its gap row is judged on
the light side.

The extraction holds the capacitance of the core but not its wiring resistance, which was
estimated from the drawn layout, as the note "Simulation cost of the extracted core" explains.

7. Using the IP in an own ngspice deck
======================================

A deck reaches every cell of the IP, mfe_core and mfe_top included, through the include file
spice/mfe.inc. The file holds the schematics, so a deck that uses it simulates the core as
drawn in SPICE and not its extraction. The kit's models are left out, so the deck picks the
corner with the kit's .lib lines for the MOS devices, the resistors and the capacitors.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - cornerMOSlv.lib
     - cornerRES.lib
     - cornerCAP.lib
   * - tt
     - mos_tt
     - res_typ
     - cap_typ
   * - ss_hot, ss_cold
     - mos_ss
     - res_wcs
     - cap_wcs
   * - ff_cold
     - mos_ff
     - res_bcs
     - cap_bcs

The sg13_lv devices and rhigh are OSDI models, which the deck loads with ``pre_osdi`` lines in
its .control section. ngspice 45 runs these before it reads the circuit, so they travel with
the deck and need no .spiceinit. Temperature and supplies are set by the deck.

Every file of the IP includes the next one by a path relative to its own folder, so the include
file works from any folder. ngspice looks for a relative .include in the current folder and in
the deck's folder before the including file's folder, so neither may hold files of the same
names as the cells.

The deck below is the smallest complete one. PDK_ROOT stands for the folder of the kit and
IP_ROOT for the project's folder, and both must be written out before the deck is run. It
finds the operating point of mfe_top at tt with the clock held and prints vcm, the IF levels
and the supply currents.

::

   * user deck: mfe_top operating point at tt, 1.2 V, 27 C, clock held
   .lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
   .lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
   .lib PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
   .include IP_ROOT/spice/mfe.inc
   .temp 27

   vdd    vdd    0     1.2
   vddlo  vddlo  0     1.2
   rrf    rf     0     50
   rckp   ckp    0     50
   rckn   ckn    0     50
   vt0    t0     0     0
   vt1    t1     0     0
   vt2    t2     0     0
   vt3    t3     0     0
   vt4    t4     0     1.2
   xdut   rf ckp ckn ifip ifin ifqp ifqn t0 t1 t2 t3 t4 vdd vddlo 0 mfe_top

   .control
   pre_osdi PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
   pre_osdi PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
   pre_osdi PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
   pre_osdi PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
   pre_set strict_errorhandling
   set num_threads=1
   op
   print v(xdut.vcmw) v(ifip) v(ifin) v(ifqp) v(ifqn) i(vdd) i(vddlo)
   .endc
   .end

The unit test tests/test_user_deck.py writes this deck (tests/cases/user_deck.sp), with each
figure printed on a line of its own, into a temporary folder outside the project, with the
kit's folder taken from PDK_ROOT. It runs ``ngspice -b`` there and checks that vcm lies
between 0.1 and 0.5 V, that every IF pin is within 10 mV of it and that the vdd current lies
between 0.45 and 0.65 mA. The node vcmw is vcm behind its 53 ohm feed line, which carries no
DC current.

A second deck, tests/cases/user_deck_convert.sp, shows the IP converting at tt. It adds the
3.8 GHz clock (0.3 V peak per side from 50 ohm), -30 dBm at 3.5 GHz from 50 ohm and the two
acoustic filter models of benches/bvd_filter.spice into 200 ohm, runs 110 ns of transient
and prints the loss to the I filter output and S11 from phasors over the last 10 ns. The same
unit test runs it from a temporary folder and fails unless the loss lies between 8.5 and
10.5 dB and S11 is at most -8 dB. On the cells of commit 80653e7, every cell from its schematic,
the deck gave 9.17 dB of loss and -12.5 dB of S11 at tt.

8. Plots
========

Each plot of a simulation names in its title the testbench, the corner where there is one,
and the netlist of the core. These plots are made by ``make plots`` from the spec folder of a
full sign-off run, and the layout picture by ``make plots-layout``.

.. figure:: plots/lo_pulses_tt.png

   LO pulses at the switch gates at tt, lopath testbench, CI run of commit a7a56f9,
   loaded extraction of the core.

.. figure:: plots/lo_pulses_ss_cold.png

   LO pulses at the switch gates at ss_cold, lopath testbench, CI run of commit a7a56f9,
   loaded extraction of the core.

.. figure:: plots/if_output_corners.png

   I filter output at every corner for -30 dBm at 3.5 GHz, frontend testbench, CI run
   of commit a7a56f9, loaded extraction of the core.

.. figure:: plots/blocker_desense.png

   Change of the small-tone gain against the blocker level at 130 MHz offset at tt, ss_hot and
   ss_cold, with the 1 dB desensitization line and the -10 dBm limit, blocker testbench,
   CI run of commit a7a56f9, loaded extraction of the core.

.. figure:: plots/core_layout.png

   Drawn layout of mfe_core from layout/core.py at commit 57c9bae, the layout that the
   extraction reads.
