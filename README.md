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

The cells are listed in the table below. Each is one hand-written SPICE file in `spice/`.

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

## 2. Results

Every figure below comes from one sign-off run, `signoff run signoff/mixer.toml` on commit
d9bb910, in which every block was simulated as its schematic (SPICE netlist with the PDK's
junction areas and estimated wire loads). No layout is extracted yet and no figure comes from
the model. The table gives each locked row with its limit and its worst value over the corners
that the row names.

| Row | Limit | Worst value | Corner | From | Status |
|---|---|---|---|---|---|
| conv_loss | at most 10 dB | 11.71 dB (9.79 dB at tt) | ss_cold | schematic | open |
| s11 | at most -8 dB | -11.32 dB | ss_cold | schematic | met |
| s11_vs_resistors | at most 1.5 dB | 1.29 dB | tt | schematic | met |
| blocker_130m | at least -10 dBm | -2.65 dBm | ss_cold | schematic | met |
| nf_85c | at most 11 dB | not measured | | model, not built | open |
| lo_power | at most 24 mW | 18.71 mW | tt | schematic | met |
| blocker_65m (stretch) | at least -8 dBm | 0.70 dBm | tt | schematic | met |
| quadrature_typical | at least 25 dB | 36.13 dB | tt | schematic | met |
| quadrature | at least 25 dB | 36.13 dB | tt | schematic | met |
| lo_gap | at least 0 ps | 10.29 ps | ff_cold | schematic | met |
| lo_gap_mismatch | at least 0 ps | 4.69 ps | tt, sample 26 of 30 | schematic | met |
| startup | at most 50 ns | 28.25 ns | ss_hot | schematic | met |
| model_agreement | at most 1 dB | not measured | | model, not built | open |
| ctrl_bench, ctrl_reset | 0 | not measured | | logic, not built | open |
| ctrl_route, ctrl_setup_slack, ctrl_hold_slack | 0, 0 ns, 0 ns | not measured | | logic, not built | open |

The project adds its own rows, from the design review, in the same run.

| Row | Limit | Worst value | Corner | From | Status |
|---|---|---|---|---|---|
| r_sw_window | 5.5 to 9 ohm | 6.39 to 8.10 ohm (7.11 ohm at tt) | ff_cold, ss_cold | schematic | met |
| r_sw_vddlo_low | 5.5 to 9 ohm | 6.62 to 8.23 ohm | ff_cold, ss_cold | schematic | met |
| r_sw_vddlo_high | 5.5 to 9 ohm | 6.29 to 7.67 ohm | ff_cold, ss_cold | schematic | met |
| conv_loss_supplies_apart | at most 10 dB | 11.75 dB | ss_cold, vdd 0.12 V above vddlo | schematic | open |

The figures of the frontend testbench at each corner, from the same run, are listed below.

| Corner | Trim code | conv_loss_db | s11_db | iq_irr_db | lo_power_mw |
|---|---|---|---|---|---|
| tt | 16 | 9.79 | -14.71 | 36.13 | 18.71 |
| ss_hot | 8 | 11.17 | -12.76 | 36.74 | 13.45 |
| ss_cold | 8 | 11.71 | -11.32 | 36.52 | 12.92 |
| ff_cold | 25 | 9.32 | -14.26 | 37.44 | 24.02 |

Conversion loss misses its limit at ss_hot and ss_cold because the LO pulses shrink from
22.8% of the period at tt to 18.2% at 1.08 V, as the note "Conversion loss at the slow
corners" in doc/failures explains with the variants tried. Every open item is listed with its reason in `signoff/pending`, which CI prints.
The planted fault (one AND gate wired to I&Q in place of I&Qb) is caught by lo_gap.

The LO pulses at the switch gates and the I output at every corner are plotted below. Both
plots are made from the same run by `python3 -m mfe.plots build/signoff/mixer/spec doc/plots`.

![LO pulses at tt](doc/plots/lo_pulses_tt.png)

![I output at every corner](doc/plots/if_output_corners.png)

That run took 17.6 minutes on 8 cores and 89 CPU minutes. Its longest simulation, blocker65
at tt, took 14 minutes. CI itself (`.ci/run` on a clean clone of commit a8a8e4b, with an empty
HOME) took 15.9 minutes on 8 cores and 77 CPU minutes, ended with `SIGNOFF OPEN` and exit 0,
and gave the same figures.

## 3. Use

The project needs these tools, which the CI machine has installed:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 | every simulation, with the OSDI models of the PDK |
| KLayout 0.30 | the layout script of the core and its picture |
| IHP SG13G2 PDK under `$PDK_ROOT` | sg13_lv devices, rhigh, cap_cmim and the PCells of the core |
| Python 3.11 with NumPy 2 | the measurements that turn records into figures |

The make targets are listed below.

| Command | What it does |
|---|---|
| `make test` | the unit tests of the measurements, then the core's layout and extraction and `signoff run` on every configuration in `signoff/` |
| `make sim` | the frontend testbench at tt, with its figures |
| `make gds` | the layout of the core, `build/gds/mfe_core.gds` |
| `make extract` | the layout check and extraction of the core, and its netlist with merged fingers |
| `make crossings` | each block's shortest testbench at the four corner crossings (results in doc/crossings.rst) |
| `make plots-layout` | the picture of the core in doc/plots |
| `make lopath`, `make startup`, `make tank` | one testbench at tt |

`.ci/run` installs what CI uses, calls `make test` and prints `signoff/pending`, the list
of what is not met yet.

## 4. Files

| Folder | Contents |
|---|---|
| `spice/` | the cells and their parents |
| `layout/` | the layout script of the core and the script of its picture |
| `crossings/` | the configuration of the corner crossings |
| `benches/` | ngspice testbenches, the acoustic filter model and the shared trim search |
| `mfe/` | Python measurements that turn simulation records into figures |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and notes on design failures |
