"""Merge the parallel fingers of Magic's extraction.

Devices that share all four nets (drain and source in either order), the model,
w, l and ng become one device with m copies, each with the mean of their
junction areas and perimeters. PSP then simulates exactly what the separate
fingers gave. Merging into one device of summed w and counted ng is not the
same: the kit's bulk and well resistances (0.002 ng/w) do not scale with ng.
"""
import argparse
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("as", "ad", "ps", "pd")
SHAPE = ("w", "l", "ng", "m")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def spice_number(number, unit):
    """A value in the unit that Magic uses for it (u for lengths, p for areas)."""
    if number == 0:
        return "0"
    return f"{number / SCALE[unit]:.6g}{unit}"


def joined_lines(text):
    """Netlist lines with '+' continuations folded into the line above."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class Device:
    def __init__(self, line):
        tokens = line.split()
        if len(tokens) < 6:
            raise NetlistError(f"short device line: {line!r}")
        self.name = tokens[0]
        self.drain, self.gate, self.source, self.bulk = tokens[1:5]
        self.model = tokens[5]
        self.params = {}
        for token in tokens[6:]:
            if "=" not in token:
                raise NetlistError(f"{self.name}: parameter without a value: {token!r}")
            key, text = token.split("=", 1)
            key = key.lower()
            if key in self.params:
                raise NetlistError(f"{self.name}: {key} given twice")
            self.params[key] = text
        for key in ("w", "l"):
            if key not in self.params:
                raise NetlistError(f"{self.name}: no {key}")
        self.numbers = {key: value(text) for key, text in self.params.items() if key in JUNCTION + SHAPE}
        if self.numbers["w"] <= 0 or self.numbers["l"] <= 0:
            raise NetlistError(f"{self.name}: w and l must be positive")
        for key in ("ng", "m"):
            count = self.numbers.get(key, 1)
            if count < 1 or count != int(count):
                raise NetlistError(f"{self.name}: {key} must be a positive whole number")

        # the kit computes its own areas when as is left out or zero
        self.computed = self.numbers.get("as", 0) <= 1e-50
        if not self.computed and any(key not in self.numbers for key in JUNCTION):
            raise NetlistError(f"{self.name}: as given without ad, ps and pd")

        # drain and source in a fixed order, so that mirrored fingers meet
        if self.drain > self.source:
            self.drain, self.source = self.source, self.drain
            for first, second in (("as", "ad"), ("ps", "pd")):
                pair = self.numbers.pop(first, None), self.numbers.pop(second, None)
                if pair[1] is not None:
                    self.numbers[first] = pair[1]
                if pair[0] is not None:
                    self.numbers[second] = pair[0]

    @property
    def copies(self):
        return int(self.numbers.get("m", 1))

    @property
    def fingers(self):
        return int(self.numbers.get("ng", 1))

    @property
    def shorted(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def key(self):
        others = tuple(sorted((k, v) for k, v in self.params.items() if k not in JUNCTION + SHAPE))
        return (self.model, self.drain, self.gate, self.source, self.bulk, round(self.numbers["w"] * 1e12),
                round(self.numbers["l"] * 1e12), self.fingers, others)


def merged_line(group):
    first = group[0]
    copies = sum(device.copies for device in group)
    computed = [device.computed for device in group]
    # A finger whose areas the kit computes may only join others like it, or be
    # a dummy with all four nets on one.
    if any(computed) and not all(computed) and not first.shorted:
        names = ", ".join(device.name for device in group)
        raise NetlistError(f"merged fingers {names} mix given and computed junction areas")
    parts = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    for key in JUNCTION:
        mean = 0
        if not all(computed):
            mean = sum(device.copies * device.numbers.get(key, 0) for device in group) / copies
        parts.append(f"{key}={spice_number(mean, 'p' if key in ('as', 'ad') else 'u')}")
    parts += [f"w={first.params['w']}", f"l={first.params['l']}", f"ng={first.fingers}", f"m={copies}"]
    parts += [f"{key}={text}" for key, text in first.params.items() if key not in JUNCTION + SHAPE]
    return " ".join(parts)


def merge(text):
    """The merged netlist, and the transistor counts before and after."""
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends")

    out = []
    groups = {}
    before = 0
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 6 and line[0] in "Xx" and tokens[5] in MOS_MODELS:
            device = Device(line)
            before += 1
            key = device.key()
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append(device)
        else:
            out.append(line)
    if before == 0:
        raise NetlistError("no transistors")
    merged = [merged_line(groups[item]) if isinstance(item, tuple) else item for item in out]
    return "\n".join(merged) + "\n", before, len(groups)


def capacitors(text):
    """Count of capacitor lines, to show that none were lost."""
    count = 0
    for line in joined_lines(text):
        tokens = line.split()
        if line[:1] in "Cc" and len(tokens) >= 4:
            count += 1
        elif line[:1] in "Xx" and len(tokens) >= 4 and "cap_" in line:
            count += 1
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Magic's netlist as signoff extract writes it")
    parser.add_argument("out", help="merged netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as f:
            text = f.read()
        merged, before, after = merge(text)
        if capacitors(merged) != capacitors(text):
            raise NetlistError("capacitor count changed")
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    merged = merged.replace("extracted by Magic", "extracted by Magic, parallel fingers merged", 1)
    with open(args.out, "w") as f:
        f.write(merged)
    print(f"{before} transistors merged into {after}, {capacitors(merged)} capacitors kept")


if __name__ == "__main__":
    main()
