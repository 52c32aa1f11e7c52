import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="lock transient from the loop bench's acquisition.csv")
    parser.add_argument("cycles", help="acquisition.csv or cycles.csv written by bench/loop.py")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="closed loop on transistors")
    arguments = parser.parse_args()

    data = np.loadtxt(arguments.cycles, delimiter=",", ndmin=2)
    if data.shape[1] != 5 or data.shape[0] < 2:
        sys.exit(f"{arguments.cycles}: expected rows of inj after edge, fine code with fraction, sign, hit "
                 "and output phase")
    cycle = np.arange(data.shape[0])

    figure, (phase, code) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    phase.plot(cycle, data[:, 0], ".-", linewidth=0.8)
    missed = data[:, 3] < 0.5
    phase.plot(cycle[missed], data[missed, 0], "x", color="tab:red", label="miss")
    phase.set_ylabel("inj fall after edge (ps)")
    phase.set_title(arguments.title, fontsize=9)
    code.step(cycle, data[:, 1], where="post")
    code.set_ylabel("fine code with fraction")
    code.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
