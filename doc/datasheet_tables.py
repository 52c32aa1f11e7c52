#!/usr/bin/env python3
"""Write the datasheet's tables from the sign-off run folders of a clean-clone CI run.

usage: python3 doc/datasheet_tables.py --run DIR   (make datasheet RUN=DIR)

DIR is the root of the clone that .ci/run ran in. Each row's figure at each corner and N comes
from the values file that signoff writes into its run folder, and each row's state from
signoff's own verdict in report.json. Figures that no row judges come from the benches' printed
output in their run folders.
"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IP, CORE = "ascilo", "ring_core"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
# the benches' ndiv where a run's point sets none
DEFAULT_N = 10
COMMAND = "make datasheet RUN=DIR"
PARTS = ("characteristics", "drawn core", "closed loop")

NETLISTS = {"schematic": "schematic", "layout": "extracted layout", "configured": "configured netlist"}
UNITS = {"us": "µs", "": ""}
STATES = {"pass": "met", "fail": "missed", "error": "not judged, the check erred"}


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
    # the conditions of the row's bench where its corners and samples do not say them
    note: str | None = None


@dataclass(frozen=True)
class Extra:
    label: str
    section: str
    source: str
    bench: str
    figure: str
    unit: str
    ndivs: tuple = (10, 8)
    signed: bool = False


DNL_NOTE = ("Read in range 2 at fine code 64 at tt_1v20_25c alone. The nominal DNL of every range "
            "at every corner is in the rows from the tuning bench's bands, and the drawn core's in its "
            "own table.")

# datasheet lines of the specification rows, in table order; {bench} is the bench of the row's figure
ROWS = {
    "range_low": Row("Lowest frequency, codes at minimum", "tuning", "{netlist}, {bench}"),
    "range_high": Row("Highest frequency, codes at maximum", "tuning", "{netlist}, {bench}"),
    "band_overlap": Row("Least overlap of adjacent coarse bands", "tuning", "{netlist}, {bench}"),
    "fine_step": Row("Largest fine step", "tuning", "{netlist}, {bench}"),
    "dac_dnl_high": Row("Coarse DAC frequency DNL before trim, upper", "tuning", "{netlist}, {bench}",
                        note=DNL_NOTE),
    "dac_dnl_low": Row("Coarse DAC frequency DNL before trim, lower", "tuning", "{netlist}, {bench}",
                       note=DNL_NOTE),
    "dac_dnl_bands_high": Row("Coarse DAC frequency DNL of every range at fine 0 and 127, nominal, upper",
                              "tuning", "{netlist}, {bench}"),
    "dac_dnl_bands_low": Row("Coarse DAC frequency DNL of every range at fine 0 and 127, nominal, lower",
                             "tuning", "{netlist}, {bench}"),
    "bias_settle": Row("Ring settling to 0.05 % after a coarse step", "tuning", "{netlist}, {bench}"),
    "bias_start": Row("Bias reference start from a supply ramp", "tuning", "{netlist}, {bench}"),
    "bias_headroom": Row("Least Vds - Vdsat of the mirrors and starve devices at 1.14 V, every range",
                         "tuning", "{netlist}, {bench}"),
    "injection_beta": Row("Injection strength β", "injection", "{netlist}, {bench}", n=10),
    "injection_beta_n8": Row("Injection strength β", "injection", "{netlist}, {bench}", n=8),
    "injection_hold": Row("Hold range, weaker side", "injection", "{netlist}, {bench}", n=10),
    "injection_hold_n8": Row("Hold range, weaker side", "injection", "{netlist}, {bench}", n=8),
    "stable_points": Row("Stable points of the phase-transfer map a ring period", "injection", "{netlist}, {bench}",
                         n=10),
    "stable_points_n8": Row("Stable points of the phase-transfer map a ring period", "injection",
                            "{netlist}, {bench}", n=8),
    "sense_offset": Row("Correction left at the calibrated decision, fine codes 10 and 117",
                        "injection", "{netlist}, {bench}", n=10),
    "sense_offset_n8": Row("Correction left at the calibrated decision, fine codes 10 and 117",
                           "injection", "{netlist}, {bench}", n=8),
    "lock_corners": Row("Lock reached and held", "on", "{netlist}, {bench}", n=10, flag=True),
    "lock_typical": Row("Lock reached and held", "on", "{netlist}, {bench}", n=10, flag=True,
                        fold="lock_corners"),
    "lock_corners_n8": Row("Lock reached and held", "on", "{netlist}, {bench}", n=8, flag=True),
    "det_jitter": Row("Deterministic jitter in lock, peak to peak", "on", "{netlist}, {bench}", n=10),
    "det_jitter_stretch": Row("Deterministic jitter in lock, peak to peak", "on", "{netlist}, {bench}",
                              n=10, fold="det_jitter"),
    "ref_spur": Row("Reference spur at 100 MHz offset", "on", "{netlist}, {bench}", n=10),
    "ref_spur_stretch": Row("Reference spur at 100 MHz offset", "on", "{netlist}, {bench}", n=10,
                            fold="ref_spur"),
    "power": Row("Power of the analog blocks", "on", "{netlist}, {bench}", n=10),
    "int_jitter": Row("Integrated jitter, 10 kHz to 40 MHz, rms", "on",
                      "model estimate from {netlist} blocks, {bench}", n=10),
    "track_bw": Row("Phase-tracking bandwidth", "on", "model from {netlist} blocks, {bench}", n=10),
    "lock_time": Row("Cold-start lock time, the calibration counted", "on",
                     "RTL in Icarus around the model from {netlist} blocks, {bench}", n=10),
    "period_jitter_fallback": Row("Period jitter, rms", "fallback",
                                  "model estimate from {netlist} blocks, {bench}", n=10),
    "int_jitter_n8": Row("Integrated jitter, 10 kHz to 40 MHz, rms", "on",
                         "model estimate from {netlist} blocks, {bench}", n=8),
    "track_bw_n8": Row("Phase-tracking bandwidth", "on", "model from {netlist} blocks, {bench}", n=8),
    "lock_time_n8": Row("Cold-start lock time, the calibration counted", "on",
                        "RTL in Icarus around the model from {netlist} blocks, {bench}", n=8),
    "period_jitter_fallback_n8": Row("Period jitter, rms", "fallback",
                                     "model estimate from {netlist} blocks, {bench}", n=8),
    "model_phase_step": Row("Largest difference after a 50 ps reference phase step", "agreement",
                            "model against {netlist}, {bench}", n=10),
    "model_word_step": Row("Largest difference after a 2 LSB fine-code step", "agreement",
                           "model against {netlist}, {bench}", n=10),
    "logic_bench": Row("Failed checks of the logic bench", "logic", "RTL in Icarus, {bench}"),
    "logic_reset": Row("Unknown outputs after reset", "logic", "RTL in Icarus, {bench}"),
    "flow_drc": Row("Routing violations", "logic", "routed logic, {bench}"),
    "flow_setup": Row("Worst setup slack, 5 % derate", "logic", "routed logic, {bench}"),
    "flow_hold": Row("Worst hold slack, 5 % derate", "logic", "routed logic, {bench}"),
    "logic_power": Row("Power of the routed logic", "logic", "routed logic, {bench}"),
}

# figures that a bench prints and no row judges, one line a N
EXTRAS = {
    "dj_n8": Extra("Deterministic jitter in lock, peak to peak", "on", "schematic, loop", "loop",
                   "dj_pp_ps", "ps", (8,)),
    "spur_n8": Extra("Reference spur at 100 MHz offset", "on", "schematic, loop", "loop", "spur_dbc",
                     "dBc", (8,)),
    "power_n8": Extra("Power of the analog blocks", "on", "schematic, loop", "loop", "power_mw", "mW",
                      (8,)),
    "phase_pp": Extra("Output phase over the read cycles, peak to peak", "on", "schematic, loop",
                      "loop", "output_phase_pp_ps", "ps"),
    "fallback_error": Extra("Frequency error at the searched codes, injection off", "fallback",
                            "schematic, loop's free run", "loop", "fallback_freq_error_pct", "%",
                            signed=True),
}

# datasheet lines of the configuration's goals, figures that signoff computes from the rows'
# worst figures: (label, section, unit, N)
GOALS = {
    "power_total_mw": ("Power of the IP, analog blocks and routed logic", "on", "mW", 10),
}

# the closed-loop table: (heading, figure, the points that must print it or None for every run)
LOOP_COLUMNS = [
    ("Read cycles in lock", "read_cycles", None),
    ("Settle run settled at cycle", "settle_run_settle_cycle", None),
    ("Calibrated trim", "trim", None),
    ("Time steps in lock", "locked_run_timepoints", None),
    ("Held-code error (LSB)", "held_code_error_lsb", None),
    ("Carry at cycle", "carry_cycle", {("tt_1v20_25c", 10)}),
    ("Code applied after the carry", "applied_code_after_carry", {("tt_1v20_25c", 10)}),
    ("Logic's code after the carry", "logic_code_after_carry", {("tt_1v20_25c", 10)}),
    ("Whole acquisition settled at cycle", "acquisition_settle_cycle", {("tt_1v20_25c", 10)}),
    ("Whole acquisition locked", "acquisition_locked", {("tt_1v20_25c", 10)}),
]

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
    bench: str = ""
    figure: str = ""


@dataclass
class Value:
    row: str
    corner: str
    ndiv: int | None
    sample: int | None
    number: float
    netlist: str


@dataclass
class Verdict:
    state: str
    text: str = ""
    pending: str | None = None


@dataclass
class Line:
    label: str
    unit: str
    n: int | None
    cells: list
    notes: list = field(default_factory=list)


@dataclass
class Run:
    """The sign-off run folders of one clone."""
    root: Path
    commit: str

    @property
    def ip(self):
        return self.root / "build" / "signoff" / IP

    @property
    def core(self):
        return self.root / "build" / "signoff" / CORE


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
        figure = entry.get("figure", "")
        if figure.count(".") != 1:
            raise DatasheetError(f"{path}: row {name} has the figure {figure!r}, not BENCH.NAME")
        bench, printed = figure.split(".")
        result[name] = Spec(name, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                            list(own), ndivs if isinstance(ndivs, list) else [ndivs], samples,
                            bool(entry.get("stretch", False)), entry.get("reason", ""), bench, printed)
    return corners, typical[0], result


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


def finite(text, origin):
    try:
        number = float(text)
    except ValueError:
        raise DatasheetError(f"{origin}: value {text!r} is not a number") from None
    if not math.isfinite(number):
        raise DatasheetError(f"{origin}: value {text!r} is not a number")
    return number


def read_values(path, corners, units):
    """Values of signoff's values file, every row name checked against units (name to unit)."""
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
            number = finite(text, origin)
            corner, ndiv, sample = parse_where(where, corners, origin)
            values.append(Value(row, corner, ndiv, sample, number, netlist))
    return values


