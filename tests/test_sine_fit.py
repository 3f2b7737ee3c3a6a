"""Tests of the short-record sine fit and its signal-to-residual ratio."""
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, HERE)
import sine_fit  # noqa: E402
from test_decode import ideal_cascade, reference_cancel  # noqa: E402


class SineFit(unittest.TestCase):

    def test_known_noise(self):
        # slow white noise that the filter passes almost whole
        rng = np.random.default_rng(3)
        n = np.arange(1024)
        noise = np.convolve(rng.normal(0, 1, 1100), np.ones(64) / 64, mode="valid")[:1024]
        noise *= 1e-3 / np.std(noise)
        words = 0.5 * np.sin(2 * np.pi * n / 128) + noise
        db, amplitude, rms = sine_fit.signal_to_residual(words, 128)
        self.assertAlmostEqual(amplitude, 0.5, delta=0.005)
        expected = 20 * np.log10(0.5 / np.sqrt(2) / 1e-3)
        self.assertAlmostEqual(db, expected, delta=1.0)

    def test_amplitude_factor_two(self):
        n = np.arange(512)
        tone = np.sin(2 * np.pi * n / 64) + 1e-3 * np.cos(2 * np.pi * n * 3 / 64)
        db_one = sine_fit.signal_to_residual(tone, 64)[0]
        db_half = sine_fit.signal_to_residual(0.5 * np.sin(2 * np.pi * n / 64)
                                     + 1e-3 * np.cos(2 * np.pi * n * 3 / 64), 64)[0]
        self.assertAlmostEqual(db_one - db_half, 6.02, delta=0.3)

    def test_wrong_period_fails_the_fit(self):
        n = np.arange(512)
        words = 0.5 * np.sin(2 * np.pi * n / 64) + 1e-4 * np.cos(2 * np.pi * n / 5)
        self.assertGreater(sine_fit.signal_to_residual(words, 64)[0], 60)
        self.assertLess(sine_fit.signal_to_residual(words, 80)[0], 20)

    def test_short_or_flat_record_fails(self):
        with self.assertRaises(ValueError):
            sine_fit.signal_to_residual(np.ones(100), 64)
        with self.assertRaises(ValueError):
            sine_fit.signal_to_residual(np.zeros(512), 64)


class CascadeStages(unittest.TestCase):
    """A -6 dBFS sine of 64 cycles, 256 cycles after 32 of start-up.

    The whole cascade's signal-to-residual ratio is far above 66 dB, so each
    broken cascade below must fall under 66 dB.
    """

    def setUp(self):
        k = np.arange(288)
        self.y1, self.y2, self.t3 = ideal_cascade(0.5 * np.sin(2 * np.pi * k / 64))

    def test_whole_cascade_is_far_above_stage_one(self):
        dout = reference_cancel(self.y1, self.y2, self.t3)
        full = sine_fit.signal_to_residual(dout[32:] / 7.0, 64)[0]
        stage_one = sine_fit.signal_to_residual((2 * self.y1[32:] - 1).astype(float), 64)[0]
        self.assertGreater(full, 75)
        self.assertLess(stage_one, 50)
        self.assertLess(stage_one, full - 30)

    def test_stuck_second_stage_is_seen(self):
        stuck = np.ones_like(self.y2)
        dout = reference_cancel(self.y1, stuck, self.t3)
        self.assertLess(sine_fit.signal_to_residual(dout[32:] / 7.0, 64)[0], 66)

    def test_misaligned_stream_is_seen(self):
        late = np.concatenate([[0], self.y2[:-1]])
        dout = reference_cancel(self.y1, late, self.t3)
        self.assertLess(sine_fit.signal_to_residual(dout[32:] / 7.0, 64)[0], 66)


if __name__ == "__main__":
    unittest.main()
