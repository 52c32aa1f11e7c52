import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench.tuning import CODE_NETS, RANGE_HELD, RANGE_NETS, bench_body, code_levels  # noqa: E402
from bench.lib import measure, spice  # noqa: E402

# Each run skips SETTLE rising edges of ph1 while the bias lines find their level, then
# times COUNT whole cycles. Its stop time lets a ring at the slower frequency finish
# them, and its time step gives STEPS_PER_CYCLE at the faster one. A ring below the
# slower frequency fails the run. The extreme codes are those of the extreme ranges, as in
# the tuning bench; range 2's ends are printed beside them.
SETTLE = 8
COUNT = 8
STEPS_PER_CYCLE = 50
RUNS = {
    "f_high_ghz": (31, 127, 3, 0.9e9, 2.6e9),
    "f_low_ghz": (0, 0, 0, 0.25e9, 0.7e9),
    "f_high_r2_ghz": (31, 127, RANGE_HELD, 0.9e9, 1.8e9),
    "f_low_r2_ghz": (0, 0, RANGE_HELD, 0.5e9, 1.0e9),
}
JUDGED = ("f_high_ghz", "f_low_ghz")

# ph0 and the replica's node as the extraction names them
MATCHED = ("ph0", "xring_rep")

# The netlist signed off is Magic's with its parallel fingers merged. Each run simulates
# Magic's own beside it, under the same solver, and the two may differ by MERGE_LIMIT.
MAGIC = spice.ROOT / "build/extracted/ring_core.spice"
MERGE_LIMIT = 1e-3

# The divider run puts the divider on divider_clock in place of the kit inverter, at N = 10 and
# the codes of 1.0 GHz at tt (range 2, coarse 19, fine 87), and reads from DIVIDER_START, once
# the ring and the divider's count have settled, DIVIDER_PERIODS periods of div. Each ring cycle
# between ph1's rises must hold a full swing of divider_clock, and each period of div N cycles.
DIVIDER_CODES = (19, 87, RANGE_HELD)
DIVIDER_N = 10
DIVIDER_RELEASE = 2e-9
DIVIDER_START = 15e-9
DIVIDER_PERIODS = 3
DIVIDER_SLOWER = 0.7e9
DIVIDER_FASTER = 1.4e9
DIVIDER_STEPS_PER_CYCLE = 30
DIVIDER_LOAD = "xdivider_load "


class CountError(ValueError):
    pass


class WiringError(ValueError):
    pass


class MergeError(ValueError):
    pass


class DividerError(ValueError):
    pass


def cycles_frequency(edges, settle, count):
    """Frequency over count whole cycles after the first settle edges."""
    edges = np.asarray(edges, dtype=float)
    if settle < 0 or count < 1:
        raise CountError(f"settle {settle} and count {count}: need settle >= 0 and count >= 1")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise CountError("edges: not a finite list of times")
    if edges.size < settle + count + 1:
        raise CountError(f"edges: {edges.size} found, {settle + count + 1} needed")
    if np.any(np.diff(edges) <= 0):
        raise CountError("edges: not rising in time")
    return count / (edges[settle + count] - edges[settle])


def read_edges(path, vdd):
    """The rising edges of ph1 in one run's table."""
    table = spice.read_table(path, ["time", "v(ph1)"])
    return measure.edges(table["time"], table["v(ph1)"], vdd / 2, "rise")


def read_frequency(path, vdd):
    """ph1's frequency in one run's table, over COUNT cycles after SETTLE."""
    return cycles_frequency(read_edges(path, vdd), SETTLE, COUNT)


def wiring(path, nets):
    """Extracted wiring capacitance on each net, its coupling to other nets included; None if not extracted."""
    totals = dict.fromkeys(nets, 0.0)
    found = dict.fromkeys(nets, 0)
    capacitors = 0
    for line in Path(path).read_text().lower().splitlines():
        words = line.split()
        if not words or not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"{path}: capacitor without value: {line}")
        try:
            value = float(words[3])
        except ValueError:
            raise WiringError(f"{path}: capacitor with a garbled value: {line}") from None
        capacitors += 1
        for net in set(words[1:3]) & set(nets):
            totals[net] += value
            found[net] += 1
    if capacitors == 0:
        return None
    missing = [net for net in nets if found[net] == 0]
    if missing:
        raise WiringError(f"{path}: no wiring capacitance on {', '.join(missing)}")
    return totals