def read_report(folder):
    """signoff's report.json of a whole run."""
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON: {error}") from None
    for key in ("verdict", "checks", "figures", "not_run"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r}")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: the spec check did not run")
    if report["not_run"]:
        raise DatasheetError(f"{path}: the run left out {', '.join(report['not_run'])}, so it is no "
                             "whole sign-off run")
    return report


def read_verdicts(report, specs, path):
    """signoff's verdict on each row: items for binding rows, notes for stretch rows."""
    spec = report["checks"]["spec"]
    found = {}
    for item in spec.get("items", []):
        name = item.get("name", "")
        if name not in specs:
            continue
        if "status" not in item:
            raise DatasheetError(f"{path}: item {name} has no status")
        if item["status"] not in STATES:
            raise DatasheetError(f"{path}: item {name} has the status {item['status']!r}")
        found[name] = Verdict(STATES[item["status"]], item.get("text", ""), item.get("pending"))
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), ([a-z ]+?): ?(.*)$", note, re.S)
        if match and match[1] in specs:
            state = match[2].removesuffix(" on the schematic").removesuffix(" on the layout")
            found[match[1]] = Verdict(state, match[3])
    for name, one in specs.items():
        if name not in found:
            kind = "note" if one.stretch else "item"
            raise DatasheetError(f"{path}: no {kind} for the row {name}")
    return found


