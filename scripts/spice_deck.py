"""A deck of ours run inside a signoff command bench, with the run's models and cells."""
import math
import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


def signoff_files():
    """The corner header and cell netlist that signoff gives the command."""
    paths = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise RuntimeError(f"{name} is not set: run this inside a signoff command bench")
        paths[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(paths[name]):
            raise RuntimeError(f"{name} names a missing file: {paths[name]}")
    return paths


def compose(deck_path, header_path, netlist_path):
    """Title line, corner header, cell netlist, then the rest of the deck with $ROOT filled in."""
    with open(deck_path) as f:
        title, _, body = f.read().partition("\n")
    with open(header_path) as f:
        header = f.read()
    return "\n".join([title, header, f".include {netlist_path}", body.replace("$ROOT", ROOT)])


def parse_figures(log):
    """`name = number` lines of an ngspice log. Raises on an error line or a value that is not finite."""
    figures = {}
    for line in log.splitlines():
        if ERROR.search(line):
            raise RuntimeError(f"ngspice reported: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise RuntimeError(f"{match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def run(deck_path, workdir, expect=()):
    """Compose the deck into workdir, run ngspice there and return its figures."""
    files = signoff_files()
    os.makedirs(workdir, exist_ok=True)
    name = os.path.splitext(os.path.basename(deck_path))[0]
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as f:
        f.write(compose(deck_path, files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"]))
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise RuntimeError(f"the kit's .spiceinit is missing: {spiceinit}")
    shutil.copy(spiceinit, os.path.join(workdir, ".spiceinit"))
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found")

    # Included files name the project as $ROOT, which ngspice reads from the
    # environment. The kit's .spiceinit finds its OSDI models through $PDK.
    environment = dict(os.environ, ROOT=ROOT, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice stopped on {name} with exit {result.returncode}:\n{log[-1500:]}")
    figures = parse_figures(log)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise RuntimeError(f"{name} printed no {', '.join(missing)}")
    return figures
