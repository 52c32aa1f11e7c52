import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import tuning as ring_bench  # noqa: E402
from bench.lib import measure, spice  # noqa: E402
from bench.lib.tuning import TableError, settle_time, start_time  # noqa: E402

FINE_MID = 64

# Coarse 15 to 16 and back at fine mid-scale: the carry through every bit of the DAC, whose
# unit switches all toggle at once. The ring first settles from its start for STEP_AT.
STEP_CODES = (15, 16, 15)
STEP_AT = 40e-9
STEP_SPAN = 150e-9
FINAL_SPAN = 30e-9
TOLERANCE = 5e-4
AVERAGE = 4

# Supply ramp from zero through the source's resistance, with the codes at zero as after a
# reset; the start counts from 90 % of vdd. The reference's loop (pref, nr, rs) does not see
# nbias, so the DAC runs alone: with the ring core oscillating the same 1.5 us took five
# minutes and v(rs) followed the same path, apart from the ring's ripple through the source.
RAMP = 100e-9
SOURCE_OHMS = 2
START_STOP = 1.5e-6
START_STEP = 1e-9
START_TOLERANCE = 0.01


def settle_deck(corner):
    vdd = corner["vdd"]
    switches = [STEP_AT, STEP_AT + STEP_SPAN]
    levels = [ring_bench.code_levels(coarse, FINE_MID, vdd) for coarse in STEP_CODES]
    step = 1 / (ring_bench.fastest(max(STEP_CODES)) * ring_bench.STEPS_PER_CYCLE)
    stop = STEP_AT + 2 * STEP_SPAN
    control = [".control", "option method=trap", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for net in ring_bench.CODE_NETS:
        wave = ring_bench.level_wave([level[net] for level in levels], switches)
        control.append(f"alter @v{net}[pwl] = [ {wave} ]")
    control += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", "wrdata settle.txt v(ph1)", ".endc"]
    body = ring_bench.bench_body(corner) + [""] + control
    return spice.deck("ring core, coarse step settling", "\n".join(body), corner,
                      includes=["spice/ring_core.sp"]), switches


def start_deck(corner):
    """The start deck and the node of the reference's resistor that it writes."""
    vdd = corner["vdd"]
    supply = [
        "* supply ramp through the source's resistance, code buffers on the same rail",
        f"vsupply supply 0 pwl(0 0 {RAMP:.4g} {vdd})",
        f"rsupply supply vdd_core {SOURCE_OHMS}",
        "vbench vdd_bench vdd_core 0",
    ]
    if not spice.defines(corner["netlist"], "coarse_dac"):
        return core_start_deck(corner, supply)

    lines = supply + [
        "",
        "* coarse code zero at range 2 from kit buffers",
    ]
    coarse_nets = [net for net in ring_bench.CODE_NETS if net.startswith("c")] + ring_bench.RANGE_NETS
    levels = ring_bench.code_levels(0, 0, vdd)
    for net in coarse_nets:
        lines += [f"v{net} {net}_level 0 {levels[net]:.6g}", f"xbuf_{net} {net} {net}_level vdd_bench 0 sg13g2_buf_1"]
    lines += [
        "",
        "xdac " + " ".join(coarse_nets) + " nbias vdd_core 0 coarse_dac",
        "",
        *start_control("xdac.rs"),
    ]
    return spice.deck("coarse DAC, reference start from a supply ramp", "\n".join(lines), corner), "xdac.rs"


def core_start_deck(corner, supply):
    """The start deck on a drawn ring core, whose extracted netlist holds the DAC but no cell of
    its own, so the whole core starts with every code at zero and the ring oscillating."""
    probe = "xcore." + spice.core_node(corner["netlist"], "xdac.rs")
    lines = ring_bench.bench_body(corner, supply=supply) + ["", *start_control(probe)]
    return spice.deck("ring core, reference start from a supply ramp", "\n".join(lines), corner,
                      includes=["spice/ring_core.sp"]), probe


def start_control(probe):
    return [
        ".control", "option method=trap", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"tran {START_STEP:.4g} {START_STOP:.4g} 0 {START_STEP:.4g}",
        f"wrdata start.txt v(vdd_core) v({probe})",
        ".endc",
    ]


def main():
    corner = spice.corner()
    folder = corner["dir"]
    vdd = corner["vdd"]

    text, switches = settle_deck(corner)
    spice.run(text, folder, "settle")
    table = spice.read_table(folder / "settle.txt", ["time", "v(ph1)"])
    rising = measure.edges(table["time"], table["v(ph1)"], vdd / 2, "rise")
    settles = []
    for start, end in zip(switches, switches[1:] + [table["time"][-1]]):
        edges = rising[(rising >= start) & (rising <= end)]
        settles.append(settle_time(edges, start, TOLERANCE, AVERAGE, FINAL_SPAN))

    text, probe = start_deck(corner)
    spice.run(text, folder, "start")
    resistor = f"v({probe})"
    table = spice.read_table(folder / "start.txt", ["time", "v(vdd_core)", resistor])
    supply = table["v(vdd_core)"]
    if supply[-1] < 0.95 * vdd:
        raise TableError(f"supply reached only {supply[-1]:.3f} V")
    ready = measure.edges(table["time"], supply, 0.9 * vdd, "rise")[0]
    reference = start_time(table["time"], table[resistor], ready, START_TOLERANCE)

    print(f"settle_ns = {max(settles) * 1e9:.1f}")
    print(f"settle_up_ns = {settles[0] * 1e9:.1f}")
    print(f"settle_down_ns = {settles[1] * 1e9:.1f}")
    print(f"start_us = {reference * 1e6:.3f}")
    print(f"reference_v = {np.mean(table[resistor][-10:]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, TableError) as failure:
        print(f"bias failed: {failure}", file=sys.stderr)
        sys.exit(1)
