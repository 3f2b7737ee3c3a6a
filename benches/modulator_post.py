"""Decode the modulator's bitstreams through cancel.sv and report the decoded mean.

Reads streams.txt, written by the deck's wrdata, from $SIGNOFF_DIR.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import decode  # noqa: E402
import sine_fit  # noqa: E402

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


def read_run(path, cycles):
    """Bitstreams, decoded words and integrator outputs of one run, a cycle each."""
    data = np.loadtxt(path, skiprows=1)
    with open(path) as f:
        names = f.readline().split()
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"modulator_post: {path} is garbled")
    col = {name: data[:, i] for i, name in enumerate(names)}
    time = col[names[0]]

    clkd = col["v(clkd)"]
    threshold = 0.5 * clkd[time > RAMP_END].max()
    edges = rising_edges(time, clkd, threshold)
    # the first edge after the ramp is cycle 0
    edges = edges[edges > RAMP_END]
    if len(edges) < cycles:
        sys.exit(f"modulator_post: {path} has {len(edges)} clock edges, {cycles} needed")
    edges = edges[:cycles]

    run = {"edges": edges}
    run["y1"] = (sample(time, col["v(y1)"], edges) > threshold).astype(int)
    run["y2"] = (sample(time, col["v(y2)"], edges) > threshold).astype(int)
    run["t3"] = np.stack([(sample(time, col[f"v(t{m})"], edges) > threshold).astype(int)
                          for m in range(7)], axis=1)
    thermometer = np.all(np.diff(run["t3"][:, ::-1], axis=1) >= 0, axis=1)
    run["bubbles"] = int(np.sum(~thermometer))
    run["dout"] = decode.cancel_in_icarus(run["y1"], run["y2"], run["t3"],
                                          workdir=os.path.splitext(path)[0] + "_decode")

    # integrator outputs late in phase 2 of each cycle
    # This lands before the phase-2 switches open only with the fixture's 50 fF on CLKD.
    late = edges + 0.3 * PERIOD
    run["late"] = late
    vcm = sample(time, col["v(xdut.vcm)"], late)
    run["cm_errors"] = np.array([
        0.5 * (sample(time, col[f"v(xdut.x{s}p)"], late) + sample(time, col[f"v(xdut.x{s}n)"], late)) - vcm
        for s in range(1, 5)])
    after = time > RAMP_END
    common_modes = np.array([0.5 * (col[f"v(xdut.x{s}p)"] + col[f"v(xdut.x{s}n)"])[after]
                             for s in range(1, 5)])
    run["cm_peaks"] = common_modes.max(axis=1)
    run["cm_peak"] = float(common_modes.max())
    run["cm_low"] = float(common_modes.min())
    run["vcm_peak"] = float(col["v(xdut.vcm)"][after].max())
    run["swing"] = np.array([
        np.abs(sample(time, col[f"v(xdut.x{s}p)"], late) - sample(time, col[f"v(xdut.x{s}n)"], late))
        for s in range(1, 5)])
    return run


def print_run_figures(run, window, total):
    """Bubbles, swings, common modes and start-up of one run."""
    print(f"bubbles = {run['bubbles']}")
    for stage, swing in enumerate(run["swing"], start=1):
        print(f"x{stage}_peak_v = {swing[window].max():.4f}")
    for stage, peak in enumerate(run["cm_peaks"], start=1):
        print(f"x{stage}_cm_peak_v = {peak:.3f}")
    print(f"output_cm_peak_v = {run['cm_peak']:.3f}")
    print(f"output_cm_low_v = {run['cm_low']:.3f}")
    print(f"vcm_peak_v = {run['vcm_peak']:.3f}")
    startup = startup_cycles(run["late"], run["cm_errors"])
    if startup is None:
        print("modulator_post: an output common mode is still outside 50 mV at the end of the run")
        startup = total
    print(f"startup_cycles = {startup}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--streams", default="streams.txt", help="the deck's wrdata file")
    parser.add_argument("--vin", type=float, help="DC input, for the decoded mean")
    parser.add_argument("--sine-period", type=int, help="sine input's period in cycles, for the sine fit")
    parser.add_argument("--skip", type=int, default=32)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--prefix", default="")
    args = parser.parse_args()
    if args.vin is not None and args.sine_period is not None:
        parser.error("give at most one of --vin and --sine-period")

    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    total = args.skip + args.cycles
    window = slice(args.skip, total)
    prefix = args.prefix
    run = read_run(os.path.join(run_dir, args.streams), total)

    if args.sine_period:
        residual_db, amplitude, _ = sine_fit.signal_to_residual(
            run["dout"][window] / decode.CODES_PER_VOLT, args.sine_period)
        stage_one_db = sine_fit.signal_to_residual(2.0 * run["y1"][window] - 1.0, args.sine_period)[0]
        print(f"{prefix}residual_db = {residual_db:.2f}")
        print(f"sine_amplitude_v = {amplitude:.4f}")
        print(f"stage_one_residual_db = {stage_one_db:.2f}")
    elif args.vin is not None:
        mean_v, error_pct = decode.decoded_error_pct(run["dout"], args.vin, args.skip, args.cycles)
        print(f"{prefix}error_pct = {abs(error_pct):.4f}")
        print(f"{prefix}error_signed_pct = {error_pct:.4f}")
        print(f"decoded_mean_v = {mean_v:.5f}")

    print_run_figures(run, window, total)


if __name__ == "__main__":
    main()
