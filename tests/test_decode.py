"""Tests of the bitstream decoding: cancel.sv in Icarus, decoded mean, start-up count."""
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import decode  # noqa: E402
import modulator_post  # noqa: E402

THRESHOLDS = np.arange(-3, 4) / 14.0


def ideal_cascade(inputs):
    """The plan's difference equations, delaying integrators, ideal quantizers."""
    x1 = x2 = x3 = x4 = 0.0
    y1s, y2s, t3s = [], [], []
    for x in inputs:
        y1 = 1.0 if x2 > 0 else -1.0
        y2 = 1.0 if x3 > 0 else -1.0
        t3 = (x4 > THRESHOLDS).astype(int)
        y3 = (2 * t3.sum() - 7) / 7.0
        x1, x2, x3, x4 = (x1 + 0.25 * (x - y1),
                          x2 + 0.5 * x1 - 0.25 * y1,
                          x3 + x2 - 0.375 * y1 - 0.25 * y2,
                          x4 + 0.5 * x3 - 0.125 * y2 - 0.25 * y3)
        y1s.append(int(y1 > 0))
        y2s.append(int(y2 > 0))
        t3s.append(t3)
    return np.array(y1s), np.array(y2s), np.array(t3s)


def reference_cancel(y1, y2, t3):
    """Y = z^-2 Y1 + z^-1 (1 - z^-1)^2 (2 Y2 + 2 z^-1 Y1) + 4 (1 - z^-1)^3 Y3, scaled by 7."""
    v1 = 14 * y1 - 7
    v2 = 14 * y2 - 7
    v3 = 2 * t3.sum(axis=1) - 7

    def delay(v, k):
        return np.concatenate([np.zeros(k, dtype=int), v[:len(v) - k]])

    a = 2 * v2 + 2 * delay(v1, 1)
    second = a - 2 * delay(a, 1) + delay(a, 2)
    third = v3 - 3 * delay(v3, 1) + 3 * delay(v3, 2) - delay(v3, 3)
    return delay(v1, 2) + delay(second, 1) + 4 * third


class CancelLogic(unittest.TestCase):

    def test_matches_equation_on_random_streams(self):
        rng = np.random.default_rng(7)
        y1 = rng.integers(0, 2, 300)
        y2 = rng.integers(0, 2, 300)
        counts = rng.integers(0, 8, 300)
        t3 = (np.arange(7)[None, :] < counts[:, None]).astype(int)
        dout = decode.cancel_in_icarus(y1, y2, t3)
        np.testing.assert_array_equal(dout, reference_cancel(y1, y2, t3))

    def test_full_scale_words(self):
        n = 40
        ones = np.ones(n, dtype=int)
        dout = decode.cancel_in_icarus(ones, ones, np.ones((n, 7), dtype=int))
        self.assertEqual(dout[-1], 7)
        dout = decode.cancel_in_icarus(0 * ones, 0 * ones, np.zeros((n, 7), dtype=int))
        self.assertEqual(dout[-1], -7)

    def test_dc_input_decodes_to_itself(self):
        for vin in (0.5, -0.5, 0.3):
            y1, y2, t3 = ideal_cascade(np.full(288, vin))
            dout = decode.cancel_in_icarus(y1, y2, t3)
            mean_v, error_pct = decode.decoded_error_pct(dout, vin, 32, 256)
            self.assertAlmostEqual(mean_v, vin, delta=0.002)
            self.assertLess(abs(error_pct), 0.1)

    def test_wrong_sign_is_seen(self):
        y1, y2, t3 = ideal_cascade(np.full(160, 0.5))
        dout = decode.cancel_in_icarus(y1, y2, t3)
        _, error_pct = decode.decoded_error_pct(dout, -0.5, 32, 128)
        self.assertGreater(abs(error_pct), 40)

    def test_garbled_streams_fail(self):
        y1, y2, t3 = ideal_cascade(np.full(64, 0.2))
        bad = y1.copy()
        bad[5] = 2
        with self.assertRaises(ValueError):
            decode.cancel_in_icarus(bad, y2, t3)
        with self.assertRaises(ValueError):
            decode.cancel_in_icarus(y1[:-3], y2, t3)
        with self.assertRaises(ValueError):
            decode.cancel_in_icarus([], [], np.zeros((0, 7), dtype=int))

    def test_short_window_fails(self):
        y1, y2, t3 = ideal_cascade(np.full(100, 0.2))
        dout = decode.cancel_in_icarus(y1, y2, t3)
        with self.assertRaises(ValueError):
            decode.decoded_error_pct(dout, 0.2, 32, 128)


class DecodedMean(unittest.TestCase):

    def test_hann_weights_the_middle(self):
        words = np.zeros(101)
        words[50] = 101.0
        self.assertGreater(decode.hann_mean(words), 1.9)
        words = np.zeros(101)
        words[0] = 101.0
        self.assertLess(decode.hann_mean(words), 0.01)

    def test_constant(self):
        self.assertAlmostEqual(decode.hann_mean(np.full(64, 3.5)), 3.5)


class StartupCount(unittest.TestCase):

    def setUp(self):
        self.instants = 100e-9 + 28e-9 * np.arange(20) + 8e-9

    def test_worst_stage_decides_in_either_order(self):
        slow = np.where(np.arange(20) < 10, 0.2, 0.01)
        fast = np.where(np.arange(20) < 3, 0.2, 0.01)
        for order in ((slow, fast), (fast, slow)):
            self.assertEqual(modulator_post.startup_cycles(self.instants, np.array(order)), 10)

    def test_never_settles(self):
        errors = np.full((2, 20), 0.01)
        errors[1, -1] = -0.08
        self.assertIsNone(modulator_post.startup_cycles(self.instants, errors))


if __name__ == "__main__":
    unittest.main()
