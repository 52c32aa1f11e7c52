import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def bands(path):
    """Frequency of each coarse band of range 2 at fine 0 and 127 from the tuning bench's tuning.csv."""
    low, high = {}, {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                if row["run"] != "bands" or row.get("range", "2") != "2":
                    continue
                fine = int(row["fine"])
                if fine in (0, 127):
                    (low if fine == 0 else high)[int(row["coarse"])] = float(row["f_ghz"])
    except (OSError, KeyError, ValueError) as failure:
        sys.exit(f"{path}: {failure}")
    codes = sorted(low)
    if len(codes) < 2 or codes != sorted(high):
        sys.exit(f"{path}: no complete band table")
    return codes, [low[code] for code in codes], [high[code] for code in codes]


def main():
    parser = argparse.ArgumentParser(description="coarse bands from the tuning bench's tuning.csv, one per corner")
    parser.add_argument("runs", help="folder holding one tuning run folder a corner")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="coarse bands at fine 0 and 127")
    arguments = parser.parse_args()

    folders = sorted(path for path in Path(arguments.runs).iterdir() if (path / "tuning.csv").is_file())
    if not folders:
        sys.exit(f"{arguments.runs}: no tuning.csv")

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for folder, colour in zip(folders, ("tab:blue", "tab:red", "tab:green")):
        codes, low, high = bands(folder / "tuning.csv")
        axis.fill_between(codes, low, high, step=None, alpha=0.3, color=colour, label=folder.name)
        axis.plot(codes, low, "-", color=colour, linewidth=0.8)
        axis.plot(codes, high, "-", color=colour, linewidth=0.8)
    axis.axhline(0.8, color="grey", linewidth=0.5, linestyle="--")
    axis.axhline(1.0, color="grey", linewidth=0.5, linestyle="--")
    axis.set_xlabel("coarse code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
