import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import injection  # noqa: E402
import ip  # noqa: E402
import loop  # noqa: E402
from bench.lib import measure, spice  # noqa: E402
from model import cycle, rtl_lock  # noqa: E402

CYCLES_AFTER = 40
LADDER = (2e-3, 5e-3, 10e-3, 20e-3)
SIGNS = (-1, 1)
STEP_EDGE = 1e-9

# the step comes two read cycles into the run in lock, 3 ns after its reference edge, once
# that edge's injection and decision are over
PRE_CYCLES = 2
STEP_AFTER_EDGE = 3e-9


class SearchError(ValueError):
    pass


def holds(hits, counts, first, n, cycles=CYCLES_AFTER):
    """Whether every injection from reference edge `first` on hits and every reference cycle from
    the one before it counts n, over `cycles` cycles: (held, what failed first).

    hits[k] is the sense's hit after reference edge k, counts[k] the ring's edges from
    reference edge k to k + 1, both as the loop bench reads them. A run too short for the
    cycles asked, or a garbled read, raises.
    """
    hits, counts = np.asarray(hits), np.asarray(counts)
    if hits.ndim != 1 or counts.ndim != 1:
        raise SearchError("hits and counts: one value a cycle")
    if not np.isin(hits, (0, 1)).all():
        raise SearchError(f"hits: not 0 or 1: {hits}")
    if counts.size and (not np.issubdtype(counts.dtype, np.number) or np.any(counts != np.round(counts))):
        raise SearchError(f"counts: not whole ring cycles: {counts}")
    if first < 1:
        raise SearchError(f"first: {first}, the step must follow a reference edge")
    if hits.size < first + cycles or counts.size < first - 1 + cycles + 1:
        raise SearchError(f"{hits.size} hits and {counts.size} counts, {cycles} cycles from {first} needed")
    for k in range(first - 1, first + cycles):
        if counts[k] != n:
            return False, f"count {int(counts[k])} in cycle {k - first + 1} after the step"
        if k >= first and not hits[k]:
            return False, f"miss in cycle {k - first + 1} after the step"
    return True, ""


def next_size(results, ladder=LADDER):
    """The next step size of one sign: up the ladder while the loop holds, then one bisection
    between the largest that held and the first that lost it; None when the search is done.

    results maps each size run so far to whether it held.
    """
    for size, held in results.items():
        if not isinstance(held, (bool, np.bool_)):
            raise SearchError(f"result at {size}: {held!r} is not held or lost")
    ladder_run = [size for size in ladder if size in results]
    if ladder_run != list(ladder[:len(ladder_run)]):
        raise SearchError(f"ladder run out of order: {sorted(results)}")
    lost = [size for size in ladder_run if not results[size]]
    if not lost:
        return None if len(ladder_run) == len(ladder) else ladder[len(ladder_run)]
    first_lost = lost[0]
    if ladder_run[-1] != first_lost:
        raise SearchError(f"ladder run past its first loss at {first_lost}: {sorted(results)}")
    below = [size for size in ladder_run if results[size]]
    middle = round(((below[-1] if below else 0.0) + first_lost) / 2, 4)
    extra = set(results) - set(ladder_run)
    if extra - {middle}:
        raise SearchError(f"sizes off the search: {sorted(extra - {middle})}")
    return None if middle in results else middle


def outcome(results, ladder=LADDER):
    """Largest size that held and the smallest larger one that lost it, None where there is none."""
    if next_size(results, ladder) is not None:
        raise SearchError(f"search not finished: {sorted(results)}")
    held = [size for size, kept in results.items() if kept]
    largest = max(held) if held else None
    lost = [size for size, kept in results.items() if not kept and (largest is None or size > largest)]
    return largest, (min(lost) if lost else None)


# the ring core's own supply source, on the board side of its pin
SOURCE = "vring"
BOARD = "v(vdd_ring_board)"


