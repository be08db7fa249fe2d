# ============================================================================
# test_supply.py  tests of the vddlo ripple figure
# ============================================================================
import unittest

import numpy as np

from mfe import bench_frontend
from mfe.records import RecordError


def record(ripple_pp, outside_pp=0.0):
    """vddlo at 1.2 V with a 7.6 GHz ripple in the window and another before it."""
    time = np.arange(0, bench_frontend.WINDOW_STOP_S + 1e-12, 1e-12)
    inside = (time >= bench_frontend.WINDOW_START_S) & (time <= bench_frontend.WINDOW_STOP_S)
    wave = np.sin(2 * np.pi * 7.6e9 * time)
    supply = 1.2 + np.where(inside, 0.5 * ripple_pp * wave, 0.5 * outside_pp * wave)
    return {"time": time, "v(vddlo)": supply}


class Ripple(unittest.TestCase):

    def test_known_ripple(self):
        self.assertAlmostEqual(bench_frontend.vddlo_ripple_mv(record(0.010)), 10.0, delta=0.05)

    def test_ripple_before_the_window_is_left_out(self):
        self.assertAlmostEqual(bench_frontend.vddlo_ripple_mv(record(0.004, 0.1)), 4.0, delta=0.05)

    def test_missing_supply_fails(self):
        broken = record(0.01)
        del broken["v(vddlo)"]
        with self.assertRaises(RecordError):
            bench_frontend.vddlo_ripple_mv(broken)

    def test_record_ending_before_the_window_fails(self):
        short = {"time": np.linspace(0, 1e-9, 100), "v(vddlo)": np.full(100, 1.2)}
        with self.assertRaises(RecordError):
            bench_frontend.vddlo_ripple_mv(short)


if __name__ == "__main__":
    unittest.main()
