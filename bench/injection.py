import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
from model import measure, spice  # noqa: E402

CHAIN_GUESS = 1.2e-9
MAP_START = 2e-9
FREE_STOP = 13e-9
PERIODS_AFTER = 5
SKIP_PERIODS = 2
MAP_POINTS = 12
DENSE_SPAN = 200e-12
DENSE_POINTS = 7
LOCK_FIT = 60e-12
MAP_STEPS = 50
OFFSET_STEPS = 100
BRACKET = 40e-12
WIDENINGS = 3
BISECTIONS = 5
CHECK_CODES = (10, 117)


class Map:
    """Single injections into the ring, each a run from the same settled state."""

    def __init__(self, corner, folder, codes, state, period, steps, tag):
        self.corner = corner
        self.folder = folder
        self.codes = codes
        self.state = state
        self.period = period
        self.step = period / steps
        self.tag = tag
        self.level = corner["vdd"] / 2
        self.count = 0
        self.chain = CHAIN_GUESS
        free = self.run(None, FREE_STOP)
        self.free_falls = loop.fall_times(free, "v(xdut.inj)", self.level)
        self.free_rises = measure.edges(free["time"], free["v(xdut.inj)"], self.level, "rise")

    def run(self, ref_at, stop):
        self.count += 1
        name = f"{self.tag}_{self.count}"
        held = self.codes | {"inj_en": int(ref_at is not None), "rst_n": 1, "n10": self.corner["n10"]}
        body = loop.top(held, None)
        if ref_at is not None:
            body[body.index("vref ref_src 0 0")] = (
                f"vref ref_src 0 pwl(0 0 {ref_at:.6g} 0 {ref_at + 100e-12:.6g} {{vdd}})")
        body += loop.start_state(self.state, self.corner["vdd"])
        probes = ["v(xdut.inj)", "v(xdut.edge)", "v(early)", "v(hit)"]
        return loop.transient(self.corner, self.folder, name, body, stop, self.step, probes)

    def ref_for(self, offset, near):
        """Reference time near `near` whose edge sees the given offset."""
        edge = near + self.chain
        fall = self.free_falls[np.argmin(np.abs(self.free_falls - edge))]
        return fall - offset - self.chain

    def inject(self, ref_at):
        """Offset before the injection, the phase step it made and the sense flop's reading.

        The offset is the free ring's fall of inj nearest the edge, less the edge time, and
        the step is the mean shift of inj's later rises against the free run.
        """
        stop = ref_at + self.chain + (PERIODS_AFTER + 1) * self.period
        if stop > FREE_STOP:
            raise spice.SimulationError(f"{self.tag}: injection at {ref_at:.3g} s runs past the free run")
        table = self.run(ref_at, stop)
        edges = measure.edges(table["time"], table["v(xdut.edge)"], self.level, "rise")
        if edges.size != 1:
            raise spice.SimulationError(f"{self.tag}: expected one injection edge, found {edges.size}")
        edge = edges[0]
        self.chain = edge - ref_at
        rises = measure.edges(table["time"], table["v(xdut.inj)"], self.level, "rise")
        after = rises[rises > edge + SKIP_PERIODS * self.period]
        if after.size < 2:
            raise spice.SimulationError(f"{self.tag}: too few ring edges after the injection")
        free = np.array([self.free_rises[np.argmin(np.abs(self.free_rises - t))] for t in after])
        shift = float(np.mean(after - free))
        offset = float(self.free_falls[np.argmin(np.abs(self.free_falls - edge))] - edge)
        early, hit = loop.sense_decision(table, self.level)
        return offset, shift, early, hit


def settle(corner, folder, coarse, fine, trim, state, tag):
    """State and ring period at other codes, from a run restarted at a settled state."""
    step = 1 / (loop.SEARCH_STEPS * corner["n"] * loop.F_REF)
    table = loop.open_loop(corner, folder, f"{tag}_settle", loop.held_codes(coarse, fine, trim), loop.REFINE_STOP,
                           step, state, nodeset=False, snapshot=True)
    rises = measure.edges(table["time"], table["v(xdut.inj)"], corner["vdd"] / 2, "rise")
    period = float(np.mean(np.diff(rises[rises > loop.REFINE_SKIP])))
    return table["state"], period


def stable_point(offsets, shifts):
    """Offset where the shift falls through zero, interpolated."""
    found = [i for i in range(len(offsets) - 1) if shifts[i] > 0 >= shifts[i + 1]]
    if not found:
        raise spice.SimulationError("no stable point in the map")
    i = found[0]
    return offsets[i] + shifts[i] * (offsets[i + 1] - offsets[i]) / (shifts[i] - shifts[i + 1]), len(found)