def supply_line(at, size, edge=STEP_EDGE):
    """The ring core's supply source, stepped by size volts over edge from time at."""
    return f"{SOURCE} vdd_ring_board 0 pwl(0 {{vdd}} {at:.6g} {{vdd}} {at + edge:.6g} {{vdd{size:+.5f}}})"


def run_name(sign, size):
    return f"step_{'up' if sign > 0 else 'down'}_{size * 1e3:g}mv".replace(".", "p")


def stepped(corner, folder, prepared, sign, size, at, first, read_cycles):
    """One run in lock with the supply stepped; each run in its own folder, since the loop's
    run copies the logic image into its folder and two runs go at once."""
    name = run_name(sign, size)
    own = Path(folder) / name
    own.mkdir(parents=True, exist_ok=True)
    result = loop.run_in_lock(corner, own, prepared, name, read_cycles, extra=[supply_line(at, sign * size)],
                              probes=[BOARD])
    table = result["table"]
    before = np.interp(at - 1e-9, table["time"], table[BOARD])
    after = table[BOARD][-1]
    if abs(before - corner["vdd"]) > 1e-4 or abs(after - corner["vdd"] - sign * size) > 1e-4:
        raise SearchError(f"{name}: the supply reads {before:.5f} V before the step and {after:.5f} V after")
    held, failed = holds(result["run"]["hits"], result["run"]["counts"], first, prepared["n"])
    return {"sign": sign, "size": size, "held": held, "failed": failed, "name": name,
            "loop_held": result["figures"]["held"], "dj": result["figures"]["dj"]}


def main():
    corner = spice.corner()
    folder = corner["dir"]
    n = int(float(os.environ.get("SIGNOFF_NDIV", "10")))
    if n not in (8, 10):
        raise SystemExit(f"ndiv {n}: only 8 and 10")
    prepared = loop.prepare(corner, folder, n, across=False)
    loop.save_prepared(folder / "prepared.json", prepared)

    step_edge = loop.LEAD_CYCLES + loop.SETTLE_LEAD + PRE_CYCLES
    at = prepared["ref_start"] + step_edge * ip.T_REF + STEP_AFTER_EDGE
    first = step_edge + 1
    read_cycles = PRE_CYCLES + 1 + CYCLES_AFTER
    results = {sign: {} for sign in SIGNS}
    records = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        while True:
            wanted = [(sign, size) for sign in SIGNS if (size := next_size(results[sign])) is not None]
            if not wanted:
                break
            done = pool.map(lambda item: stepped(corner, folder, prepared, *item, at, first, read_cycles), wanted)
            for record in done:
                results[record["sign"]][record["size"]] = record["held"]
                records.append(record)
                print(f"{record['name']}_held = {int(record['held'])}")

    with open(folder / "supply_step.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "step_mv", "held", "failed", "loop_held", "dj_ps"])
        for record in records:
            writer.writerow([record["name"], f"{record['sign'] * record['size'] * 1e3:g}", int(record["held"]),
                             record["failed"], int(record["loop_held"]), f"{record['dj'] * 1e12:.2f}"])

    for sign in SIGNS:
        side = "up" if sign > 0 else "down"
        largest, lost = outcome(results[sign])
        print(f"step_{side}_held_mv = {0 if largest is None else largest * 1e3:g}")
        if lost is not None:
            print(f"step_{side}_lost_mv = {lost * 1e3:g}")
        print(f"step_{side}_all_held = {int(lost is None)}")
    print(f"step_edge_ns = {STEP_EDGE * 1e9:g}")
    print(f"step_cycles_after = {CYCLES_AFTER}")
    print(f"step_runs = {len(records)}")
    for record in records:
        if not record["held"]:
            print(f"{record['name']}: {record['failed']}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, injection.MapError, cycle.PlantError,
            rtl_lock.LogicError, SearchError) as failure:
        print(f"supply step failed: {failure}", file=sys.stderr)
        sys.exit(1)
