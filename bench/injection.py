import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, spice  # noqa: E402

F_TARGET = 1.0e9
DELAY_CODE = 8
SEARCH_STOP = 10e-9
SETTLE = 3e-9
BEFORE = 8e-9
AFTER = 10e-9
COARSE_POINTS = 20
DENSE_SPAN = 200e-12
DENSE_POINTS = 13
LOCK_FIT = 60e-12
STEPS_PER_CYCLE = 100

CODE_NETS = [f"c{bit}" for bit in range(5)] + [f"f{bit}" for bit in range(7)]
DELAY_NETS = [f"d{bit}" for bit in range(5)]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def held(values):
    """Bench-held inputs from kit buffers tied to the rails."""
    return [f"xhold_{net} {net} {'vdd_bench' if value else '0'} vdd_bench 0 sg13g2_buf_1"
            for net, value in values.items()]


def body(corner, coarse, fine, t_ref):
    """Ring core fed by the real reference chain; one reference edge at t_ref, or none."""
    vdd = corner["vdd"]
    values = dict(zip(CODE_NETS, bits(coarse, 5) + bits(fine, 7)))
    values |= dict(zip(DELAY_NETS, bits(DELAY_CODE, 5)))
    values |= {"en": 1}
    if t_ref is None:
        source = "vref ref_src 0 0"
    else:
        source = f"vref ref_src 0 pwl(0 0 {t_ref:.6g} 0 {t_ref + 100e-12:.6g} {vdd})"
    return [
        f"vcore vdd_core 0 {vdd}",
        f"vbench vdd_bench 0 {vdd}",
        "",
        "* one reference edge through 50 ohm, 100 ps rise",
        source,
        "rref ref_src ref_in 50",
        "cref ref_in 0 20f",
        "",
        "xreceiver ref_in ref_clk vdd_core 0 reference_receiver",
        "xdelay ref_clk " + " ".join(DELAY_NETS) + " delayed vdd_core 0 delay_line",
        "xpulse delayed en win edge vdd_core 0 injection_pulse",
        "xcore win edge " + " ".join(CODE_NETS) + " own ph0 ph1 ph2 vdd_core 0 ring_core",
        "xsense own edge early vdd_core 0 sense_flop",
        "",
        "* logic clock load on ref_clk, output buffer input on ph2",
        "xlogic ref_clk_n ref_clk vdd_bench 0 sg13g2_inv_2",
        "xbuffer ph2_n ph2 vdd_bench 0 sg13g2_inv_2",
        "",
        *held(values),
        "",
        f".ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0",
    ]


def simulate(corner, name, coarse, fine, t_ref, stop, period_guess):
    step = period_guess / STEPS_PER_CYCLE
    control = [".control", "option method=trap", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
               f"wrdata {name}.txt v(own) v(edge) v(win)", ".endc"]
    text = spice.deck(f"ring core injection, {name}", "\n".join(body(corner, coarse, fine, t_ref) + [""] + control),
                      corner, includes=["spice/ring_core.sp"])
    text = text.replace(f".include {corner['netlist']}",
                        f".include {corner['netlist']}\n.include {spice.stdcells()}")
    spice.run(text, corner["dir"], name)
    return spice.read_table(corner["dir"] / f"{name}.txt", ["time", "v(own)", "v(edge)"])


def free_frequency(corner, coarse, fine):
    table = simulate(corner, f"free_c{coarse}_f{fine}", coarse, fine, None, SEARCH_STOP, 1 / F_TARGET)
    return measure.frequency(table["time"], table["v(own)"], corner["vdd"] / 2, SETTLE)


def find_codes(corner):
    """Coarse by bisection at fine mid-scale, then fine by interpolation in that band."""
    low, high = 0, 31
    while low < high:
        middle = (low + high + 1) // 2
        if free_frequency(corner, middle, 64) <= F_TARGET:
            low = middle
        else:
            high = middle - 1
    coarse = low
    f_low = free_frequency(corner, coarse, 0)
    f_high = free_frequency(corner, coarse, 127)
    fine = int(np.clip(round(127 * (F_TARGET - f_low) / (f_high - f_low)), 0, 127))
    return coarse, fine


