"""First integrator's DM and CM loop gain in phase 2, on the netlist of this run."""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import spice_deck  # noqa: E402

FIGURES = ("dm_pm_deg", "dm_fc_mhz", "dm_loop_low_db", "cm_pm_deg", "cm_fc_mhz")
MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
# the loop's break: gate net of the OTA's input pair and CMFB devices, probe node
BREAK = {"vgp": "gp", "vgn": "gn", "cm": "gc"}
# ota12's pins in the same places: inp on vgp, inn on vgn, cmfb on cm
OTA_PINS = {1: "vgp", 2: "vgn", 5: "cm"}


def subcircuit(netlist, name):
    """The lines of one .subckt, continuations folded."""
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    start = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise spice_deck.DeckError(f"{len(start)} definitions of {name} in the netlist")
    for end in range(start[0], len(lines)):
        if lines[end].lower().startswith(".ends"):
            return lines[start[0]:end + 1]
    raise spice_deck.DeckError(f"{name} has no .ends")


def probe_copy(lines):
    """integrator1 as integrator1_probe, with the nets of the break and the gates
    taken off them as six more ports."""
    header = lines[0].split()
    moved = {net: 0 for net in BREAK}
    body = []
    for line in lines[1:-1]:
        tokens = line.split()
        if len(tokens) >= 6 and tokens[0][0] in "Xx" and MOS.match(tokens[5]) and tokens[2] in BREAK:
            moved[tokens[2]] += 1
            tokens[2] = BREAK[tokens[2]]
            line = " ".join(tokens)
        elif len(tokens) >= 13 and tokens[0][0] in "Xx" and tokens[12] == "ota12":
            for pin, net in OTA_PINS.items():
                if tokens[pin] != net:
                    raise spice_deck.DeckError(f"{tokens[0]}: pin {pin} is on {tokens[pin]}, not {net}")
                moved[net] += 1
                tokens[pin] = BREAK[net]
            line = " ".join(tokens)
        body.append(line)
    if not all(moved.values()) or moved["vgp"] != moved["vgn"]:
        raise spice_deck.DeckError(f"gates moved off the loop's nets: {moved}")
    ports = header[2:] + list(BREAK) + list(BREAK.values())
    return "\n".join([" ".join([".subckt", "integrator1_probe"] + ports)]
                     + body + [".ends integrator1_probe"]) + "\n", moved


def main():
    header, netlist, run_dir = spice_deck.signoff_inputs()
    probe, moved = probe_copy(subcircuit(netlist, "integrator1"))
    print("gates_moved = " + str(sum(moved.values())))
    values, cpu = spice_deck.run_deck("int1_loop", "benches/int1_loop.sp", FIGURES, header,
                                      netlist + "\n" + probe, os.path.join(run_dir, "int1_loop"))
    for name in FIGURES:
        print(f"{name} = {values[name]:.4g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice_deck.DeckError, OSError) as error:
        sys.exit(f"int1_loop: {error}")