def cycle_swing(time, volts, cycle_edges):
    """The smallest peak-to-peak swing of volts within one whole cycle between successive edges."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    cycle_edges = np.asarray(cycle_edges, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or not np.all(np.isfinite(time)) \
            or not np.all(np.isfinite(volts)):
        raise DividerError("waveform: not two finite series of one length")
    if cycle_edges.ndim != 1 or cycle_edges.size < 2 or not np.all(np.isfinite(cycle_edges)):
        raise DividerError("cycle edges: fewer than two finite times")
    if np.any(np.diff(cycle_edges) <= 0) or np.any(np.diff(time) < 0):
        raise DividerError("cycle edges or time: not rising")
    if cycle_edges[0] < time[0] or cycle_edges[-1] > time[-1]:
        raise DividerError("cycle edges: outside the waveform")
    swings = []
    for start, stop in zip(cycle_edges[:-1], cycle_edges[1:]):
        inside = volts[(time >= start) & (time < stop)]
        if inside.size < 8:
            raise DividerError(f"cycle from {start:.4g} s: {inside.size} samples, 8 needed")
        swings.append(inside.max() - inside.min())
    return min(swings)


def divider_count(ring_edges, divider_edges, n):
    """Ring cycles in the period of the divider's output farthest from n.

    Each period between two divider edges counts the ring's edges from the first up to the
    second. A part of a period that the read window cuts, before the first divider edge or
    after the last, counts only where it already holds more than n cycles, and a window
    without a divider edge is one period as long as the window, since the divider did not
    end its period there.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if n < 1 or ring_edges.ndim != 1 or divider_edges.ndim != 1:
        raise CountError(f"count {n}: edges not two lists, or count below 1")
    if not np.all(np.isfinite(ring_edges)) or not np.all(np.isfinite(divider_edges)):
        raise CountError("edges: not finite")
    if np.any(np.diff(ring_edges) <= 0) or np.any(np.diff(divider_edges) <= 0):
        raise CountError("edges: not rising in time")
    if ring_edges.size < 2 * n + 1:
        raise CountError(f"ring edges: {ring_edges.size} in the window, {2 * n + 1} needed")
    inside = divider_edges[(divider_edges >= ring_edges[0]) & (divider_edges <= ring_edges[-1])]
    bounds = np.concatenate([[ring_edges[0]], inside, [np.nextafter(ring_edges[-1], np.inf)]])
    counts = np.diff(np.searchsorted(ring_edges, bounds, side="left"))
    whole = list(counts[1:-1])
    cut = [count for count in (counts[0], counts[-1]) if count > n]
    if inside.size == 0:
        cut = [int(counts[0])]
    found = whole + cut
    return int(max(found, key=lambda count: abs(count - n)))


def read_divider(path, vdd):
    """divider_clock's smallest swing over the ring's cycles, in parts of vdd, the ring cycles
    per period of div farthest from DIVIDER_N, and the ring's frequency, over the read window."""
    table = spice.read_table(path, ["time", "v(ph1)", "v(divider_clock)", "v(div)"])
    time = table["time"]
    window = time >= DIVIDER_START
    if not np.any(window) or time[-1] <= DIVIDER_START:
        raise DividerError(f"{path}: ends before {DIVIDER_START:g} s")
    ring = measure.edges(time[window], table["v(ph1)"][window], vdd / 2, "rise")
    needed = DIVIDER_PERIODS * DIVIDER_N + 1
    if ring.size < needed:
        raise CountError(f"{path}: {ring.size} rises of ph1 after {DIVIDER_START:g} s, {needed} needed")
    ring = ring[:needed]
    swing = cycle_swing(time, table["v(divider_clock)"], ring) / vdd
    div = table["v(div)"]
    if np.any((div[window][:-1] < vdd / 2) & (div[window][1:] >= vdd / 2)):
        divider = measure.edges(time[window], div[window], vdd / 2, "rise")
    else:
        divider = np.array([])
    count = divider_count(ring, divider, DIVIDER_N)
    return swing, count, DIVIDER_PERIODS * DIVIDER_N / (ring[-1] - ring[0])


def divider_body(corner):
    """The core bench's circuit with the divider on divider_clock in place of the kit inverter."""
    body = bench_body(corner)
    loads = [line for line in body if line.startswith(DIVIDER_LOAD)]
    if len(loads) != 1:
        raise DividerError(f"bench body: {len(loads)} lines of {DIVIDER_LOAD.strip()}, 1 expected")
    vdd = corner["vdd"]
    return [line for line in body if not line.startswith(DIVIDER_LOAD)] + [
        "",
        f"* the divider on divider_clock at N = {DIVIDER_N}, out of reset after {DIVIDER_RELEASE * 1e9:g} ns",
        f"vn10 n10 0 {vdd}",
        f"vrst rst_n 0 pwl(0 0 {DIVIDER_RELEASE:.4g} 0 {DIVIDER_RELEASE + 50e-12:.4g} {vdd})",
        "xdivider divider_clock n10 rst_n div js0 js1 js2 js3 js4 vdd_bench 0 divider",
    ]


