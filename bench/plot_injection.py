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

    data = np.loadtxt(arguments.map, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 3:
        sys.exit(f"{arguments.map}: expected rows of offset, shift, sign and hit")
    offsets, shifts = data[:, 0], data[:, 1]

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(offsets, shifts, "o-", markersize=3)
    axis.axhline(0, color="grey", linewidth=0.6)
    missed = data[:, 3] < 0.5
    axis.plot(offsets[missed], shifts[missed], "x", color="tab:red", label="miss")
    axis.set_xlabel("ring fall minus injection edge (ps)")
    axis.set_ylabel("phase step of the ring (ps)")
    axis.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
