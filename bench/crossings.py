import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
CORNERS = ["ss_1v14_m40c", "ff_1v14_125c", "ss_bcs_1v14_125c", "ff_wcs_1v26_m40c"]

# each block's shortest bench; pulse and senseflop last
BENCHES = ["tuning", "bias", "receiver", "delay", "divider", "buffer", "pulse", "senseflop"]

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", re.M)


def run_case(corner, bench, out):
    folder = out / corner / bench
    log = out / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    text = done.stdout.decode(errors="replace")
    log.write_text(text)
    figures = {name: value for name, value in FIGURE.findall(text)}
    return corner, bench, done.returncode, figures, log


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build/crossings")
    parser.add_argument("--jobs", type=int, default=2, help="signoff runs at once, one core each")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="only these crossings")
    arguments = parser.parse_args()
    benches = arguments.bench or BENCHES
    corners = arguments.corner or CORNERS

    cases = [(corner, bench) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda case: run_case(*case, arguments.out), cases))

    failed = 0
    with open(arguments.out / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "bench", "exit", "figure", "value"])
        for corner, bench, status, figures, log in results:
            failed += status != 0
            print(f"{bench} at {corner}: exit {status}, log {log}")
            for name, value in figures.items():
                print(f"  {name} = {value}")
                writer.writerow([corner, bench, status, name, value])
            if not figures:
                writer.writerow([corner, bench, status, "", ""])
    print(f"{len(results)} runs, {failed} with a non-zero exit; table in {arguments.out / 'summary.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
