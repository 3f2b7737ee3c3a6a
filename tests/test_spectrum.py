"""Tests of the FFT measurement of SNDR and dynamic range."""
import os
import subprocess
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "spectrum.py")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import spectrum  # noqa: E402


def sine_codes(points, tone_bin, amplitude_v, phase=0.3):
    n = np.arange(points)
    return spectrum.CODES_PER_VOLT * amplitude_v * np.sin(2 * np.pi * tone_bin * n / points + phase)


def white_codes(points, in_band_power_v2, seed):
    """White noise whose share in the band has the given power."""
    sigma_v = np.sqrt(in_band_power_v2 * spectrum.OSR)
    return spectrum.CODES_PER_VOLT * np.random.default_rng(seed).normal(0, sigma_v, points)


def db(ratio):
    return 10 * np.log10(ratio)


def averaged(make_words, tone_bin, records=8):
    """Mean noise power, SNDR and DR over records of independent noise.

    One 2^15-point record scatters by about 0.22 dB (one sigma) on white noise,
    so the known answers are held to the mean of eight.
    """
    results = [spectrum.analyse(make_words(seed), tone_bin) for seed in range(records)]
    return (np.mean([result.noise_power for result in results]),
            np.mean([result.sndr_db for result in results]),
            np.mean([result.dr_db for result in results]))


class Constants(unittest.TestCase):

    def test_band_edge(self):
        self.assertAlmostEqual(spectrum.BAND_EDGE_HZ, 1.115625e6)
        self.assertEqual(spectrum.band_edge_bin(2 ** 15), 1024)
        self.assertEqual(spectrum.band_edge_bin(2 ** 12), 128)

    def test_window(self):
        window = spectrum.blackman_harris(1024)
        self.assertAlmostEqual(window[0], 6e-5, places=6)
        self.assertAlmostEqual(window[512], 1.0, places=6)
        noise_bandwidth = len(window) * np.sum(window ** 2) / np.sum(window) ** 2
        self.assertAlmostEqual(noise_bandwidth, 2.004, places=3)


class KnownTone(unittest.TestCase):

    points = 2 ** 15

    def test_tone_in_white_noise(self):
        # -6 dBFS over 62.5 nV^2 in band: SNDR 63.0 dB, DR 69.0 dB
        noise = 6.25e-8
        tone = sine_codes(self.points, 229, 0.5)
        self.assertAlmostEqual(spectrum.analyse(tone + white_codes(self.points, noise, 0), 229)
                               .tone_power, 0.125, delta=0.001)
        noise_power, sndr_db, dr_db = averaged(
            lambda seed: tone + white_codes(self.points, noise, seed), 229)
        self.assertAlmostEqual(db(noise_power / noise), 0, delta=0.5)
        self.assertAlmostEqual(sndr_db, db(0.125 / noise), delta=0.5)
        self.assertAlmostEqual(dr_db, db(0.5 / noise), delta=0.5)

    def test_dynamic_range_tone(self):
        # -60 dBFS over 5 nV^2 in band: DR 80 dB, SNDR 20 dB
        tone = sine_codes(self.points, 101, spectrum.amplitude_v(spectrum.DR_LEVEL_DBFS))
        _, sndr_db, dr_db = averaged(lambda seed: tone + white_codes(self.points, 5e-9, seed), 101)
        self.assertAlmostEqual(dr_db, 80.0, delta=0.5)
        self.assertAlmostEqual(sndr_db, 20.0, delta=0.5)

    def test_harmonic_distortion(self):
        # tone at bin 151 of 2^14 (band edge 512): 2nd at -70 dBc and 3rd at
        # -60 dBc fall in band, the 5th at -30 dBc (bin 755) lies between fs/32
        # and fs/16
        points = 2 ** 14
        words = (sine_codes(points, 151, 0.5)
                 + sine_codes(points, 302, 0.5 * 10 ** (-70 / 20), phase=1.1)
                 + sine_codes(points, 453, 0.5 * 10 ** (-60 / 20), phase=2.0)
                 + sine_codes(points, 755, 0.5 * 10 ** (-30 / 20), phase=0.7)
                 + white_codes(points, 1e-11, seed=3))
        distortion = 0.125 * (10 ** -7 + 10 ** -6) + 1e-11
        result = spectrum.analyse(words, 151)
        self.assertAlmostEqual(result.sndr_db, db(0.125 / distortion), delta=0.5)
        self.assertAlmostEqual(db(result.noise_power / distortion), 0, delta=0.5)

    def test_out_of_band_tone_stays_out(self):
        # A 1 V tone 10.5 bins above the band edge leaks -98 dB of its power into
        # the band through a Blackman-Harris window, -69 dB through a Hann window
        # and -20 dB through none, against a floor at -77 dB.
        noise = 1e-8
        tone = sine_codes(self.points, 101, 0.5)
        interferer = sine_codes(self.points, spectrum.band_edge_bin(self.points) + 10.5, 1.0)
        noise_power, _, _ = averaged(
            lambda seed: tone + interferer + white_codes(self.points, noise, seed), 101)
        self.assertAlmostEqual(db(noise_power / noise), 0, delta=0.5)

    def test_shaped_noise_above_band(self):
        # fourth-order shaped noise of 2.8 V^2, 0.61 nV^2 of it in band
        sigma = 0.2
        grid = (np.arange(100000) + 0.5) / 100000 / (2 * spectrum.OSR)
        shaped_in_band = sigma ** 2 * np.mean((2 * np.sin(np.pi * grid)) ** 8) / spectrum.OSR
        self.assertAlmostEqual(shaped_in_band, 6.07e-10, delta=0.01e-10)
        tone = sine_codes(self.points, 229, 0.5)

        def make_words(seed):
            shaped = np.random.default_rng(100 + seed).normal(0, sigma, self.points + 4)
            for _ in range(4):
                shaped = np.diff(shaped)
            return (tone + white_codes(self.points, 2e-9, seed)
                    + spectrum.CODES_PER_VOLT * shaped)

        noise_power, _, _ = averaged(make_words, 229)
        self.assertAlmostEqual(db(noise_power / (2e-9 + shaped_in_band)), 0, delta=0.5)

    def test_amplitude_scales_the_tone(self):
        points = 2 ** 13
        noise = white_codes(points, 1e-7, seed=7)
        full = spectrum.analyse(sine_codes(points, 51, 1.0) + noise, 51)
        half = spectrum.analyse(sine_codes(points, 51, 0.5) + noise, 51)
        self.assertAlmostEqual(full.tone_power, 0.5, delta=0.005)
        self.assertAlmostEqual(full.sndr_db - half.sndr_db, 6.02, delta=0.05)
        self.assertAlmostEqual(full.dr_db, half.dr_db, delta=0.01)

    def test_dc_offset_is_left_out(self):
        points = 2 ** 13
        words = sine_codes(points, 51, 0.5) + white_codes(points, 1e-7, seed=8)
        plain = spectrum.analyse(words, 51)
        offset = spectrum.analyse(words + 100, 51)
        self.assertAlmostEqual(plain.sndr_db, offset.sndr_db, delta=0.01)