def phase_shift(table, free, vdd, t_edge, period):
    """Offset of own against edge, and the phase step of own against the same run without injection.

    The free run starts from the same state, so bias still settling drops out of the step.
    """
    own = measure.edges(table["time"], table["v(own)"], vdd / 2, "rise")
    after = own[own > t_edge + 3 * period]
    if after.size < 4:
        raise spice.SimulationError("too few ring edges after the injection")
    nearest = lambda t: free[np.argmin(np.abs(free - t))]  # noqa: E731
    offset = nearest(t_edge) - t_edge
    shift = np.mean([t - nearest(t) for t in after])
    return offset, shift


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, help="save the phase-transfer map here")
    arguments = parser.parse_args()

    corner = spice.corner()
    vdd = corner["vdd"]
    coarse, fine = find_codes(corner)
    stop = SETTLE + BEFORE + AFTER
    table = simulate(corner, "free", coarse, fine, None, stop, 1 / F_TARGET)
    free = measure.edges(table["time"], table["v(own)"], vdd / 2, "rise")
    period = np.mean(np.diff(free[free > SETTLE]))

    def inject(index, t_ref):
        table = simulate(corner, f"inject_{index}", coarse, fine, t_ref, stop, period)
        edges = measure.edges(table["time"], table["v(edge)"], vdd / 2, "rise")
        if edges.size != 1:
            raise spice.SimulationError(f"expected one injection edge, found {edges.size}")
        offset, shift = phase_shift(table, free, vdd, edges[0], period)
        return offset, shift, t_ref

    # the reference chain's delay is unknown here, so the edge lands about 2 ns after t_ref
    t_first = SETTLE + BEFORE - 2e-9
    points = sorted(inject(index, t_first + period * index / COARSE_POINTS) for index in range(COARSE_POINTS))
    offsets = np.array([p[0] for p in points])
    shifts = np.array([p[1] for p in points])
    crossings = [i for i in range(len(offsets) - 1) if shifts[i] > 0 >= shifts[i + 1]]
    if not crossings:
        raise spice.SimulationError("no stable point in the map")
    i = crossings[0]
    lock = offsets[i] + shifts[i] * (offsets[i + 1] - offsets[i]) / (shifts[i] - shifts[i + 1])

    # a later reference edge lowers the offset one for one
    t_lock = points[i][2] + (offsets[i] - lock)
    dense = [inject(COARSE_POINTS + j, t_lock + d)
             for j, d in enumerate(np.linspace(-DENSE_SPAN, DENSE_SPAN, DENSE_POINTS))]
    all_points = sorted(points + dense)
    offsets = np.array([p[0] for p in all_points])
    shifts = np.array([p[1] for p in all_points])

    near = np.abs(offsets - lock) <= LOCK_FIT
    beta = -np.polyfit(offsets[near], shifts[near], 1)[0]

    window = np.abs(offsets - lock) <= DENSE_SPAN
    after = offsets[window] + shifts[window]
    monotonic = bool(np.all(np.diff(after) > 0))
    stable = sum(1 for j in range(len(shifts) - 1) if shifts[j] > 0 >= shifts[j + 1])

    with open(corner["dir"] / "injection_map.csv", "w") as handle:
        handle.write("offset_ps,shift_ps\n")
        for offset, shift in zip(offsets, shifts):
            handle.write(f"{offset * 1e12:.3f},{shift * 1e12:.3f}\n")

    print(f"coarse = {coarse}")
    print(f"fine = {fine}")
    print(f"f_free_ghz = {1 / period / 1e9:.4f}")
    print(f"lock_offset_ps = {lock * 1e12:.2f}")
    print(f"beta = {beta:.4f}")
    print(f"map_monotonic = {1 if monotonic and stable == 1 else 0}")

    if arguments.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
        axis.plot(offsets * 1e12, shifts * 1e12, "o-", markersize=3)
        axis.axhline(0, color="grey", linewidth=0.6)
        axis.axvline(lock * 1e12, color="grey", linewidth=0.6, linestyle=":")
        axis.set_xlabel("own minus edge before injection (ps)")
        axis.set_ylabel("phase step of own (ps)")
        axis.set_title(f"{corner['name']}, {1 / period / 1e9:.3f} GHz, beta {beta:.2f}")
        figure.tight_layout()
        figure.savefig(arguments.plot)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as failure:
        print(f"injection failed: {failure}", file=sys.stderr)
        sys.exit(1)
