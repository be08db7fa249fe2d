# ============================================================================
# test_ctrl_reports.py  figures of the trim register's flow reports
# ============================================================================
import subprocess
import sys
import unittest
from pathlib import Path

from mfe.ctrl_reports import ReportError, route_violations, summarize

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ctrl"


def case(name):
    return (CASES / name).read_text()


def corners(*names):
    return {name: case(name) for name in names}


class RouteTest(unittest.TestCase):

    def test_clean_report_is_empty(self):
        self.assertEqual(route_violations(case("drc_clean.rpt")), 0)

    def test_entries_counted(self):
        self.assertEqual(route_violations(case("drc_two.rpt")), 2)

    def test_garbled_report_fails(self):
        with self.assertRaises(ReportError):
            route_violations(case("drc_garbled.rpt"))


class SummaryTest(unittest.TestCase):

    def test_known_answer(self):
        figures = summarize(case("drc_clean.rpt"),
                            corners("timing_slow.log", "timing_fast.log"))
        self.assertEqual(figures["violations"], 0)
        self.assertAlmostEqual(figures["setup_slack_ns"], 4.6007)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.1280)

    # setup is worst at slow and hold at fast, so each order must pick both
    def test_worst_in_either_order(self):
        for names in (("timing_slow.log", "timing_fast.log"),
                      ("timing_fast.log", "timing_slow.log")):
            figures = summarize(case("drc_clean.rpt"), corners(*names))
            self.assertAlmostEqual(figures["setup_slack_ns"], 4.6007)
            self.assertAlmostEqual(figures["hold_slack_ns"], 0.1280)

    def test_violations_add_up(self):
        figures = summarize(case("drc_two.rpt"),
                            corners("timing_slow.log", "timing_violators.log"))
        self.assertEqual(figures["violations"], 2 + 2 + 1)
        self.assertAlmostEqual(figures["setup_slack_ns"], -0.2150)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.0410)

    def test_unconstrained_fails(self):
        with self.assertRaises(ReportError):
            summarize(case("drc_clean.rpt"), corners("timing_unconstrained.log"))

    def test_truncated_fails(self):
        with self.assertRaises(ReportError):
            summarize(case("drc_clean.rpt"),
                      corners("timing_slow.log", "timing_truncated.log"))

    def test_missing_parasitics_fail(self):
        with self.assertRaises(ReportError):
            summarize(case("drc_clean.rpt"), corners("timing_unannotated.log"))

    def test_no_corner_fails(self):
        with self.assertRaises(ReportError):
            summarize(case("drc_clean.rpt"), {})


class CommandTest(unittest.TestCase):

    def run_reports(self, *names):
        return subprocess.run([sys.executable, "-m", "mfe.ctrl_reports",
                               *(str(CASES / name) for name in names)],
                              cwd=ROOT, capture_output=True, text=True, timeout=60)

    def test_prints_figures(self):
        result = self.run_reports("drc_clean.rpt", "timing_slow.log", "timing_fast.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "violations = 0",
            "setup_slack_ns = 4.6007",
            "hold_slack_ns = 0.1280",
        ])

    def test_missing_report_prints_nothing(self):
        result = self.run_reports("no_such.rpt", "timing_slow.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_log_prints_nothing(self):
        result = self.run_reports("drc_clean.rpt", "timing_slow.log", "timing_truncated.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("timing_truncated.log", result.stderr)


if __name__ == "__main__":
    unittest.main()
