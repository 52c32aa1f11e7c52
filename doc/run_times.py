"""Core-minutes of a sign-off run, by bench and by fault, from its run folders.

usage: python3 doc/run_times.py [BUILD_SIGNOFF_DIR]   (default build/signoff/ascilo)

Every bench run is one process with one simulator thread, so its core time is the time from
its command file (written when the run starts) to its last log line. The table is printed as
Markdown for the README.
"""

import sys
from pathlib import Path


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


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ascilo")
    spec = root / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is missing")
    benches = runs(spec)
    if not benches:
        raise SystemExit(f"{spec} holds no bench runs")
    faults = {}
    for folder in sorted((root / "faults").glob("*/run/spec")):
        found = runs(folder)
        if not found:
            raise SystemExit(f"{folder} holds no bench runs")
        faults[folder.parent.parent.name] = found

    print("| Part | Runs | Longest run (min) | Core-minutes |")
    print("|---|---|---|---|")
    total = 0.0
    for bench, seconds in sorted(benches.items()):
        total += sum(seconds)
        print(f"| {bench} | {len(seconds)} | {max(seconds) / 60:.1f} | {sum(seconds) / 60:.0f} |")
    for fault, found in faults.items():
        seconds = [value for values in found.values() for value in values]
        total += sum(seconds)
        names = ", ".join(sorted(found))
        print(f"| fault {fault} ({names}) | {len(seconds)} | {max(seconds) / 60:.1f} | {sum(seconds) / 60:.0f} |")
    print(f"| total | | | {total / 60:.0f} |")


if __name__ == "__main__":
    main()
