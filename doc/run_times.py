"""Core-minutes of the CI run: by part, and for a sign-off run by bench and by fault.

usage:
    python3 doc/run_times.py [BUILD_SIGNOFF_DIR]        benches and faults of a sign-off run
                                                        (default build/signoff/ascilo)
    python3 doc/run_times.py --time PART -- COMMAND...  run COMMAND and log its times as PART
    python3 doc/run_times.py --parts                    the logged parts

A bench run is one process with one simulator thread, so its core time is the time from its
command file (written when the run starts) to its last log line. A part's core time is the
processor time of the command and every process it waited for, so a part that runs several
simulations at once counts each of them.
"""

import argparse
import csv
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

PARTS = Path("build/run_times.csv")
PART_FIELDS = ["part", "status", "wall_s", "core_s"]


def runs(spec):
    """{bench: [seconds of each run]} under one spec folder."""
    found = {}
    for command in sorted(spec.glob("*/*/command.log.cmd")):
        log = command.with_name("command.log")
        if not log.is_file():
            raise SystemExit(f"{log} is missing: the run did not finish")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise SystemExit(f"{log} is older than its command file")
        found.setdefault(command.parent.parent.name, []).append(seconds)
    return found


def benches(root):
    spec = root / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is missing")
    found = runs(spec)
    if not found:
        raise SystemExit(f"{spec} holds no bench runs")
    faults = {}
    for folder in sorted((root / "faults").glob("*/run/spec")):
        fault = runs(folder)
        if not fault:
            raise SystemExit(f"{folder} holds no bench runs")
        faults[folder.parent.parent.name] = fault

    print("| Part | Runs | Longest run (min) | Core-minutes |")
    print("|---|---|---|---|")
    total = 0.0
    for bench, seconds in sorted(found.items()):
        total += sum(seconds)
        print(f"| {bench} | {len(seconds)} | {max(seconds) / 60:.1f} | {sum(seconds) / 60:.0f} |")
    for fault, fault_runs in faults.items():
        seconds = [value for values in fault_runs.values() for value in values]
        total += sum(seconds)
        names = ", ".join(sorted(fault_runs))
        print(f"| fault {fault} ({names}) | {len(seconds)} | {max(seconds) / 60:.1f} | {sum(seconds) / 60:.0f} |")
    print(f"| total | | | {total / 60:.0f} |")


def timed(part, command, log=PARTS):
    """Run command, append its wall and processor seconds to log, return its exit status."""
    if not command:
        raise SystemExit("--time needs a command after --")
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = subprocess.call(command)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    core = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log.parent.mkdir(parents=True, exist_ok=True)
    new = not log.is_file()
    with open(log, "a", newline="") as handle:
        writer = csv.writer(handle)
        if new:
            writer.writerow(PART_FIELDS)
        writer.writerow([part, status, f"{wall:.1f}", f"{core:.1f}"])
    return status


def parts(log=PARTS):
    """The logged parts as a Markdown table; a missing or garbled log fails."""
    if not log.is_file():
        raise SystemExit(f"{log} is missing: no part was timed")
    with open(log, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != PART_FIELDS:
            raise SystemExit(f"{log}: columns {reader.fieldnames}, not {PART_FIELDS}")
        rows = list(reader)
    if not rows:
        raise SystemExit(f"{log} holds no part")
    lines = ["| Part | Exit status | Minutes | Core-minutes |", "|---|---|---|---|"]
    total = 0.0
    for row in rows:
        try:
            status, wall, core = int(row["status"]), float(row["wall_s"]), float(row["core_s"])
        except (TypeError, ValueError):
            raise SystemExit(f"{log}: garbled row {row}")
        total += core
        lines.append(f"| {row['part']} | {status} | {wall / 60:.1f} | {core / 60:.1f} |")
    lines.append(f"| total | | | {total / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="core-minutes of the CI run")
    parser.add_argument("--time", metavar="PART")
    parser.add_argument("--parts", action="store_true")
    parser.add_argument("rest", nargs=argparse.REMAINDER)
    arguments = parser.parse_args()
    rest = arguments.rest[1:] if arguments.rest[:1] == ["--"] else arguments.rest
    if arguments.time:
        sys.exit(timed(arguments.time, rest))
    if arguments.parts:
        print(parts())
        return
    benches(Path(rest[0] if rest else "build/signoff/ascilo"))


if __name__ == "__main__":
    main()
