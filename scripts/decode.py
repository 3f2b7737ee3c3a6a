"""Bitstream decoding through rtl/cancel.sv in Icarus, and the decoded mean."""
import os
import shutil
import subprocess
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES_PER_VOLT = 7
FULL_SCALE_V = 2.0


def cancel_in_icarus(y1, y2, t3, workdir=None):
    """Run the streams (0/1 arrays, t3 as n x 7 with t3[:, 0] = t0) through cancel.sv.

    Returns dout aligned with the inputs: dout[k] is the logic's output for the
    inputs up to cycle k (the register's one cycle of latency is removed).
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    y1 = np.asarray(y1, dtype=int)
    y2 = np.asarray(y2, dtype=int)
    t3 = np.asarray(t3, dtype=int)
    if not (len(y1) == len(y2) == len(t3)) or len(y1) == 0:
        raise ValueError("bitstreams are empty or of unequal length")
    for stream in (y1, y2, t3):
        if not np.isin(stream, (0, 1)).all():
            raise ValueError("bitstream holds a value other than 0 or 1")

    work = workdir or tempfile.mkdtemp(prefix="decode_")
    os.makedirs(work, exist_ok=True)
    stim = os.path.join(work, "streams.txt")
    result = os.path.join(work, "dout.txt")
    sim = os.path.join(work, "decode.vvp")
    with open(stim, "w") as f:
        for k in range(len(y1)):
            bits = "".join(str(b) for b in t3[k, ::-1])
            f.write(f"{y1[k]} {y2[k]} {bits}\n")

    subprocess.run(["iverilog", "-g2012", "-o", sim,
                    os.path.join(ROOT, "rtl", "cancel.sv"),
                    os.path.join(ROOT, "benches", "decode_tb.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", sim, f"+in={stim}", f"+out={result}"],
                         capture_output=True, text=True)
    if run.returncode != 0 or "decode_tb:" not in run.stdout:
        raise RuntimeError("Icarus decode failed:\n" + run.stdout + run.stderr)
    dout = np.loadtxt(result, dtype=int, ndmin=1)
    if len(dout) != len(y1):
        raise RuntimeError(f"decoder gave {len(dout)} words for {len(y1)} cycles")
    return dout


def hann_mean(words):
    """Hann-weighted mean of a window of words."""
    words = np.asarray(words, dtype=float)
    if len(words) < 8:
        raise ValueError("window too short for a decoded mean")
    weights = np.hanning(len(words) + 2)[1:-1]
    return float(np.sum(weights * words) / np.sum(weights))


def decoded_error_pct(dout, vin, skip, length):
    """Decoded mean over dout[skip:skip + length], in volts, and its error in %FS."""
    if len(dout) < skip + length:
        raise ValueError(f"only {len(dout)} cycles, {skip + length} needed")
    mean_v = hann_mean(dout[skip:skip + length]) / CODES_PER_VOLT
    return mean_v, 100.0 * (mean_v - vin) / FULL_SCALE_V
