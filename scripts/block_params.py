#!/usr/bin/env python3
"""Block parameters of the real-number model from short ngspice decks at one corner."""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_deck import DeckError, environment, run_deck, signoff_inputs  # noqa: E402

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 35.7e6
REFERENCE_V = 1.0
REFERENCE_SOURCE_OHM = 10.0

# every DAC branch's capacitor in F, for the estimate of the reference's DAC charge
DAC_CAPACITORS_F = (1e-12, 0.25e-12, 0.375e-12, 0.25e-12, 0.125e-12, 0.25e-12)

# sampling capacitor of each branch in F, Cs1 once for X and Y1
SAMPLING_CAPACITORS_F = {
    1: {"x": 1e-12},
    2: {"x": 0.5e-12, "y1": 0.25e-12},
    3: {"x": 1e-12, "y1": 0.375e-12, "y2": 0.25e-12},
    4: {"x": 0.5e-12, "y2": 0.125e-12, "y3": 0.25e-12},
}
BRANCHES = {1: ("x", "y1"), 2: ("x", "y1"), 3: ("x", "y1", "y2"), 4: ("x", "y2", "y3")}
LEVELS = range(9)

INTEGRATOR_AC = (
    [f"int{k}_gain_db_{j}" for k in BRANCHES for j in LEVELS]
    + [f"int{k}_level_v_{j}" for k in BRANCHES for j in LEVELS]
    + [f"int{k}_w_{b}" for k in BRANCHES for b in BRANCHES[k]]
    + [f"int{k}_ota_noise_v" for k in BRANCHES])

# deck, figures it must print
DECKS = (
    ("ladder", "benches/ladder.sp",
     ["reference_current_ua"] + [f"dac_level_{c}" for c in range(8)]),
    ("flash", "benches/flash.sp", [f"threshold_v_{m}" for m in range(7)]),
    ("comparator_offset", "benches/params/comparator_offset.sp",
     ["cmp1_offset_v", "cmp2_offset_v"]),
    ("integrator_ac", "benches/params/integrator_ac.sp", INTEGRATOR_AC),
    ("integrator_step", "benches/params/integrator_step.sp",
     [f"int{k}_settle_error" for k in BRANCHES]),
)

PARAMETERS = (
    ["vref_v"]
    + [f"int{k}_w_{b}" for k in BRANCHES for b in BRANCHES[k]]
    + [f"int{k}_{kind}_{j}" for k in BRANCHES for j in LEVELS for kind in ("gain_db", "level_v")]
    + [f"int{k}_settle_error" for k in BRANCHES]
    + [f"int{k}_noise_v" for k in BRANCHES]
    + ["cmp1_offset_v", "cmp2_offset_v"]
    + [f"flash_threshold_v_{m}" for m in range(7)]
    + [f"dac_level_{c}" for c in range(8)])

def reference_v(ladder_current_a):
    """Differential reference at the DAC pins after both 10 ohm sources.

    The current is the ladder and VCM divider's DC current, plus an estimate of
    the DAC charge: every branch's capacitor moves from VCM to its reference by
    half the reference each cycle, Y3 counted as if at full scale.
    """
    dac_current = CLOCK_HZ * (REFERENCE_V / 2) * sum(DAC_CAPACITORS_F)
    return REFERENCE_V - 2 * REFERENCE_SOURCE_OHM * (ladder_current_a + dac_current)


def noise_v(integrator, weights, ota_noise_v, temp_c):
    """Noise added to x each cycle: 4kT/C of every branch times its weight squared, and the
    virtual ground's phase-2 noise times the weight of all the sampling capacitors."""
    kt = BOLTZMANN * (temp_c + 273.15)
    sampled = sum(4 * kt / capacitor * weights[branch] ** 2
                  for branch, capacitor in SAMPLING_CAPACITORS_F[integrator].items())
    sampling_weight = sum(weights[branch] for branch in SAMPLING_CAPACITORS_F[integrator])
    return math.sqrt(sampled + (sampling_weight * ota_noise_v) ** 2)


def parameters(figures, temp_c):
    """The parameter file's values from the decks' figures."""
    values = {"vref_v": reference_v(figures["reference_current_ua"] * 1e-6)}
    for k, branches in BRANCHES.items():
        for b in branches:
            values[f"int{k}_w_{b}"] = figures[f"int{k}_w_{b}"]
        for j in LEVELS:
            values[f"int{k}_gain_db_{j}"] = figures[f"int{k}_gain_db_{j}"]
            values[f"int{k}_level_v_{j}"] = figures[f"int{k}_level_v_{j}"]
        values[f"int{k}_settle_error"] = figures[f"int{k}_settle_error"]
        weights = {b: figures[f"int{k}_w_{b}"] for b in branches}
        values[f"int{k}_noise_v"] = noise_v(k, weights, figures[f"int{k}_ota_noise_v"], temp_c)
    values["cmp1_offset_v"] = figures["cmp1_offset_v"]
    values["cmp2_offset_v"] = figures["cmp2_offset_v"]
    for m in range(7):
        values[f"flash_threshold_v_{m}"] = figures[f"threshold_v_{m}"]
    for c in range(8):
        values[f"dac_level_{c}"] = figures[f"dac_level_{c}"]
    return {name: values[name] for name in PARAMETERS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="parameter file to write")
    args = parser.parse_args(argv)

    # a file left from an earlier run must not pass for this one
    if os.path.exists(args.out):
        os.remove(args.out)

    try:
        header, netlist, run_dir = signoff_inputs()
        temp_c = float(environment("SIGNOFF_TEMP"))
        folder = os.path.join(run_dir, "params")

        figures = {}
        total_cpu = 0.0
        for name, path, wanted in DECKS:
            try:
                values, cpu = run_deck(name, path, wanted, header, netlist, folder)
            except DeckError as error:
                raise DeckError(f"{name}: {error} (log in {folder}/{name}.log)") from None
            print(f"{name}: {cpu:.1f} s CPU", flush=True)
            figures.update(values)
            total_cpu += cpu
        values = parameters(figures, temp_c)
    except (DeckError, OSError, ValueError) as error:
        print(f"block_params: {error}", file=sys.stderr)
        return 1

    with open(args.out, "w") as f:
        for name in PARAMETERS:
            f.write(f"{name} {values[name]:.9g}\n")

    print(f"vref_v = {values['vref_v']:.6g}")
    for k in BRANCHES:
        least = min(values[f"int{k}_gain_db_{j}"] for j in LEVELS)
        print(f"int{k}_least_gain_db = {least:.4g}")
        print(f"int{k}_settle_error = {values[f'int{k}_settle_error']:.4g}")
        print(f"int{k}_noise_uv = {1e6 * values[f'int{k}_noise_v']:.4g}")
    print(f"params_cpu_s = {total_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
