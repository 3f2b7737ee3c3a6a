"""Elapsed time of each one-thread ngspice run of the last `signoff run`.

Each run has its own folder under build/signoff/CONFIG/spec/BENCH/WHERE, with
run.sp written when the run starts and run.log closed when ngspice ends, or for a
command bench command.log.cmd and command.log. With no more runs than cores, this
elapsed time is the run's CPU time to within a few percent. The agreement bench
runs its parameter decks beside its transistor run, so it holds two cores for
about a minute and a half.
"""
import glob
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    build_root = os.environ.get("SIGNOFF_BUILD", os.path.join(ROOT, "build", "signoff"))
    print("| Bench | Runs | Longest run | All runs |")
    print("|---|---|---|---|")
    for config in ("orisca", "integrator1"):
        base = os.path.join(build_root, config, "spec")
        runs = [(log, "run.sp") for log in glob.glob(os.path.join(base, "*", "*", "run.log"))]
        runs += [(log, "command.log.cmd") for log in glob.glob(os.path.join(base, "*", "*", "command.log"))]
        if not runs:
            sys.exit(f"run_times: no runs under {base}")
        benches = {}
        for log, start in sorted(runs):
            folder = os.path.dirname(log)
            bench = os.path.basename(os.path.dirname(folder))
            seconds = os.path.getmtime(log) - os.path.getmtime(os.path.join(folder, start))
            benches.setdefault(bench, []).append(seconds)
        for bench, times in sorted(benches.items()):
            label = bench if config == "orisca" else f"{bench} ({config})"
            print(f"| {label} | {len(times)} | {max(times) / 60:.1f} min | {sum(times) / 60:.1f} min |")


if __name__ == "__main__":
    main()
