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

NUMBER = r"(-?[\d.]+(?:[eE][-+]?\d+)?)"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*" + NUMBER + r"\s*$", re.M)
# signoff's own summary line, "bench corner: name=value, name=value and N more"
SUMMARY_FIGURE = re.compile(r"(?:: |, )([A-Za-z_][\w.]*)=" + NUMBER + r"(?=,| and |$)", re.M)


def figures_of(text, folder):
    """A run's figures: signoff's summary line, and every figure a command bench printed to its
    own log, which the summary cuts short."""
    figures = dict(SUMMARY_FIGURE.findall(text))
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        figures |= dict(FIGURE.findall(log.read_text(errors="replace")))
    return figures


def run_case(corner, bench, out):
    folder = out / corner / bench
    log = out / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    text = done.stdout.decode(errors="replace")
    log.write_text(text)
    return corner, bench, done.returncode, figures_of(text, folder), log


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
            # a run that printed no figure is a failure, whatever its exit
            failed += status != 0 or not figures
            print(f"{bench} at {corner}: exit {status}, log {log}")
            for name, value in figures.items():
                print(f"  {name} = {value}")
                writer.writerow([corner, bench, status, name, value])
            if not figures:
                writer.writerow([corner, bench, status, "", ""])
    print(f"{len(results)} runs, {failed} failed or without figures; table in {arguments.out / 'summary.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