def folder_point(name, corners, origin):
    """(corner, N) of a bench's run folder: CORNER or CORNER_ndiv_N."""
    match = re.fullmatch(r"(.+?)(?:_ndiv_(\d+)(?:\.0+)?)?", name)
    if not match or match[1] not in corners:
        raise DatasheetError(f"{origin}: cannot tell the corner and N of the folder {name!r}")
    return match[1], int(match[2]) if match[2] else DEFAULT_N


def bench_folders(run_folder, bench, corners):
    """{(corner, N): [run folders]} of one bench."""
    top = run_folder / "spec" / bench
    if not top.is_dir():
        raise DatasheetError(f"{top}: no such folder, so the {bench} bench did not run")
    found = {}
    for folder in sorted(path for path in top.iterdir() if path.is_dir()):
        found.setdefault(folder_point(folder.name, corners, top), []).append(folder)
    if not found:
        raise DatasheetError(f"{top}: no run folders")
    return found


FIGURE_LINE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (\S*)(?:\s.*)?")


def printed(folder, name):
    """The figure that a bench run printed as 'name = number' in its command.log."""
    path = folder / "command.log"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.fullmatch(line.strip())
        if match and match[1] == name:
            found.append(finite(match[2], f"{path}:{number}"))
    if not found:
        raise DatasheetError(f"{path}: no line '{name} = number'")
    if len(set(found)) > 1:
        raise DatasheetError(f"{path}: {name} printed {len(found)} times with different values")
    return found[0]


