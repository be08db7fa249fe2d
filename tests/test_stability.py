# ============================================================================
# test_stability.py  loop-gain margins and the loop break
# ============================================================================
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from mfe import bench_stability, loopgain
from mfe.bench_model import BenchError
from mfe.records import RecordError

FREQUENCY = np.logspace(3, 11, 321)


def poles(gain, *corners):
    """Loop gain of a DC gain over real poles at the given frequencies."""
    response = np.full(FREQUENCY.shape, gain, dtype=complex)
    for corner in corners:
        response /= 1 + 1j * FREQUENCY / corner
    return response


def closed_form(gain, *corners):
    """Unity-gain frequency and phase margin, by bisection on |T| = 1."""
    def magnitude(frequency):
        return gain / math.prod(math.hypot(1, frequency / corner) for corner in corners)
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return unity, 180 - sum(math.degrees(math.atan(unity / corner)) for corner in corners)


def shaped(crossings):
    """Loop gain from 40 dB that falls through 0 dB at each (Hz, phase) given.

    Between crossings it rises back to 20 dB, so the magnitude crosses one
    once for each entry.
    """
    log_frequency = np.log10(FREQUENCY)
    knots = [(3.0, 40.0, 0.0)]
    for frequency, phase in crossings:
        position = math.log10(frequency)
        knots += [(position - 0.05, 1.0, phase), (position + 0.05, -1.0, phase),
                  (position + 0.3, 20.0, phase)]
    knots.append((11.0, -40.0, knots[-1][2]))
    positions, levels, phases = zip(*knots)
    magnitude = np.interp(log_frequency, positions, levels)
    phase = np.interp(log_frequency, positions, phases)
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


