"""The real-number model in Icarus, with rtl/cancel.sv decoding its streams."""
import os
import shutil
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "orisca_model.sv"),
           os.path.join(ROOT, "rtl", "cancel.sv"),
           os.path.join(ROOT, "model", "model_tb.sv")]
SETTLE_CYCLES = 1024


def compile_model(workdir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    os.makedirs(workdir, exist_ok=True)
    image = os.path.join(workdir, "model.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", image] + SOURCES,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError("model does not compile:\n" + build.stderr)
    return image


def run_model(params_path, workdir, cycles, amplitude_v, tone_bin, seed,
              settle=SETTLE_CYCLES, offset_v=0.0, points=None, tag="dout"):
    """DOUT words of `cycles` model cycles after `settle`, for a sine of amplitude_v
    (differential volts) at tone_bin cycles in `points` samples, plus offset_v.

    params_path None runs the ideal design values.
    """
    image = compile_model(workdir)
    words = os.path.join(workdir, f"{tag}.txt")
    if os.path.exists(words):
        os.remove(words)
    arguments = ["vvp", "-n", image, f"+out={words}", f"+cycles={cycles}", f"+settle={settle}",
                 f"+amplitude={amplitude_v:.9e}", f"+offset={offset_v:.9e}", f"+bin={tone_bin}",
                 f"+points={points or cycles}", f"+seed={seed}"]
    if params_path is not None:
        if not os.path.isfile(params_path):
            raise FileNotFoundError(params_path)
        arguments.append(f"+params={params_path}")
    run = subprocess.run(arguments, capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0 or "model_tb: " not in run.stdout or "ERROR" in log or "error" in log.lower():
        raise RuntimeError("model run failed:\n" + log[-2000:])
    dout = np.loadtxt(words, dtype=int, ndmin=1)
    if len(dout) != cycles:
        raise RuntimeError(f"model gave {len(dout)} words for {cycles} cycles")
    return dout
