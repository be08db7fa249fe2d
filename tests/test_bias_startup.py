# ============================================================================
# test_bias_startup.py  bias settling figures from synthetic records
# ============================================================================
import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from mfe import bench_bias_startup
from mfe.records import RecordError
from tests.test_frontend import write
from tests.test_post import run_post

RAMP_START = 1e-9
RAMP       = 1e-9
RAMP_END   = RAMP_START + RAMP
STOP       = 400e-9
NBIAS_V    = 0.56
VCM_V      = 0.27


def ramp(time, ramp_s=RAMP):
    return 1.2 * np.clip((time - RAMP_START) / ramp_s, 0, 1)


def settling(time, final, tau):
    """Rises from 0 at the ramp end to final with time constant tau."""
    after = np.clip(time - RAMP_END, 0, None)
    return final * (1 - np.exp(-after / tau))


def synthetic(nbias_tau=4e-9, vcm_tau=10e-9, stop=STOP, step=10e-12):
    time = np.arange(0, stop + step / 2, step)
    return {
        "time": time,
        "v(vdd)": ramp(time),
        "v(vddlo)": ramp(time),
        "v(xdut.nbias)": settling(time, NBIAS_V, nbias_tau),
        "v(xdut.xvcm.vcm)": settling(time, VCM_V, vcm_tau),
    }


def two_percent_ns(tau):
    return 1e9 * tau * math.log(50)


class SettleTest(unittest.TestCase):

    def test_exponential_settling(self):
        figures = bench_bias_startup.figures(synthetic(nbias_tau=4e-9, vcm_tau=10e-9))
        self.assertAlmostEqual(figures["nbias_ns"], two_percent_ns(4e-9), delta=0.05)
        self.assertAlmostEqual(figures["vcm_ns"], two_percent_ns(10e-9), delta=0.05)
        self.assertAlmostEqual(figures["nbias_v"], NBIAS_V, delta=1e-6)
        self.assertAlmostEqual(figures["vcm_v"], VCM_V, delta=1e-6)

    def test_nodes_kept_apart_either_way(self):
        vcm_later = bench_bias_startup.figures(synthetic(nbias_tau=3e-9, vcm_tau=9e-9))
        self.assertAlmostEqual(vcm_later["nbias_ns"], two_percent_ns(3e-9), delta=0.05)
        self.assertAlmostEqual(vcm_later["vcm_ns"], two_percent_ns(9e-9), delta=0.05)
        nbias_later = bench_bias_startup.figures(synthetic(nbias_tau=9e-9, vcm_tau=3e-9))
        self.assertAlmostEqual(nbias_later["nbias_ns"], two_percent_ns(9e-9), delta=0.05)
        self.assertAlmostEqual(nbias_later["vcm_ns"], two_percent_ns(3e-9), delta=0.05)

    def test_settled_before_ramp_end_reads_zero(self):
        time = np.arange(0, 200e-6, 20e-9)
        supply = ramp(time, 100e-6)
        figures = bench_bias_startup.figures({
            "time": time, "v(vdd)": supply, "v(vddlo)": supply,
            "v(xdut.nbias)": NBIAS_V * supply / 1.2, "v(xdut.xvcm.vcm)": VCM_V * supply / 1.2,
        })
        self.assertEqual(figures["nbias_ns"], 0.0)
        self.assertEqual(figures["vcm_ns"], 0.0)

    def test_late_excursion_gives_late_time(self):
        record = synthetic(nbias_tau=2e-9, vcm_tau=2e-9)
        time = record["time"]
        # a ring that settles early, then a bump out of the band at 60 ns
        bump = 0.05 * VCM_V * np.exp(-((time - 60e-9) / 3e-9) ** 2)
        record["v(xdut.xvcm.vcm)"] = record["v(xdut.xvcm.vcm)"] + bump
        figures = bench_bias_startup.figures(record)
        # 5% peak falls to 2% where the exponent is ln(2.5)
        expected = 1e9 * (60e-9 + 3e-9 * math.sqrt(math.log(2.5)) - RAMP_END)
        self.assertAlmostEqual(figures["vcm_ns"], expected, delta=0.05)
        self.assertAlmostEqual(figures["nbias_ns"], two_percent_ns(2e-9), delta=0.05)

    def test_ramp_end_of_later_supply(self):
        record = synthetic()
        time = record["time"]
        record["v(vddlo)"] = 1.2 * np.clip((time - RAMP_START) / 3e-9, 0, 1)
        end = max(bench_bias_startup.ramp_end(time, record[name])
                  for name in bench_bias_startup.SUPPLIES)
        self.assertAlmostEqual(end, RAMP_START + 3e-9, delta=1e-12)


class SettleFailureTest(unittest.TestCase):

    def test_not_settled_at_end_fails(self):
        with self.assertRaisesRegex(RecordError, "band"):
            bench_bias_startup.figures(synthetic(vcm_tau=300e-9))

    def test_creeping_end_fails(self):
        record = synthetic()
        time = record["time"]
        # 0.05 mV/ns, inside the band over the last part but never flat
        record["v(xdut.xvcm.vcm)"] = record["v(xdut.xvcm.vcm)"] + 5e4 * np.clip(time - RAMP_END, 0, None)
        with self.assertRaisesRegex(RecordError, "drifts"):
            bench_bias_startup.figures(record)

    def test_dead_bias_fails(self):
        record = synthetic()
        record["v(xdut.nbias)"] = np.zeros_like(record["time"])
        with self.assertRaisesRegex(RecordError, "did not start"):
            bench_bias_startup.figures(record)

    def test_supply_that_never_ramps_fails(self):
        for level in (0.0, 1.2):
            record = synthetic()
            record["v(vdd)"] = np.full_like(record["time"], level)
            with self.assertRaises(RecordError):
                bench_bias_startup.figures(record)

    def test_record_ending_at_the_ramp_fails(self):
        record = synthetic(stop=2.1e-9)
        record["v(xdut.nbias)"] = np.full_like(record["time"], NBIAS_V)
        record["v(xdut.xvcm.vcm)"] = np.full_like(record["time"], VCM_V)
        with self.assertRaisesRegex(RecordError, "too soon"):
            bench_bias_startup.figures(record)

    def test_missing_signal_fails(self):
        record = synthetic()
        del record["v(xdut.xvcm.vcm)"]
        with self.assertRaises(RecordError):
            bench_bias_startup.figures(record)


class PostTest(unittest.TestCase):

    def test_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(synthetic(step=50e-12), Path(folder) / bench_bias_startup.RECORD)
            result = run_post("bias_startup", folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(lines["vcm_ns"]), two_percent_ns(10e-9), delta=0.1)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_post("bias_startup", folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("no such record", result.stderr)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / bench_bias_startup.RECORD
            write(synthetic(step=50e-12), path)
            path.write_text(path.read_text().replace("e-", "e*", 3))
            result = run_post("bias_startup", folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_short_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / bench_bias_startup.RECORD
            write(synthetic(step=50e-12), path)
            lines = path.read_text().splitlines()
            path.write_text("\n".join(lines[:2]) + "\n")
            result = run_post("bias_startup", folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
