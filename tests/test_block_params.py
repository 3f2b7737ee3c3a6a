"""Tests of the block-parameter runner: derived values and the parameter file."""
import math
import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import block_params  # noqa: E402



class DerivedValues(unittest.TestCase):

    def test_reference(self):
        # 150 uA of ladder current and 2.25 pF charged by 0.5 V at 35.7 MHz, through 2 x 10 ohm
        expected = 1 - 20 * (150e-6 + 35.7e6 * 0.5 * 2.25e-12)
        self.assertAlmostEqual(block_params.reference_v(150e-6), expected, places=12)
        self.assertAlmostEqual(block_params.reference_v(150e-6), 0.9961968, places=6)

    def test_noise_kt_over_c(self):
        # integrator 1 at 27 C: 4kT/1pF at a weight of 0.25 is 32.2 uV rms
        noise = block_params.noise_v(1, {"x": 0.25, "y1": 0.25}, 0.0, 27.0)
        self.assertAlmostEqual(noise, 32.18e-6, delta=0.02e-6)
        # Cs1 serves X and Y1, so the virtual ground's noise is weighted once
        with_ota = block_params.noise_v(1, {"x": 0.25, "y1": 0.25}, 100e-6, 27.0)
        self.assertAlmostEqual(with_ota, math.hypot(noise, 0.25 * 100e-6), places=12)
        third = block_params.noise_v(3, {"x": 1.0, "y1": 0.375, "y2": 0.25}, 100e-6, 27.0)
        third_sampled = block_params.noise_v(3, {"x": 1.0, "y1": 0.375, "y2": 0.25}, 0.0, 27.0)
        self.assertAlmostEqual(third, math.hypot(third_sampled, 1.625 * 100e-6), places=12)

    def test_noise_every_branch(self):
        # integrator 3: 1 pF at 1, 0.375 pF at 0.375 and 0.25 pF at 0.25
        kt = block_params.BOLTZMANN * 300.15
        expected = math.sqrt(4 * kt * (1 / 1e-12 + 0.375 ** 2 / 0.375e-12 + 0.25 ** 2 / 0.25e-12))
        noise = block_params.noise_v(3, {"x": 1.0, "y1": 0.375, "y2": 0.25}, 0.0, 27.0)
        self.assertAlmostEqual(noise, expected, places=12)

    def test_parameter_names(self):
        figures = {name: 0.5 for _, _, wanted in block_params.DECKS for name in wanted}
        figures["threshold_v_2"] = -0.07
        figures["reference_current_ua"] = 150.0
        values = block_params.parameters(figures, 27.0)
        self.assertEqual(list(values), block_params.PARAMETERS)
        self.assertEqual(len(values), 108)
        self.assertEqual(values["flash_threshold_v_2"], -0.07)


class Main(unittest.TestCase):

    def test_outside_a_command_bench(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, environment,
                                                                       clear=True):
            out = os.path.join(folder, "params.txt")
            with open(out, "w") as f:
                f.write("vref_v 1\n")
            with mock.patch("sys.stderr"):
                self.assertEqual(block_params.main(["--out", out]), 1)
            self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main()
