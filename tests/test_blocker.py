# ============================================================================
# test_blocker.py  desensitization search and two-tone record tests
# ============================================================================
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from mfe import bench_blocker, bench_blocker65, blocker, phasor, records
from mfe.records import RecordError

TONE_IF_HZ = 1.6e9


def write_record(path, stop_s, tone_amplitude, blocker_amplitude, blocker_if_hz,
                 blocker_phase, level_dbm=None, seed=5, envelope_s=None, spur=None):
    """Two IF tones on uneven steps; envelope_s adds a decaying 20% on the tone.

    spur is (amplitude, frequency, phase) of a third tone.
    """
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, int(stop_s / 4e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= stop_s / time[-1]
    if envelope_s is not None:
        tone_amplitude = tone_amplitude * (1 + 0.2 * np.exp(-time / envelope_s))
    differential = (tone_amplitude * np.cos(2 * math.pi * TONE_IF_HZ * time + 0.3)
                    + blocker_amplitude * np.cos(2 * math.pi * blocker_if_hz * time + blocker_phase))
    if spur is not None:
        spur_amplitude, spur_hz, spur_phase = spur
        differential = differential + spur_amplitude * np.cos(2 * math.pi * spur_hz * time
                                                              + spur_phase)
    columns = {"time": time, "v(ifip)": 0.25 + differential / 2,
               "v(ifin)": 0.25 - differential / 2}
    if level_dbm is not None:
        columns["level_dbm"] = np.full_like(time, level_dbm)
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.10e")


def compressed(level_dbm, one_db_dbm):
    """Tone amplitude whose drop in dB grows as the blocker power, 1 dB at one_db_dbm."""
    return 10 ** (-(10 ** ((level_dbm - one_db_dbm) / 10)) / 20) * 1e-2


class OneDbPointTest(unittest.TestCase):

    def test_interpolates_a_power_law_exactly(self):
        # desense 0.25 dB at -10 dBm, four times more every 10 dB: 1 dB at 0 dBm
        point, kind = blocker.one_db_point([-10, 10], [0.25, 4.0])
        self.assertEqual(kind, "interpolated")
        self.assertAlmostEqual(point, 0.0, places=9)

    def test_interpolates_linearly_from_a_negative_value(self):
        # a small gain rise below the bracket gives no power law
        point, kind = blocker.one_db_point([-10, 0], [-1.0, 3.0])
        self.assertEqual(kind, "interpolated")
        self.assertAlmostEqual(point, -5.0, places=9)

    def test_order_of_levels_does_not_matter(self):
        forward = blocker.one_db_point([-10, -5, 0, 5], [0.2, 0.4, 0.8, 2.8])
        backward = blocker.one_db_point([5, 0, -5, -10], [2.8, 0.8, 0.4, 0.2])
        self.assertEqual(forward, backward)
        expected = 5 * math.log10(1 / 0.8) / math.log10(2.8 / 0.8)
        self.assertAlmostEqual(forward[0], expected, places=9)

    def test_bounds(self):
        self.assertEqual(blocker.one_db_point([-10, -5], [0.1, 0.2]), (-5, "above"))
        self.assertEqual(blocker.one_db_point([-10, -15], [1.5, 1.2]), (-15, "below"))

    def test_garbled_search_fails(self):
        with self.assertRaises(RecordError):
            blocker.one_db_point([], [])
        with self.assertRaises(RecordError):
            blocker.one_db_point([-10, -10], [0.1, 2])
        with self.assertRaises(RecordError):
            blocker.one_db_point([-10, -5], [0.1])

    def test_desense_sign(self):
        self.assertAlmostEqual(blocker.desense_db(1.0, 10 ** (-1 / 20)), 1.0, places=9)
        self.assertAlmostEqual(blocker.desense_db(10 ** (-1 / 20), 1.0), -1.0, places=9)
        with self.assertRaises(RecordError):
            blocker.desense_db(1.0, 0.0)


RECORD_S = bench_blocker.WINDOW_START_S + 100e-9


def write_search(folder, blocker_if_hz, blocker_phase, levels, one_db_dbm):
    """Reference and level records with a known 1 dB point."""
    write_record(Path(folder) / "ref.txt", RECORD_S, 1e-2, 0.0, blocker_if_hz, 0.0)
    for index, level in enumerate(levels, start=1):
        blocker_amplitude = 0.1 * 10 ** (level / 20)
        write_record(Path(folder) / f"blk{index}.txt", RECORD_S,
                     compressed(level, one_db_dbm), blocker_amplitude, blocker_if_hz,
                     blocker_phase, level_dbm=level)


class TwoToneRecordTest(unittest.TestCase):

    def test_known_desense_in_both_blocker_phases(self):
        for phase in (0.0, math.pi / 2):
            with self.subTest(phase=phase), tempfile.TemporaryDirectory() as folder:
                write_search(folder, 1.73e9, phase, [-10, -5, 0, 5], 2.0)
                figures = bench_blocker.post(folder)
                self.assertAlmostEqual(figures["b1db_dbm"], 2.0, delta=0.05)
                self.assertEqual(figures["b1db_bound"], 0)
                self.assertEqual(figures["levels_run"], 4)

    def test_short_window_would_leak(self):
        # the blocker IF lies 1.3 bins from the tone in 10 ns, far off a whole number
        with self.assertRaises(RecordError):
            bench_blocker.tone_amplitude({"time": np.linspace(0, 200e-9, 10),
                                          "v(ifip)": np.zeros(10),
                                          "v(ifin)": np.zeros(10)},
                                         [1.6e9, 1.73e9], 60e-9, 70e-9, "coherent")

    def test_reference_settles_with_the_levels(self):
        # A tone still settling reads no desensitization once the reference
        # takes the level window. A 10 ns reference from 60 ns reads 0.06 dB.
        def settling(folder, name, blocker_amplitude, level_dbm=None):
            write_record(Path(folder) / name, RECORD_S, 1e-2, blocker_amplitude, 1.73e9, 0.0,
                         level_dbm=level_dbm, envelope_s=20e-9)

        with tempfile.TemporaryDirectory() as folder:
            settling(folder, "ref.txt", 0.0)
            settling(folder, "blk1.txt", 1e-4, level_dbm=-10)
            settling(folder, "blk2.txt", 1e-3, level_dbm=-5)
            figures = bench_blocker.post(folder)
            self.assertAlmostEqual(figures["desense1_db"], 0.0, delta=0.003)
            self.assertAlmostEqual(figures["desense2_db"], 0.0, delta=0.003)
            early = bench_blocker.tone_amplitude(records.read(Path(folder) / "ref.txt"),
                                                 [3.5e9, 1.6e9], 60e-9, 70e-9, "coherent")
            late = bench_blocker.tone_amplitude(records.read(Path(folder) / "ref.txt"),
                                                [3.5e9, 1.6e9], RECORD_S - 50e-9,
                                                RECORD_S, "coherent")
            self.assertGreater(blocker.desense_db(early, late), 0.04)

    def test_product_40_mhz_off_reads_no_desense(self):
        # 2 fb - 3 fLO at the tone's amplitude, 1.56 GHz. The 100 ns window
        # holds the tone in either phase of the product, while 50 ns, where the
        # product lies 2 bins off, reads it as a change of the tone.
        start = bench_blocker.WINDOW_START_S
        short = []
        for phase in (0.0, math.pi):
            with self.subTest(phase=phase), tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "blk.txt"
                write_record(path, RECORD_S, 1e-2, 0.1, 1.73e9, 0.0, level_dbm=0,
                             spur=(1e-2, 1.56e9, phase))
                record = records.read(path)
                windowed = bench_blocker.tone_amplitude(
                    record, bench_blocker.mixing_products(3.63e9), start, start + 100e-9,
                    "blackman-harris")
                self.assertAlmostEqual(blocker.desense_db(1e-2, windowed), 0.0, delta=0.01)
                differential = record["v(ifip)"] - record["v(ifin)"]
                short.append(abs(phasor.blackman_harris_phasor(
                    record["time"], differential, 1.6e9, start, start + 50e-9)))
        self.assertGreater(abs(blocker.desense_db(short[0], short[1])), 1.0)

    def test_window_of_50_ns_refuses_130_mhz(self):
        with tempfile.TemporaryDirectory() as folder:
            write_search(folder, 1.73e9, 0.0, [-10, 0], 2.0)
            with self.assertRaisesRegex(RecordError, "1.56e[+]09 Hz lies 2.00 bins"):
                bench_blocker.evaluate(folder, 130e6, 50e-9, "blackman-harris")

    def test_products_of_both_searches(self):
        products = bench_blocker.mixing_products(3.63e9)
        self.assertIn(1_560_000_000, products)
        self.assertIn(1_640_000_000, products)
        self.assertIn(1_730_000_000, products)
        self.assertNotIn(1_600_000_000, products)
        nearest = min(abs(product - 1.6e9) for product in bench_blocker.mixing_products(3.565e9))
        self.assertEqual(nearest, 65e6)

    def test_five_levels_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_search(folder, 1.73e9, 0.0, [-10, -5, 0, 5, 8], 2.0)
            with self.assertRaisesRegex(RecordError, "allows 4"):
                bench_blocker.post(folder)

    def test_short_reference_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_search(folder, 1.73e9, 0.0, [-10, 0], 2.0)
            write_record(Path(folder) / "ref.txt", 70e-9, 1e-2, 0.0, 1.73e9, 0.0)
            with self.assertRaises(RecordError):
                bench_blocker.post(folder)

    def test_missing_reference_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_record(Path(folder) / "blk1.txt", RECORD_S, 1e-2, 0.1, 1.73e9, 0.0,
                         level_dbm=-10)
            with self.assertRaises(RecordError):
                bench_blocker.post(folder)

    def test_missing_levels_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_record(Path(folder) / "ref.txt", RECORD_S, 1e-2, 0.0, 1.73e9, 0.0)
            with self.assertRaises(RecordError):
                bench_blocker.post(folder)

    def test_garbled_level_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_record(Path(folder) / "ref.txt", RECORD_S, 1e-2, 0.0, 1.73e9, 0.0)
            path = Path(folder) / "blk1.txt"
            write_record(path, RECORD_S, 1e-2, 0.1, 1.73e9, 0.0, level_dbm=-10)
            lines = path.read_text().splitlines()
            lines[1000] = lines[1000].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(RecordError):
                bench_blocker.post(folder)


class BlackmanHarrisSearchTest(unittest.TestCase):
    """The 65 MHz search on 100 ns, where the IFs lie 6.5 bins apart."""

    def test_known_desense_in_both_blocker_phases(self):
        for phase in (0.0, math.pi / 2):
            with self.subTest(phase=phase), tempfile.TemporaryDirectory() as folder:
                write_search(folder, 1.665e9, phase, [-10, -5, 0, 5], 2.0)
                figures = bench_blocker65.post(folder)
                self.assertAlmostEqual(figures["b1db_dbm"], 2.0, delta=0.05)
                self.assertEqual(figures["b1db_bound"], 0)
                self.assertAlmostEqual(figures["desense4_db"], 2.0, delta=0.01)

    def test_rectangular_window_would_not_hold(self):
        # At +5 dBm the blocker IF is 25 dB over the tone. A plain 100 ns
        # window leaks -26 dB of it into the tone bin, so the reading moves by
        # decibels with the blocker phase, while the windowed one holds.
        start = bench_blocker.WINDOW_START_S
        errors = []
        for phase in (0.0, math.pi / 2, math.pi):
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "blk.txt"
                write_record(path, RECORD_S, 1e-2, 0.1 * 10 ** 0.25, 1.665e9, phase,
                             level_dbm=5)
                record = records.read(path)
            differential = record["v(ifip)"] - record["v(ifin)"]
            windowed = bench_blocker.tone_amplitude(
                record, [3.5e9, 1.6e9, 3.565e9, 1.665e9], start, RECORD_S, "blackman-harris")
            plain = abs(phasor.phasor(record["time"], differential, 1.6e9, start, RECORD_S))
            self.assertAlmostEqual(blocker.desense_db(1e-2, windowed), 0.0, delta=0.01)
            errors.append(abs(blocker.desense_db(1e-2, plain)))
        self.assertGreater(max(errors), 1.0)

    def test_coherent_window_refuses_65_mhz(self):
        with tempfile.TemporaryDirectory() as folder:
            write_search(folder, 1.665e9, 0.0, [-10, 0], 2.0)
            with self.assertRaises(RecordError):
                bench_blocker.evaluate(folder, 65e6, 100e-9, "coherent")

    def test_blocker_inside_main_lobe_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_search(folder, 1.63e9, 0.0, [-10, 0], 2.0)
            with self.assertRaises(RecordError):
                bench_blocker.evaluate(folder, 30e6, 100e-9, "blackman-harris")


if __name__ == "__main__":
    unittest.main()
