#!/usr/bin/env python3
"""Block parameters of the real-number model from short ngspice decks at one corner."""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice_deck import DeckError, environment, run_deck, signoff_inputs  # noqa: E402

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 35.7e6
REFERENCE_V = 1.0
REFERENCE_SOURCE_OHM = 10.0

# every DAC branch's capacitor in F, for the estimate of the reference's DAC charge
DAC_CAPACITORS_F = (1e-12, 0.5e-12, 0.375e-12, 0.25e-12, 0.125e-12, 0.25e-12)

# sampling capacitor of each branch in F, Cs1 once for X and Y1
SAMPLING_CAPACITORS_F = {
    1: {"x": 1e-12},
    2: {"x": 1e-12, "y1": 0.5e-12},
    3: {"x": 1e-12, "y1": 0.375e-12, "y2": 0.25e-12},
    4: {"x": 0.5e-12, "y2": 0.125e-12, "y3": 0.25e-12},
}
BRANCHES = {1: ("x", "y1"), 2: ("x", "y1"), 3: ("x", "y1", "y2"), 4: ("x", "y2", "y3")}
LEVELS = range(9)

INTEGRATOR_AC = (
    [f"int{k}_gain_db_{j}" for k in BRANCHES for j in LEVELS]
    + [f"int{k}_level_v_{j}" for k in BRANCHES for j in LEVELS]
    + [f"int{k}_w_{b}" for k in BRANCHES for b in BRANCHES[k]]
    + [f"int{k}_{run}_noise_v" for k in BRANCHES for run in ("wide", "band")])

# The phase-2 network's noise at each virtual ground, split from the summary by source
NOISE_FIGURES = [f"int{k}_{part}_noise_v"
                 for k in BRANCHES for part in ("ota", "switch", "flicker")]

# Sources in the loop of the sampling capacitors in phase 2, which 4kT/C already
# counts: top-plate and bottom-plate phase-2 switches, DAC switches, the sampling
# capacitors' own resistance, and the bench's reference and VCM sources.
SWITCH_PARTS = re.compile(r"(xst[pn]2|xs[a-z][pn]2|xd[a-z]+|xc[sxyab][pn])$")
REFERENCE_SOURCES = {"rrefp", "rrefn", "rr4p", "rr4n", "ry3p", "ry3n", "rqp", "rqn",
                     "xsy3p", "xsy3n", "xvcm"}
FLICKER_SUFFIXES = ("_flicker", "_1overf")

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
    + [f"int{k}_flicker_v" for k in BRANCHES]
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


def noise_summary(path, expected_total_v):
    """Each noise source's part of an integrated .noise run, in V rms, from `print all`.

    A source's part is a line whose name is another line's name plus one suffix
    (ngspice's thermal, flicker, or a PSP device's idid, igig, rgate ...). Bare
    device lines are left out: for the kit's OSDI devices they are not the sum of
    their parts, and its poly resistors make no noise in the total at all.
    """
    lines = []
    with open(path) as f:
        for line in f:
            match = re.match(r"^\s*onoise_total(\S*)\s*=\s*(\S+)\s*$", line)
            if match:
                lines.append((match.group(1), float(match.group(2))))
    names = {name for name, _ in lines}
    if "" not in names:
        raise DeckError(f"no onoise_total in {path}")
    total = next(value for name, value in lines if name == "")
    # a summary left from an earlier run must not pass for this one
    if not math.isclose(total, expected_total_v, rel_tol=1e-4):
        raise DeckError(f"{path} holds a total of {total:.6g} V, "
                        f"the deck printed {expected_total_v:.6g} V")
    parts = [(name[1:], value) for name, value in lines
             if name and name.rsplit("_", 1)[0] in names - {""}]
    power = sum(value ** 2 for _, value in parts)
    if abs(power - total ** 2) > 0.01 * total ** 2:
        raise DeckError(f"the parts in {path} add to {math.sqrt(power):.4g} V, "
                        f"not the total {total:.4g} V")
    return parts


def is_switch(integrator, source):
    path = source.split(".")
    if len(path[0]) == 1 and len(path) > 1:
        path = path[1:]
    if path[0] in REFERENCE_SOURCES or path[0].split("_")[0] in REFERENCE_SOURCES:
        return True
    return len(path) > 1 and path[0] == f"xi{integrator}" and bool(SWITCH_PARTS.match(path[1]))


def split_noise(integrator, wide_parts, band_parts):
    """Virtual-ground noise of the OTA and the rest of the phase-2 network (white,
    flicker left out), of the phase-2 switches, and the flicker in band, in V rms."""
    def rms(parts, keep):
        return math.sqrt(sum(value ** 2 for source, value in parts if keep(source)))

    def flicker(source):
        return source.endswith(FLICKER_SUFFIXES)

    return {"ota": rms(wide_parts, lambda s: not is_switch(integrator, s) and not flicker(s)),
            "switch": rms(wide_parts, lambda s: is_switch(integrator, s) and not flicker(s)),
            "flicker": rms(band_parts, flicker)}


def noise_v(integrator, weights, ota_noise_v, temp_c):
    """Noise added to x each cycle: 4kT/C of every branch times its weight squared, and the
    OTA's white noise at the virtual ground times the weight of all the sampling capacitors.
    The phase-2 switches are counted once, in 4kT/C."""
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
        sampling_weight = sum(weights[b] for b in SAMPLING_CAPACITORS_F[k])
        values[f"int{k}_flicker_v"] = sampling_weight * figures[f"int{k}_flicker_noise_v"]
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
        for k in BRANCHES:
            parts = {run: noise_summary(os.path.join(folder, f"int{k}_noise_{run}.txt"),
                                        figures[f"int{k}_{run}_noise_v"])
                     for run in ("wide", "band")}
            split = split_noise(k, parts["wide"], parts["band"])
            for part, value in split.items():
                figures[f"int{k}_{part}_noise_v"] = value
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
        print(f"int{k}_flicker_uv = {1e6 * values[f'int{k}_flicker_v']:.4g}")
        for part in ("ota", "switch", "flicker"):
            print(f"int{k}_vg_{part}_uv = {1e6 * figures[f'int{k}_{part}_noise_v']:.4g}")
    print(f"params_cpu_s = {total_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
