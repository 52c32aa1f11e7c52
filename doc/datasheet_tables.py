#!/usr/bin/env python3
"""Write the datasheet's characteristics tables from a sign-off run's values."""

import argparse
import csv
import fnmatch
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "ascilo"
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# the run that wrote doc/datasheet/values.csv; change it with the file
VALUES_RUN = ("the sign-off run of commit 58ac7da (``signoff run signoff/ascilo.toml``, started "
              "by ``.ci/run`` on a clean clone)")

NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlist"}
UNITS = {"us": "µs", "": ""}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    label: str
    section: str
    source: str
    n: int | None = None
    flag: bool = False
    fold: str | None = None


@dataclass(frozen=True)
class Extra:
    label: str
    section: str
    source: str
    unit: str
    limit_of: str | None = None


# datasheet lines of the specification rows, in table order
ROWS = {
    "range_low": Row("Lowest frequency, codes at minimum", "tuning", "{netlist}, tuning"),
    "range_high": Row("Highest frequency, codes at maximum", "tuning", "{netlist}, tuning"),
    "band_overlap": Row("Least overlap of adjacent coarse bands", "tuning", "{netlist}, tuning"),
    "fine_step": Row("Largest fine step", "tuning", "{netlist}, tuning"),
    "dac_dnl_high": Row("Coarse DAC frequency DNL before trim, upper", "tuning", "{netlist}, dnl"),
    "dac_dnl_low": Row("Coarse DAC frequency DNL before trim, lower", "tuning", "{netlist}, dnl"),
    "bias_settle": Row("Ring settling to 0.05 % after a coarse step", "tuning", "{netlist}, bias"),
    "bias_start": Row("Bias reference start from a supply ramp", "tuning", "{netlist}, bias"),
    "injection_beta": Row("Injection strength β", "injection", "{netlist}, injection"),
    "injection_hold": Row("Hold range, weaker side", "injection", "{netlist}, injection"),
    "sense_offset": Row("Correction left at the trimmed decision, fine codes 10 and 117",
                        "injection", "{netlist}, injection"),
    "lock_corners": Row("Lock reached and held", "on", "{netlist}, loop", n=10, flag=True),
    "lock_typical": Row("Lock reached and held", "on", "{netlist}, loop", n=10, flag=True,
                        fold="lock_corners"),
    "lock_corners_n8": Row("Lock reached and held", "on", "{netlist}, loop", n=8, flag=True),
    "det_jitter": Row("Deterministic jitter after tracking, peak to peak", "on", "{netlist}, loop", n=10),
    "det_jitter_stretch": Row("Deterministic jitter after tracking, peak to peak", "on",
                              "{netlist}, loop", n=10, fold="det_jitter"),
    "ref_spur": Row("Reference spur at 100 MHz offset", "on", "{netlist}, loop", n=10),
    "ref_spur_stretch": Row("Reference spur at 100 MHz offset", "on", "{netlist}, loop", n=10,
                            fold="ref_spur"),
    "power": Row("Power of the analog blocks", "on", "{netlist}, loop", n=10),
    "int_jitter": Row("Integrated jitter, 10 kHz to 40 MHz, rms", "on",
                      "model estimate from {netlist} blocks, model", n=10),
    "track_bw": Row("Phase-tracking bandwidth", "on", "model from {netlist} blocks, model", n=10),
    "lock_time": Row("Cold-start lock time", "on",
                     "RTL in Icarus around the model from {netlist} blocks, model", n=10),
    "period_jitter_fallback": Row("Period jitter, rms", "fallback",
                                  "model estimate from {netlist} blocks, model", n=10),
    "int_jitter_n8": Row("Integrated jitter, 10 kHz to 40 MHz, rms", "on",
                         "model estimate from {netlist} blocks, model", n=8),
    "track_bw_n8": Row("Phase-tracking bandwidth", "on", "model from {netlist} blocks, model", n=8),
    "lock_time_n8": Row("Cold-start lock time", "on",
                        "RTL in Icarus around the model from {netlist} blocks, model", n=8),
    "period_jitter_fallback_n8": Row("Period jitter, rms", "fallback",
                                     "model estimate from {netlist} blocks, model", n=8),
    "model_phase_step": Row("Largest difference after a 50 ps reference phase step", "agreement",
                            "model against {netlist}, agreement", n=10),
    "model_word_step": Row("Largest difference after a 2 LSB fine-code step", "agreement",
                           "model against {netlist}, agreement", n=10),
    "logic_bench": Row("Failed checks of the logic bench", "logic", "RTL in Icarus, logic"),
    "logic_reset": Row("Unknown outputs after reset", "logic", "RTL in Icarus, logic"),
    "flow_drc": Row("Routing violations", "logic", "routed logic, flow"),
    "flow_setup": Row("Worst setup slack, 5 % derate", "logic", "routed logic, flow"),
    "flow_hold": Row("Worst hold slack, 5 % derate", "logic", "routed logic, flow"),
    "logic_power": Row("Power of the routed logic", "logic", "routed logic, flow"),
}