class BadRecords(unittest.TestCase):

    def setUp(self):
        self.words = sine_codes(4096, 51, 0.5) + white_codes(4096, 1e-7, seed=9)

    def test_tone_bin_must_be_odd_and_in_band(self):
        edge = spectrum.band_edge_bin(4096)
        for tone_bin in (50, 51.5, 5, edge - 1, edge + 11, -51):
            with self.assertRaises(ValueError):
                spectrum.analyse(self.words, tone_bin)
        spectrum.analyse(self.words, edge - 3)

    def test_record_length(self):
        for words in (self.words[:4000], self.words[:256], self.words.reshape(2, 2048)):
            with self.assertRaises(ValueError):
                spectrum.analyse(words, 51)

    def test_not_finite_or_silent(self):
        words = self.words.copy()
        words[7] = np.nan
        with self.assertRaises(ValueError):
            spectrum.analyse(words, 51)
        with self.assertRaises(ValueError):
            spectrum.analyse(np.full(4096, 3), 51)


class CoherentBin(unittest.TestCase):

    def bin_at(self, exact, points=2 ** 15):
        return spectrum.coherent_bin(exact * spectrum.FS_HZ / points, points)

    def test_nearest_odd_bin_from_either_side(self):
        self.assertEqual(self.bin_at(228.6), 229)
        self.assertEqual(self.bin_at(229.4), 229)
        self.assertEqual(self.bin_at(229.9), 229)
        self.assertEqual(self.bin_at(230.1), 231)
        self.assertEqual(spectrum.coherent_bin(250e3, 2 ** 15), 229)

    def test_outside_nyquist(self):
        for frequency in (0.0, -1e5, spectrum.FS_HZ / 2, 20e6):
            with self.assertRaises(ValueError):
                spectrum.coherent_bin(frequency, 2 ** 15)
        with self.assertRaises(ValueError):
            spectrum.coherent_bin(250e3, 3000)


