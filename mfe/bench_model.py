# ============================================================================
# bench_model.py  block simulations and the harmonic-gain model
# ============================================================================
"""Usage: python3 -m mfe.bench_model model|noise|band

Run by signoff as a command bench, from the project root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP set. The LO
path, the network and (for model) the frontend are simulated at the
corner, one ngspice run after the other, each in its own folder.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mfe import bench_frontend, model, pulses, records
from mfe.records import RecordError

ROOT = Path(__file__).resolve().parent.parent
LO_HZ = 1.9e9
IF_HZ = 1.6e9
HARMONICS = 30
BAND_RF_HZ = tuple(2.5e9 + 0.2e9 * step for step in range(11))
GATE_PEAK_LEAST_PCT = 90
NOISE_CHECK_LIMITS = (0.8, 1.25)
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# unit sources of the network deck, in the order of the model's columns
SOURCES = ("vrf", "irfc", "iif0", "iif1", "iif2", "iif3", "iouti", "ioutq")
PROBES = ("v(rf)", "v(rfc)", "v(if0)", "v(if1)", "v(if2)", "v(if3)",
          "v(oip)", "v(oin)", "v(oqp)", "v(oqn)")


class BenchError(RuntimeError):
    """A simulation failed or left no record."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def defined_cells(netlist):
    text = Path(netlist).read_text()
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def inline(path, skip, seen=None, folder=ROOT):
    """Deck text with every .include expanded and the listed cells' copies dropped.

    An include is looked up beside the including file first, then from the
    project root.
    """
    seen = set() if seen is None else seen
    path = Path(path)
    path = (folder / path if (folder / path).is_file() else ROOT / path).resolve()
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file to include")
    lines = []
    dropping = False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include":
            lines += inline(words[1].strip("'\""), skip, seen, path.parent)
        elif keyword == ".subckt" and words[1].lower() in skip:
            dropping = True
        elif dropping:
            dropping = keyword != ".ends"
        elif keyword != ".end":
            lines.append(line)
    return lines


def compose(bench, title, control="", netlist=None):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    body = inline(bench, defined_cells(netlist))[1:]
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}"]
                     + body + [control, ".end", ""])


def spiceinit(pdk_root):
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (folder / name).is_file():
            raise BenchError(f"{folder / name}: kit model missing")
        lines.append(f"osdi {folder / name}")
    return "\n".join(lines) + "\n"