# figures that a bench prints and no row judges
EXTRAS = {
    "fallback_dj_pp_ps": Extra("Deterministic jitter, peak to peak", "fallback",
                               "{netlist}, loop in fallback", "ps"),
    "fallback_spur_dbc": Extra("Reference spur at 100 MHz offset", "fallback",
                               "{netlist}, loop in fallback", "dBc"),
    "fallback_power_mw": Extra("Power of the analog blocks", "fallback",
                               "{netlist}, loop in fallback", "mW", limit_of="power"),
}

SECTIONS = {
    "tuning": "Tuning and bias",
    "injection": "Injection",
    "on": "With injection on",
    "fallback": "In fallback",
    "agreement": "Model against transistors",
    "logic": "Logic",
}


@dataclass
class Spec:
    name: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    ndivs: list
    samples: int = 0
    stretch: bool = False
    reason: str = ""


@dataclass
class Value:
    row: str
    corner: str
    ndiv: int | None
    sample: int | None
    number: float
    netlist: str


@dataclass
class Line:
    label: str
    unit: str
    n: int | None
    cells: list
    notes: list = field(default_factory=list)


# inputs

def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_configuration(path, root):
    """Corners and spec rows of a configuration and the files it includes."""
    top = load_toml(path)
    included = top.get("include", [])
    parts = [load_toml(root / name) for name in ([included] if isinstance(included, str) else included)]
    corners, specs = [], {}
    for part in [*parts, top]:
        corners += [corner["name"] for corner in part.get("corner", [])]
        for entry in part.get("spec", []):
            specs[entry["name"]] = entry
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    typical = [name for name in corners if name.startswith("tt")]
    if len(typical) != 1:
        raise DatasheetError(f"{path}: expected one typical corner, found {typical or 'none'}")

    result = {}
    for name, entry in specs.items():
        at = entry.get("at", {})
        unknown = set(at) - {"ndiv"}
        if unknown:
            raise DatasheetError(f"{path}: row {name} is swept over {sorted(unknown)}")
        ndivs = at.get("ndiv", [None])
        samples = int(entry.get("samples", 0))
        own = entry.get("corners") or (typical if samples else corners)
        result[name] = Spec(name, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                            list(own), ndivs if isinstance(ndivs, list) else [ndivs], samples,
                            bool(entry.get("stretch", False)), entry.get("reason", ""))
    return corners, typical[0], result


