# ============================================================================
# test_conduction.py  tests of the switch conduction level
# ============================================================================
import unittest

import numpy as np

from mfe import conduction
from mfe.records import RecordError


def square_law(gate_source, threshold=0.45, gain=0.3):
    """Ron of a switch in triode, 1 / (gain (Vgs - Vt)), clipped above zero."""
    overdrive = np.maximum(gate_source - threshold, 1e-4)
    return 1 / (gain * overdrive)


class ResistanceAt(unittest.TestCase):

    def test_square_law(self):
        gate = np.linspace(0, 1.2, 601)
        self.assertAlmostEqual(conduction.resistance_at(gate, square_law(gate), 0.95),
                               1 / (0.3 * 0.5), delta=0.01)
        self.assertAlmostEqual(conduction.resistance_at(gate, square_law(gate), 0.70),
                               1 / (0.3 * 0.25), delta=0.02)

    def test_outside_the_sweep_fails(self):
        gate = np.linspace(0, 1.0, 501)
        with self.assertRaises(RecordError):
            conduction.resistance_at(gate, square_law(gate), 1.05)

    def test_garbled_sweep_fails(self):
        gate = np.linspace(0, 1.2, 601)
        ron = square_law(gate)
        ron[10] = np.nan
        with self.assertRaises(RecordError):
            conduction.resistance_at(gate, ron, 0.9)
        with self.assertRaises(RecordError):
            conduction.resistance_at(gate[::-1], ron, 0.9)


class TenTimesGateVoltage(unittest.TestCase):

    def test_square_law(self):
        gate = np.linspace(0, 1.2, 601)
        level = conduction.ten_times_gate_voltage(gate, square_law(gate), 0.95)
        self.assertAlmostEqual(level, 0.45 + 0.5 / 10, delta=1e-3)

    def test_on_voltage_moves_level(self):
        gate = np.linspace(0, 1.2, 601)
        low = conduction.ten_times_gate_voltage(gate, square_law(gate), 0.75)
        high = conduction.ten_times_gate_voltage(gate, square_law(gate), 1.15)
        self.assertAlmostEqual(low, 0.48, delta=1e-3)
        self.assertAlmostEqual(high, 0.52, delta=1e-3)

    def test_ratio_of_two_is_not_ten(self):
        gate = np.linspace(0, 1.2, 601)
        level = conduction.ten_times_gate_voltage(gate, square_law(gate), 0.95, ratio=2)
        self.assertAlmostEqual(level, 0.45 + 0.5 / 2, delta=1e-3)

    def test_sweep_short_of_on_voltage_fails(self):
        gate = np.linspace(0, 0.8, 401)
        with self.assertRaises(RecordError):
            conduction.ten_times_gate_voltage(gate, square_law(gate), 0.95)

    def test_sweep_without_crossing_fails(self):
        gate = np.linspace(0, 1.2, 601)
        with self.assertRaises(RecordError):
            conduction.ten_times_gate_voltage(gate, np.full_like(gate, 7.0), 0.95)

    def test_garbled_sweep_fails(self):
        gate = np.linspace(0, 1.2, 601)
        resistance = square_law(gate)
        with self.assertRaises(RecordError):
            conduction.ten_times_gate_voltage(gate[::-1], resistance, 0.95)
        with self.assertRaises(RecordError):
            conduction.ten_times_gate_voltage(gate, -resistance, 0.95)
        with self.assertRaises(RecordError):
            conduction.ten_times_gate_voltage(gate, resistance[:-1], 0.95)


if __name__ == "__main__":
    unittest.main()
