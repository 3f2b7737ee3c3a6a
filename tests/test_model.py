import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import decode  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402

CASES = os.path.join(HERE, "cases")


def ideal_lines():
    lines = {"vref_v": 1.0, "int1_w_x": 0.25, "int1_w_y1": 0.25, "int2_w_x": 0.5, "int2_w_y1": 0.25,
             "int3_w_x": 1.0, "int3_w_y1": 0.375, "int3_w_y2": 0.25,
             "int4_w_x": 0.5, "int4_w_y2": 0.125, "int4_w_y3": 0.25,
             "cmp1_offset_v": 0.0, "cmp2_offset_v": 0.0}
    for k in range(1, 5):
        for j in range(9):
            lines[f"int{k}_gain_db_{j}"] = 200.0
            lines[f"int{k}_level_v_{j}"] = -1.0 + 0.25 * j
        lines[f"int{k}_settle_error"] = 0.0
        lines[f"int{k}_noise_v"] = 0.0
        lines[f"int{k}_flicker_v"] = 0.0
    for m in range(7):
        lines[f"flash_threshold_v_{m}"] = (m - 3) / 14
    for c in range(8):
        lines[f"dac_level_{c}"] = (2 * c - 7) / 7
    return lines


class ModelTest(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp(prefix="model_test_")

    def write(self, lines, name="params.txt"):
        path = os.path.join(self.work, name)
        with open(path, "w") as f:
            for key, value in lines.items():
                f.write(f"{key} {value}\n")
        return path

    def decoded_mean(self, params, vin):
        dout = model_run.run_model(params, self.work, 288, 0.0, 0, 1, settle=0, offset_v=vin)
        return decode.decoded_error_pct(dout, vin, 32, 256)[0]

    def test_dc_input_decodes_to_itself(self):
        for vin in (0.5, -0.5):
            self.assertAlmostEqual(self.decoded_mean(self.write(ideal_lines()), vin), vin, delta=0.004)

    def test_lower_reference_raises_the_gain(self):
        lines = ideal_lines()
        lines["vref_v"] = 0.98
        self.assertAlmostEqual(self.decoded_mean(self.write(lines), 0.5), 0.5 / 0.98, delta=0.004)

    def test_ideal_dynamic_range(self):
        tone_bin = spectrum.coherent_bin(372e3, 2 ** 15)
        dout = model_run.run_model(None, self.work, 2 ** 15, spectrum.amplitude_v(-60), tone_bin, 1)
        self.assertGreater(spectrum.analyse(dout, tone_bin).dr_db, 82)

    def test_second_integrator_at_half_weight_leaks_stage_one(self):
        lines = ideal_lines()
        lines["int2_w_x"] = 0.25
        tone_bin = spectrum.coherent_bin(372e3, 2 ** 15)
        dout = model_run.run_model(self.write(lines), self.work, 2 ** 15,
                                   spectrum.amplitude_v(-60), tone_bin, 1)
        self.assertLess(spectrum.analyse(dout, tone_bin).dr_db, 62)

    def test_noise_is_seeded(self):
        lines = ideal_lines()
        lines["int1_noise_v"] = 1e-3
        params = self.write(lines)
        first = model_run.run_model(params, self.work, 512, 0.1, 5, 3, tag="first")
        second = model_run.run_model(params, self.work, 512, 0.1, 5, 3, tag="second")
        other = model_run.run_model(params, self.work, 512, 0.1, 5, 4, tag="other")
        self.assertTrue((first == second).all())
        self.assertFalse((first == other).all())

    def test_flicker_lands_in_band_at_osr_times_its_power(self):
        white = ideal_lines()
        white["int1_noise_v"] = 1e-3
        flicker = ideal_lines()
        flicker["int1_flicker_v"] = 1e-3 / 4
        first = model_run.run_model(self.write(white, "white.txt"), self.work, 512, 0.1, 5, 3,
                                    tag="dout_white")
        second = model_run.run_model(self.write(flicker, "flicker.txt"), self.work, 512, 0.1, 5, 3,
                                     tag="dout_flicker")
        self.assertTrue((first == second).all())

    def test_missing_parameter_fails(self):
        lines = ideal_lines()
        del lines["dac_level_7"]
        with self.assertRaises(RuntimeError):
            model_run.run_model(self.write(lines), self.work, 64, 0.0, 0, 1)

    def test_unknown_parameter_fails(self):
        with self.assertRaises(RuntimeError):
            model_run.run_model(os.path.join(CASES, "params_unknown_name.txt"), self.work, 64, 0.0, 0, 1)

    def test_garbled_value_fails(self):
        with self.assertRaises(RuntimeError):
            model_run.run_model(os.path.join(CASES, "params_garbled.txt"), self.work, 64, 0.0, 0, 1)

    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            model_run.run_model(os.path.join(self.work, "absent.txt"), self.work, 64, 0.0, 0, 1)


if __name__ == "__main__":
    unittest.main()