def printed_at(folders, point, name):
    """A figure at one point, the same in every folder that ran the point."""
    numbers = {printed(folder, name) for folder in folders[point]}
    if len(numbers) > 1:
        raise DatasheetError(f"{name} differs between {', '.join(str(f) for f in folders[point])}")
    return numbers.pop()


def has_figure(folder, name):
    path = folder / "command.log"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return any(line.strip().startswith(f"{name} = ") for line in path.read_text().splitlines())


def git_commit(root):
    """Short hash of the clone's commit; its tracked files must be unchanged."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain",
                                  "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"{root}: not a git clone ({error})") from None
    if not re.fullmatch(r"[0-9a-f]{7,40}", head):
        raise DatasheetError(f"{root}: git gave the commit {head!r}")
    if changed:
        raise DatasheetError(f"{root}: tracked files differ from commit {head}, so it is no clean clone")
    return head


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


def source_text(template, values, bench=""):
    template = template.replace("{bench}", bench)
    netlists = sorted({NETLISTS[value.netlist] for value in values})
    if "{netlist}" not in template:
        return template
    if not netlists:
        return template.rsplit(", ", 1)[-1]
    return template.replace("{netlist}", " and ".join(netlists))


def escape(text):
    return re.sub(r"([\\*`|_])", r"\\\1", text)


def sentence(text):
    text = text.strip()
    return text if not text or text[-1] in ".;:!?" else text + "."


def build_line(label, n, spec, values, typical, source, verdict=None, flag=False, folded=(),
               absent="not measured", read_from_bench=False):
    """One line of a table: the values of one row at one N, with signoff's verdict on the row."""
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
                notes.append(f"Held at {typical} alone, since {sentence(escape(spec.reason))}")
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
    else:
        least = most = typical_cell = absent
        worst = "none"

    if verdict is None:
        status = "printed, not judged"
    else:
        status = verdict.state
        if spec.stretch and not folded:
            status += " (stretch)"
        for other, other_verdict in folded:
            if other.stretch:
                status += f", stretch {other_verdict.state}"
        if verdict.pending:
            status += ", open"

    limit = limit_text(spec, flag) if verdict is not None else "none"
    if spec.stretch:
        limit += " (stretch)"
    for other, _ in folded:
        if other.stretch:
            limit += f" (stretch {limit_text(other).removeprefix('at most ').removeprefix('at least ')})"

    reason = escape(verdict.pending) if verdict is not None and verdict.pending else None
    why = reason or (escape(verdict.text) if verdict is not None and missing
                     and verdict.state in ("missed", "not measured") else None)
    if read_from_bench and values:
        notes.append("Signoff recorded no value for this row, as a run gave none; the figures are "
                     "those that its other runs printed.")
    if missing and values:
        notes.append(f"Not measured at {', '.join(missing)}" + (f": {sentence(why)}" if why else "."))
    elif missing and why:
        notes.append(f"Not measured: {sentence(why)}")
    elif reason:
        notes.append(f"Open: {sentence(reason)}")

    cells = [least, typical_cell, most, worst, limit, status, source]
    if any(not cell.strip() for cell in cells):
        raise DatasheetError(f"{label}: an empty cell")
    return Line(label, spec.unit, n, cells, notes)


