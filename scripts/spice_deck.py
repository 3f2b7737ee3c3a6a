"""Decks of ours run inside a signoff command bench, with the run's models and cells."""
import math
import os
import re
import resource
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FAILURE = re.compile(r"(^|\s)error\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class DeckError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set; run this inside a signoff command bench")
    return value


def signoff_inputs():
    """The corner header and cell netlist that signoff gives the command, and its run folder."""
    paths = [environment(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    with open(paths[0]) as header, open(paths[1]) as netlist:
        return header.read(), netlist.read(), paths[2]


def parse_log(text, wanted):
    """Values of the wanted figures from an ngspice log.

    Fails on any error line, and on a wanted figure that is missing, printed twice
    with different values, or not a finite number. Lines of other names (the
    deck's own measures) are left alone.
    """
    errors = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if errors:
        raise DeckError("ngspice reported: " + "; ".join(errors[:5]))
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise DeckError(f"garbled value for {name}: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise DeckError(f"{name} is not finite: {line.strip()!r}")
        if name in values and values[name] != value:
            raise DeckError(f"{name} printed twice, as {values[name]} and {value}")
        values[name] = value
    missing = [name for name in wanted if name not in values]
    if missing:
        raise DeckError("missing " + ", ".join(missing[:8])
                        + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    return values


def assemble_deck(deck_text, header_text, netlist_text, root):
    """Title line, the corner's header, the cells, then the rest of the deck."""
    lines = deck_text.splitlines(keepends=True)
    if not lines or lines[0].lstrip().startswith((".", "*")) or not lines[0].strip():
        raise DeckError("deck has no title line")
    body = "".join(lines[1:]).replace("$ROOT", root)
    return "".join([lines[0], header_text.rstrip("\n") + "\n",
                    netlist_text.rstrip("\n") + "\n", body])


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(name, path, wanted, header_text, netlist_text, folder):
    """Assemble a deck of the project into folder, run ngspice there, and return
    the wanted figures and the run's CPU seconds."""
    if shutil.which("ngspice") is None:
        raise DeckError("ngspice not found")
    spiceinit = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise DeckError(f"{spiceinit} not found")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))

    with open(os.path.join(ROOT, path)) as f:
        deck = assemble_deck(f.read(), header_text, netlist_text, ROOT)
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as f:
        f.write(deck)

    # Included files name the project as $ROOT, which ngspice reads from the
    # environment. The kit's .spiceinit finds its OSDI models through $PDK, which
    # may name another kit here.
    env = dict(os.environ, ROOT=ROOT, PDK="ihp-sg13g2")
    start = children_cpu_s()
    with open(log_path, "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                             stdout=log, stderr=subprocess.STDOUT)
    cpu = children_cpu_s() - start
    with open(log_path) as f:
        text = f.read()
    if run.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
        raise DeckError(f"ngspice exited with {run.returncode}"
                        + (": " + "; ".join(errors[:3]) if errors else ""))
    return parse_log(text, wanted), cpu
