# Mixer-first acoustic-filtering receive front end

This IP is the receive front end of a multi-band receiver in IHP SG13G2, on sg13_lv
devices. A four-path passive mixer translates an LO-tuned RF band onto a fixed 1.6 GHz
acoustic filter. Four NMOS switches on a single-ended 50 ohm input are clocked by 25%
non-overlapping pulses at 1.9 GHz, so 3.5 GHz RF converts to 1.6 GHz. A differential LC
tank at each IF port, right after the switches, stays open in the filter passband and
shorts the impedance aliases at 2.2, 3.5 and 5.4 GHz that would otherwise spoil the match
and the loss. Its capacitance is a cap_cmim bank set by a static 5-bit trim code.

## 1. Block diagram

The IP is built from the blocks shown below. Paths 0 and 2 form the differential I port,
paths 1 and 3 the Q port.

```
           vcm ──rhigh──┐                      ┌── coil I (10 nH, Q 13, k 0.8) ── centre tap ──rhigh── vcm, 34 pF
rf ─┤├─────────────────●── sw0 ── ifip ──●─────┤   cap bank I, p to n, t0..t4            ├── filter I ── 200 ohm
  18 pF                ├── sw2 ── ifin ──●─────┘
                       ├── sw1 ── ifqp ──●───── tank Q, same as I ─────────────────────── filter Q ── 200 ohm
                       └── sw3 ── ifqn ──●
                             ▲ lo0..lo3 (lo0 = I&Qb, lo1 = I&Q, lo2 = Ib&Q, lo3 = Ib&Qb; I leads Q)
ckp/ckn ─┤├─ CML ÷2 ─ CML-to-CMOS (I, Ib, Q, Qb) ─ phase buffers ─ AND x4 ─ drivers x4 ─┘
replica bias ─ vcm (one switch Vgs below vddlo), nbias
```

The cells are listed in the table below. Each analog cell is one SPICE file in `spice/`.

| Cell | Function |
|---|---|
| mfe_switch | four NMOS switches, 175 um each, bulk at vss |
| mfe_pulse | phase buffers, four AND gates and switch drivers on vddlo |
| mfe_divider | master-slave CML divide-by-two clocked from the pins, CML output buffers, CML-to-CMOS converters |
| mfe_bias | Vgs-over-R reference, CML tail bias and switch-replica common mode |
| mfe_tankcap | cap_cmim bank of one IF port, 5-bit binary plus fixed part, p to n |
| mfe_coil | lumped model of the centre-tapped coil, the one non-kit element |
| mfe_core | parent of mfe_switch and mfe_pulse, drawn by `layout/core.py` and simulated from its extraction |
| mfe_top | the whole IP with DC blocks, vcm feeds, supply decoupling and resistive wire loads |
| mfe_ctrl | 3-wire serial register that holds the trim code, reset to 16, in SystemVerilog (`logic/`), synthesised apart |

The IP ports are listed below.

| Port | Type | Description |
|---|---|---|
| rf | input | RF input, 50 ohm, AC-coupled on chip |
| ckp, ckn | input | 3.8 GHz clock, 50 ohm per side, AC-coupled on chip |
| ifip, ifin, ifqp, ifqn | inout | IF ports to the filters (tank nodes) |
| t0 to t4 | input | static tank trim code, CMOS levels, one code for both tanks |
| vdd | supply | bias and cap-bank switches, 1.08 to 1.32 V |
| vddlo | supply | LO path from the divider to the drivers, 1.08 to 1.32 V |
| vss | ground | |

The datasheet in `doc/datasheet.rst` gives the operating conditions, the pins with their
electrical data, the trim procedure and the trim register, every result with its source, the
harmonic-gain model and its records over the RF band, the views of the IP and how to use it in
an own ngspice deck.

