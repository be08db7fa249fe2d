# ============================================================================
# test_user_deck.py  the IP in a user's deck outside the project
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
TEMPLATE = ROOT / "tests" / "cases" / "user_deck.sp"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"

IF_PORTS = ("ifip", "ifin", "ifqp", "ifqn")
FIGURES = ("vcm_v", *(f"{port}_v" for port in IF_PORTS), "i_vdd_ma", "i_vddlo_ma")

# known answer at tt, 1.2 V, 27 C, clock held
VCM_V = (0.1, 0.5)
IF_OFFSET_MOST_V = 0.010
VDD_MA = (0.45, 0.65)

FIGURE_LINE = re.compile(r"^(\w+) = (\S*)\s*$")
ERROR_LINE = re.compile(r"^\s*error\b|simulation\(s\) aborted|could not be simulated", re.I)


def write_deck(folder):
    text = TEMPLATE.read_text().replace("@PDK_ROOT@", PDK_ROOT).replace("@IP_ROOT@", str(ROOT))
    path = folder / "user_deck.sp"
    path.write_text(text)
    return path


def run_deck():
    """ngspice's output of the user deck, run from a folder outside the project."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise AssertionError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        home = folder / "home"
        home.mkdir()
        deck = write_deck(folder)
        environment = dict(os.environ, HOME=str(home))
        try:
            result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=120)
        except subprocess.TimeoutExpired:
            raise AssertionError("ngspice took over 120 s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise AssertionError(f"ngspice exited with {result.returncode}:\n{output[-3000:]}")
    errors = [line for line in output.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise AssertionError("ngspice reported: " + "; ".join(errors[:5]))
    return output


def figures_of(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in FIGURES:
            try:
                value = float(match[2])
            except ValueError:
                raise AssertionError(f"{match[1]} is not a number: {line!r}") from None
            if not math.isfinite(value):
                raise AssertionError(f"{match[1]} is not finite: {line!r}")
            found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise AssertionError(f"ngspice printed no {', '.join(missing)}")
    return found


class UserDeck(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.problem = None
        cls.figures = {}
        try:
            cls.figures = figures_of(run_deck())
        except AssertionError as error:
            cls.problem = str(error)

    def setUp(self):
        if self.problem:
            self.fail(self.problem)

    def test_common_mode(self):
        low, high = VCM_V
        self.assertGreaterEqual(self.figures["vcm_v"], low)
        self.assertLessEqual(self.figures["vcm_v"], high)

    def test_if_ports_at_common_mode(self):
        for port in IF_PORTS:
            with self.subTest(port=port):
                offset = self.figures[f"{port}_v"] - self.figures["vcm_v"]
                self.assertLessEqual(abs(offset), IF_OFFSET_MOST_V)

    def test_vdd_current(self):
        low, high = VDD_MA
        self.assertGreaterEqual(self.figures["i_vdd_ma"], low)
        self.assertLessEqual(self.figures["i_vdd_ma"], high)


class Figures(unittest.TestCase):

    def test_unreadable_figure_fails(self):
        output = "\n".join(f"{name} = 0.3" for name in FIGURES).replace("i_vdd_ma = 0.3", "i_vdd_ma = ")
        with self.assertRaises(AssertionError):
            figures_of(output)

    def test_missing_figure_fails(self):
        output = "\n".join(f"{name} = 0.3" for name in FIGURES if name != "vcm_v")
        with self.assertRaises(AssertionError):
            figures_of(output)


if __name__ == "__main__":
    unittest.main()
