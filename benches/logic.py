"""Cancellation logic testbenches in Icarus: the self-check and the reset test."""
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEED = 1

BENCHES = {
    "check": {
        "top": "logic_tb",
        "sources": ["model/orisca_model.sv", "rtl/cancel.sv", "benches/logic_tb.sv"],
        "figures": ["failures", "words_checked"],
        "count": "words_checked",
    },
    "reset": {
        "top": "logic_reset_tb",
        "sources": ["model/orisca_model.sv", "rtl/cancel.sv", "benches/logic_reset_tb.sv"],
        "figures": ["unknown_outputs", "cycles_checked"],
        "count": "cycles_checked",
    },
}


def read_figures(text, names):
    """The integer figures printed as 'name = N', each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times, once expected")
        figures[name] = int(found[0])
    return figures


def run(bench, work):
    setup = BENCHES[bench]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    sources = [os.path.join(ROOT, path) for path in setup["sources"]]
    for path in sources:
        if not os.path.isfile(path):
            raise RuntimeError(f"{path} not found")

    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, setup["top"] + ".vvp")
    if os.path.exists(image):
        os.remove(image)
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", setup["top"], "-o", image] + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + compile_run.stdout + compile_run.stderr)

    sim = subprocess.run(["vvp", "-n", image, f"+seed={SEED}"], cwd=work,
                         capture_output=True, text=True, timeout=600)
    with open(os.path.join(work, setup["top"] + ".log"), "w") as log:
        log.write(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise RuntimeError(f"vvp exited with {sim.returncode}:\n" + sim.stdout + sim.stderr)
    figures = read_figures(sim.stdout, setup["figures"])
    if figures[setup["count"]] <= 0:
        raise RuntimeError(f"{setup['count']} is {figures[setup['count']]}, so nothing was checked")
    return sim.stdout, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR, else build/logic_BENCH)")
    args = parser.parse_args()
    work = args.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", f"logic_{args.bench}")

    try:
        log, figures = run(args.bench, work)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic.py {args.bench}: {error}")

    for line in log.splitlines():
        if " = " not in line:
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
