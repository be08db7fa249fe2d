# ============================================================================
# test_pulses.py  LO pulse measurements on synthetic records
# ============================================================================
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from mfe import bench_lopath, bench_startup, pulses, records

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 1.9e9
SUPPLY = 1.2


# ----------------------------------------------------------------------------
# synthetic waveforms
# ----------------------------------------------------------------------------
def phase_wave(time, edges, rise=20e-12, fall=20e-12, amplitude=SUPPLY):
    """Trapezoid pulses; edges holds (rise, fall) times at half amplitude.

    rise and fall are 20-to-80% times, so each ramp lasts 1/0.6 of them.
    """
    knots_t, knots_v = [time[0]], [0.0]
    for start, end in edges:
        up, down = rise / 0.6, fall / 0.6
        knots_t += [start - up / 2, start + up / 2, end - down / 2, end + down / 2]
        knots_v += [0.0, amplitude, amplitude, 0.0]
    knots_t.append(time[-1])
    knots_v.append(0.0)
    return np.interp(time, knots_t, knots_v)


def four_phases(time, gaps=(10e-12,) * 4, order=(0, 1, 2, 3), first=0.2e-9, stop=None, shape=None):
    """Pulses in the given order; gaps[k] is the gap after the k-th slot.

    shape maps a phase index to keyword arguments of phase_wave.
    """
    shape = shape or {}
    stop = time[-1] if stop is None else stop
    quarter = PERIOD / 4
    edges = {index: [] for index in range(4)}
    slot = 0
    while first + (slot + 1) * quarter + 60e-12 < stop:
        position = slot % 4
        start = first + slot * quarter + gaps[(position - 1) % 4] / 2
        end = first + (slot + 1) * quarter - gaps[position] / 2
        edges[order[position]].append((start, end))
        slot += 1
    return [phase_wave(time, edges[index], **shape.get(index, {})) for index in range(4)]


