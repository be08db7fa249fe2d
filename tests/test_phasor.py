# ============================================================================
# test_phasor.py  phasor, S11, power and image-rejection tests
# ============================================================================
import math
import unittest

import numpy as np

from mfe import phasor
from mfe.records import RecordError


def uneven_time(stop, count, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


class PhasorTest(unittest.TestCase):

    def test_amplitude_and_phase_on_uneven_steps(self):
        time = uneven_time(12e-9, 40000)
        values = 0.3 * np.cos(2 * math.pi * 1.6e9 * time + 0.7) + 0.1
        result = phasor.phasor(time, values, 1.6e9, 2e-9, 12e-9)
        self.assertAlmostEqual(abs(result), 0.3, delta=1e-4)
        self.assertAlmostEqual(np.angle(result), 0.7, delta=1e-3)

    def test_sine_lags_cosine(self):
        time = uneven_time(10e-9, 20000)
        values = np.sin(2 * math.pi * 1.9e9 * time)
        result = phasor.phasor(time, values, 1.9e9, 0, 10e-9)
        self.assertAlmostEqual(np.angle(result), -math.pi / 2, delta=1e-3)

    def test_other_tone_is_rejected_in_a_coherent_window(self):
        time = uneven_time(10e-9, 20000)
        values = np.cos(2 * math.pi * 1.6e9 * time) + 5 * np.cos(2 * math.pi * 3.5e9 * time)
        result = phasor.phasor(time, values, 1.6e9, 0, 10e-9)
        self.assertAlmostEqual(abs(result), 1.0, delta=2e-3)

    def test_mean(self):
        time = uneven_time(10e-9, 5000)
        values = 2e-3 + 1e-3 * np.cos(2 * math.pi * 1.9e9 * time)
        self.assertAlmostEqual(phasor.mean(time, values, 0, 10e-9), 2e-3, delta=1e-6)

    def test_window_that_is_not_coherent_fails(self):
        time = uneven_time(10e-9, 1000)
        with self.assertRaises(RecordError):
            phasor.phasor(time, np.cos(time), 1.6e9, 0, 9.7e-9)

    def test_window_outside_record_fails(self):
        time = uneven_time(10e-9, 1000)
        with self.assertRaises(RecordError):
            phasor.phasor(time, np.cos(time), 1.6e9, 5e-9, 15e-9)

    def test_garbled_time_fails(self):
        time = uneven_time(10e-9, 1000)
        time[500] = time[400]
        with self.assertRaises(RecordError):
            phasor.phasor(time, np.cos(time), 1.6e9, 0, 10e-9)
        with self.assertRaises(RecordError):
            phasor.phasor(time, np.cos(time)[:-1], 1.6e9, 0, 10e-9)


class BlackmanHarrisTest(unittest.TestCase):
    time = uneven_time(100e-9, 30000, seed=4)

    def test_amplitude_and_phase_off_whole_cycles(self):
        # 1.6031 GHz holds 160.31 cycles in 100 ns
        values = 0.3 * np.cos(2 * math.pi * 1.6031e9 * self.time + 0.7) + 0.1
        result = phasor.blackman_harris_phasor(self.time, values, 1.6031e9, 0, 100e-9)
        self.assertAlmostEqual(abs(result), 0.3, delta=3e-4)
        self.assertAlmostEqual(np.angle(result), 0.7, delta=1e-3)

    def test_strong_tone_six_and_a_half_bins_away(self):
        # 30 dB over the tone; a plain window leaks 1/(6.5 pi) of it
        for phase in (0.0, math.pi / 2):
            values = (1e-2 * np.cos(2 * math.pi * 1.6e9 * self.time)
                      + 0.316 * np.cos(2 * math.pi * 1.665e9 * self.time + phase))
            windowed = phasor.blackman_harris_phasor(self.time, values, 1.6e9, 0, 100e-9)
            plain = phasor.phasor(self.time, values, 1.6e9, 0, 100e-9)
            with self.subTest(phase=phase):
                self.assertAlmostEqual(abs(windowed), 1e-2, delta=1e-5)
                self.assertGreater(abs(abs(plain) - 1e-2), 2e-3)

    def test_tone_inside_main_lobe_fails(self):
        with self.assertRaises(RecordError):
            phasor.check_resolved(1.6e9, [1.63e9], 0, 100e-9)
        phasor.check_resolved(1.6e9, [1.665e9, 3.5e9], 0, 100e-9)

    def test_window_outside_record_fails(self):
        with self.assertRaises(RecordError):
            phasor.blackman_harris_phasor(self.time, np.cos(self.time), 1.6e9, 50e-9, 150e-9)


class PortTest(unittest.TestCase):

    def test_s11_of_known_loads(self):
        # 100 ohm on 50 ohm reflects one third, -9.54 dB
        self.assertAlmostEqual(phasor.s11_db(1.0, 0.01), 20 * math.log10(1 / 3), places=6)
        # 25 ohm reflects one third too, with the other sign
        self.assertAlmostEqual(phasor.s11_db(0.5, 0.02), 20 * math.log10(1 / 3), places=6)
        # 50 + 50j reflects 1/sqrt(5), -6.99 dB
        self.assertAlmostEqual(phasor.s11_db(50 + 50j, 1.0), 20 * math.log10(1 / math.sqrt(5)), places=6)
        # a pure reactance reflects all
        self.assertAlmostEqual(phasor.s11_db(50j, 1.0), 0.0, places=9)

    def test_s11_sign_of_current_matters(self):
        # current flowing out of the port is an active source, |S11| = 3 here
        self.assertAlmostEqual(phasor.s11_db(1.0, -0.01), 20 * math.log10(3), places=6)

    def test_s11_without_current_fails(self):
        with self.assertRaises(RecordError):
            phasor.s11_db(1.0, 0)

    def test_power(self):
        # 1 V peak into 200 ohm is 2.5 mW
        self.assertAlmostEqual(phasor.power_dbm(1.0, 200), 10 * math.log10(2.5), places=6)
        self.assertAlmostEqual(phasor.power_dbm(0.5, 200) - phasor.power_dbm(1.0, 200),
                               -6.0206, places=3)
        with self.assertRaises(RecordError):
            phasor.power_dbm(0.0, 200)


class ImageRejectionTest(unittest.TestCase):

    def test_wanted_tone_with_q_leading(self):
        i_phasor = 1.0
        q_phasor = 1j * 0.98 * np.exp(1j * math.radians(1.0))
        rejection = phasor.image_rejection_db(i_phasor, q_phasor)
        self.assertGreater(rejection, 30)
        self.assertLess(rejection, 50)

    def test_reversed_order_reads_negative(self):
        i_phasor = 1.0
        q_phasor = -1j * 0.98 * np.exp(1j * math.radians(1.0))
        self.assertLess(phasor.image_rejection_db(i_phasor, q_phasor), -30)

    def test_known_gain_error(self):
        # a 10% gain error alone gives 20 log10(2.1/0.1) = 26.4 dB
        rejection = phasor.image_rejection_db(1.0, 1.1j)
        self.assertAlmostEqual(rejection, 20 * math.log10(2.1 / 0.1), places=6)

    def test_no_signal_fails(self):
        with self.assertRaises(RecordError):
            phasor.image_rejection_db(0, 0)


if __name__ == "__main__":
    unittest.main()