def read_pending(path):
    """Open items as (key pattern, reason)."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    items = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: an open item needs a key and a reason")
        items.append((parts[0], parts[1].strip()))
    return items


def pending_reason(items, row):
    key = f"{CONFIGURATION}:spec:{row}"
    reasons = [reason for pattern, reason in items if fnmatch.fnmatchcase(key, pattern)]
    return re.sub(r"([\\*`|])", r"\\\1", reasons[0]) if reasons else None


def parse_where(text, corners, origin):
    words = text.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"{origin}: unknown corner in {text!r}")
    ndiv = sample = None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit() and sample is None:
            sample = int(rest.pop(0))
        elif re.fullmatch(r"ndiv=\d+(\.0+)?", word) and ndiv is None:
            ndiv = int(float(word.split("=")[1]))
            if ndiv not in (8, 10):
                raise DatasheetError(f"{origin}: ndiv {ndiv} is neither 8 nor 10")
        else:
            raise DatasheetError(f"{origin}: cannot read {text!r}")
    return words[0], ndiv, sample


def read_values(path, corners, units):
    """Values of a values file, every row name checked against units (name to unit)."""
    try:
        stream = open(path, newline="")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    with stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None:
            raise DatasheetError(f"{path}: empty, not even a header")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise DatasheetError(f"{path}: missing column {', '.join(missing)}")
        if header != COLUMNS:
            raise DatasheetError(f"{path}: columns {header}, expected {COLUMNS}")
        values = []
        for fields in reader:
            origin = f"{path}:{reader.line_num}"
            if len(fields) != len(COLUMNS):
                raise DatasheetError(f"{origin}: {len(fields)} fields, expected {len(COLUMNS)}")
            row, where, text, unit, netlist = fields
            if row not in units:
                raise DatasheetError(f"{origin}: unknown row {row!r}")
            if unit != units[row]:
                raise DatasheetError(f"{origin}: unit {unit!r} of {row}, expected {units[row]!r}")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{origin}: unknown netlist {netlist!r}")
            try:
                number = float(text)
            except ValueError:
                raise DatasheetError(f"{origin}: value {text!r} is not a number") from None
            if not math.isfinite(number):
                raise DatasheetError(f"{origin}: value {text!r} is not a number")
            corner, ndiv, sample = parse_where(where, corners, origin)
            values.append(Value(row, corner, ndiv, sample, number, netlist))
    return values


# figures

def pick_worst(values, low=None, high=None):
    """The worst of (number, place) pairs and every place that has it.

    Two limits take the value nearest either one, a lone limit the value furthest towards it,
    and no limit the highest value.
    """
    if not values:
        raise DatasheetError("no values to pick from")
    if low is not None and high is not None:
        score = [min(number - low, high - number) for number, _ in values]
        worst_score = min(score)
        chosen = [item for item, s in zip(values, score) if s == worst_score]
    elif low is not None:
        least = min(number for number, _ in values)
        chosen = [item for item in values if item[0] == least]
    else:
        most = max(number for number, _ in values)
        chosen = [item for item in values if item[0] == most]
    return chosen[0][0], [place for _, place in chosen]


def within(number, low, high):
    return (low is None or number >= low) and (high is None or number <= high)


def number_text(number, flag=False):
    if flag:
        if number not in (0.0, 1.0):
            raise DatasheetError(f"lock figure {number:g} is neither 0 nor 1")
        return "locked" if number else "not locked"
    return format(number, "g")


def limit_text(spec, flag=False):
    if spec.low is None and spec.high is None:
        return "none"
    if flag:
        return "locked"
    if spec.low is not None and spec.high is not None:
        return f"{spec.low:g} to {spec.high:g}"
    if spec.high is not None:
        return f"at most {spec.high:g}"
    return f"at least {spec.low:g}"


def place_text(value):
    return value.corner + (f" sample {value.sample}" if value.sample is not None else "")


def source_text(template, values):
    netlists = sorted({NETLISTS[value.netlist] for value in values})
    if "{netlist}" not in template:
        return template
    if not netlists:
        return template.rsplit(", ", 1)[-1]
    return template.replace("{netlist}", " and ".join(netlists))


def build_line(label, n, spec, values, typical, source, flag=False, folded=(), pending=None,
               absent="not measured"):
    """One line of a table: the values of one row at one N."""
    low, high = spec.low, spec.high
    measured = {value.corner for value in values}
    missing = [corner for corner in spec.corners if corner not in measured]
    at_typical = [value.number for value in values if value.corner == typical]
    notes = []

    if spec.samples and at_typical:
        typical_cell = format(sum(at_typical) / len(at_typical), ".4g")
    else:
        typical_cell = ", ".join(number_text(number, flag) for number in at_typical) or absent

    if values:
        numbers = [value.number for value in values]
        least, most = number_text(min(numbers), flag), number_text(max(numbers), flag)
        if spec.corners == [typical] and not spec.samples:
            least = most = "typical only"
            if spec.reason:
                notes.append(f"Held at {typical} alone, since {spec.reason}.")
        if spec.samples:
            count = len({value.sample for value in values})
            notes.append(f"Mismatch, {count} of {spec.samples} samples with fixed seeds at "
                         f"{', '.join(sorted(measured))}; typical is their mean.")

        _, places = pick_worst([(value.number, place_text(value)) for value in values], low, high)
        places = list(dict.fromkeys(places))
        if len(places) > 1 and len(places) == len({place_text(value) for value in values}):
            worst = "every sample" if spec.samples else "every corner"
        else:
            worst = ", ".join(places)

        if low is None and high is None:
            status = "no limit"
        elif all(within(number, low, high) for number in numbers):
            status = "measured in part" if missing else "met"
        else:
            status = "missed"
        for other in folded:
            if other.stretch:
                met = all(within(number, other.low, other.high) for number in numbers)
                status += ", stretch missed" if not met else "" if missing else ", stretch met"
    else:
        least = most = typical_cell = absent
        worst = "none"
        status = absent

    limit = limit_text(spec, flag)
    if spec.stretch:
        limit += " (stretch)"
    for other in folded:
        if other.stretch:
            limit += f" (stretch {limit_text(other).removeprefix('at most ').removeprefix('at least ')})"

    if pending and pending[-1] not in ".;:!?":
        pending += "."
    if missing and values:
        notes.append(f"Not measured at {', '.join(missing)}" + (f": {pending}" if pending else "."))
    elif missing and pending:
        notes.append(f"Not measured: {pending}")
    elif pending:
        notes.append(f"Open: {pending}")

    cells = [least, typical_cell, most, worst, limit, status, source_text(source, values)]
    if any(not cell.strip() for cell in cells):
        raise DatasheetError(f"{label}: an empty cell")
    return Line(label, spec.unit, n, cells, notes)


def collect(values, extras, corners, typical, specs, pending):
    """Table lines by section."""
    for name in specs:
        if name not in ROWS:
            raise DatasheetError(f"row {name} of the configuration has no line in the datasheet")
    for name in ROWS:
        if name not in specs:
            raise DatasheetError(f"row {name} is not in the configuration")

    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)

    # a folded row judges the same figure as its base, so its values must agree
    for name, row in ROWS.items():
        if not row.fold:
            continue
        base = by_row.setdefault(row.fold, [])
        known = {(v.corner, v.ndiv, v.sample): v.number for v in base}
        for value in by_row.pop(name, []):
            key = (value.corner, value.ndiv, value.sample)
            if key in known and known[key] != value.number:
                raise DatasheetError(f"rows {name} and {row.fold} disagree at {place_text(value)}")
            if key not in known:
                base.append(Value(row.fold, *key, value.number, value.netlist))
                known[key] = value.number

    sections = {key: [] for key in SECTIONS}
    for name, row in ROWS.items():
        if row.fold:
            continue
        spec = specs[name]
        folded = [specs[other] for other, entry in ROWS.items() if entry.fold == name]
        row_values = by_row.get(name, [])
        ndivs = [n if n is not None else row.n for n in spec.ndivs]
        ndivs += [v.ndiv for v in row_values if v.ndiv is not None and v.ndiv not in ndivs]
        reasons = [pending_reason(pending, other) for other in [name, *(s.name for s in folded)]]
        reason = next((text for text in reasons if text), None)
        for n in sorted(set(ndivs), key=n_order):
            own = [v for v in row_values if (v.ndiv if v.ndiv is not None else row.n) == n]
            sections[row.section].append(build_line(
                row.label, n, spec, own, typical, row.source, flag=row.flag, folded=folded,
                pending=reason))

    extra_by_name = {}
    for value in extras:
        extra_by_name.setdefault(value.row, []).append(value)
    for name, extra in EXTRAS.items():
        base = specs[extra.limit_of] if extra.limit_of else None
        spec = Spec(name, extra.unit, base.low if base else None, base.high if base else None,
                    list(corners), [8, 10])
        for n in (10, 8):
            own = [v for v in extra_by_name.get(name, []) if (v.ndiv or 10) == n]
            sections[extra.section].append(build_line(
                extra.label, n, spec, own, typical, extra.source, absent="not run"))
    return sections


def n_order(n):
    return (n is None, -(n or 0))


# output

def footnote_label(text, labels):
    if text not in labels:
        labels[text] = f"note{len(labels) + 1}"
    return labels[text]


def render(sections, corners_table, typical, values_path, extra_path):
    comment = (f"Generated by doc/datasheet_tables.py from {values_path} and {extra_path}, with "
               "the limits of signoff/ascilo.toml and the reasons of signoff/pending. Do not edit "
               "by hand; run python3 doc/datasheet_tables.py again.")
    preface = (f"The values are those of {VALUES_RUN}. Minimum and maximum are taken over the "
               f"corners that a row is held at, and typical is the {typical} corner. The worst "
               "value is the one furthest towards its limit, or the highest where there is none.")
    out = textwrap.wrap(comment, 96, initial_indent=".. ", subsequent_indent="   ")
    out += [""] + textwrap.wrap(preface, 99, break_on_hyphens=False) + [""]
    out += corners_table

    labels = {}
    for key, title in SECTIONS.items():
        lines = sections[key]
        if not lines:
            continue
        out += [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
        header = ["Parameter", "N", "Min", "Typ", "Max", "Worst at", "Limit", "Status", "Source, bench"]
        out.append("   * - " + header[0])
        out += [f"     - {word}" for word in header[1:]]
        notes = []
        for line in lines:
            unit = UNITS.get(line.unit, line.unit)
            label = line.label + (f" ({unit})" if unit else "")
            cells = list(line.cells)
            refs = []
            for text in line.notes:
                known = text in labels
                name = footnote_label(text, labels)
                refs.append(f"[#{name}]_")
                if not known:
                    notes.append((name, text))
            if refs:
                cells[5] += " " + " ".join(refs)
            out.append(f"   * - {label}")
            out.append(f"     - {line.n if line.n is not None else 'any'}")
            out += [f"     - {cell}" for cell in cells]
        out.append("")
        for name, text in notes:
            out += textwrap.wrap(text, 99, initial_indent=f".. [#{name}] ", subsequent_indent="   ",
                                 break_on_hyphens=False)
        if notes:
            out.append("")
    return "\n".join(out).rstrip() + "\n"


def corners_rst(path, root):
    """The corner table of the limits, as rst lines."""
    configuration = load_toml(path)
    included = configuration.get("include", [])
    corners = []
    for name in [included] if isinstance(included, str) else included:
        corners += load_toml(root / name).get("corner", [])
    corners += configuration.get("corner", [])
    out = ["Operating corners", "~" * len("Operating corners"), "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Corner", "     - Devices", "     - Supply (V)", "     - Junction (°C)",
           "     - Passives (kit corner)"]
    for corner in corners:
        passives = corner.get("res", "typical")
        out += [f"   * - {corner['name']}", f"     - {corner['process']}",
                f"     - {corner['vdd']:g}", f"     - {corner['temp']:g}", f"     - {passives}"]
    return out + [""]


def tables(values_path, extra_path, configuration_path, pending_path, root=ROOT):
    corners, typical, specs = read_configuration(configuration_path, root)
    pending = read_pending(pending_path)
    units = {name: spec.unit for name, spec in specs.items()}
    values = read_values(values_path, corners, units)
    extras = read_values(extra_path, corners, {name: extra.unit for name, extra in EXTRAS.items()})
    sections = collect(values, extras, corners, typical, specs, pending)
    return sections, corners_rst(configuration_path, root), typical


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", default=ROOT / "doc/datasheet/values.csv", type=Path)
    parser.add_argument("--extra", default=ROOT / "doc/datasheet/extra.csv", type=Path)
    parser.add_argument("--configuration", default=ROOT / "signoff/ascilo.toml", type=Path)
    parser.add_argument("--pending", default=ROOT / "signoff/pending", type=Path)
    parser.add_argument("--output", default=ROOT / "doc/datasheet_tables.rst", type=Path)
    arguments = parser.parse_args(argv)
    try:
        sections, corner_lines, typical = tables(arguments.values, arguments.extra,
                                                 arguments.configuration, arguments.pending)
        text = render(sections, corner_lines, typical, relative(arguments.values),
                      relative(arguments.extra))
    except DatasheetError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    print(f"wrote {relative(arguments.output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