## 2. Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit aeaa9d1 with an
empty HOME, on 8 cores, which runs `signoff run` on signoff/core.toml and
signoff/mixer.toml. In every testbench of the front end the switch-and-driver core
(mfe_core) was simulated from its layout, extracted for capacitance with its fingers merged
and with the PDK's layout allowance (pre_layout=1) kept on every MOS device. This is called
the loaded extraction below. Magic's own gate-to-diffusion coupling, about 9.5 fF per switch,
is then counted twice, a small pessimism on loss, window, edge and LO power. Every other block
was simulated as its schematic. The configuration of the core alone (core_gap) simulates
Magic's extraction as it is, without the allowance, driven by ideal phases. The rows of the
control logic come from its RTL bench and its OpenROAD flow. The datasheet's table of rows
(section 5.1) was generated from the same run. signoff labels every figure of the front end
"on the schematic", because its configuration is of kind models, but each row that names the
extracted core read the loaded extraction.

The frontend testbench gave these figures at each corner, loaded extraction.

| Corner | conv_loss_db | s11_db | iq_irr_db | lo_power_mw |
|---|---|---|---|---|
| tt | 9.46 | -10.22 | 71.8 | 22.88 |
| ss_hot | 9.73 | -10.43 | 52.2 | 17.36 |
| ss_cold | 9.54 | -10.35 | 52.7 | 17.56 |
| ff_cold | 9.37 | -10.23 | 51.4 | 28.90 |

The lopath testbench gave these figures at the switch gates, loaded extraction.

| Corner | gap_ps | window_pct | edge_ps | peak_pct | r_sw_ohm |
|---|---|---|---|---|---|
| tt | 2.89 | 22.13 | 22.3 | 105.2 | 6.57 |
| ss_hot | 6.56 | 21.57 | 32.5 | 104.5 | 6.58 |
| ss_cold | 4.15 | 21.56 | 30.4 | 106.6 | 5.59 |
| ff_cold | 4.55 | 22.18 | 15.6 | 104.6 | 6.39 |

The other rows met their limits in that run, every one on the loaded extraction:
conv_loss_supplies_apart 9.55 dB at ss_cold, s11_vs_resistors 0.77 dB, blocker_130m 1.73 dBm
at tt (2.35 dBm at ss_hot, 2.70 dBm at ss_cold), the stretch row blocker_65m 2.11 dBm,
nf_85c 10.10 dB at worst, model_agreement 0.19 dB at worst, startup 27.6 ns at ss_hot, R_sw
5.59 to 6.64 ohm over the corners and the supplies apart, lo_gap_mismatch_ff 0.59 ps, and
lo_peak_mismatch 104.4% of vddlo in the least of 90 samples. The loop of the replica bias has
63.7 degrees of phase margin at ff_cold and 71.3 to 79.3 at the other corners (bias_stability,
at least 45), and nbias settles within 20.1 ns of the end of a 1 ns supply ramp and before the
end of a 100 us ramp at every corner. The window row (21.5%) holds at
every corner with 0.06% to spare at ss_hot and ss_cold. conv_loss at ss_hot, 9.73 dB, is 0.03 dB
above the 9.7 dB that the design aims at. The control logic met its rows (no failed checks, no
unknown outputs after reset, no routing violations, setup slack 4.57 ns and hold slack
0.135 ns).

The rows that are not met are listed with their figures in `signoff/pending`, which CI
prints. At the slow corners the gate edges are 30 to 33 ps against the 20 ps of lo_edge. The
last stage alone, driven by an ideal ramp, rises in about 22 ps at ss_hot, and a stronger one
does not fit into the LO power that is left (note "LO gate edges on the loaded core"). Under
mismatch the least gap is -2.05 ps at tt and -3.08 ps at ss_cold, and at ss_cold 14 of 30
samples conduct for less than 20% of the period, down to 18.0%. The phase buffers set most of
that spread (note "Phase buffer share of the LO gap spread"), and a wider nominal gap would
take the window under its row at the slow corners. The core alone, driven by ideal phases,
overlaps its pulses by 0.89 ps on Magic's light extraction at the crossing ss_cold_high
(1.32 V, -20 C), where the whole LO path keeps a gap of 1.06 ps (document "Corner crossings").

