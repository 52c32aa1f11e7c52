import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="phase-transfer map from the injection bench's injection_map.csv")
    parser.add_argument("map", help="injection_map.csv written by bench/injection.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="phase-transfer map")
    arguments = parser.parse_args()

    try:
        data = np.loadtxt(arguments.map, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as failure:
        sys.exit(f"{arguments.map}: {failure}")
    if data.shape[1] != 5 or data.shape[0] < 5 or not np.all(np.isfinite(data)):
        sys.exit(f"{arguments.map}: expected rows of offset, shift, sign, hit and branch")
    offsets, shifts, part = data[:, 0], data[:, 1], data[:, 4]

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(offsets, shifts, "-", color="grey", linewidth=0.8)
    axis.plot(offsets[part == 0], shifts[part == 0], "o", markersize=3, color="tab:grey", label="off the branch")
    axis.plot(offsets[part == 1], shifts[part == 1], "o", markersize=3, color="tab:blue", label="locking branch")
    axis.plot(offsets[part == 2], shifts[part == 2], "o", markersize=4, color="tab:orange", label="beta fit")
    fit = part == 2
    if np.count_nonzero(fit) >= 2:
        slope, intercept = np.polyfit(offsets[fit], shifts[fit], 1)
        span = np.array([offsets[fit].min() - 30, offsets[fit].max() + 30])
        axis.plot(span, slope * span + intercept, color="tab:orange", linewidth=0.8)
    missed = data[:, 3] < 0.5
    axis.plot(offsets[missed], shifts[missed], "x", color="tab:red", label="miss")
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("ring fall minus injection edge (ps)")
    axis.set_ylabel("phase step of the ring (ps)")
    axis.set_title(arguments.title, fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