def from_benches(run, spec, corners):
    """A row's values from its bench's printed output, where signoff recorded none.

    A bench that never ran leaves signoff's verdict to say why.
    """
    if not (run.ip / "spec" / spec.bench).is_dir():
        return []
    folders = bench_folders(run.ip, spec.bench, corners)
    values = []
    for n in spec.ndivs:
        for corner in spec.corners:
            point = (corner, n if n is not None else DEFAULT_N)
            if point not in folders or not all(has_figure(f, spec.figure) for f in folders[point]):
                continue
            values.append(Value(spec.name, corner, n, None, printed_at(folders, point, spec.figure),
                                "schematic"))
    return values


def collect(values, verdicts, run, corners, typical, specs):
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
    from_bench = set()
    for name, spec in specs.items():
        if name not in by_row and not spec.samples and not ROWS[name].fold and run is not None:
            found = from_benches(run, spec, corners)
            if found:
                by_row[name] = found
                from_bench.add(name)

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
        folded_names = [other for other, entry in ROWS.items() if entry.fold == name]
        folded = [(specs[other], verdicts[other]) for other in folded_names]
        verdict = verdicts[name]
        if verdict.pending is None:
            pending = [verdicts[other].pending for other in folded_names if verdicts[other].pending]
            if pending:
                verdict = Verdict(verdict.state, verdict.text, pending[0])
        row_values = by_row.get(name, [])
        ndivs = [n if n is not None else row.n for n in spec.ndivs]
        ndivs += [v.ndiv for v in row_values if v.ndiv is not None and v.ndiv not in ndivs]
        for n in sorted(set(ndivs), key=n_order):
            own = [v for v in row_values if (v.ndiv if v.ndiv is not None else row.n) == n]
            source = source_text(row.source, own, spec.bench)
            line = build_line(row.label, n, spec, own, typical, source, verdict, flag=row.flag,
                              folded=folded, read_from_bench=name in from_bench)
            if row.note:
                line.notes.append(row.note)
            sections[row.section].append(line)
    return sections


def collect_extras(run, corners, typical):
    """Lines of the figures that no row judges, from the benches' printed output."""
    lines = {key: [] for key in SECTIONS}
    folders = {}
    for extra in EXTRAS.values():
        if extra.bench not in folders:
            folders[extra.bench] = bench_folders(run.ip, extra.bench, corners)
        runs = folders[extra.bench]
        for n in extra.ndivs:
            values = [Value(extra.figure, corner, n, None, printed_at(runs, (corner, n), extra.figure),
                            "schematic")
                      for corner in corners if (corner, n) in runs]
            # a signed figure's worst is the one furthest from zero
            bound = 0.0 if extra.signed else None
            spec = Spec(extra.figure, extra.unit, bound, bound, list(corners), [n])
            lines[extra.section].append(build_line(extra.label, n, spec, values, typical, extra.source,
                                                   absent="not run"))
    return lines


def collect_goals(report, configuration, root, path):
    """Lines of the goals: signoff's figure and signoff's verdict on it."""
    top = load_toml(configuration)
    included = top.get("include", [])
    goals = [goal for name in ([included] if isinstance(included, str) else included)
             for goal in load_toml(root / name).get("goal", [])] + top.get("goal", [])
    lines = {key: [] for key in SECTIONS}
    if not goals:
        return lines
    if "goals" not in report["checks"]:
        raise DatasheetError(f"{path}: the goals check did not run")
    items = {item.get("name", ""): item for item in report["checks"]["goals"].get("items", [])}
    for goal in goals:
        name = goal.get("figure", "")
        if name not in GOALS:
            raise DatasheetError(f"goal {name} of the configuration has no line in the datasheet")
        label, section, unit, n = GOALS[name]
        judged = [item for key, item in items.items() if key == name or key.startswith(name + "/")]
        if not judged:
            raise DatasheetError(f"{path}: no item for the goal {name}")
        for item in judged:
            if item.get("status") not in STATES:
                raise DatasheetError(f"{path}: goal item {item.get('name')} has the status "
                                     f"{item.get('status')!r}")
        state = ", ".join(sorted({STATES[item["status"]] for item in judged}))
        value = report["figures"].get(name)
        if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise DatasheetError(f"{path}: the figure {name} is {value!r}")
        spec = Spec(name, unit, goal.get("min"), goal.get("max"), [], [n])
        shown = format(value, "g") if value is not None else "not measured"
        cells = ["one figure" if value is not None else shown, shown,
                 "one figure" if value is not None else shown, "none", limit_text(spec), state,
                 f"signoff's goal {escape(goal.get('value', name))}"]
        notes = [] if value is not None else [f"Not measured: {sentence(escape(judged[0].get('text', '')))}"]
        lines[section].append(Line(label, unit, n, cells, notes))
    return lines


