# ============================================================================
# test_filter.py  acoustic filter model against its four figures
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("fc_ghz", "bw_mhz", "loss_db", "gd_max_ns")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def parse(text, names=FIGURES):
    """The named figures of an ngspice log. Any that is missing or not a number raises."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1].lower() in names:
            try:
                value = float(match[2])
            except ValueError:
                raise ValueError(f"{match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{match[1]} is not finite")
            found[match[1].lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no figure for {', '.join(missing)}")
    return found


def simulate():
    """Run the filter bench with plain ngspice in a folder of its own and return its log."""
    with tempfile.TemporaryDirectory() as folder:
        shutil.copytree(ROOT / "benches", Path(folder) / "benches")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        done = subprocess.run(["ngspice", "-b", "benches/filter.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?mi)^\s*error|failed", text):
        raise RuntimeError(f"ngspice failed (exit {done.returncode}):\n{text[-2000:]}")
    return text


class ParseTest(unittest.TestCase):
    GOOD = (ROOT / "tests" / "cases" / "filter_figures.log").read_text()

    def test_reads_every_figure(self):
        figures = parse(self.GOOD)
        self.assertEqual(figures, {"fc_ghz": 1.6, "bw_mhz": 65.0, "loss_db": 2.0, "gd_max_ns": 21.0})

    def test_missing_figure_raises(self):
        with self.assertRaises(ValueError):
            parse(self.GOOD.replace("loss_db = 2.000000e+00\n", ""))

    def test_garbled_figure_raises(self):
        with self.assertRaises(ValueError):
            parse(self.GOOD.replace("bw_mhz = 6.500000e+01", "bw_mhz = failed"))

    def test_empty_log_raises(self):
        with self.assertRaises(ValueError):
            parse("")


class FilterTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = parse(simulate())

    def test_centre(self):
        self.assertAlmostEqual(self.figures["fc_ghz"], 1.6, delta=0.005)

    def test_bandwidth(self):
        self.assertAlmostEqual(self.figures["bw_mhz"], 65.0, delta=5.0)

    def test_loss(self):
        self.assertAlmostEqual(self.figures["loss_db"], 2.0, delta=0.3)

    def test_group_delay(self):
        self.assertGreater(self.figures["gd_max_ns"], 5.0)
        self.assertLess(self.figures["gd_max_ns"], 25.0)


if __name__ == "__main__":
    unittest.main()
