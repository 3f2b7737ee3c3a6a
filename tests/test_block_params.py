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
        # 150 uA of ladder current and 2.5 pF charged by 0.5 V at 35.7 MHz, through 2 x 10 ohm
        expected = 1 - 20 * (150e-6 + 35.7e6 * 0.5 * 2.5e-12)
        self.assertAlmostEqual(block_params.reference_v(150e-6), expected, places=12)
        self.assertAlmostEqual(block_params.reference_v(150e-6), 0.9961075, places=6)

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

    def test_noise_summary_split(self):
        # the parts add to the total; a bare OSDI device line is left out
        summary = {
            "onoise_total": math.sqrt(3e-10 + 4e-10 + 1e-10 + 2e-10),
            "onoise_total_n.xi1.xota.xm1.nsg13_hv_nmos": 12.5,
            "onoise_total_n.xi1.xota.xm1.nsg13_hv_nmos_idid": math.sqrt(3e-10),
            "onoise_total_n.xi1.xota.xm1.nsg13_hv_nmos_flicker": math.sqrt(1e-10),
            "onoise_total_n.xi1.xstp2.xn.nsg13_hv_nmos": 7.0,
            "onoise_total_n.xi1.xstp2.xn.nsg13_hv_nmos_idid": math.sqrt(4e-10),
            "onoise_total_rrefp": math.sqrt(2e-10),
            "onoise_total_rrefp_thermal": math.sqrt(2e-10),
            "onoise_total_n.xvcm.xr1.nr1": 5e-4,
        }
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "summary.txt")
            with open(path, "w") as f:
                f.writelines(f"{name} = {value:.9e}\n" for name, value in summary.items())
            parts = block_params.noise_summary(path, summary["onoise_total"])
            split = block_params.split_noise(1, parts, parts)
            self.assertAlmostEqual(split["ota"], math.sqrt(3e-10), places=12)
            self.assertAlmostEqual(split["switch"], math.sqrt(6e-10), places=12)
            self.assertAlmostEqual(split["flicker"], math.sqrt(1e-10), places=12)
            # a total other than the deck's fails
            with self.assertRaises(block_params.DeckError):
                block_params.noise_summary(path, 2 * summary["onoise_total"])
            # parts that do not add to the total fail
            with open(path, "a") as f:
                f.write("onoise_total_rrefn = 1e-4\nonoise_total_rrefn_thermal = 1e-4\n")
            with self.assertRaises(block_params.DeckError):
                block_params.noise_summary(path, summary["onoise_total"])

    def test_parameter_names(self):
        figures = {name: 0.5 for _, _, wanted in block_params.DECKS for name in wanted}
        figures.update({name: 1e-6 for name in block_params.NOISE_FIGURES})
        figures["threshold_v_2"] = -0.07
        figures["reference_current_ua"] = 150.0
        values = block_params.parameters(figures, 27.0)
        self.assertEqual(list(values), block_params.PARAMETERS)
        self.assertEqual(len(values), 112)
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
