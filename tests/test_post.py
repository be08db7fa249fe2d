# ============================================================================
# test_post.py  figure printing of the bench post scripts
# ============================================================================
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from tests.test_frontend import synthetic, write

ROOT = Path(__file__).resolve().parent.parent


def run_post(bench, folder):
    return subprocess.run([sys.executable, "-m", "mfe.post", bench, str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


class PostTest(unittest.TestCase):

    def test_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(synthetic(count=20000), Path(folder) / "rec.txt")
            result = run_post("frontend", folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(lines["conv_loss_db"]), 6.02, delta=0.02)
        self.assertAlmostEqual(float(lines["lo_power_mw"]), 12.0, delta=0.01)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_post("frontend", folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("no such record", result.stderr)

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "rec.txt"
            write(synthetic(count=2000), path)
            text = path.read_text().replace("e-", "e*", 3)
            path.write_text(text)
            result = run_post("frontend", folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
