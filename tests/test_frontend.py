# ============================================================================
# test_frontend.py  frontend and match figures from synthetic records
# ============================================================================
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from mfe import bench_frontend, bench_match
from mfe.records import RecordError

TWO_PI = 2 * math.pi


def synthetic(z_in=100.0, i_amplitude=0.01, q_gain=1.0, q_phase_deg=90.0,
              supply_current=-10e-3, stop=None, count=30000, seed=7):
    stop = bench_frontend.WINDOW_STOP_S if stop is None else stop
    generator = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(0.5, 1.5, count))))
    time *= stop / time[-1]
    rf = TWO_PI * 3.5e9 * time
    source = 0.02 * np.cos(rf)
    current = source / (50 + z_in)
    pin = current * z_in
    i_output = i_amplitude * np.cos(TWO_PI * 1.6e9 * time + 0.4)
    q_output = q_gain * i_amplitude * np.cos(TWO_PI * 1.6e9 * time + 0.4 + math.radians(q_phase_deg))
    return {
        "time": time, "v(rfsrc)": source, "v(rf)": pin + 0.25, "i(vrfin)": current,
        "v(oip)": i_output / 2, "v(oin)": -i_output / 2,
        "v(oqp)": q_output / 2, "v(oqn)": -q_output / 2,
        "v(vddlo)": np.full_like(time, 1.2),
        "i(vddlo)": supply_current * (1 + 0.5 * np.cos(TWO_PI * 3.8e9 * time)),
    }


def write(record, path):
    names = list(record)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([record[name] for name in names]), fmt="%.10e")


class FrontendTest(unittest.TestCase):

    def test_known_figures(self):
        figures = bench_frontend.figures(synthetic())
        # -30 dBm available, 10 mV peak into 200 ohm is -36.02 dBm
        self.assertAlmostEqual(figures["conv_loss_db"], 6.0206, delta=0.01)
        self.assertAlmostEqual(figures["s11_db"], 20 * math.log10(1 / 3), delta=0.01)
        self.assertAlmostEqual(figures["lo_power_mw"], 12.0, delta=0.01)
        self.assertGreater(figures["iq_irr_db"], 60)

    def test_half_the_output_is_six_db_more_loss(self):
        full = bench_frontend.figures(synthetic(i_amplitude=0.01))
        half = bench_frontend.figures(synthetic(i_amplitude=0.005))
        self.assertAlmostEqual(half["conv_loss_db"] - full["conv_loss_db"], 6.0206, delta=0.01)

    def test_reversed_quadrature_reads_negative(self):
        figures = bench_frontend.figures(synthetic(q_phase_deg=-90.0, q_gain=0.97))
        self.assertLess(figures["iq_irr_db"], -30)

    def test_quadrature_error(self):
        # a 2 degree phase error alone leaves 20 log10(cot(1 deg)) = 35.2 dB
        figures = bench_frontend.figures(synthetic(q_phase_deg=92.0))
        self.assertAlmostEqual(figures["iq_irr_db"], 20 * math.log10(1 / math.tan(math.radians(1))),
                               delta=0.05)

    def test_missing_column_fails(self):
        record = synthetic()
        del record["i(vrfin)"]
        with self.assertRaises(RecordError):
            bench_frontend.figures(record)

    def test_short_record_fails(self):
        with self.assertRaises(RecordError):
            bench_frontend.figures(synthetic(stop=bench_frontend.WINDOW_STOP_S - 5e-9))

    def test_missing_and_garbled_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RecordError):
                bench_frontend.post(folder)
            path = Path(folder) / "rec.txt"
            write(synthetic(count=3000), path)
            self.assertIn("conv_loss_db", bench_frontend.post(folder))
            lines = path.read_text().splitlines()
            path.write_text("\n".join(lines[:100] + [lines[100][:20]] + lines[101:]) + "\n")
            with self.assertRaises(RecordError):
                bench_frontend.post(folder)


class MatchTest(unittest.TestCase):

    def test_difference_is_absolute_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            write(synthetic(z_in=100.0, count=20000), Path(folder) / "rec_filter.txt")
            write(synthetic(z_in=30.0, count=20000), Path(folder) / "rec_resistor.txt")
            forward = bench_match.post(folder)
            write(synthetic(z_in=30.0, count=20000), Path(folder) / "rec_filter.txt")
            write(synthetic(z_in=100.0, count=20000), Path(folder) / "rec_resistor.txt")
            backward = bench_match.post(folder)
        # 30 ohm reflects 0.25, 100 ohm one third
        expected = 20 * math.log10((1 / 3) / 0.25)
        self.assertAlmostEqual(forward["s11_delta_db"], expected, delta=0.02)
        self.assertAlmostEqual(backward["s11_delta_db"], expected, delta=0.02)
        self.assertLess(forward["s11_filter_db"], forward["s11_resistor_db"] + 10)

    def test_missing_resistor_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(synthetic(count=20000), Path(folder) / "rec_filter.txt")
            with self.assertRaises(RecordError):
                bench_match.post(folder)


if __name__ == "__main__":
    unittest.main()
