"""Power by block and supply from a power_blocks run, as a reStructuredText list-table."""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings_table import extracted_blocks  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = "power_blocks"
FIGURE = re.compile(r"^(\w+) = (.*)$")
WINDOW = re.compile(r"^pavdd\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)")

SUPPLIES = {"avdd": "AVDD", "dvdd": "DVDD", "refp": "REFP", "refn": "REFN"}

# figure prefix, table label, supplies, in the order of the top level
BLOCKS = [
    ("clockgen", "clockgen", ["avdd", "dvdd"]),
    ("bias", "bias", ["avdd"]),
    ("ibias", "IBIAS source of the bench", ["avdd"]),
    ("vcm_divider", "vcm_divider", ["refp", "refn"]),
    ("ladder", "ladder", ["refp", "refn"]),
    ("dacdrv1p", "dacdrv xdr1p", ["avdd"]),
    ("dacdrv1n", "dacdrv xdr1n", ["avdd"]),
    ("dacdrv2p", "dacdrv xdr2p", ["avdd"]),
    ("dacdrv2n", "dacdrv xdr2n", ["avdd"]),
    ("integrator1", "integrator1", ["avdd", "refp", "refn"]),
    ("integrator2", "integrator2", ["avdd", "refp", "refn"]),
    ("comparator1", "comparator xc1", ["avdd", "dvdd"]),
    ("integrator3", "integrator3", ["avdd", "refp", "refn"]),
    ("comparator2", "comparator xc2", ["avdd", "dvdd"]),
    ("integrator4", "integrator4", ["avdd", "refp", "refn"]),
    ("flash3", "flash3", ["avdd", "dvdd"]),
]
TOTALS = [f"{supply}_mw" for supply in SUPPLIES] + ["total_mw", "unassigned_mw"]

# Each supply's blocks must add up to its own figure within 0.1 percent of the
# total. A block left on the shared supply node would break that. Only the
# top-level wire loads on REFP and REFN are on no sense source, and their
# average current is tiny.
BALANCE = 1e-3


class PowerLogError(ValueError):
    pass


def expected_names():
    names = [f"{key}_{supply}_mw" for key, _, supplies in BLOCKS for supply in supplies]
    return names + TOTALS


def read_figures(lines):
    """The deck's `name_mw = number` figures, checked against the expected names."""
    expected = expected_names()
    figures = {}
    seen = set()
    problems = []
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match or not match.group(1).endswith("_mw"):
            continue
        name, text = match.groups()
        if name not in expected:
            problems.append(f"{name} is not a figure of the table")
            continue
        if name in seen:
            problems.append(f"{name} is printed twice")
            continue
        seen.add(name)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            problems.append(f"{name} has no number: {text.strip()!r}")
            continue
        figures[name] = value
    missing = [name for name in expected if name not in seen]
    if missing:
        problems.append("missing: " + ", ".join(missing))
    if problems:
        raise PowerLogError("; ".join(problems))
    return figures


def check_balance(figures):
    """Each supply's figure against the sum of its blocks."""
    tolerance = BALANCE * abs(figures["total_mw"])
    problems = []
    for supply, label in SUPPLIES.items():
        blocks = sum(figures[f"{key}_{supply}_mw"]
                     for key, _, supplies in BLOCKS if supply in supplies)
        if abs(figures[f"{supply}_mw"] - blocks) > tolerance:
            problems.append(f"{label} is {figures[f'{supply}_mw']:.4f} mW but its blocks add "
                            f"up to {blocks:.4f} mW")
    supplies = sum(figures[f"{supply}_mw"] for supply in SUPPLIES)
    if abs(figures["total_mw"] - supplies) > tolerance:
        problems.append(f"total_mw is {figures['total_mw']:.4f} mW but the supplies add up "
                        f"to {supplies:.4f} mW")
    if problems:
        raise PowerLogError("; ".join(problems))


def read_window(lines):
    """The averaging window in ns, from the deck's AVDD measure."""
    for line in lines:
        match = WINDOW.match(line.strip())
        if match:
            return float(match.group(1)) * 1e9, float(match.group(2)) * 1e9
    raise PowerLogError("the pavdd measure with its window is not in the log")


def netlist_of(log_path):
    """schematic, or the blocks that the run simulated from their extraction."""
    extracted = extracted_blocks(os.path.join(os.path.dirname(log_path), "cells.spice"))
    if extracted is None:
        return "netlists not known"
    if not extracted:
        return "all blocks schematic"
    return ", ".join(extracted) + " extracted, the rest schematic"


def find_log(path, corner):
    if os.path.isfile(path):
        return path
    log = os.path.join(path, "spec", BENCH, corner, "run.log")
    if not os.path.isfile(log):
        raise PowerLogError(f"no run log at {log}")
    return log


def corner_of(log_path):
    parts = os.path.normpath(os.path.abspath(log_path)).split(os.sep)
    if len(parts) >= 3 and parts[-3] == BENCH:
        return parts[-2]
    return "an unknown corner"


def shown_path(path):
    path = os.path.abspath(path)
    if path.startswith(ROOT + os.sep):
        return os.path.relpath(path, ROOT)
    return path


def milliwatts(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def row(cells):
    lines = [f"   * - {cells[0]}"]
    lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def table(figures, window, log_path):
    start, stop = window
    lines = [
        f".. Generated by scripts/power_table.py from {shown_path(log_path)}, "
        f"the {BENCH} run at {corner_of(log_path)} ({netlist_of(log_path)}).",
        "",
        f".. list-table:: Average power from {start:.0f} ns to {stop:.0f} ns",
        "   :header-rows: 1",
        "",
        row(["Block", "Supply", "mW"]),
    ]
    for key, label, supplies in BLOCKS:
        for supply in supplies:
            lines.append(row([label, SUPPLIES[supply], milliwatts(figures[f"{key}_{supply}_mw"])]))
    lines.append(row(["wire loads of the top level", "REFP, REFN",
                      milliwatts(figures["unassigned_mw"])]))
    for supply, label in SUPPLIES.items():
        lines.append(row(["whole modulator", label, milliwatts(figures[f"{supply}_mw"])]))
    lines.append(row(["whole modulator", "all", milliwatts(figures["total_mw"])]))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of signoff sim, or its run.log")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="file to write instead of standard output")
    args = parser.parse_args(argv)

    try:
        log_path = find_log(args.run, args.corner)
        with open(log_path) as f:
            lines = f.read().splitlines()
        figures = read_figures(lines)
        check_balance(figures)
        text = table(figures, read_window(lines), log_path)
    except PowerLogError as error:
        print(f"power_table: {error}", file=sys.stderr)
        return 1

    if args.out:
        with open(args.out, "w") as f:
            f.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
