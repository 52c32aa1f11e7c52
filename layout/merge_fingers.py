"""Merge the parallel fingers of an extracted netlist into devices with m.

usage: python3 layout/merge_fingers.py EXTRACTED MERGED

Junction areas and perimeters are summed over the fingers and divided by the new m, because
Magic can put a shared diffusion's whole area on one finger and none on the others.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVE_MODELS = {"rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim"}
PASSIVE_ELEMENTS = ("c", "r")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(ValueError):
    pass


def number(text, where):
    """A SPICE number with its scale suffix (0.95p, 5.38u, 2e-15)."""
    found = NUMBER.match(text.lower())
    if not found:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def logical_lines(text, source):
    """(physical lines, joined text) for each logical line, with '+' lines joined on."""
    lines = []
    for number_, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*"):
                raise NetlistError(f"{source}:{number_}: continuation line with nothing to continue")
            physical, joined, start = lines[-1]
            lines[-1] = (physical + [line], joined + " " + line[1:].strip(), start)
        else:
            lines.append(([line], line.strip(), number_))
    return lines


class Device:
    def __init__(self, words, where):
        positional = []
        self.params = {}
        self.order = []
        for word in words:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise NetlistError(f"{where}: garbled parameter '{word}'")
                key = key.lower()
                if key in self.params:
                    raise NetlistError(f"{where}: parameter {key} given twice")
                self.params[key] = value
                self.order.append(key)
            elif self.params:
                raise NetlistError(f"{where}: '{word}' after the parameters")
            else:
                positional.append(word)
        if len(positional) != 6:
            raise NetlistError(f"{where}: a transistor needs a name, four terminals and a model, "
                               f"found {len(positional)} fields before its parameters")
        self.name = positional[0]
        self.drain, self.gate, self.source, self.bulk = positional[1:5]
        self.model = positional[5].lower()
        for key in ("w", "l"):
            if key not in self.params:
                raise NetlistError(f"{where}: transistor without {key}")
        self.values = {}
        for key, value in self.params.items():
            try:
                self.values[key] = number(value, where)
            except NetlistError:
                if key in JUNCTION or key in ("w", "l", "m"):
                    raise
        self.m = self.values.get("m", 1.0)
        if self.m <= 0:
            raise NetlistError(f"{where}: m = {self.params['m']} is not positive")

    def key(self):
        """What must be equal for two devices to be one: d and s may be exchanged."""
        others = tuple(sorted((key, round(self.values[key], 18) if key in self.values else value.lower())
                              for key, value in self.params.items() if key not in JUNCTION and key != "m"))
        junction = tuple(key for key in JUNCTION if key in self.params)
        ends = tuple(sorted((self.drain.lower(), self.source.lower())))
        return (self.model, self.gate.lower(), self.bulk.lower(), ends, others, junction)

    def line(self, m, junction):
        params = dict(self.params)
        for key, value in junction.items():
            params[key] = f"{value:.10g}"
        params["m"] = f"{m:.10g}"
        order = self.order + (["m"] if "m" not in self.order else [])
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        return " ".join(words + [f"{key}={params[key]}" for key in order])


def merge(text, source="netlist"):
    """The merged netlist's text and (transistors read, transistors written)."""
    if not text.strip():
        raise NetlistError(f"{source}: empty")
    lines = logical_lines(text, source)

    # classify every logical line
    entries = []
    groups = {}
    subcircuits = ends = 0
    for physical, joined, start in lines:
        where = f"{source}:{start}"
        words = joined.split()
        if not words or words[0].startswith("*"):
            entries.append(("keep", physical))
            continue
        head = words[0].lower()
        if head.startswith("."):
            subcircuits += head == ".subckt"
            ends += head == ".ends"
            entries.append(("keep", physical))
            continue
        if not head[0].isalpha():
            raise NetlistError(f"{where}: garbled line: {joined[:80]}")

        if head[0] in PASSIVE_ELEMENTS:
            if len(words) < 4:
                raise NetlistError(f"{where}: {head[0].upper()} element without a value: {joined[:80]}")
            number(words[3], where)
            entries.append(("keep", physical))
            continue
        if head[0] == "x":
            models = [word.lower() for word in words[1:] if "=" not in word]
            if models and models[-1] in PASSIVE_MODELS:
                entries.append(("keep", physical))
                continue
            if not models or models[-1] not in MOS_MODELS:
                raise NetlistError(f"{where}: subcircuit call of no known device: {joined[:80]}")
        elif head[0] != "m":
            raise NetlistError(f"{where}: unexpected element {words[0]}")

        device = Device(words, where)
        device.physical = physical
        group = groups.setdefault(device.key(), [])
        group.append(device)
        if len(group) == 1:
            entries.append(("device", device))

    if subcircuits != 1 or ends != 1:
        raise NetlistError(f"{source}: {subcircuits} .subckt and {ends} .ends lines, one of each expected")
    if not groups:
        raise NetlistError(f"{source}: holds no transistor")

    # write each group once, where its first finger stood
    out = []
    written = 0
    for kind, item in entries:
        if kind == "keep":
            out.extend(item)
            continue
        group = groups[item.key()]
        written += 1
        if len(group) == 1:
            out.extend(item.physical)
            continue
        m = sum(device.m for device in group)
        junction = dict.fromkeys((key for key in JUNCTION if key in item.params), 0.0)
        for device in group:
            flipped = device.drain.lower() != item.drain.lower()
            for key in junction:
                junction[SWAPPED[key] if flipped else key] += device.values[key] * device.m
        out.append(item.line(m, {key: total / m for key, total in junction.items()}))
    read = sum(len(group) for group in groups.values())
    return "\n".join(out) + "\n", read, written


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 layout/merge_fingers.py EXTRACTED MERGED")
    source, target = (Path(argument) for argument in arguments)
    if not source.is_file():
        raise SystemExit(f"merge_fingers: {source} is missing")
    try:
        text, read, written = merge(source.read_text(), str(source))
    except NetlistError as failure:
        raise SystemExit(f"merge_fingers: {failure}") from None
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source} with its parallel fingers merged by layout/merge_fingers.py\n" + text)
    print(f"merge_fingers: {read} transistors into {written}, {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
