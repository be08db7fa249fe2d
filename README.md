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
ckp/ckn ─┤├─ CML buffer ─ CML ÷2 ─ CML-to-CMOS (I, Ib, Q, Qb) ─ AND x4 ─ drivers x4 ─┘
replica bias ─ vcm (one switch Vgs below vddlo), nbias
```

The cells are listed in the table below. Each analog cell is one SPICE file in `spice/`.

| Cell | Function |
|---|---|
| mfe_switch | four NMOS switches, 175 um each, bulk at vss |
| mfe_pulse | phase buffers, four AND gates and switch drivers on vddlo |
| mfe_divider | CML clock buffer, master-slave divide-by-two, CML-to-CMOS converters |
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

Every figure below comes from one sign-off run, `.ci/run` on a clean clone of commit
46bdce1 with an empty HOME. The switch-and-driver core (mfe_core) was simulated from its
layout, extracted for capacitance with its fingers merged. Every other block was simulated as
its schematic (SPICE netlist with the PDK's junction areas and estimated wire loads with their
resistance). nf_85c comes from the harmonic-gain model fed by block simulations with the
extracted core, and model_agreement compares that model with the frontend transient. The
table gives each locked row with its limit and its worst value over the corners that the row
names. The datasheet holds the same table, generated from the run's files.

| Row | Limit | Worst value | Corner | From | Status |
|---|---|---|---|---|---|
| conv_loss | at most 10 dB | 10.34 dB (9.99 dB at ss_hot, 9.53 dB at tt) | ss_cold | extracted core | open |
| s11 | at most -8 dB | -11.55 dB | ff_cold | extracted core | met |
| s11_vs_resistors | at most 1.5 dB | 0.94 dB | tt | extracted core | met |
| blocker_130m | at least -10 dBm | -2.34 dBm (0.06 dBm at ss_cold, above 5.6 dBm at ss_hot) | tt | extracted core | met |
| nf_85c | at most 11 dB | 10.33 dB (9.85 dB at tt, 9.59 dB at ff_cold) | ss_hot and ss_cold, both at 85 C | model | met |
| lo_power | at most 24 mW | 18.29 mW | tt | extracted core | met |
| blocker_65m (stretch) | at least -8 dBm | 1.51 dBm | tt | extracted core | met |
| quadrature_typical | at least 25 dB | 69.8 dB | tt | extracted core | met |
| quadrature | at least 25 dB | 53.6 dB | ff_cold | extracted core | met |
| lo_gap | at least 0 ps | 7.99 ps (8.96 ps at tt, 14.16 ps at ss_cold) | ff_cold | extracted core | met |
| lo_gap_mismatch | at least 0 ps | 2.12 ps | tt, sample 18 of 30 | extracted core | met |
| startup | at most 50 ns | 28.35 ns | ss_hot | extracted core | met |
| model_agreement | at most 1 dB | 0.24 dB (0.16 dB at ss_hot, 0.14 dB at tt, 0.12 dB at ff_cold) | ss_cold | model against extracted core | met |
| ctrl_bench | 0 failures | 0 of 3431 checks | | logic, Icarus | met |
| ctrl_reset | 0 unknown outputs | 0 | | logic, Icarus | met |
| ctrl_route | 0 violations | 0 | | logic, OpenROAD flow | met |
| ctrl_setup_slack | at least 0 ns | 4.57 ns | slow and fast cell corners, 5% derate | logic, OpenROAD flow | met |
| ctrl_hold_slack | at least 0 ns | 0.135 ns | slow and fast cell corners, 5% derate | logic, OpenROAD flow | met |

The project adds its own rows, from the design reviews, in the same run.

| Row | Limit | Worst value | Corner | From | Status |
|---|---|---|---|---|---|
| r_sw_window | 5.5 to 9 ohm | 6.11 to 7.69 ohm | ff_cold, ss_cold | schematic | met |
| r_sw_vddlo_low | 5.5 to 9 ohm | 6.33 to 7.81 ohm | ff_cold, ss_cold | schematic | met |
| r_sw_vddlo_high | 5.5 to 9 ohm | 6.02 to 7.28 ohm | ff_cold, ss_cold | schematic | met |
| conv_loss_supplies_apart | at most 10 dB | 10.37 dB | ss_cold, vdd 0.12 V above vddlo | extracted core | open |
| lo_window | at least 20.5% | 19.10% (20.44% at ss_hot, 21.30% at tt, 21.96% at ff_cold) | ss_cold | extracted core | open |
| lo_gap_mismatch_ff | at least 0 ps | 3.03 ps | ff_cold, sample 18 of 30 | extracted core | met |

The figures of the frontend testbench at each corner, from the same run, are listed below.

| Corner | Trim code | conv_loss_db | s11_db | iq_irr_db | lo_power_mw | vddlo_ripple_mv |
|---|---|---|---|---|---|---|
| tt | 16 | 9.53 | -11.98 | 69.8 | 18.29 | 1.30 |
| ss_hot | 10 | 9.99 | -12.06 | 60.3 | 14.36 | 0.50 |
| ss_cold | 10 | 10.34 | -11.85 | 59.0 | 13.81 | 0.48 |
| ff_cold | 24 | 9.23 | -11.55 | 53.6 | 23.24 | 2.62 |

At ss_hot the blocker search reached 5.6 dBm in its four levels without 1 dB of
desensitization (0.82 dB at 2 dBm, -0.28 dB at 5.6 dBm), so its figure is a lower bound.

Conversion loss misses its limit at ss_cold by 0.34 dB and meets it at ss_hot by 0.01 dB. At
1.08 V and -20 C the switch gates stay above their conduction level for 19.1% of the LO
period against 21.3% at tt, because the gap that the 30-sample mismatch needs at tt grows
with the gate delays and the edges are 27 ps. The note "Conversion loss at the slow corners"
in doc/failures holds the three attempts. Every open item is listed with its reason in
`signoff/pending`, which CI prints. The four planted faults are caught in the same run: one
AND gate wired to I&Q in place of I&Qb (schematic and layout alike) by lo_gap, a dropped via
in the core by the core's LVS, the coil centre taps left without their decoupling by nf_85c,
and a reversed shift order of the trim register by ctrl_bench.

The core's own wiring resistance is not in the extraction. It was estimated from the drawn
layout at 0.03 to 0.30 ohm from the rf pin and to the IF pins per switch, and about 5 ohm along
each gate line, as the note "Simulation cost of the extracted core" explains.

The LO pulses at the switch gates at tt and ss_cold, the I output at every corner and the
blocker desensitization against blocker level are plotted below, from the same run, by
`make plots` (which needs matplotlib). The model's records over the RF band and the layout of
the core are in the datasheet.

![LO pulses at tt](doc/plots/lo_pulses_tt.png)

![LO pulses at ss_cold](doc/plots/lo_pulses_ss_cold.png)

![I output at every corner](doc/plots/if_output_corners.png)

![Blocker desensitization](doc/plots/blocker_desense.png)

That run (`.ci/run`, which calls `make test`) took 45 minutes on 8 cores and 315 CPU
minutes, ended with `SIGNOFF PASS` for the core and `SIGNOFF OPEN` for the front end, and
exited with 0. It is over the 150 CPU minutes that the plan allows, because the windows start
at 100 ns, two rows run 30 mismatch samples each, and the model bench runs its own frontend
transient at every corner. The cost of each testbench in that run, in minutes of wall time on
a machine loaded with about seven runs at once, is listed below.

| Testbench | Runs | Minutes in all | Longest run (minutes) |
|---|---|---|---|
| blocker | 3 | 63.3 | 26.5 (ss_hot, four levels and the reference) |
| blocker65 | 1 | 28.7 | 28.7 |
| frontend | 5 | 36.3 | 7.9 |
| match | 1 | 14.9 | 14.9 |
| lopath | 64 | 98.0 | 2.0 |
| startup | 4 | 8.4 | 2.4 |
| model | 4 | 35.7 | 10.2 |
| noise | 4 | 7.0 | 2.0 |
| ctrl_flow | 1 | 1.6 | 1.6 |
| core (signoff/core.toml, Magic's extraction with every finger) | 3 | 9.9 | 3.3 |

The two blocker searches are over the 20-minute longest run that the plan allows. The same
searches took 21.6 and 12.7 minutes in the run of bcd4fd6, on a less loaded machine, so each
blocker bench allows 45 minutes before signoff stops it.

## 3. Use

The project needs these tools, which the CI machine has installed:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 | every simulation, with the OSDI models of the PDK |
| KLayout 0.30 | the layout script of the core and its picture |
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
| `layout/` | the layout script of the core and the script of its picture |
| `logic/` | the trim register in SystemVerilog, its Icarus testbenches and its OpenROAD flow script |
| `crossings/` | the configuration of the corner crossings |
| `sweeps/` | the configuration of the model's band records |
| `benches/` | ngspice testbenches, the acoustic filter model and the shared trim search |
| `mfe/` | Python measurements, the harmonic-gain model and the datasheet generator |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the crossings and notes on design failures |
