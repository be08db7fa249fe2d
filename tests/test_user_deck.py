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
CONVERTING = ROOT / "tests" / "cases" / "user_deck_convert.sp"
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"

IF_PORTS = ("ifip", "ifin", "ifqp", "ifqn")
FIGURES = ("vcm_v", *(f"{port}_v" for port in IF_PORTS), "i_vdd_ma", "i_vddlo_ma")
CONVERTING_FIGURES = ("loss_db", "s11_db")

# known answer at tt, 1.2 V, 27 C, clock held
VCM_V = (0.1, 0.5)
IF_OFFSET_MOST_V = 0.010
VDD_MA = (0.45, 0.65)

# converting at tt, trim code 16: the frontend testbench on the schematic
# gives LOSS_DB, and a deck that halves the IF voltage reads 6 dB more
LOSS_DB = (8.5, 10.5)
S11_MOST_DB = -8.0

FIGURE_LINE = re.compile(r"^(\w+) = (\S*)\s*$")
ERROR_LINE = re.compile(r"^\s*error\b|simulation\(s\) aborted|could not be simulated", re.I)


def write_deck(folder, template=TEMPLATE):
    text = template.read_text().replace("@PDK_ROOT@", PDK_ROOT).replace("@IP_ROOT@", str(ROOT))
    path = folder / "user_deck.sp"
    path.write_text(text)
    return path


def run_deck(template=TEMPLATE, timeout=120):
    """ngspice's output of a user deck, run from a folder outside the project."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise AssertionError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        home = folder / "home"
        home.mkdir()
        deck = write_deck(folder, template)
        environment = dict(os.environ, HOME=str(home))
        try:
            result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise AssertionError(f"ngspice took over {timeout} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise AssertionError(f"ngspice exited with {result.returncode}:\n{output[-3000:]}")
    errors = [line for line in output.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise AssertionError("ngspice reported: " + "; ".join(errors[:5]))
    return output


def figures_of(output, names=FIGURES):
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise AssertionError(f"{match[1]} is not a number: {line!r}") from None
            if not math.isfinite(value):
                raise AssertionError(f"{match[1]} is not finite: {line!r}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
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


class ConvertingDeck(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.problem = None
        cls.figures = {}
        try:
            cls.figures = figures_of(run_deck(CONVERTING, timeout=1200), CONVERTING_FIGURES)
        except AssertionError as error:
            cls.problem = str(error)

    def setUp(self):
        if self.problem:
            self.fail(self.problem)

    def test_loss(self):
        low, high = LOSS_DB
        self.assertGreaterEqual(self.figures["loss_db"], low)
        self.assertLessEqual(self.figures["loss_db"], high)

    def test_match(self):
        self.assertLessEqual(self.figures["s11_db"], S11_MOST_DB)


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
