# ============================================================================
# test_model.py  harmonic-gain model against closed forms
# ============================================================================
import math
import unittest

from unittest import mock

from pathlib import Path

import numpy as np

from mfe import bench_model, model, records
from mfe.records import RecordError

CASES = Path(__file__).parent / "cases" / "model"

LO_HZ = 1.9e9
RF_HZ = 3.5e9
HARMONICS = 40
SOURCE_OHM = 50.0
SWITCH_OHM = 7.0
LOAD_OHM = 100.0
KELVIN = model.REFERENCE_KELVIN


def ideal_waveforms(switch_ohm=SWITCH_OHM, samples=4096):
    """Conductance of four ideal 25% switches, switch k on from k T/4."""
    period = 1 / LO_HZ
    time = np.arange(samples + 1) * period / samples
    phase = (time / period) % 1.0
    waveforms = []
    for path in range(4):
        on = (phase >= path / 4) & (phase < (path + 1) / 4)
        waveforms.append(np.where(on, 1 / switch_ohm, 0.0))
    return time, waveforms


def resistive_network(load_ohm=LOAD_OHM, source_ohm=SOURCE_OHM, frequency_scaled=None):
    """Network matrix of a source at the switch node and a resistor on each IF node.

    The outputs are the port differences, if0 - if2 and if1 - if3. With
    frequency_scaled, the IF resistors are that function of frequency.
    """
    def matrix(frequency):
        load = load_ohm if frequency_scaled is None else frequency_scaled(frequency)
        nodes = np.zeros((6, 6), dtype=complex)
        nodes[0, 0] = nodes[1, 1] = source_ohm          # rf and rfc are one node
        nodes[0, 1] = nodes[1, 0] = source_ohm
        for node in range(2, 6):
            nodes[node, node] = load
        rows = np.zeros((8, 6), dtype=complex)
        rows[:6] = nodes
        rows[6] = nodes[2] - nodes[4]
        rows[7] = nodes[3] - nodes[5]
        full = np.zeros((8, 8), dtype=complex)
        full[:, 1:6] = rows[:, 1:6]
        full[:, 6] = rows[:, 2] - rows[:, 4]
        full[:, 7] = rows[:, 3] - rows[:, 5]
        # unit source voltage behind the source resistance at the rf node
        full[:, 0] = rows[:, 0] / source_ohm
        return full
    frequencies = model.harmonic_frequencies(RF_HZ, LO_HZ, HARMONICS)
    return {round(abs(f)): matrix(abs(f)) for f in frequencies}


def ideal_solution(network=None, switch_ohm=SWITCH_OHM):
    time, waveforms = ideal_waveforms(switch_ohm)
    network = network if network is not None else resistive_network()
    return model.solve(network, waveforms, time, RF_HZ, LO_HZ, HARMONICS,
                       source_ohm=SOURCE_OHM, load_ohm=math.inf)


class HarmonicGain(unittest.TestCase):
    def test_ideal_pulse_gamma(self):
        time, waveforms = ideal_waveforms()
        orders = np.arange(-5, 6)
        shapes = [model.fourier_coefficients(time, g * SWITCH_OHM, LO_HZ, orders)
                  for g in waveforms]
        gamma = model.harmonic_gain(shapes)
        expected = np.sinc(orders / 4) ** 2 / 4
        self.assertAlmostEqual(gamma[orders == 1][0], 2 / math.pi ** 2, places=3)
        np.testing.assert_allclose(gamma, expected, atol=2e-4)
        self.assertAlmostEqual(gamma[orders == 4][0], 0, places=3)

    def test_ideal_pulse_phase_follows_the_path(self):
        time, waveforms = ideal_waveforms()
        orders = np.array([-1, 1, 3])
        for path in range(4):
            measured = model.fourier_coefficients(time, waveforms[path] * SWITCH_OHM, LO_HZ, orders)
            expected = model.ideal_coefficients(orders) * np.exp(-1j * orders * path * np.pi / 2)
            np.testing.assert_allclose(measured, expected, atol=5e-4)

    def test_alias_sum(self):
        gamma = np.sinc(np.arange(-3, 4) / 4) ** 2 / 4
        orders = np.arange(-3, 4)

        def band(frequency, odd):
            return 100.0 if odd and abs(abs(frequency) - 1.6e9) < 1e7 else 0.0
        total = model.alias_impedance(7.0, gamma, orders, band, RF_HZ, LO_HZ)
        self.assertAlmostEqual(total.real, 7.0 + 100 * 2 / math.pi ** 2, places=1)


class FourPathIntoResistors(unittest.TestCase):
    def setUp(self):
        self.solution = ideal_solution()
        self.divider = LOAD_OHM / (SOURCE_OHM + SWITCH_OHM + LOAD_OHM)

    def test_input_impedance_is_switch_and_load(self):
        impedance = self.solution.input_impedance()
        # the ideal pulse converges slowly in harmonics, 2% low at 40
        self.assertAlmostEqual(impedance.real, SWITCH_OHM + LOAD_OHM, delta=0.03 * LOAD_OHM)
        self.assertLess(abs(impedance.imag), 0.02 * LOAD_OHM)

    def test_gain_to_the_i_port(self):
        expected = self.divider * math.sqrt(2) / math.pi
        self.assertAlmostEqual(abs(self.solution.output_gain(model.OUT_I)), expected,
                               delta=0.02 * expected)

    def test_q_lags_i_by_a_quarter_turn_above_the_lo(self):
        ratio = self.solution.output_gain(model.OUT_Q) / self.solution.output_gain(model.OUT_I)
        self.assertAlmostEqual(ratio.real, 0, delta=0.02)
        self.assertAlmostEqual(ratio.imag, 1, delta=0.02)

    def test_noise_of_the_switched_divider(self):
        duty = 0.25
        share = self.divider
        expected = 4 * model.BOLTZMANN * KELVIN * (
            2 * LOAD_OHM * ((1 - duty) + duty * (1 - share) ** 2)
            + share ** 2 * 2 * duty * (SOURCE_OHM + SWITCH_OHM))
        source, _ = self.solution.source_noise()
        total = source + self.solution.network_noise(KELVIN) + self.solution.switch_noise(KELVIN)
        self.assertAlmostEqual(total / expected, 1, delta=0.04)

    def test_source_noise_folds_from_both_sidebands(self):
        source, signal_band = self.solution.source_noise()
        # signal band 2/pi^2 of the source's folded a^2 (s0 - s2)^2, whose mean is 1/2
        self.assertAlmostEqual(signal_band / source, 4 / math.pi ** 2, delta=0.02)


