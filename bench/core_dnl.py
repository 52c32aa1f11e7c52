"""Coarse DNL of the drawn ring core: every band of every range at fine 0, each read settled.

Each band runs from its own operating point, where the DAC's bias lines start at their held
level, and is read once the ring's period has settled. The DNL of each range follows from its
32 bands as in the tuning bench, DNL(k) = (f(k + 1) - f(k)) / mean step - 1, the mean step
taken end to end.
"""
import csv
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench.core import CountError, cycles_frequency, read_edges  # noqa: E402
from bench.lib import measure, spice  # noqa: E402
from bench.lib.bands import fastest  # noqa: E402
from bench.lib.tuning import TableError, range_dnl_at  # noqa: E402
from bench.tuning import CODE_NETS, OPTIONS, RANGE_NETS, RANGES, bench_body, code_levels  # noqa: E402

CODES = 32
FINE = 0

# From its operating point the ring's period comes within 1.5e-4 of its settled value by the
# tenth cycle at ss_1v14_125c in range 2, at 100 steps a cycle, and rises by 1e-4 more over the
# next eight. Bands next to one another settle alike, so what is left moves their step by less
# than 0.01 LSB. Each band skips SETTLE rising edges of ph1 and reads COUNT cycles. At about 31
# steps a cycle an edge lands up to 1.3 ps off as it slides along the time grid (range 0 at
# ff_1v26_m40c), and where a period holds a whole number of steps and a half, successive
# periods alternate; so eight cycles read within about 2.6e-4, and two halves of four cycles of
# a settled ring read up to 1.2e-3 apart. The halves must agree within SETTLED, which passes
# that wander and fails a band whose period still moves by more.
SETTLE = 10
COUNT = 8
SETTLED = 2e-3

# Bands run from the top band down. Each takes its time step from the band above, and the top
# band from the probe, at STEPS_PER_CYCLE a cycle of it, so every band runs at about the same
# steps a cycle and the solver's error, which lengthens the period by about 0.3 % at 31 steps a
# cycle against 100, is nearly the same in every band and leaves their steps. With the top
# band at 7 % more steps a cycle than the rest, range 3's last step read 0.1 LSB off at
# ss_1v14_125c, where a step is 0.55 %. At 22 steps a cycle the period read
# a further 0.3 % long and wandered by 1e-3 from cycle to cycle as the edges slid along the
# time grid. Each run lasts long enough for a band up to SPREAD under the band above it, twice
# the largest coarse step; a band outside fails the run.
STEPS_PER_CYCLE = 30
SPREAD = 0.05
TAIL = 0.5

# The top band is first found by a short probe, read over PROBE_COUNT cycles after
# PROBE_SETTLE, at a step taken from the schematic's bound on the band and a run long enough
# for a band down to PROBE_FLOOR of that bound; the drawn core runs at about 0.4 of it at
# ss_1v14_125c.
PROBE_SETTLE = 2
PROBE_COUNT = 3
PROBE_FLOOR = 0.25

# The ranges are read in two ngspice processes at once, each on one thread; a band costs
# about the same in every range, since each runs the same cycles at the same steps a cycle.
SESSIONS = ((0, 1), (2, 3))
SESSION_TIMEOUT = 7200


class NotSettled(ValueError):
    pass


def settled_frequency(edges, settle, count, tolerance):
    """Frequency over count cycles after settle edges, whose two halves agree within tolerance."""
    if count < 2 or count % 2:
        raise CountError(f"count {count}: need an even count of at least 2")
    half = count // 2
    first = cycles_frequency(edges, settle, half)
    second = cycles_frequency(edges, settle + half, half)
    if abs(second / first - 1) > tolerance:
        raise NotSettled(f"halves read {first / 1e9:.6f} and {second / 1e9:.6f} GHz, "
                         f"{abs(second / first - 1):.2e} apart, more than {tolerance:g}")
    return cycles_frequency(edges, settle, count)


def run_lines(corner, coarse, range_code, step, stop, name):
    levels = code_levels(coarse, FINE, corner["vdd"], range_code)
    return [
        *[f"alter @v{net}[pwl] = [ 0 {levels[net]:.6g} ]" for net in CODE_NETS + RANGE_NETS],
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {name}.txt v(ph1)",
        "destroy all",
    ]


