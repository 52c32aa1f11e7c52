import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import tuning as ring_bench  # noqa: E402
from bench.lib import measure, spice  # noqa: E402
from bench.lib.tuning import TableError, code_table, dnl, mean_step  # noqa: E402

CODES = 32
FINE_MID = 64

# Every code is read over the same window after the ring's start, as in the tuning bench,
# so what is left of the bias lines' settling, about 0.3 %, is nearly equal at neighbouring
# codes and cancels in their step.
WINDOW = (3e-9, 6e-9)


def main():
    corner = spice.corner()
    folder = corner["dir"]
    runs = [(coarse, (FINE_MID,), [], [WINDOW], 1 / ring_bench.fastest(coarse), ring_bench.STEPS_PER_CYCLE,
             ring_bench.RANGE_HELD) for coarse in range(CODES)]
    results = ring_bench.run_group(corner, folder, "dnl", runs)
    table = code_table({coarse: readings[0][0] for coarse, readings in enumerate(results)}, CODES)
    errors = dnl(table)

    with open(folder / "dnl.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "f_ghz", "dnl_lsb"])
        for coarse in range(CODES):
            error = f"{errors[coarse]:.4f}" if coarse < CODES - 1 else ""
            writer.writerow([coarse, f"{table[coarse] / 1e9:.6f}", error])

    print(f"dnl_max_lsb = {np.max(errors):.4f}")
    print(f"dnl_min_lsb = {np.min(errors):.4f}")
    print(f"dnl_max_code = {int(np.argmax(errors))}")
    print(f"dnl_min_code = {int(np.argmin(errors))}")
    print(f"dnl_lsb_mhz = {mean_step(table) / 1e6:.3f}")
    print(f"range = {ring_bench.RANGE_HELD}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, TableError) as failure:
        print(f"dnl failed: {failure}", file=sys.stderr)
        sys.exit(1)