class BandLimitedLoad(unittest.TestCase):
    def test_only_the_lower_sideband_is_loaded(self):
        def load(frequency):
            return LOAD_OHM if abs(frequency - 1.6e9) < 1e7 else 1e-3
        solution = ideal_solution(resistive_network(frequency_scaled=load))
        lower = abs(solution.output_gain(model.OUT_I))
        solution.if_index = HARMONICS + 1
        upper = abs(solution.output_gain(model.OUT_I))
        self.assertGreater(lower, 0.2)
        self.assertLess(upper, 1e-3 * lower)


class NetworkNoise(unittest.TestCase):
    def test_noiseless_source_and_thermal_loads(self):
        network = resistive_network()[round(RF_HZ)]
        covariance = model.network_covariance(network, KELVIN, SOURCE_OHM, math.inf)
        thermal = 4 * model.BOLTZMANN * KELVIN
        self.assertAlmostEqual(covariance[model.RFC - 1, model.RFC - 1].real / thermal, 0, places=9)
        self.assertAlmostEqual(covariance[model.IF2 - 1, model.IF2 - 1].real / thermal, LOAD_OHM)
        self.assertAlmostEqual(covariance[model.OUT_I - 1, model.OUT_I - 1].real / thermal,
                               2 * LOAD_OHM)
        self.assertAlmostEqual(abs(covariance[model.IF0 - 1, model.IF1 - 1]) / thermal, 0)


class Records(unittest.TestCase):
    def test_complex_record(self):
        columns = records.read_complex(CASES / "ac_good.txt")
        np.testing.assert_allclose(columns["frequency"], [1e9, 2e9])
        self.assertEqual(columns["v(a)"][0], 60 - 30j)
        self.assertEqual(columns["v(b)"][1], 20 - 40j)

    def test_unpaired_header(self):
        with self.assertRaises(RecordError):
            records.read_complex(CASES / "ac_unpaired.txt")

    def test_garbled_values(self):
        with self.assertRaises(RecordError):
            records.read_complex(CASES / "ac_garbled.txt")

    def test_missing_record(self):
        with self.assertRaises(RecordError):
            records.read_complex(CASES / "no_such_record.txt")

    def test_sweeps_hold_every_harmonic(self):
        sweeps = bench_model.frequency_sweeps(RF_HZ, LO_HZ, 2)
        self.assertEqual(len(sweeps), 2)
        (points, start, stop), (negative_points, negative_start, _) = sweeps
        self.assertEqual((points, round(start), round(stop)), (4, 1_600_000_000, 7_300_000_000))
        self.assertEqual((negative_points, round(negative_start)), (1, 300_000_000))


class BadInputs(unittest.TestCase):
    def test_missing_frequency(self):
        network = resistive_network()
        network.pop(round(RF_HZ))
        with self.assertRaises(model.ModelError):
            ideal_solution(network)

    def test_sweep_that_stops_short(self):
        with self.assertRaises(model.ModelError):
            model.switch_conductance([0.2, 1.0], [0.0, 0.3, 0.5], [1e6, 100, 10])

    def test_time_not_increasing(self):
        with self.assertRaises(model.ModelError):
            model.fourier_coefficients([0, 1e-12, 1e-12] + [2e-12] * 20, [0] * 23, LO_HZ, [1])

    def test_three_switches(self):
        time, waveforms = ideal_waveforms()
        with self.assertRaises(model.ModelError):
            model.solve(resistive_network(), waveforms[:3], time, RF_HZ, LO_HZ, HARMONICS)


class LopathDeck(unittest.TestCase):
    DECK = "\n".join(["vclkp sourcep 0 sin(0  0.3 3.8g)", "vclkn sourcen 0 sin(0 -0.3 3.8g)",
                      "tran 0.5p 11.2105n 7n 2p", ".end"])

    def moved(self, deck, lo_hz):
        with mock.patch.object(bench_model, "compose", return_value=deck):
            return bench_model.lopath_deck(lo_hz).splitlines()

    def test_settle_kept_and_eight_cycles(self):
        lines = self.moved(self.DECK, 1.6e9)
        self.assertIn("tran 0.5p 1.200000e-08 7n 2p", lines)
        self.assertIn("vclkn sourcen 0 sin(0 -0.3 3.200000e+09)", lines)

    def test_deck_without_transient(self):
        with self.assertRaises(bench_model.BenchError):
            self.moved(self.DECK.replace("tran", "* tran"), 1.6e9)

    def test_deck_without_settle(self):
        with self.assertRaises(bench_model.BenchError):
            self.moved(self.DECK.replace(" 7n ", " 0 "), 1.6e9)


if __name__ == "__main__":
    unittest.main()