class Core(spice.Session):
    """One ngspice process that runs the drawn core at one band after another."""

    def __init__(self, corner, folder, name):
        body = bench_body(corner, buffered=False)
        text = spice.deck("drawn ring core, coarse DNL", "\n".join(body + ["", ".control", *OPTIONS, ".endc"]),
                          corner)
        super().__init__(text, folder, name, SESSION_TIMEOUT)
        self.corner = corner

    def edges(self, coarse, range_code, step, stop):
        name = f"r{range_code}_c{coarse}"
        self.command(run_lines(self.corner, coarse, range_code, step, stop, name))
        return read_edges(self.folder / f"{name}.txt", self.corner["vdd"])


class Stopped(RuntimeError):
    pass


def read_range(core, range_code, stop_all):
    """The settled frequency of each of a range's bands at fine 0, band 0 first; stops before
    each band once stop_all is set."""
    bound = fastest(CODES - 1, range_code)
    probe_edges = core.edges(CODES - 1, range_code, 1 / (bound * STEPS_PER_CYCLE),
                             (PROBE_SETTLE + PROBE_COUNT + TAIL) / (PROBE_FLOOR * bound))
    above = cycles_frequency(probe_edges, PROBE_SETTLE, PROBE_COUNT)
    frequencies = []
    for coarse in reversed(range(CODES)):
        if stop_all.is_set():
            raise Stopped(f"range {range_code}: stopped at band {coarse}, since another range failed")
        step = 1 / (above * STEPS_PER_CYCLE)
        stop = (SETTLE + COUNT + TAIL) / (above * (1 - SPREAD))
        try:
            frequency = settled_frequency(core.edges(coarse, range_code, step, stop), SETTLE, COUNT, SETTLED)
        except (CountError, NotSettled) as failure:
            raise type(failure)(f"range {range_code}, band {coarse}: {failure}") from None
        frequencies.append(frequency)
        above = frequency
    return np.array(frequencies[::-1])


def read_ranges(corner, folder, range_codes, name, stop_all):
    """Each listed range's bands, in one ngspice process; a failure sets stop_all, so that the
    other processes stop too."""
    try:
        core = Core(corner, Path(folder), name)
        try:
            return {range_code: read_range(core, range_code, stop_all) for range_code in range_codes}
        finally:
            core.close()
    except BaseException:
        stop_all.set()
        raise


def main():
    corner = spice.corner()
    folder = corner["dir"]
    stop_all = threading.Event()
    with ThreadPoolExecutor(len(SESSIONS)) as pool:
        runs = [pool.submit(read_ranges, corner, folder, ranges, f"core_dnl_{index}", stop_all)
                for index, ranges in enumerate(SESSIONS)]
        wait(runs, return_when=FIRST_EXCEPTION)
    failures = [run.exception() for run in runs if run.exception() is not None]
    first = [failure for failure in failures if not isinstance(failure, Stopped)] or failures
    if first:
        raise first[0]
    parts = [run.result() for run in runs]
    read = {range_code: frequencies for part in parts for range_code, frequencies in part.items()}
    if sorted(read) != list(range(RANGES)):
        raise TableError(f"ranges read: {sorted(read)}, expected 0 to {RANGES - 1}")

    bands = np.array([read[range_code] for range_code in range(RANGES)])
    with open(folder / "core_dnl.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "coarse", "fine", "f_ghz"])
        for range_code, frequencies in enumerate(bands):
            writer.writerows([range_code, coarse, FINE, f"{frequency / 1e9:.6f}"]
                             for coarse, frequency in enumerate(frequencies))

    linearity = range_dnl_at(bands)
    for side in ("max", "min"):
        range_code, code = linearity[f"{side}_at"]
        print(f"dnl_{side}_lsb = {linearity[side]:.4f}")
        print(f"dnl_{side}_range = {range_code}")
        print(f"dnl_{side}_code = {code}")
    for range_code, (frequencies, each) in enumerate(zip(bands, linearity["ranges"])):
        print(f"dnl_r{range_code}_max_lsb = {each['max']:.4f}")
        print(f"dnl_r{range_code}_min_lsb = {each['min']:.4f}")
        print(f"f_low_r{range_code}_ghz = {frequencies[0] / 1e9:.4f}")
        print(f"f_high_r{range_code}_ghz = {frequencies[-1] / 1e9:.4f}")

if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, CountError, NotSettled, TableError,
            Stopped) as failure:
        print(f"core_dnl failed: {failure}", file=sys.stderr)
        sys.exit(1)