class DoutFiles(unittest.TestCase):

    def case(self, name):
        return os.path.join(CASES, name)

    def test_good_file(self):
        words = spectrum.read_words(self.case("dout_tone_512.txt"), 512)
        self.assertEqual(len(words), 512)
        self.assertLess(abs(words).max(), 8)
        np.testing.assert_array_equal(spectrum.read_words(self.case("dout_range_edges.txt"), 5),
                                      [-512, 511, 0, -7, 7])

    def test_truncated_or_long_file(self):
        with self.assertRaisesRegex(ValueError, "truncated: 500 words, 512 expected"):
            spectrum.read_words(self.case("dout_truncated.txt"), 512)
        with self.assertRaisesRegex(ValueError, "too long"):
            spectrum.read_words(self.case("dout_tone_512.txt"), 511)

    def test_garbled_file(self):
        with self.assertRaisesRegex(ValueError, "line 38: 'x' is not an integer"):
            spectrum.read_words(self.case("dout_garbled.txt"), 512)
        with self.assertRaisesRegex(ValueError, "line 201: '3.5' is not an integer"):
            spectrum.read_words(self.case("dout_decimal.txt"), 512)

    def test_word_outside_ten_bits(self):
        with self.assertRaisesRegex(ValueError, "line 301: 512 is outside"):
            spectrum.read_words(self.case("dout_above_range.txt"), 512)
        with self.assertRaisesRegex(ValueError, "line 301: -513 is outside"):
            spectrum.read_words(self.case("dout_below_range.txt"), 512)

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            spectrum.read_words(self.case("no_such_dout.txt"), 512)


class CommandLine(unittest.TestCase):

    def run_script(self, name, points=512, tone_bin=9):
        return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name),
                               "--points", str(points), "--tone-bin", str(tone_bin)],
                              capture_output=True, text=True)

    def test_prints_figures(self):
        run = self.run_script("dout_tone_512.txt")
        self.assertEqual(run.returncode, 0, run.stderr)
        figures = dict(line.split(" = ") for line in run.stdout.splitlines())
        self.assertEqual(sorted(figures), ["dr_db", "sndr_db"])
        expected = spectrum.analyse(spectrum.read_words(os.path.join(CASES, "dout_tone_512.txt"),
                                                        512), 9)
        self.assertAlmostEqual(float(figures["sndr_db"]), expected.sndr_db, places=2)
        self.assertAlmostEqual(float(figures["dr_db"]), expected.dr_db, places=2)

    def test_bad_input_fails(self):
        for name, message in (("dout_truncated.txt", "truncated"),
                              ("dout_garbled.txt", "not an integer"),
                              ("dout_above_range.txt", "outside"),
                              ("no_such_dout.txt", "No such file")):
            run = self.run_script(name)
            self.assertNotEqual(run.returncode, 0, name)
            self.assertIn(message, run.stderr)
            self.assertNotIn("sndr_db", run.stdout)

    def test_bad_tone_bin_fails(self):
        run = self.run_script("dout_tone_512.txt", tone_bin=10)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("not coherent", run.stderr)


class CurvePeak(unittest.TestCase):

    levels = [-40, -20, -10, -6, -3, -2, -1, 0]
    sndr = [35, 55, 65, 69, 72, 70, 58, 20]

    def orders(self):
        forward = list(zip(self.levels, self.sndr))
        shuffled = [forward[k] for k in (5, 0, 7, 3, 1, 6, 4, 2)]
        for pairs in (forward, forward[::-1], shuffled):
            yield [level for level, _ in pairs], [value for _, value in pairs]

    def test_peak_in_any_order(self):
        for levels, values in self.orders():
            self.assertEqual(spectrum.curve_peak(levels, values), (-3.0, 72.0))

    def test_overload_in_any_order(self):
        for levels, values in self.orders():
            self.assertEqual(spectrum.overload_level(levels, values), -1.0)

    def test_low_levels_are_not_overload(self):
        # points far under the peak at low level must not count
        self.assertIsNone(spectrum.overload_level([-60, -40, -3, -2], [15, 35, 71, 70]))
        self.assertIsNone(spectrum.overload_level([-2, -3, -40, -60], [70, 71, 35, 15]))

    def test_unequal_pair_both_orders(self):
        self.assertEqual(spectrum.curve_peak([-6, -3], [70, 72]), (-3.0, 72.0))
        self.assertEqual(spectrum.curve_peak([-3, -6], [72, 70]), (-3.0, 72.0))
        self.assertEqual(spectrum.curve_peak([-6, -3], [72, 70]), (-6.0, 72.0))
        self.assertEqual(spectrum.curve_peak([-3, -6], [70, 72]), (-6.0, 72.0))

    def test_bad_curve(self):
        for levels, values in (([], []), ([-3, -3], [70, 71]), ([-3, -2], [70]),
                               ([-3, -2], [70, np.nan])):
            with self.assertRaises(ValueError):
                spectrum.curve_peak(levels, values)


if __name__ == "__main__":
    unittest.main()
