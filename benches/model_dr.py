"""Dynamic range from the model with this run's block parameters."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_run  # noqa: E402
import spectrum  # noqa: E402
import spice_deck  # noqa: E402

TONE_HZ = 372e3


def main():
    run_dir = spice_deck.signoff_inputs()[2]
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    params = os.path.join(run_dir, "params.txt")
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "block_params.py"), "--out", params],
                   check=True)

    points = spectrum.DR_POINTS
    tone_bin = spectrum.coherent_bin(TONE_HZ, points)
    dout = model_run.run_model(params, os.path.join(run_dir, "model"), points,
                               spectrum.amplitude_v(spectrum.DR_LEVEL_DBFS), tone_bin, seed)
    result = spectrum.analyse(dout, tone_bin)
    print(f"tone_bin = {tone_bin}")
    print(f"tone_sndr_db = {result.sndr_db:.2f}")
    print(f"inband_noise_v2 = {result.noise_power:.4e}")
    print(f"dr_db = {result.dr_db:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice_deck.DeckError, RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"model_dr: {error}")