def sense_offset(injection, lock):
    """Correction at the sense flop's decision point with injection on.

    The flop reads 1 (ring fast) when injection retarded the fall, so its reading flips
    at the stable point when the sense chain has no offset. A bisection on the reference
    time finds the flip, and the correction there is what the tracker would leave. The
    stable point moves with the fine code, so the bracket around the map's widens until
    both ends hit and read differently.
    """
    for widening in range(1, WIDENINGS + 1):
        low_ref = injection.ref_for(lock - widening * BRACKET, MAP_START)
        high_ref = injection.ref_for(lock + widening * BRACKET, MAP_START)
        low = injection.inject(low_ref)
        high = injection.inject(high_ref)
        if low[2] != high[2] and low[3] and high[3]:
            break
    else:
        raise spice.SimulationError(f"{injection.tag}: no flip of the sense flop within "
                                    f"{WIDENINGS * BRACKET * 1e12:.0f} ps of the stable point: {low} {high}")
    for _ in range(BISECTIONS):
        middle_ref = (low_ref + high_ref) / 2
        middle = injection.inject(middle_ref)
        if middle[2] == low[2]:
            low_ref, low = middle_ref, middle
        else:
            high_ref, high = middle_ref, middle
    return (low[1] + high[1]) / 2, abs(high[1] - low[1])


def main():
    corner = spice.corner()
    folder = corner["dir"]
    n = int(float(os.environ.get("SIGNOFF_NDIV", "10")))
    if n not in (8, 10):
        raise SystemExit(f"ndiv {n}: only 8 and 10")
    corner["n"] = n
    corner["n10"] = int(n == 10)

    reference = loop.reference_biases(corner, folder, n * loop.F_REF)
    coarse, fine, state, frequency, _ = loop.find_preset(corner, folder, n, reference)
    trim, _ = loop.find_trim(corner, folder, coarse, fine, state, 1 / (loop.SEARCH_STEPS * frequency))
    print(f"coarse = {coarse}")
    print(f"fine = {fine}")
    print(f"trim = {trim}")
    print(f"f_ring_ghz = {frequency / 1e9:.4f}")

    # map over a whole ring period, then densely around the stable point
    map_state, period = settle(corner, folder, coarse, fine, trim, state, "map")
    injection = Map(corner, folder, loop.held_codes(coarse, fine, trim), map_state, period, MAP_STEPS, "map")
    start = MAP_START
    points = [injection.inject(start + period * k / MAP_POINTS) for k in range(MAP_POINTS)]
    points.sort()
    lock, _ = stable_point([p[0] for p in points], [p[1] for p in points])
    points += [injection.inject(injection.ref_for(lock + d, start))
               for d in np.linspace(-DENSE_SPAN, DENSE_SPAN, DENSE_POINTS)]
    points.sort()
    offsets = np.array([p[0] for p in points])
    shifts = np.array([p[1] for p in points])
    lock, stable = stable_point(offsets, shifts)

    near = np.abs(offsets - lock) <= LOCK_FIT
    beta = -np.polyfit(offsets[near], shifts[near], 1)[0]
    inside = np.abs(offsets - lock) <= DENSE_SPAN
    monotonic = bool(np.all(np.diff(offsets[inside] + shifts[inside]) > 0))
    hold = float(np.max(np.abs(shifts)))

    with open(folder / "injection_map.csv", "w") as handle:
        handle.write("offset_ps,shift_ps,early,hit\n")
        for offset, shift, early, hit in points:
            handle.write(f"{offset * 1e12:.3f},{shift * 1e12:.3f},{early},{hit}\n")

    print(f"lock_offset_ps = {lock * 1e12:.2f}")
    print(f"beta = {beta:.4f}")
    print(f"hold_ps = {hold * 1e12:.2f}")
    print(f"map_monotonic = {int(monotonic and stable == 1)}")

    # trimmed decision point against the stable point, at both ends of the fine range
    for code in CHECK_CODES:
        codes = loop.held_codes(coarse, code, trim)
        check_state, check_period = settle(corner, folder, coarse, code, trim, state, f"fine{code}")
        check = Map(corner, folder, codes, check_state, check_period, OFFSET_STEPS, f"fine{code}")
        offset, spread = sense_offset(check, lock)
        print(f"fine_{code}_bracket_ps = {spread * 1e12:.2f}")
        print(f"sense_offset_ps = {offset * 1e12:.2f}")

    print(f"bench_timepoints = {sum(run['timepoints'] for run in loop.RUNS.values())}")
    print(f"bench_seconds = {sum(run['seconds'] for run in loop.RUNS.values()):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as failure:
        print(f"injection failed: {failure}", file=sys.stderr)
        sys.exit(1)