def n_order(n):
    return (n is None, -(n or 0))


def loop_table(run, corners):
    """The closed-loop runs: one line a corner and N, from the loop bench's printed output."""
    runs = bench_folders(run.ip, "loop", corners)
    out = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - N"]
    out += [f"     - {heading}" for heading, _, _ in LOOP_COLUMNS]
    for n in (10, 8):
        for corner in corners:
            point = (corner, n)
            if point not in runs:
                continue
            cells = []
            for heading, figure, required in LOOP_COLUMNS:
                wanted = required is None or point in required
                if wanted or all(has_figure(folder, figure) for folder in runs[point]):
                    cells.append(format(printed_at(runs, point, figure), "g"))
                else:
                    cells.append("not run")
            out += [f"   * - {corner}", f"     - {n}"] + [f"     - {cell}" for cell in cells]
    for heading, figure, required in LOOP_COLUMNS:
        for point in sorted(required or ()):
            if point not in runs:
                raise DatasheetError(f"no loop run at {point[0]} N = {point[1]}, which must print {figure}")
    return out + [""]


def core_part(run, core_corners, ip_values):
    """The drawn core against the schematic, from the core's own run folder and the IP's tuning rows."""
    report = read_report(run.core)
    _, _, specs = read_configuration(run.root / "signoff" / f"{CORE}.toml", run.root)
    verdicts = read_verdicts(report, specs, run.core / "report.json")
    values = read_values(run.core / "spec" / "values.csv", core_corners,
                         {name: spec.unit for name, spec in specs.items()})
    if "core_range_high" not in specs:
        raise DatasheetError(f"{CORE}: no row core_range_high")
    folders = bench_folders(run.core, specs["core_range_high"].bench, core_corners)

    def one(rows, name, corner):
        found = [v.number for v in rows if v.row == name and v.corner == corner]
        if len(found) > 1:
            raise DatasheetError(f"{name} has {len(found)} values at {corner}")
        return format(found[0], "g") if found else "not measured"

    out = [".. list-table::", "   :header-rows: 1", "", "   * - Corner",
           "     - Highest frequency, schematic (GHz)", "     - Highest frequency, extracted (GHz)",
           "     - Highest frequency, Magic's netlist unmerged (GHz)",
           "     - Lowest frequency, schematic (GHz)", "     - Lowest frequency, extracted (GHz)",
           "     - Coarse DNL at fine 0, every range, extracted, lower and upper (LSB)"]
    for corner in core_corners:
        ran = (corner, DEFAULT_N) in folders
        low = format(printed_at(folders, (corner, DEFAULT_N), "f_low_ghz"), "g") if ran else "not run"
        magic = format(printed_at(folders, (corner, DEFAULT_N), "f_high_magic_ghz"), "g") if ran else "not run"
        out += [f"   * - {corner}", f"     - {one(ip_values, 'range_high', corner)}",
                f"     - {one(values, 'core_range_high', corner)}", f"     - {magic}",
                f"     - {one(ip_values, 'range_low', corner)}", f"     - {low}",
                f"     - {one(values, 'core_dnl_low', corner)}, {one(values, 'core_dnl_high', corner)}"]
    figures = report["figures"]
    for name in (f"{CORE}.area_um2", f"{CORE}.wiring_fF"):
        if name not in figures or not isinstance(figures[name], (int, float)):
            raise DatasheetError(f"{run.core / 'report.json'}: no figure {name}")
    typical = core_corners[0]
    if (typical, DEFAULT_N) not in folders:
        raise DatasheetError(f"{CORE}: no core bench run at {typical}")
    ph0 = printed_at(folders, (typical, DEFAULT_N), "ph0_wiring_ff")
    replica = printed_at(folders, (typical, DEFAULT_N), "replica_wiring_ff")
    text = (f"The drawn core covers {figures[f'{CORE}.area_um2']:.0f} µm² and carries "
            f"{figures[f'{CORE}.wiring_fF']:.0f} fF of extracted wiring capacitance, of which ph0 "
            f"carries {ph0:g} fF and the replica's node {replica:g} fF. Signoff's verdict on "
            + ", on ".join(f"``{name}`` is {verdict.state}" for name, verdict in verdicts.items())
            + f", and its run of the drawn core ended SIGNOFF {report['verdict']}.")
    return out + [""] + textwrap.wrap(text, 99, break_on_hyphens=False) + [""]