def simulate_divider(corner, folder):
    """divider_clock's swing, the divider's count and the ring's frequency, with the divider as load."""
    coarse, fine, range_code = DIVIDER_CODES
    levels = code_levels(coarse, fine, corner["vdd"], range_code)
    step = 1 / (DIVIDER_FASTER * DIVIDER_STEPS_PER_CYCLE)
    stop = DIVIDER_START + (DIVIDER_PERIODS * DIVIDER_N + 2) / DIVIDER_SLOWER
    lines = [".control", "option method=trap", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9",
             *[f"alter @v{net}[pwl] = [ 0 {levels[net]:.6g} ]" for net in CODE_NETS + RANGE_NETS],
             f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
             "wrdata divider.txt v(ph1) v(divider_clock) v(div)",
             ".endc"]
    text = spice.deck("drawn ring core with the divider", "\n".join(divider_body(corner) + [""] + lines),
                      corner, includes=("spice/divider.sp",))
    spice.run(text, folder, "divider")
    return read_divider(folder / "divider.txt", corner["vdd"])


def control(corner, coarse, fine, range_code, slower, faster, name):
    levels = code_levels(coarse, fine, corner["vdd"], range_code)
    step = 1 / (faster * STEPS_PER_CYCLE)
    stop = (SETTLE + COUNT + 2) / slower
    return [
        *[f"alter @v{net}[pwl] = [ 0 {levels[net]:.6g} ]" for net in CODE_NETS + RANGE_NETS],
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {name}.txt v(ph1)",
        "destroy all",
    ]


def merge_difference(merged, magic):
    """Relative difference of the merged netlist's frequency from Magic's."""
    if not merged > 0 or not magic > 0:
        raise MergeError(f"frequencies {merged} and {magic}: not both positive")
    return merged / magic - 1


def simulate(corner, folder, names=tuple(RUNS)):
    """The named extreme codes on the corner's netlist under KLU: {figure: Hz} and seconds taken."""
    lines = [".control", "option method=trap", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9"]
    for name in names:
        lines += control(corner, *RUNS[name], name)
    lines.append(".endc")
    text = spice.deck("drawn ring core alone", "\n".join(bench_body(corner) + [""] + lines), corner)
    started = time.monotonic()
    spice.run(text, folder, "core")
    seconds = time.monotonic() - started
    return {name: read_frequency(folder / f"{name}.txt", corner["vdd"]) for name in names}, seconds


def main():
    corner = spice.corner()
    folder = corner["dir"]
    frequencies, seconds = simulate(corner, folder)
    for name, frequency in frequencies.items():
        print(f"{name} = {frequency / 1e9:.4f}")

    swing, count, divider_frequency = simulate_divider(corner, folder)
    print(f"divider_run_ghz = {divider_frequency / 1e9:.4f}")
    print(f"divider_clock_swing = {swing:.4f}")
    print(f"divider_count = {count}")

    matched = wiring(corner["netlist"], MATCHED)
    if matched is None:
        print(f"ph0 and replica wiring: {corner['netlist']} carries no extracted capacitance")
        print("merged against Magic's netlist: not compared on the schematic")
        return
    ph0, replica = (matched[net] * 1e15 for net in MATCHED)
    print(f"ph0_wiring_ff = {ph0:.2f}")
    print(f"replica_wiring_ff = {replica:.2f}")
    print(f"replica_minus_ph0_wiring_ff = {replica - ph0:.2f}")

    # Magic's own netlist beside the merged one
    if not MAGIC.is_file():
        raise MergeError(f"{MAGIC} is missing: run 'signoff extract signoff/ring_core.toml ring_core'")
    magic, magic_seconds = simulate(dict(corner, netlist=MAGIC), folder / "magic", JUDGED)
    print(f"simulation time in seconds: {seconds:.1f} on {corner['netlist']}, "
          f"{magic_seconds:.1f} on {MAGIC}")
    wide = []
    for name in JUDGED:
        figure = name.removesuffix("_ghz")
        difference = merge_difference(frequencies[name], magic[name])
        print(f"{figure}_magic_ghz = {magic[name] / 1e9:.4f}")
        print(f"{figure}_merge_difference_pct = {difference * 100:.4f}")
        if abs(difference) > MERGE_LIMIT:
            wide.append(f"{figure} {difference * 100:+.4f} %")
    if wide:
        raise MergeError(f"merged netlist differs from Magic's by more than {MERGE_LIMIT * 100:g} %: "
                         + ", ".join(wide))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, CountError, WiringError,
            MergeError, DividerError) as failure:
        print(f"core failed: {failure}", file=sys.stderr)
        sys.exit(1)
