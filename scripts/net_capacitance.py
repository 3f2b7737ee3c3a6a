"""Wiring capacitance of chosen nets in an extracted SPICE netlist."""
import argparse
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(text):
    """A SPICE capacitance such as 1.2e-14, 12f or 0.3p, in farads."""
    text = text.lower()
    scale = 1.0
    if text[-1] in SUFFIXES:
        scale = SUFFIXES[text[-1]]
        text = text[:-1]
    return float(text) * scale


def read_capacitors(lines):
    """Every two-terminal C element as (node, node, farads)."""
    capacitors = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor with too few fields: {line.strip()}")
        try:
            capacitors.append((fields[1], fields[2], parse_value(fields[3])))
        except ValueError:
            raise ValueError(f"line {number}: unreadable capacitance: {line.strip()}") from None
    if not capacitors:
        raise ValueError("no capacitor in the netlist; is it an extraction?")
    return capacitors


def net_totals(capacitors, net, ground="VSS"):
    """Capacitance of a net to ground and in all, in farads."""
    to_ground = 0.0
    total = 0.0
    for first, second, value in capacitors:
        if net not in (first, second) or first == second:
            continue
        total += value
        if ground in (first, second):
            to_ground += value
    return to_ground, total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args()
    try:
        with open(args.netlist) as f:
            capacitors = read_capacitors(f)
    except (OSError, ValueError) as error:
        sys.exit(f"net_capacitance: {error}")
    names = {node for first, second, _ in capacitors for node in (first, second)}
    print("| Net | To VSS (fF) | In all (fF) |")
    print("|---|---|---|")
    for net in args.nets:
        if net not in names:
            sys.exit(f"net_capacitance: {net} has no capacitor in {args.netlist}")
        to_ground, total = net_totals(capacitors, net)
        print(f"| {net} | {to_ground * 1e15:.1f} | {total * 1e15:.1f} |")


if __name__ == "__main__":
    main()