The LO pulses, the I output at every corner and the blocker desensitization plots in
doc/plots come from the CI run of commit a7a56f9, and the band plots from `make band` on that
tree, before the series resistor of the bias compensation was added. Every nominal figure that
they show was the same in the run above. The mismatch samples differ between the two runs,
because the added resistor takes a draw and moves every later one. The layout picture is of
the present core.

The core's own wiring resistance is not in the extraction. It was estimated from the drawn
layout at 0.03 to 0.30 ohm from the rf pin and to the IF pins per switch, and about 5 ohm
along each gate line, as the note "Simulation cost of the extracted core" explains.

In the same run `make test` took 16 minutes of wall time, and the commands of `.ci/run` took
97 CPU minutes, within the budget of 150 CPU minutes for CI and 20 minutes for its longest
run. The longest single run was the 65 MHz blocker search at 8.4 minutes of wall time, read
from the times of its run folder. The three 130 MHz searches took 23 minutes of wall time in
all, the 102 runs of the lopath testbench 20, the five frontend runs 11, the model and noise
benches 12, the eight bias start-up runs 1.9 and the four stability runs 0.1. The lopath testbench
settles for 6 ns and keeps five LO cycles with steps of at most
3 ps (note "vcm still settling in the lopath testbench"). Each blocker search starts at
0 dBm and brackets the 1 dB point with two levels (note "Blocker searches read a mixing
product as desensitization").

## 3. Use

The project needs these tools, which the CI machine has installed:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 | every simulation, with the OSDI models of the PDK |
| KLayout 0.30 Python module (`$PYTHON_EXE`, default /opt/eda/bin/python3) | the klayout.db layout script of the core and its picture |
| IHP SG13G2 PDK under `$PDK_ROOT` | sg13_lv devices, rhigh, cap_cmim, the PCells of the core and the standard cells of the register |
| Icarus Verilog 13 | the testbench and the reset test of the trim register |
| Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` | synthesis, placement, routing and timing of the trim register |
| Python 3.11 with NumPy 2 | the measurements and the model (`.ci/run` installs NumPy) |
| matplotlib | the plots of `make plots`, which CI does not run, so CI does not install it |

`make help` lists every make target. They are listed below as well.

| Command | What it does |
|---|---|
| `make test` | the unit tests, then the core's layout and extraction and `signoff run` on every configuration in `signoff/` |
| `make unit` | the unit tests alone |
| `make signoff` | the core's extraction and `signoff run` on every configuration |
| `make sim` | the frontend testbench at tt, with its figures |
| `make gds` | the layout of the core, `build/gds/mfe_core.gds` |
| `make extract` | the layout check and extraction of the core, and its netlist with merged fingers |
| `make crossings` | each block's shortest testbench at the four corner crossings (results in doc/crossings.rst) |
| `make band` | the model's loss, S11 and noise figure from 2.5 to 4.5 GHz RF at the four corners, failures kept |
| `make plots` | the datasheet plots from the last full sign-off run and the band records (needs matplotlib) |
| `make plots-layout` | the picture of the core in doc/plots |
| `make lopath`, `make startup`, `make tank` | one testbench at tt |
| `make clean` | removes `build/` |
| `make help` | the list of targets |

`.ci/run` installs what CI uses, calls `make test` and prints `signoff/pending`, the list
of what is not met yet.

## 4. Files

| Folder | Contents |
|---|---|
| `spice/` | the cells, their parents and `mfe.inc`, the include file for a user's own deck |
| `layout/` | the klayout.db script of the core, run by `$PYTHON_EXE`, and the script of its picture |
| `logic/` | the trim register in SystemVerilog, its Icarus testbenches and its OpenROAD flow script |
| `crossings/` | the configuration of the corner crossings |
| `sweeps/` | the configuration of the model's band records |
| `benches/` | ngspice testbenches, the acoustic filter model and the shared trim search |
| `mfe/` | Python measurements, the harmonic-gain model and the datasheet generator |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the crossings and notes on design failures |