def write_record(folder, name, columns):
    names = list(columns)
    table = np.column_stack([columns[key] for key in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    Path(folder, name).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------
class CrossingTest(unittest.TestCase):
    def test_rise_and_fall_are_told_apart(self):
        time = np.linspace(0, 100e-12, 1001)
        signal = np.interp(time, [0, 20e-12, 30e-12, 90e-12], [0, 1, 1, 0])
        rise = pulses.crossings(time, signal, 0.5, "rise")
        fall = pulses.crossings(time, signal, 0.5, "fall")
        self.assertEqual(len(rise), 1)
        self.assertEqual(len(fall), 1)
        self.assertAlmostEqual(rise[0] * 1e12, 10.0, places=6)
        self.assertAlmostEqual(fall[0] * 1e12, 60.0, places=6)

    def test_bad_direction_and_time_raise(self):
        time = np.linspace(0, 1, 11)
        with self.assertRaises(ValueError):
            pulses.crossings(time, time, 0.5, "up")
        with self.assertRaises(pulses.PulseError):
            pulses.crossings(time[::-1], time, 0.5, "rise")
        with self.assertRaises(pulses.PulseError):
            pulses.crossings(time, time[:5], 0.5, "rise")


# ----------------------------------------------------------------------------
# gap, duty and edges
# ----------------------------------------------------------------------------
class GapTest(unittest.TestCase):
    time = np.arange(0, 4.5e-9, 0.5e-12)

    def gap_ps(self, phases):
        return 1e12 * pulses.least_gap(self.time, phases, SUPPLY / 2)

    def test_known_gap(self):
        self.assertAlmostEqual(self.gap_ps(four_phases(self.time)), 10.0, places=2)

    def test_overlap_is_negative(self):
        phases = four_phases(self.time, gaps=(-20e-12,) * 4)
        self.assertAlmostEqual(self.gap_ps(phases), -20.0, places=2)

    def test_least_gap_in_both_orders(self):
        first = four_phases(self.time, gaps=(4e-12, 8e-12, 12e-12, 8e-12))
        second = four_phases(self.time, gaps=(12e-12, 8e-12, 4e-12, 8e-12))
        self.assertAlmostEqual(self.gap_ps(first), 4.0, places=2)
        self.assertAlmostEqual(self.gap_ps(second), 4.0, places=2)

    def test_wrap_from_lo3_to_lo0(self):
        phases = four_phases(self.time, gaps=(9e-12, 9e-12, 9e-12, -3e-12))
        self.assertAlmostEqual(self.gap_ps(phases), -3.0, places=2)

    def test_gap_uses_fall_then_rise(self):
        # Slow rises and fast falls move the half-level points apart.
        # Reading rise for fall would give 20 ps here.
        shape = {index: {"rise": 30e-12, "fall": 10e-12} for index in range(4)}
        phases = four_phases(self.time, gaps=(6e-12,) * 4, shape=shape)
        self.assertAlmostEqual(self.gap_ps(phases), 6.0, places=2)
        low, high = 0.2 * SUPPLY, 0.8 * SUPPLY
        slowest = pulses.slowest_edge(self.time, phases, low, high)
        self.assertAlmostEqual(slowest * 1e12, 30.0, places=2)

    def test_shared_pulse_overlaps(self):
        # lo0 wired to I&Q is a copy of lo1
        phases = four_phases(self.time)
        phases[0] = phases[1].copy()
        self.assertLess(self.gap_ps(phases), -100.0)

    def test_late_shared_pulse_overlaps(self):
        # lo0 wired to I&Q and 80 ps late, so that no lo0 rise lies near a lo3
        # fall; it overlaps lo2 for 80 ps less the 10 ps gap
        phases = four_phases(self.time)
        shift = int(round(80e-12 / 0.5e-12))
        phases[0] = np.concatenate((np.zeros(shift), phases[1][:-shift]))
        self.assertAlmostEqual(self.gap_ps(phases), -70.0, delta=0.5)

    def test_opposite_phases_overlap(self):
        phases = four_phases(self.time)
        phases[2] = phases[0].copy()
        self.assertLess(self.gap_ps(phases), -100.0)

    def test_wrong_order_raises(self):
        phases = four_phases(self.time, order=(0, 3, 2, 1))
        with self.assertRaises(pulses.PulseError):
            self.gap_ps(phases)

    def test_phase_stuck_low_fails(self):
        # a dead phase once read 10 ps and passed both gap rows
        for dead in (0, 2):
            phases = four_phases(self.time, gaps=(7e-12, 5e-12, 9e-12, 11e-12))
            phases[dead] = np.zeros_like(self.time)
            with self.subTest(dead=dead), self.assertRaisesRegex(pulses.PulseError, "does not run"):
                self.gap_ps(phases)

    def test_phase_stuck_high_fails(self):
        for held in (1, 3):
            phases = four_phases(self.time)
            phases[held] = np.full_like(self.time, SUPPLY)
            with self.subTest(held=held), self.assertRaisesRegex(pulses.PulseError, "held high"):
                self.gap_ps(phases)

    def test_collapsed_phase_fails(self):
        # pulses that peak below half swing never cross the level
        phases = four_phases(self.time, shape={2: {"amplitude": 0.45 * SUPPLY}})
        with self.assertRaises(pulses.PulseError):
            self.gap_ps(phases)

    def test_phase_that_stops_fails(self):
        for level in (0.0, SUPPLY):
            phases = four_phases(self.time)
            phases[1] = np.where(self.time > 2.5e-9, level, phases[1])
            with self.subTest(level=level), self.assertRaises(pulses.PulseError):
                self.gap_ps(phases)

    def test_no_running_phase_raises(self):
        phases = [np.zeros_like(self.time)] * 4
        with self.assertRaises(pulses.PulseError):
            self.gap_ps(phases)

    def test_three_phases_raise(self):
        with self.assertRaises(pulses.PulseError):
            self.gap_ps(four_phases(self.time)[:3])

    def test_shared_pulse_with_dead_phase_fails(self):
        # lo0 and lo1 both I&Q, lo3 stuck
        phases = four_phases(self.time)
        phases[0] = phases[1].copy()
        phases[3] = np.zeros_like(self.time)
        with self.assertRaises(pulses.PulseError):
            self.gap_ps(phases)

    def test_widest_pulse_in_both_orders(self):
        narrow = four_phases(self.time, gaps=(10e-12,) * 4)
        wide = four_phases(self.time, gaps=(4e-12,) * 4)
        half = SUPPLY / 2
        expected = PERIOD / 4 - 4e-12
        for phases in ([wide[0]] + narrow[1:], narrow[:3] + [wide[3]]):
            width = pulses.widest_pulse(self.time, phases, half)
            self.assertAlmostEqual(width * 1e12, expected * 1e12, places=2)

    def test_least_peak_in_both_orders(self):
        time = np.arange(0, 4e-9, 0.5e-12)
        for low in (0, 2):
            shape = {low: {"amplitude": 0.9}}
            phases = four_phases(time, shape=shape)
            self.assertAlmostEqual(pulses.least_peak(time, phases, 0.3), 0.9, places=6)

    def test_least_peak_of_a_runt_below_the_level(self):
        time = np.arange(0, 4e-9, 0.5e-12)
        phases = four_phases(time, shape={1: {"amplitude": 0.5}})
        self.assertAlmostEqual(pulses.least_peak(time, phases, 0.6), 0.5, places=6)

    def test_least_peak_of_garbled_phases_fails(self):
        time = np.arange(0, 4e-9, 0.5e-12)
        phases = four_phases(time)
        phases[3] = phases[3][:-5]
        with self.assertRaises(pulses.PulseError):
            pulses.least_peak(time, phases, 0.6)
        phases = four_phases(time)
        phases[0][100] = np.nan
        with self.assertRaises(pulses.PulseError):
            pulses.least_peak(time, phases, 0.6)

    def test_slowest_edge_in_both_orders(self):
        low, high = 0.2 * SUPPLY, 0.8 * SUPPLY
        for slow in (0, 3):
            phases = four_phases(self.time, shape={slow: {"fall": 28e-12}})
            slowest = pulses.slowest_edge(self.time, phases, low, high)
            self.assertAlmostEqual(slowest * 1e12, 28.0, places=2)

    def test_runt_raises(self):
        low, high = 0.2 * SUPPLY, 0.8 * SUPPLY
        phases = four_phases(self.time)
        runt = phase_wave(self.time, [(1.15e-9, 1.22e-9)], amplitude=0.6 * SUPPLY)
        phases[1] = np.maximum(phases[1], runt)
        with self.assertRaises(pulses.PulseError):
            pulses.slowest_edge(self.time, phases, low, high)


class ConductionTest(unittest.TestCase):
    time = np.arange(0, 4.5e-9, 0.5e-12)
    # 30 ps rises and 10 ps falls (20 to 80%) last 50 and 16.7 ps end to end
    shape = {index: {"rise": 30e-12, "fall": 10e-12} for index in range(4)}

    def window_pct(self, phases, fraction):
        return 100 * pulses.conduction_window(self.time, phases, fraction * SUPPLY)

    def expected_pct(self, half_width, fraction):
        ramps = (30e-12 + 10e-12) / 0.6
        return 100 * (half_width - (fraction - 0.5) * ramps) / PERIOD

    def narrowed(self, phases, index, pulse, amount):
        """Copy of phases with one pulse of one phase ended early."""
        rises = pulses.crossings(self.time, phases[index], SUPPLY / 2, "rise")
        falls = pulses.crossings(self.time, phases[index], SUPPLY / 2, "fall")
        edges = [(rise, falls[falls > rise][0]) for rise in rises]
        start, end = edges[pulse]
        edges[pulse] = (start, end - amount)
        changed = list(phases)
        changed[index] = phase_wave(self.time, edges, **self.shape[index])
        return changed

    def test_known_width_at_two_thresholds(self):
        phases = four_phases(self.time, gaps=(10e-12,) * 4, shape=self.shape)
        half_width = PERIOD / 4 - 10e-12
        self.assertAlmostEqual(self.window_pct(phases, 0.5), self.expected_pct(half_width, 0.5),
                               places=2)
        self.assertAlmostEqual(self.window_pct(phases, 0.75), self.expected_pct(half_width, 0.75),
                               places=2)
        # 23.1% at half swing and 19.9% at three quarters
        self.assertAlmostEqual(self.window_pct(phases, 0.75), 19.93, places=1)

    def test_narrow_pulse_found_in_either_phase(self):
        phases = four_phases(self.time, gaps=(10e-12,) * 4, shape=self.shape)
        half_width = PERIOD / 4 - 10e-12 - 25e-12
        for index, pulse in ((0, 1), (3, 5)):
            narrow = self.narrowed(phases, index, pulse, 25e-12)
            with self.subTest(index=index, pulse=pulse):
                self.assertAlmostEqual(self.window_pct(narrow, 0.7),
                                       self.expected_pct(half_width, 0.7), places=2)

    def test_phase_stuck_low_or_high_fails(self):
        for index, level in ((1, 0.0), (2, SUPPLY)):
            phases = four_phases(self.time, shape=self.shape)
            phases[index] = np.full_like(self.time, level)
            with self.subTest(index=index), self.assertRaises(pulses.PulseError):
                self.window_pct(phases, 0.7)

    def test_phase_below_threshold_fails(self):
        # runs at half swing but never reaches the conduction level
        phases = four_phases(self.time, shape={0: {"amplitude": 0.65 * SUPPLY}})
        self.assertGreater(self.window_pct(phases, 0.5), 15)
        with self.assertRaises(pulses.PulseError):
            self.window_pct(phases, 0.7)

    def test_garbled_input_fails(self):
        phases = four_phases(self.time, shape=self.shape)
        bad = list(phases)
        bad[2] = bad[2].copy()
        bad[2][3000] = np.nan
        short = list(phases)
        short[1] = short[1][:-10]
        for case in (bad, short, phases[:3]):
            with self.assertRaises(pulses.PulseError):
                self.window_pct(case, 0.7)
        with self.assertRaises(pulses.PulseError):
            pulses.conduction_window(self.time[::-1], phases, 0.7 * SUPPLY)


# ----------------------------------------------------------------------------
# start-up
# ----------------------------------------------------------------------------
class ReadyTest(unittest.TestCase):
    time = np.arange(0, 40e-9, 2e-12)
    ramp = np.interp(time, [0, 5e-9, 15e-9, 40e-9], [0, 0, SUPPLY, SUPPLY])

    def first_rise(self, phases, after):
        rises = np.concatenate([pulses.crossings(self.time, phase, SUPPLY / 2, "rise")
                                for phase in phases])
        return rises[rises >= after].min()

    def test_lo_before_ramp_end(self):
        # counted from the ramp start at 5 ns, so about 3 ns and never negative
        phases = four_phases(self.time, first=8e-9)
        ready = pulses.ready_time(self.time, self.ramp, phases, PERIOD)
        self.assertAlmostEqual(ready, self.first_rise(phases, 0) - 5e-9, delta=1e-12)
        self.assertGreater(ready, 2.9e-9)

    def test_ramp_start_from_record(self):
        start, final = pulses.ramp_start(self.time, self.ramp)
        self.assertAlmostEqual(start * 1e9, 5.0, places=3)
        self.assertAlmostEqual(final, SUPPLY, places=6)

    def test_garbage_before_ready(self):
        # overlapping pulses up to 20 ns, correct ones after
        early = four_phases(self.time, gaps=(-40e-12,) * 4, first=6e-9, stop=20e-9)
        late = four_phases(self.time, first=20.5e-9)
        phases = [np.maximum(one, two) for one, two in zip(early, late)]
        ready = pulses.ready_time(self.time, self.ramp, phases, PERIOD)
        self.assertAlmostEqual(ready, self.first_rise(late, 20.4e-9) - 5e-9, delta=1e-12)

    def test_wrong_order_is_never_ready(self):
        phases = four_phases(self.time, order=(0, 3, 2, 1), first=8e-9)
        self.assertIsNone(pulses.ready_time(self.time, self.ramp, phases, PERIOD))

    def test_overlapping_pulses_are_not_ready(self):
        phases = four_phases(self.time, gaps=(10e-12, -20e-12, 10e-12, 10e-12), first=8e-9)
        self.assertIsNone(pulses.ready_time(self.time, self.ramp, phases, PERIOD))

    def test_low_pulses_are_not_ready(self):
        phases = four_phases(self.time, first=8e-9, shape={1: {"amplitude": 0.7 * SUPPLY}})
        self.assertIsNone(pulses.ready_time(self.time, self.ramp, phases, PERIOD))

    def test_stopped_lo_is_not_ready(self):
        phases = four_phases(self.time, first=8e-9, stop=30e-9)
        self.assertIsNone(pulses.ready_time(self.time, self.ramp, phases, PERIOD))

    def test_record_after_ramp_raises(self):
        phases = four_phases(self.time, first=8e-9)
        flat = np.full_like(self.time, SUPPLY)
        with self.assertRaises(pulses.PulseError):
            pulses.ready_time(self.time, flat, phases, PERIOD)


# ----------------------------------------------------------------------------
# bench post scripts
# ----------------------------------------------------------------------------
class PostTest(unittest.TestCase):
    def lopath_columns(self, length=4.2105e-9, current=-15e-3):
        time = np.arange(0, length, 0.5e-12)
        phases = four_phases(time, first=0.1e-9)
        columns = {"time": time, "v(vddlo)": np.full_like(time, SUPPLY),
                   "i(vddlo)": np.full_like(time, current), "v(vcm)": np.full_like(time, 0.25)}
        columns.update({name: phase for name, phase in zip(bench_lopath.PHASES, phases)})
        return columns

    def write_lopath(self, folder, columns):
        """Record and Ron sweep; a square law puts the switch level at 0.75 V."""
        write_record(folder, "lopath.txt", columns)
        gate = np.linspace(0, 1.2, 601)
        ron = 1 / (0.3 * np.maximum(gate - 0.45, 1e-4))
        write_record(folder, "ron.txt", {"gate_source": gate, "ron": ron})

    def test_lopath_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_lopath(folder, self.lopath_columns())
            figures = bench_lopath.post(folder)
        self.assertAlmostEqual(figures["gap_ps"], 10.0, places=1)
        self.assertAlmostEqual(figures["duty_pct"], 100 * (PERIOD / 4 - 10e-12) / PERIOD, places=1)
        self.assertAlmostEqual(figures["edge_ps"], 20.0, places=1)
        self.assertAlmostEqual(figures["i_vddlo_ma"], 15.0, places=2)
        self.assertAlmostEqual(figures["lo_power_mw"], 18.0, places=2)
        self.assertEqual(figures["phases_running"], 4)
        # 0.75 V is 5/8 of the swing, 8.3 ps inside the half-swing width
        width = PERIOD / 4 - 10e-12 - 0.125 * 2 * 20e-12 / 0.6
        self.assertAlmostEqual(figures["window_pct"], 100 * width / PERIOD, places=1)
        # full swing, so R_sw is read at 1.2 - 0.25 V of the square law
        self.assertAlmostEqual(figures["peak_pct"], 100.0, places=3)
        self.assertAlmostEqual(figures["r_sw_ohm"], 1 / (0.3 * 0.5), delta=0.01)

    def test_lopath_peak_and_r_sw_of_a_low_phase(self):
        columns = self.lopath_columns()
        time = columns["time"]
        low = four_phases(time, first=0.1e-9, shape={2: {"amplitude": 0.95 * SUPPLY}})
        columns["v(xcore.lo2)"] = low[2]
        with tempfile.TemporaryDirectory() as folder:
            self.write_lopath(folder, columns)
            figures = bench_lopath.post(folder)
        self.assertAlmostEqual(figures["peak_pct"], 95.0, places=3)
        overdrive = 0.95 * SUPPLY - 0.25 - 0.45
        self.assertAlmostEqual(figures["r_sw_ohm"], 1 / (0.3 * overdrive), delta=0.02)

    def test_lopath_r_sw_of_a_crest_above_vddlo_is_read_at_vddlo(self):
        columns = self.lopath_columns()
        time = columns["time"]
        high = four_phases(time, first=0.1e-9, shape={k: {"amplitude": 1.05 * SUPPLY} for k in range(4)})
        columns.update({name: phase for name, phase in zip(bench_lopath.PHASES, high)})
        with tempfile.TemporaryDirectory() as folder:
            self.write_lopath(folder, columns)
            figures = bench_lopath.post(folder)
        self.assertAlmostEqual(figures["peak_pct"], 105.0, places=3)
        self.assertAlmostEqual(figures["r_sw_ohm"], 1 / (0.3 * 0.5), delta=0.01)

    def test_lopath_short_record_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_lopath(folder, self.lopath_columns(length=2e-9))
            with self.assertRaises(records.RecordError):
                bench_lopath.post(folder)

    def test_lopath_missing_column_raises(self):
        columns = self.lopath_columns()
        del columns["v(xcore.lo2)"]
        with tempfile.TemporaryDirectory() as folder:
            self.write_lopath(folder, columns)
            with self.assertRaises(records.RecordError):
                bench_lopath.post(folder)

    def test_missing_records_raise(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(records.RecordError):
                bench_lopath.post(folder)
            with self.assertRaises(records.RecordError):
                bench_startup.post(folder)

    def test_garbled_records_raise(self):
        with self.assertRaises(records.RecordError):
            bench_lopath.post(CASES / "lopath_garbled")
        with self.assertRaises(records.RecordError):
            bench_startup.post(CASES / "startup_truncated")

    def post_figures(self, columns):
        with tempfile.TemporaryDirectory() as folder:
            self.write_lopath(folder, columns)
            result = subprocess.run([sys.executable, "-m", "mfe.post", "lopath", folder],
                                    cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        return {name: float(value) for name, value in figures.items()}, result.stderr

    def test_lopath_post_fails_on_a_held_phase(self):
        columns = self.lopath_columns()
        columns["v(xcore.lo2)"] = np.full_like(columns["time"], SUPPLY)
        figures, messages = self.post_figures(columns)
        self.assertAlmostEqual(figures["gap_ps"], -PERIOD / 4 * 1e12, delta=1.0)
        self.assertIn("held high", messages)
        self.assertNotIn("edge_ps", figures)

    def test_lopath_post_fails_on_a_dead_phase(self):
        columns = self.lopath_columns()
        columns["v(xcore.lo1)"] = np.zeros_like(columns["time"])
        figures, messages = self.post_figures(columns)
        self.assertAlmostEqual(figures["gap_ps"], -PERIOD / 4 * 1e12, delta=1.0)
        self.assertEqual(figures["window_pct"], 0.0)
        self.assertIn("does not run", messages)

    def test_startup_figure(self):
        time = np.arange(0, 40e-9, 2e-12)
        ramp = np.interp(time, [0, 2e-9, 12e-9, 40e-9], [0, 0, SUPPLY, SUPPLY])
        phases = four_phases(time, first=9e-9)
        columns = {"time": time, "v(vddlo)": ramp}
        columns.update({name: phase for name, phase in zip(bench_startup.PHASES, phases)})
        with tempfile.TemporaryDirectory() as folder:
            write_record(folder, "startup.txt", columns)
            figures = bench_startup.post(folder)
        self.assertAlmostEqual(figures["ready_ns"], 7.0 + 10e-12 / 2 * 1e9, places=2)

    def test_startup_never_ready_raises(self):
        time = np.arange(0, 40e-9, 2e-12)
        ramp = np.interp(time, [0, 2e-9, 12e-9, 40e-9], [0, 0, SUPPLY, SUPPLY])
        phases = four_phases(time, order=(0, 3, 2, 1), first=9e-9)
        columns = {"time": time, "v(vddlo)": ramp}
        columns.update({name: phase for name, phase in zip(bench_startup.PHASES, phases)})
        with tempfile.TemporaryDirectory() as folder:
            write_record(folder, "startup.txt", columns)
            with self.assertRaises(pulses.PulseError):
                bench_startup.post(folder)


if __name__ == "__main__":
    unittest.main()