# output

def footnote_label(text, labels):
    if text not in labels:
        labels[text] = f"note{len(labels) + 1}"
    return labels[text]


def run_name(commit):
    return f"CI {commit}"


def named_run(text):
    """The commit that generated tables name as their run."""
    found = set(re.findall(r"sign-off run folders of CI ([0-9a-f]{7,40})\b", re.sub(r"\s+", " ", text)))
    if len(found) != 1:
        raise DatasheetError(f"the tables name {len(found)} runs, expected one")
    return found.pop()


def render(sections, corners_table, typical, commit, verdict, loop_lines, core_lines):
    name = run_name(commit)
    comment = (f"Generated by ``{COMMAND}`` (python3 doc/datasheet_tables.py --run DIR) from the "
               f"sign-off run folders of {name}, with the configurations of that clone. Do not "
               "edit by hand; run it again after the next clean-clone CI run.")
    preface = (f"The values are those of {name}, the sign-off run of ``.ci/run`` on a clean clone "
               f"of commit {commit}, which ended SIGNOFF {verdict}. Each status is signoff's "
               "verdict on the row over all its corners and N, and an open row stands in "
               "``signoff/pending``. Minimum and maximum are taken over the corners that a row is "
               f"held at, and typical is the {typical} corner. The worst value is the one "
               "furthest towards its limit, or the highest where there is none.")
    out = textwrap.wrap(comment, 96, initial_indent=".. ", subsequent_indent="   ")
    out += ["", f".. part: {PARTS[0]}", ""]
    out += textwrap.wrap(preface, 99, break_on_hyphens=False) + [""]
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
                label_name = footnote_label(text, labels)
                refs.append(f"[#{label_name}]_")
                if not known:
                    notes.append((label_name, text))
            if refs:
                cells[5] += " " + " ".join(refs)
            out.append(f"   * - {label}")
            out.append(f"     - {line.n if line.n is not None else 'any'}")
            out += [f"     - {cell}" for cell in cells]
        out.append("")
        for label_name, text in notes:
            out += textwrap.wrap(text, 99, initial_indent=f".. [#{label_name}] ", subsequent_indent="   ",
                                 break_on_hyphens=False)
        if notes:
            out.append("")
    out += [f".. part: {PARTS[1]}", ""]
    out += textwrap.wrap(f"From the drawn core's sign-off run folders and the IP's tuning bench in "
                         f"{name}.", 99) + [""]
    out += core_lines
    out += [f".. part: {PARTS[2]}", ""]
    out += textwrap.wrap(f"From the loop bench's printed output in {name}. A figure printed only "
                         "at some runs reads not run at the others.", 99) + [""]
    out += loop_lines
    out += [".. part: end"]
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


def tables(run):
    """The whole generated text of one run."""
    configuration = run.root / "signoff" / f"{IP}.toml"
    corners, typical, specs = read_configuration(configuration, run.root)
    report = read_report(run.ip)
    verdicts = read_verdicts(report, specs, run.ip / "report.json")
    values = read_values(run.ip / "spec" / "values.csv", corners,
                         {name: spec.unit for name, spec in specs.items()})
    sections = collect(values, verdicts, run, corners, typical, specs)
    for key, lines in collect_extras(run, corners, typical).items():
        sections[key] += lines
    for key, lines in collect_goals(report, configuration, run.root, run.ip / "report.json").items():
        sections[key] += lines
    core_corners, _, _ = read_configuration(run.root / "signoff" / f"{CORE}.toml", run.root)
    return render(sections, corners_rst(configuration, run.root), typical, run.commit,
                  report["verdict"], loop_table(run, corners), core_part(run, core_corners, values))


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, type=Path,
                        help="root of the clean clone that .ci/run ran in")
    parser.add_argument("--output", default=ROOT / "doc/datasheet_tables.rst", type=Path)
    arguments = parser.parse_args(argv)
    try:
        root = arguments.run.resolve()
        text = tables(Run(root, git_commit(root)))
    except DatasheetError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    print(f"wrote {relative(arguments.output)} from {run_name(named_run(text))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
