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
# slower frequency fails the run. The rows judge range 2, as the other benches hold it;
# the extreme codes of ranges 3 and 0 are printed beside it.
SETTLE = 8
COUNT = 8
STEPS_PER_CYCLE = 50
RUNS = {
    "f_high_ghz": (31, 127, RANGE_HELD, 0.9e9, 1.6e9),
    "f_low_ghz": (0, 0, RANGE_HELD, 0.4e9, 0.6e9),
    "f_high_r3_ghz": (31, 127, 3, 0.9e9, 2.6e9),
    "f_low_r0_ghz": (0, 0, 0, 0.25e9, 0.5e9),
}
JUDGED = ("f_high_ghz", "f_low_ghz")

# ph0 and the replica's node as the extraction names them
MATCHED = ("ph0", "xring_rep")

# The netlist signed off is Magic's with its parallel fingers merged. Each run simulates
# Magic's own beside it, under the same solver, and the two may differ by MERGE_LIMIT.
MAGIC = spice.ROOT / "build/extracted/ring_core.spice"
MERGE_LIMIT = 1e-3


class CountError(ValueError):
    pass


class WiringError(ValueError):
    pass


class MergeError(ValueError):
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


def read_frequency(path, vdd):
    """ph1's frequency in one run's table, over COUNT cycles after SETTLE."""
    table = spice.read_table(path, ["time", "v(ph1)"])
    rising = measure.edges(table["time"], table["v(ph1)"], vdd / 2, "rise")
    return cycles_frequency(rising, SETTLE, COUNT)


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
            MergeError) as failure:
        print(f"core failed: {failure}", file=sys.stderr)
        sys.exit(1)