# ----------------------------------------------------------------------------
# margins
# ----------------------------------------------------------------------------
class MarginTest(unittest.TestCase):

    def test_two_poles_against_closed_form(self):
        unity, margin = closed_form(1000, 1e5, 1e8)
        figures = loopgain.margins(FREQUENCY, poles(1000, 1e5, 1e8))
        self.assertAlmostEqual(figures["dc_gain_db"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["unity_hz"] / unity, 1.0, delta=0.01)
        self.assertAlmostEqual(figures["phase_margin_deg"], margin, delta=0.3)
        self.assertTrue(40 < margin < 60)

    def test_second_pole_at_half_frequency(self):
        # moving the second pole down by two takes about 14 degrees
        _, margin = closed_form(1000, 1e5, 0.5e8)
        figures = loopgain.margins(FREQUENCY, poles(1000, 1e5, 0.5e8))
        self.assertAlmostEqual(figures["phase_margin_deg"], margin, delta=0.3)
        self.assertLess(margin, closed_form(1000, 1e5, 1e8)[1] - 10)

    def test_three_poles_give_negative_margin(self):
        unity, margin = closed_form(1000, 1e5, 2e7, 2e7)
        figures = loopgain.margins(FREQUENCY, poles(1000, 1e5, 2e7, 2e7))
        self.assertLess(margin, 0)
        self.assertAlmostEqual(figures["phase_margin_deg"], margin, delta=0.5)

    def test_least_margin_of_two_crossings_in_both_orders(self):
        first = loopgain.margins(FREQUENCY, shaped([(1e6, -100), (1e8, -150)]))
        self.assertAlmostEqual(first["phase_margin_deg"], 30, delta=0.5)
        self.assertAlmostEqual(first["unity_hz"] / 1e8, 1, delta=0.05)
        second = loopgain.margins(FREQUENCY, shaped([(1e6, -150), (1e8, -100)]))
        self.assertAlmostEqual(second["phase_margin_deg"], 30, delta=0.5)
        self.assertAlmostEqual(second["unity_hz"] / 1e6, 1, delta=0.05)

    def test_wrong_sign_fails(self):
        with self.assertRaises(loopgain.LoopError):
            loopgain.margins(FREQUENCY, -poles(1000, 1e5, 1e8))

    def test_gain_under_one_fails(self):
        with self.assertRaises(loopgain.LoopError):
            loopgain.margins(FREQUENCY, poles(0.5, 1e5, 1e8))

    def test_gain_above_one_at_sweep_end_fails(self):
        with self.assertRaises(loopgain.LoopError):
            loopgain.margins(FREQUENCY[:100], poles(1000, 1e5, 1e8)[:100])

    def test_garbled_sweeps_fail(self):
        gain = poles(1000, 1e5, 1e8)
        broken = gain.copy()
        broken[50] = np.nan
        for frequency, response in ((FREQUENCY[::-1], gain), (FREQUENCY, broken),
                                    (FREQUENCY[:2], gain[:2]), (FREQUENCY, gain[:-1])):
            with self.assertRaises(loopgain.LoopError):
                loopgain.margins(frequency, response)


# ----------------------------------------------------------------------------
# records of the two injections
# ----------------------------------------------------------------------------
def injections(forward, load, source):
    """Node voltages and source current of both runs at a break.

    The returned side is an open-circuit voltage -forward times the driven
    node behind the impedance source; the driven side loads it with load.
    The loop gain is forward * load / (load + source).
    """
    driven = 1 / (1 + forward + source / load)
    voltage = {"v(x)": driven, "v(y)": driven - 1}
    node = 1 / (1 / load + (forward + 1) / source)
    current = {"v(x)": node, "v(y)": node, "i(vx)": (forward + 1) * node / source}
    return voltage, current


def write_complex(path, columns):
    names = list(columns)
    lines = ["frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, frequency in enumerate(FREQUENCY):
        values = " ".join(f"{columns[name][index].real:.12e} {columns[name][index].imag:.12e}"
                          for name in names)
        lines.append(f"{frequency:.12e} {values}")
    path.write_text("\n".join(lines) + "\n")
    return path


class RecordTest(unittest.TestCase):

    def setUp(self):
        # a gate of 15 fF on the driven side, 1 pF behind 580 ohm on the other
        omega = 2j * np.pi * FREQUENCY
        self.forward = poles(50, 2e6, 3e9)
        self.load = 1 / (omega * 15e-15)
        self.source = 1 / (1 / 20e3 + 1 / (580 + 1 / (omega * 1e-12)))
        self.true = self.forward * self.load / (self.load + self.source)
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def records(self, voltage, current):
        folder = Path(self.folder.name)
        return (write_complex(folder / "voltage.txt", voltage),
                write_complex(folder / "current.txt", current))

    def read(self, voltage, current, names=("v(x)", "v(y)", "i(vx)")):
        return loopgain.loop_gain(*self.records(voltage, current), *names)

    def test_combination_gives_the_true_loop_gain(self):
        frequency, gain = self.read(*injections(self.forward, self.load, self.source))
        self.assertTrue(np.allclose(gain, self.true, rtol=1e-6))
        self.assertAlmostEqual(loopgain.margins(frequency, gain)["phase_margin_deg"],
                               loopgain.margins(FREQUENCY, self.true)["phase_margin_deg"],
                               delta=0.01)

    def test_voltage_injection_alone_is_wrong_at_high_frequency(self):
        voltage, _ = injections(self.forward, self.load, self.source)
        alone = -voltage["v(y)"] / voltage["v(x)"]
        self.assertGreater(abs(alone[-1]), 10 * abs(self.true[-1]))

    def test_swapped_nodes_fail(self):
        voltage, current = injections(self.forward, self.load, self.source)
        with self.assertRaises(loopgain.LoopError):
            self.read(voltage, current, ("v(y)", "v(x)", "i(vx)"))

    def test_missing_injection_fails(self):
        voltage, current = injections(self.forward, self.load, self.source)
        with self.assertRaises(loopgain.LoopError):
            self.read(voltage, dict(current, **{"v(y)": current["v(y)"] - 1}))
        with self.assertRaises(loopgain.LoopError):
            self.read(dict(voltage, **{"v(y)": voltage["v(y)"] + 0.5}), current)

    def test_missing_and_garbled_records_fail(self):
        voltage, current = injections(self.forward, self.load, self.source)
        voltage_path, current_path = self.records(voltage, current)
        current_path.write_text(current_path.read_text().replace("e-", "e*", 5))
        with self.assertRaises(RecordError):
            loopgain.loop_gain(voltage_path, current_path, "v(x)", "v(y)", "i(vx)")
        current_path.unlink()
        with self.assertRaises(RecordError):
            loopgain.loop_gain(voltage_path, current_path, "v(x)", "v(y)", "i(vx)")
        with self.assertRaises(RecordError):
            self.read(voltage, current, ("v(x)", "v(y)", "i(vz)"))

    def test_records_of_other_sweeps_fail(self):
        voltage, current = injections(self.forward, self.load, self.source)
        voltage_path, current_path = self.records(voltage, current)
        lines = current_path.read_text().splitlines()
        current_path.write_text("\n".join(lines[:-1]) + "\n")
        with self.assertRaises(RecordError):
            loopgain.loop_gain(voltage_path, current_path, "v(x)", "v(y)", "i(vx)")


# ----------------------------------------------------------------------------
# loop break
# ----------------------------------------------------------------------------
NETLIST = """\
.subckt other a b vss
Xmfb   a     b     vss  vss sg13_lv_nmos w=1u l=1u ng=1
.ends other
.subckt mfe_bias vcm nbias vdd vddlo vss
Xmvgs  ref   gate  vss  vss sg13_lv_nmos w=4u  l=0.5u ng=2
Xmfb   pgate ref   vss  vss sg13_lv_nmos w=2u  l=0.5u ng=1
Xccomp ref   vss   cap_cmim w=25.8u l=25.8u
.ends mfe_bias
"""


class BreakTest(unittest.TestCase):

    def test_gate_moved_and_driven_from_its_net(self):
        text, gate = bench_stability.break_loop(NETLIST)
        self.assertEqual(gate, "ref")
        lines = text.splitlines()
        self.assertIn("Xmfb pgate loop_inject vss vss sg13_lv_nmos w=2u l=0.5u ng=1", lines)
        self.assertIn("vloop_inject loop_inject ref dc 0 ac 1", lines)
        self.assertIn("iloop_inject 0 loop_inject dc 0 ac 0", lines)
        self.assertIn("Xmfb   a     b     vss  vss sg13_lv_nmos w=1u l=1u ng=1", lines)
        self.assertEqual(text.count("loop_inject"), 5)
        self.assertIn("Xmvgs  ref   gate  vss  vss sg13_lv_nmos w=4u  l=0.5u ng=2", lines)

    def test_missing_or_doubled_parts_fail(self):
        cases = (NETLIST.replace("mfe_bias", "mfe_other"),
                 NETLIST.replace("Xmfb   pgate", "Xmfx   pgate"),
                 NETLIST.replace("Xccomp", "Xmfb  "),
                 NETLIST + NETLIST.split(".ends other\n")[1],
                 NETLIST.replace(".ends mfe_bias\n", ""),
                 NETLIST.replace("Xccomp ref", "Xccomp loop_inject"))
        for case in cases:
            with self.assertRaises(BenchError):
                bench_stability.break_loop(case)


if __name__ == "__main__":
    unittest.main()
