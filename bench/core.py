import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench.tuning import CODE_NETS, bench_body, code_levels  # noqa: E402
from bench.lib import measure, spice  # noqa: E402

# Each run skips SETTLE rising edges of ph1 while the bias lines find their level, then
# times COUNT whole cycles. Its stop time lets a ring at the slower frequency finish
# them, and its time step gives STEPS_PER_CYCLE at the faster one. A ring below the
# slower frequency fails the run.
SETTLE = 8
COUNT = 8
STEPS_PER_CYCLE = 50
RUNS = {
    "f_high_ghz": (31, 127, 0.9e9, 1.6e9),
    "f_low_ghz": (0, 0, 0.4e9, 0.6e9),
}

# ph0 and the replica's node as the extraction names them
MATCHED = ("ph0", "xring_rep")


class CountError(ValueError):
    pass


class WiringError(ValueError):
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


def control(corner, coarse, fine, slower, faster, name):
    levels = code_levels(coarse, fine, corner["vdd"])
    step = 1 / (faster * STEPS_PER_CYCLE)
    stop = (SETTLE + COUNT + 2) / slower
    return [
        *[f"alter @v{net}[pwl] = [ 0 {levels[net]:.6g} ]" for net in CODE_NETS],
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {name}.txt v(ph1)",
        "destroy all",
    ]


def main():
    corner = spice.corner()
    folder = corner["dir"]
    lines = [".control", "option method=trap", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9"]
    for name, run in RUNS.items():
        lines += control(corner, *run, name)
    lines.append(".endc")
    text = spice.deck("drawn ring core alone", "\n".join(bench_body(corner) + [""] + lines), corner)
    spice.run(text, folder, "core")

    for name in RUNS:
        print(f"{name} = {read_frequency(folder / f'{name}.txt', corner['vdd']) / 1e9:.4f}")

    matched = wiring(corner["netlist"], MATCHED)
    if matched is None:
        print(f"ph0 and replica wiring: {corner['netlist']} carries no extracted capacitance")
    else:
        ph0, replica = (matched[net] * 1e15 for net in MATCHED)
        print(f"ph0_wiring_ff = {ph0:.2f}")
        print(f"replica_wiring_ff = {replica:.2f}")
        print(f"replica_minus_ph0_wiring_ff = {replica - ph0:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, CountError, WiringError) as failure:
        print(f"core failed: {failure}", file=sys.stderr)
        sys.exit(1)
