"""Decode the modulator's bitstreams through cancel.sv and report the decoded mean.

Reads streams.txt, written by the deck's wrdata, from $SIGNOFF_DIR.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import decode  # noqa: E402

PERIOD = 28.0e-9
RAMP_END = 100e-9
CM_WINDOW_V = 0.05


def rising_edges(time, wave, level):
    above = wave > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    frac = (level - wave[idx]) / (wave[idx + 1] - wave[idx])
    return time[idx] + frac * (time[idx + 1] - time[idx])


def sample(time, wave, instants):
    return np.interp(instants, time, wave)


def startup_cycles(instants, cm_errors):
    """Clock cycles after the ramp until every CM error stays within the window.

    instants are one a cycle, the first in the first cycle after the ramp.
    """
    bad = np.any(np.abs(cm_errors) > CM_WINDOW_V, axis=0)
    if bad[-1]:
        return None
    last_bad = np.nonzero(bad)[0]
    return int(last_bad[-1] + 1) if len(last_bad) else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vin", type=float, required=True)
    parser.add_argument("--skip", type=int, default=32)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--prefix", default="")
    args = parser.parse_args()

    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run_dir, "streams.txt")
    data = np.loadtxt(path, skiprows=1)
    with open(path) as f:
        names = f.readline().split()
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"modulator_post: {path} is garbled")
    col = {name: data[:, i] for i, name in enumerate(names)}
    time = col[names[0]]

    clkd = col["v(clkd)"]
    edges = rising_edges(time, clkd, 0.5 * clkd[time > RAMP_END].max())
    edges = edges[edges > RAMP_END]
    # the first edge after the ramp is cycle 0
    if len(edges) < args.skip + args.cycles:
        sys.exit(f"modulator_post: {len(edges)} clock edges, {args.skip + args.cycles} needed")
    edges = edges[:args.skip + args.cycles]

    threshold = 0.5 * clkd[time > RAMP_END].max()
    y1 = (sample(time, col["v(y1)"], edges) > threshold).astype(int)
    y2 = (sample(time, col["v(y2)"], edges) > threshold).astype(int)
    t3 = np.stack([(sample(time, col[f"v(t{m})"], edges) > threshold).astype(int)
                   for m in range(7)], axis=1)

    thermometer = np.all(np.diff(t3[:, ::-1], axis=1) >= 0, axis=1)
    bubbles = int(np.sum(~thermometer))

    dout = decode.cancel_in_icarus(y1, y2, t3, workdir=os.path.join(run_dir, "decode"))
    mean_v, error_pct = decode.decoded_error_pct(dout, args.vin, args.skip, args.cycles)

    # output common mode late in phase 2 of each cycle
    late = edges + 0.3 * PERIOD
    vcm = sample(time, col["v(xdut.vcm)"], late)
    cm_errors = []
    for stage in range(1, 5):
        p = sample(time, col[f"v(xdut.x{stage}p)"], late)
        n = sample(time, col[f"v(xdut.x{stage}n)"], late)
        cm_errors.append(0.5 * (p + n) - vcm)
    cm_errors = np.array(cm_errors)
    startup = startup_cycles(late, cm_errors)

    swing = [np.abs(sample(time, col[f"v(xdut.x{s}p)"], late) - sample(time, col[f"v(xdut.x{s}n)"], late))
             [args.skip:].max() for s in range(1, 5)]

    prefix = args.prefix
    print(f"{prefix}error_pct = {abs(error_pct):.4f}")
    print(f"{prefix}error_signed_pct = {error_pct:.4f}")
    print(f"decoded_mean_v = {mean_v:.5f}")
    print(f"bubbles = {bubbles}")
    for stage, value in enumerate(swing, start=1):
        print(f"x{stage}_peak_v = {value:.4f}")
    if startup is None:
        print("modulator_post: an output common mode is still outside 50 mV at the end of the run")
        print(f"startup_cycles = {len(late)}")
    else:
        print(f"startup_cycles = {startup}")


if __name__ == "__main__":
    main()