def run(folder, deck_text):
    """One ngspice run in its own folder; its output is returned."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(os.environ.get("PDK_ROOT", "/opt/pdk")))
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "aborted" in line]
    if result.returncode != 0 or failed:
        raise BenchError(f"{folder}/run.sp failed: {(failed or ['exit status'])[0]}")
    return log


def printed(log, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not values:
        raise BenchError(f"the run printed no {name}")
    return float(values[-1])


# ----------------------------------------------------------------------------
# Network matrices
# ----------------------------------------------------------------------------
def frequency_sweeps(rf_hz, lo_hz, harmonics):
    """Two linear sweeps that hold |f_rf + h f_lo| for h = -M..M."""
    orders = np.arange(-harmonics, harmonics + 1)
    frequencies = rf_hz + orders * lo_hz
    if np.any(np.abs(frequencies) < 1e6):
        raise BenchError("a harmonic falls on DC")
    sweeps = []
    for part in (frequencies[frequencies > 0], -frequencies[frequencies < 0]):
        if len(part):
            sweeps.append((len(part), float(part.min()), float(part.max())))
    return sweeps


def network_control(sweeps, check_hz):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for number, source in enumerate(SOURCES):
        lines.append(f"alter @{source}[acmag] = 1")
        for part, (points, start, stop) in enumerate(sweeps):
            lines.append(f"ac lin {points} {start:.6e} {stop:.6e}")
            lines.append(f"wrdata column{number}_{part}.txt {' '.join(PROBES)}")
        lines.append(f"alter @{source}[acmag] = 0")

    # noise of the network at the I output, and of the check elements
    lines.append("alter @vrf[acmag] = 1")
    for part, (points, start, stop) in enumerate(sweeps):
        lines += [f"noise v(oip,oin) vrf lin {points} {start:.6e} {stop:.6e}",
                  "setplot previous",
                  f"wrdata noise_out_{part}.txt onoise_spectrum"]
    # ngspice keeps no noise spectrum for a single point, so each check takes two
    for source, output, name in (("irchk", "v(nr)", "rhigh"), ("icchk", "v(cp,cn)", "coil"),
                                 ("ischk", "v(sdrn)", "switch")):
        lines += [f"alter @{source}[acmag] = 1",
                  f"ac lin 2 {check_hz:.6e} {check_hz + 1e6:.6e}",
                  f"wrdata check_{name}_ac.txt {output}",
                  f"noise {output} {source} lin 2 {check_hz:.6e} {check_hz + 1e6:.6e}",
                  "setplot previous",
                  f"wrdata check_{name}_noise.txt onoise_spectrum",
                  f"alter @{source}[acmag] = 0"]
    lines.append(".endc")
    return "\n".join(lines)


def network_matrices(folder, sweeps):
    """8 x 8 network matrix at every simulated frequency, keyed by rounded Hz."""
    matrices = {}
    for number in range(len(SOURCES)):
        for part in range(len(sweeps)):
            columns = records.read_complex(folder / f"column{number}_{part}.txt")
            rows = [columns[name] for name in ("v(rf)", "v(rfc)", "v(if0)", "v(if1)",
                                               "v(if2)", "v(if3)")]
            rows.append(columns["v(oip)"] - columns["v(oin)"])
            rows.append(columns["v(oqp)"] - columns["v(oqn)"])
            for index, frequency in enumerate(columns["frequency"]):
                matrix = matrices.setdefault(round(frequency), np.zeros((8, 8), dtype=complex))
                matrix[:, number] = [row[index] for row in rows]
    return matrices


def noise_ratio(folder, name, kelvin):
    """.noise density over the thermal noise of the impedance, one element."""
    impedance = records.read_complex(folder / f"check_{name}_ac.txt")
    density = records.read(folder / f"check_{name}_noise.txt")
    (key,) = [column for column in impedance if column != "frequency"]
    z = impedance[key][0]
    noise = records.column(density, "onoise_spectrum")[0] ** 2
    if name == "switch":
        conductance = (1 / z).real - 1e-3
        return noise / (4 * model.BOLTZMANN * kelvin * conductance * abs(z) ** 2)
    return noise / (4 * model.BOLTZMANN * kelvin * z.real)


def output_noise_ratio(folder, sweeps, matrices, kelvin, if_hz):
    """.noise at the I output against the network covariance, at the IF."""
    for part in range(len(sweeps)):
        density = records.read(folder / f"noise_out_{part}.txt")
        frequency = records.column(density, "frequency")
        hit = np.nonzero(np.abs(frequency - if_hz) < 1e3)[0]
        if len(hit):
            noise = records.column(density, "onoise_spectrum")[hit[0]] ** 2
            covariance = model.network_covariance(matrices[round(if_hz)], kelvin, 50.0, 200.0)
            return noise / covariance[model.OUT_I - 1, model.OUT_I - 1].real
    raise RecordError("no network noise at the IF")


# ----------------------------------------------------------------------------
# LO path
# ----------------------------------------------------------------------------
def conductances(folder, lo_hz):
    """Switch conductance waveforms and R_sw from the lopath records."""
    record = records.read(folder / "lopath.txt")
    sweep = records.read(folder / "ron.txt")
    time = records.column(record, "time")
    common = records.column(record, "v(vcm)")
    gates = [records.column(record, f"v(xcore.lo{path})") for path in range(model.PATHS)]

    # The model needs a running LO at the frequency it solves for.
    supply = np.mean(records.column(record, "v(vddlo)"))
    period = pulses.check_four_running(time, gates, supply / 2)
    if abs(period * lo_hz - 1) > 0.01:
        raise BenchError(f"the LO runs at {1e-9 / period:.3f} GHz, not {lo_hz / 1e9:.3f} GHz")

    gate_source = records.column(sweep, "gate_source")
    resistance = records.column(sweep, "ron")
    waveforms = [model.switch_conductance(gate - common, gate_source, resistance)
                 for gate in gates]
    on_level = supply - np.mean(common)
    r_sw = 1 / model.switch_conductance([on_level], gate_source, resistance)[0]
    peak_pct = 100 * min(gate.max() for gate in gates) / supply
    return time, waveforms, r_sw, peak_pct


def lopath_deck(lo_hz):
    """The lopath bench, moved to another LO frequency with eight whole cycles kept."""
    text = compose("benches/lopath.sp", "model: LO path")
    if lo_hz == LO_HZ:
        return text
    text, clocks = re.subn(r"(sin\(0\s+-?0\.3\s+)3\.8g\)", rf"\g<1>{2 * lo_hz:.6e})", text)
    transient = re.search(r"^tran (\S+) \S+ (\d+(?:\.\d+)?)n (\S+)$", text, flags=re.M)
    if clocks != 2 or not transient:
        raise BenchError("lopath deck: clock sources or transient line not found")
    step, settle, largest = transient.groups()
    stop = float(settle) * 1e-9 + 8 / lo_hz
    text, transients = re.subn(r"^tran .*$", f"tran {step} {stop:.6e} {settle}n {largest}", text, flags=re.M)
    if transients != 1:
        raise BenchError("lopath deck: clock sources or transient line not found")
    return text


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def simulate(folder, rf_hz=bench_frontend.RF_HZ, lo_hz=LO_HZ):
    """LO path and network at the corner, and the model solved from them."""
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    run(folder / "lopath", lopath_deck(lo_hz))
    time, waveforms, r_sw, peak_pct = conductances(folder / "lopath", lo_hz)

    if_hz = rf_hz - lo_hz
    sweeps = frequency_sweeps(rf_hz, lo_hz, HARMONICS)
    log = run(folder / "network",
              compose("benches/model_network.sp", "model: network",
                      network_control(sweeps, if_hz)))
    matrices = network_matrices(folder / "network", sweeps)

    checks = {f"{name}_noise_ratio": noise_ratio(folder / "network", name, kelvin)
              for name in ("rhigh", "coil", "switch")}
    checks["network_noise_ratio"] = output_noise_ratio(folder / "network", sweeps, matrices,
                                                       kelvin, if_hz)
    low, high = NOISE_CHECK_LIMITS
    for name, ratio in checks.items():
        if not low <= ratio <= high:
            raise BenchError(f"{name} {ratio:.3f}: .noise does not give the thermal noise "
                             f"of the impedance ({low} to {high})")

    solution = model.solve(matrices, waveforms, time, rf_hz, lo_hz, HARMONICS)
    orders = np.arange(-3, 4)
    shapes = [model.fourier_coefficients(time, g * r_sw, lo_hz, orders) for g in waveforms]
    gamma = model.harmonic_gain(shapes)
    impedance = solution.input_impedance()
    figures = {
        "trim_code": printed(log, "trim_code"),
        "r_sw_ohm": r_sw,
        "gate_peak_pct": peak_pct,
        "gamma1": gamma[orders == 1][0],
        "model_conv_loss_db": solution.conversion_loss_db(),
        "model_s11_db": solution.s11_db(),
        "zin_real_ohm": impedance.real,
        "zin_imag_ohm": impedance.imag,
        "nf_db": solution.noise_figure_db(kelvin, checks["switch_noise_ratio"]),
    }
    total = sum(solution.noise_parts.values())
    for name, value in solution.noise_parts.items():
        figures[f"noise_share_{name}_pct"] = 100 * value / total
    figures.update(checks)
    return figures, solution


def bench_model(folder):
    figures, _ = simulate(folder)
    log = run(folder / "frontend", compose("benches/frontend.sp", "model: frontend transient"))
    transistor = bench_frontend.figures(records.read(folder / "frontend" / "rec.txt"))
    if printed(log, "trim_code") != figures["trim_code"]:
        raise BenchError("the frontend and the network trimmed to different codes")
    figures["transistor_conv_loss_db"] = transistor["conv_loss_db"]
    figures["gain_error_db"] = abs(figures["model_conv_loss_db"] - transistor["conv_loss_db"])
    return figures


def bench_noise(folder):
    figures, _ = simulate(folder)
    return figures


def bench_band(folder):
    """Loss, S11 and noise figure over the RF band at the fixed IF, failures kept."""
    lines = ["rf_ghz lo_ghz conv_loss_db s11_db nf_db trim_code status"]
    failures = 0
    for rf_hz in BAND_RF_HZ:
        lo_hz = rf_hz - IF_HZ
        try:
            figures, _ = simulate(folder / f"rf{rf_hz / 1e9:.1f}", rf_hz, lo_hz)
        except (BenchError, RecordError, model.ModelError) as error:
            failures += 1
            lines.append(f"{rf_hz / 1e9:.1f} {lo_hz / 1e9:.1f} nan nan nan nan "
                         f"failed: {str(error).splitlines()[0]}")
            continue
        # Pulses that no longer reach the supply mean the LO path is out of its band.
        status = "ok"
        if figures["gate_peak_pct"] < GATE_PEAK_LEAST_PCT:
            failures += 1
            status = f"failed: gates peak at {figures['gate_peak_pct']:.0f}% of vddlo"
        lines.append(f"{rf_hz / 1e9:.1f} {lo_hz / 1e9:.1f} {figures['model_conv_loss_db']:.3f} "
                     f"{figures['model_s11_db']:.3f} {figures['nf_db']:.3f} "
                     f"{figures['trim_code']:.0f} {status}")
    (folder / "band.txt").write_text("\n".join(lines) + "\n")
    return {"band_points": len(BAND_RF_HZ), "band_failures": failures}


def main(argv):
    benches = {"model": bench_model, "noise": bench_noise, "band": bench_band}
    if len(argv) != 2 or argv[1] not in benches:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = benches[argv[1]](folder)
    except (BenchError, RecordError, model.ModelError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return report(figures)


def report(figures):
    """Print each figure for signoff; exit status 1 where one is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
