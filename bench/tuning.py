import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, spice  # noqa: E402

STOP = 16e-9
SKIP = 3e-9
STEPS_PER_CYCLE = 50
STEP_CODES = [0, 1, 31, 32, 60, 61, 62, 63, 64, 65, 66, 67, 68, 95, 96, 126, 127]
STEP_BANDS = [0, 16, 31]

CODE_NETS = [f"c{bit}" for bit in range(5)] + [f"f{bit}" for bit in range(7)]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def code_levels(coarse, fine, vdd):
    return dict(zip(CODE_NETS, [vdd * bit for bit in bits(coarse, 5) + bits(fine, 7)]))


def loads(netlist):
    """own into the sense flop and ph2 into the output buffer, or kit cells of like input."""
    text = netlist.read_text().lower()
    if ".subckt sense_flop" in text and ".subckt output_buffer" in text:
        return [
            "xsense own edge q vdd_bench 0 sense_flop",
            "xbuffer ph2 clk_out vdd_bench 0 output_buffer",
            "xspine spine clk_out vdd_bench 0 sg13g2_inv_16",
            "cspine clk_out 0 60f",
        ]
    return [
        "* kit cells of like input load",
        "xsense own_n own vdd_bench 0 sg13g2_inv_1",
        "xbuffer ph2_n ph2 vdd_bench 0 sg13g2_inv_2",
    ]


def bench_body(corner):
    vdd = corner["vdd"]
    lines = [
        f"vcore vdd_core 0 {vdd}",
        f"vbench vdd_bench 0 {vdd}",
        "",
        "* codes from kit buffers, held at the bench's own levels",
    ]
    for net in CODE_NETS:
        lines.append(f"v{net} {net}_level 0 0")
        lines.append(f"xbuf_{net} {net} {net}_level vdd_bench 0 sg13g2_buf_1")
    lines += [
        "",
        "* injection held off",
        "xwin win 0 vdd_bench 0 sg13g2_buf_1",
        "xedge edge 0 vdd_bench 0 sg13g2_buf_1",
        "",
        "xcore win edge " + " ".join(CODE_NETS) + " own ph0 ph1 ph2 vdd_core 0 ring_core",
        "",
        *loads(corner["netlist"]),
        "",
        "* one ring state to start from, released after the operating point",
        f".ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0",
    ]
    return lines


def fastest(coarse):
    """A frequency above the band's at any corner, which sets the time step."""
    return 0.75e9 + 0.05e9 * coarse


def run_group(corner, folder, name, points):
    """One ngspice process for a list of (coarse, fine) points, a transient each."""
    vdd = corner["vdd"]
    control = [".control", "option method=trap", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for index, (coarse, fine) in enumerate(points):
        for net, level in code_levels(coarse, fine, vdd).items():
            control.append(f"alter v{net} dc = {level}")
        step = 1 / (fastest(coarse) * STEPS_PER_CYCLE)
        control.append(f"tran {step:.4g} {STOP:.4g} 0 {step:.4g}")
        control.append(f"wrdata {name}_{index}.txt v(own) i(vcore)")
        control.append("destroy all")
    control.append(".endc")
    text = spice.deck(f"ring core tuning, {name}", "\n".join(bench_body(corner) + [""] + control),
                      corner, includes=["spice/ring_core.sp"])
    text = text.replace(f".include {corner['netlist']}",
                        f".include {corner['netlist']}\n.include {spice.stdcells()}")
    spice.run(text, folder, name)

    results = {}
    for index, point in enumerate(points):
        table = spice.read_table(folder / f"{name}_{index}.txt", ["time", "v(own)", "i(vcore)"])
        frequency = measure.frequency(table["time"], table["v(own)"], vdd / 2, SKIP)
        power = measure.power(table["time"], table["i(vcore)"], vdd, SKIP, table["time"][-1])
        results[point] = (frequency, power)
    return results


def plot(f, name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes = np.arange(32)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(codes, [f[k, 0] / 1e9 for k in codes], "o-", markersize=3, label="fine 0")
    axis.plot(codes, [f[k, 127] / 1e9 for k in codes], "s-", markersize=3, label="fine 127")
    axis.set_xlabel("coarse code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"ring core tuning, {name}")
    axis.grid(linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, help="save the bands here")
    arguments = parser.parse_args()
    corner = spice.corner()
    folder = corner["dir"]
    table = {}
    table |= run_group(corner, folder, "bands_fine0", [(coarse, 0) for coarse in range(32)])
    table |= run_group(corner, folder, "bands_fine127", [(coarse, 127) for coarse in range(32)])
    table |= run_group(corner, folder, "fine_steps",
                       [(coarse, fine) for coarse in STEP_BANDS for fine in STEP_CODES
                        if (coarse, fine) not in table])

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "f_ghz", "power_mw"])
        for (coarse, fine), (frequency, power) in sorted(table.items()):
            writer.writerow([coarse, fine, f"{frequency / 1e9:.6f}", f"{power * 1e3:.4f}"])

    f = {point: value[0] for point, value in table.items()}
    overlaps = [(f[k, 127] - f[k + 1, 0]) / (f[k, 127] - f[k, 0]) for k in range(31)]
    steps = []
    for coarse in STEP_BANDS:
        for low, high in zip(STEP_CODES, STEP_CODES[1:]):
            if high == low + 1:
                steps.append((f[coarse, high] - f[coarse, low]) / f[coarse, low])
    ranges = [f[k, 127] / f[k, 0] - 1 for k in range(32)]
    nearest = min(table, key=lambda point: abs(f[point] - 1e9))

    print(f"f_low_ghz = {f[0, 0] / 1e9:.4f}")
    print(f"f_high_ghz = {f[31, 127] / 1e9:.4f}")
    print(f"overlap_min_pct = {100 * min(overlaps):.2f}")
    print(f"fine_step_max_pct = {100 * max(steps):.4f}")
    print(f"fine_step_min_pct = {100 * min(steps):.4f}")
    print(f"fine_range_min_pct = {100 * min(ranges):.2f}")
    print(f"coarse_step_max_pct = {100 * max(f[k + 1, 0] / f[k, 0] - 1 for k in range(31)):.2f}")
    print(f"f_mid_ghz = {f[16, 64] / 1e9:.4f}")
    print(f"power_1ghz_mw = {table[nearest][1] * 1e3:.3f}")
    print(f"power_1ghz_f_ghz = {f[nearest] / 1e9:.4f}")
    if arguments.plot:
        plot(f, corner["name"], arguments.plot)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as failure:
        print(f"tuning failed: {failure}", file=sys.stderr)
        sys.exit(1)
