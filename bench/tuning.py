import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench.lib import measure, spice  # noqa: E402
from bench.lib.bands import fastest  # noqa: E402
from bench.lib.tuning import (TableError, band_frequency, codes_nearest, frequency_between, pushing,  # noqa: E402
                               range_dnl, range_figures, range_nearest)

STEPS_PER_CYCLE = 50
CODES = 32
FINE_TOP = 127

# Frequencies are read on ph1, whose slower edges time far better than a buffered node's,
# over fixed windows. Times are in periods at the band's fastest frequency, but never
# shorter than BAND_FLOOR of band 0's, because the bias lines settle in nanoseconds, not
# in periods. Each band's ends are two runs read over the same window, so what is left of
# the bias lines' settling after the start, 0.3 % at the slow corner's lowest band, is
# nearly equal in the codes that an overlap compares. Switching all fine bits within one
# run kicked the ring by 0.7 % for more than ten periods.
BAND_START = 2.25
BAND_READ = 2.25
BAND_FLOOR = 0.85
TAIL = 2
# a run that has not paused at ph1's first rise after its last window ends this many periods later
END_LIMIT = 4

# A fine step is 0.05 to 0.1 %, less than the bias lines' drift from one start to another,
# so the codes of a step follow one another in a single run once the ring has settled.
# From the start the lowest band's period comes within 1e-5 of its settled value after about
# 30 periods. After a jump of many codes the bias lines follow the new frequency for about
# 20 ns, 15 periods of the lowest band. A carry through every bit kicks the ring and its bias
# lines for up to 10 periods, more or less with the ring's phase at the switch. So the run's
# first code waits STEP_LEAD periods, the first code of each later pair STEP_JUMP and the
# second STEP_SETTLE. At 50 steps a cycle the period wanders
# by 0.2 ps as the edges slide along the time grid, as much as a third of a step, so these
# runs take 100 steps a cycle, which leaves 0.02 ps.
STEP_LEAD = 30
STEP_JUMP = 20
STEP_SETTLE = 12
STEP_READ = 3
STEP_STEPS_PER_CYCLE = 100

# pairs at both ends and across the carry into bit 6, in the lowest band, where a unit of
# load is worth most, and at the top of the highest band
STEP_PAIRS = {
    0: [(0, 1), (63, 64), (126, 127)],
    31: [(126, 127)],
}

# Pushing at the codes nearest 1.0 GHz: the ring core's supply a step either side, each run
# from its own operating point, read once the bias lines have settled from the start. A band's
# short runs read about 0.6 % fast, so the codes taken from them are corrected once by the
# settled run at the supply. Read from 50 ns on, the pushing moved by less than 1 %.
PUSH_TARGET = 1e9
PUSH_STEP = 0.01
PUSH_START = 10e-9
PUSH_READ = 8e-9

CODE_NETS = [f"c{bit}" for bit in range(5)] + [f"f{bit}" for bit in range(7)]
RANGE_NETS = ["r0", "r1"]
RANGES = 4
RANGE_HELD = 2
TRIM_NETS = [f"t{bit}" for bit in range(6)]
FRACTION_NETS = ["fx0", "fx1"]
EDGE = 50e-12


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def code_levels(coarse, fine, vdd, range_code=RANGE_HELD):
    levels = bits(coarse, 5) + bits(fine, 7) + bits(range_code, 2)
    return dict(zip(CODE_NETS + RANGE_NETS, [vdd * bit for bit in levels]))


def loads(netlist):
    """ph2 into the output buffer and the clock spine, or a kit cell of like input."""
    lines = [
        "* the sense flop's inputs as kit inverters, since the flop itself stays idle here",
        "xsense_inj inj_n inj vdd_bench 0 sg13g2_inv_1",
        "xsense_own own_n own vdd_bench 0 sg13g2_inv_1",
    ]
    if ".subckt output_buffer" in netlist.read_text().lower():
        return lines + [
            "xbuffer ph2 clk_out vdd_bench 0 output_buffer",
            "xspine spine clk_out vdd_bench 0 sg13g2_inv_16",
            "cspine clk_out 0 60f",
        ]
    return lines + ["xbuffer ph2_n ph2 vdd_bench 0 sg13g2_inv_2"]


def bench_body(corner, supply=None, core_vdd=None, buffered=True):
    """The ring core with its loads, its codes from kit buffers; supply lines replace the fixed
    rails, and core_vdd moves the ring core's own supply (vdd_ring) alone. Without buffered, every held input
    comes from a source of its own."""
    vdd = corner["vdd"] if core_vdd is None else core_vdd
    lines = list(supply or [f"vcore vdd_core 0 {vdd}", f"vbench vdd_bench 0 {corner['vdd']}"])
    held = code_levels(0, 0, corner["vdd"])
    if buffered:
        lines += ["", "* codes from kit buffers, held at the bench's own levels"]
        for net in CODE_NETS + RANGE_NETS:
            lines.append(f"v{net} {net}_level 0 pwl(0 {held[net]:.6g})")
            lines.append(f"xbuf_{net} {net} {net}_level vdd_bench 0 sg13g2_buf_1")
        lines += [
            "",
            "* injection held off, trim at mid-scale (32)",
            "xwin win 0 vdd_bench 0 sg13g2_buf_1",
            "xedge edge 0 vdd_bench 0 sg13g2_buf_1",
            *[f"xtrim{bit} t{bit} vdd_bench 0 sg13g2_tielo" for bit in range(5)],
            "xtrim5 t5 vdd_bench 0 sg13g2_tiehi",
            *[f"xfraction_{net} {net} vdd_bench 0 sg13g2_tielo" for net in FRACTION_NETS],
        ]
    else:
        lines += ["", "* codes, injection held off and trim at mid-scale (32), each from a source"]
        lines += [f"v{net} {net} 0 pwl(0 {held[net]:.6g})" for net in CODE_NETS + RANGE_NETS]
        lines += ["vwin win 0 0", "vedge edge 0 0"]
        lines += [f"vtrim{bit} t{bit} 0 {corner['vdd'] if bit == 5 else 0}" for bit in range(6)]
        lines += [f"vfraction_{net} {net} 0 0" for net in FRACTION_NETS]
    lines += [
        "",
        "xcore win edge " + " ".join(CODE_NETS[:5] + RANGE_NETS + CODE_NETS[5:] + FRACTION_NETS) + " "
        + " ".join(TRIM_NETS) + " nbias inj own ph0 ph1 ph2 divider_clock vdd_core 0 ring_core",
        "xdivider_load divider_n divider_clock vdd_bench 0 sg13g2_inv_1",
        "",
        *loads(corner["netlist"]),
    ]
    if supply is None:
        lines += [
            "",
            "* Start from every stage's crowbar point, where the starve devices carry current much as",
            "* in a running ring, so nbias and pbias start near their running levels. From a stopped",
            "* state (0, vdd, 0) the first swings kicked them 5 mV off, and the period took 20 ns to settle.",
            f".ic v(ph0)={vdd / 2 + 0.1:.4g} v(ph1)={vdd / 2:.4g} v(ph2)={vdd / 2:.4g}",
        ]
    return lines


def band_run(coarse, fine, range_code=RANGE_HELD):
    """One fine code of a band from the start, with its read window."""
    period = max(1 / fastest(coarse, range_code), BAND_FLOOR / fastest(0, range_code))
    window = (BAND_START * period, (BAND_START + BAND_READ) * period)
    return coarse, (fine,), [], [window], period, STEPS_PER_CYCLE, range_code


def step_run(coarse, pairs):
    """Pairs of fine codes held one after another in one run, with their read windows."""
    period = 1 / fastest(coarse)
    codes, switches, windows = [], [], []
    time = 0.0
    for pair in pairs:
        for index, code in enumerate(pair):
            if codes:
                switches.append(time)
            settle = STEP_SETTLE if index else STEP_JUMP if codes else STEP_LEAD
            windows.append((time + settle * period, time + (settle + STEP_READ) * period))
            codes.append(code)
            time = windows[-1][1] + TAIL * period
    return coarse, tuple(codes), switches, windows, period, STEP_STEPS_PER_CYCLE, RANGE_HELD


def level_wave(levels, switches):
    """pwl corners of one code bit that takes levels[i] from switches[i - 1] on."""
    corners = [0.0, levels[0]]
    for time, before, after in zip(switches, levels, levels[1:]):
        corners += [time, before, time + EDGE, after]
    return " ".join(f"{value:.6g}" for value in corners)


def push_run(coarse, fine, range_code=RANGE_HELD):
    """One code from the start, read after the bias lines have settled."""
    window = (PUSH_START, PUSH_START + PUSH_READ)
    return coarse, (fine,), [], [window], 1 / PUSH_TARGET, STEPS_PER_CYCLE, range_code


# the direct solution of the operating point fails after 100 iterations at every code, and with
# gmin stepping alone the frequencies read the same within 1e-9
OPTIONS = ["option method=trap", "option noopiter", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
SESSION_TIMEOUT = 3600


# The held inputs come from sources, since the kit cells that held them took 29 % of each
# time step and moved the bands by less than 0.01 %.
def tuning_deck(corner, name, control, core_vdd=None):
    core = corner["vdd"] if core_vdd is None else core_vdd
    body = bench_body(corner, core_vdd=core_vdd, buffered=False) + [
        "",
        "* past_window rises once ph1 is low after the run's last window",
        "vlast last_window 0 0",
        f"bpast past_window 0 v = (time > v(last_window)) && (v(ph1) < {core / 2:.6g}) ? 1 : 0",
        "", ".control", *OPTIONS, *control, ".endc"]
    return spice.deck(f"ring core tuning, {name}", "\n".join(body), corner, includes=["spice/ring_core.sp"])


def run_lines(corner, name, runs, core_vdd=None):
    """The commands for a list of runs, a transient each.

    A run is (coarse, fine codes, switch times, read windows, period, steps a cycle at the
    band's fastest frequency, range). It holds its first fine code from the start and each
    next one from the matching switch time. It pauses at ph1's first rise after its last
    window, which closes that window's count, or ends END_LIMIT periods after it.
    """
    core = corner["vdd"] if core_vdd is None else core_vdd
    lines = []
    for index, (coarse, fines, switches, windows, period, steps, range_code) in enumerate(runs):
        if len(fines) != len(switches) + 1:
            raise ValueError(f"run {index}: {len(fines)} fine codes for {len(switches)} switches")
        levels = [code_levels(coarse, fine, corner["vdd"], range_code) for fine in fines]
        for net in CODE_NETS + RANGE_NETS:
            wave = level_wave([level[net] for level in levels], switches)
            lines.append(f"alter @v{net}[pwl] = [ {wave} ]")
        step = 1 / (fastest(coarse, range_code) * steps)
        last = max(end for _, end in windows)
        lines += [
            f"alter vlast dc = {last:.6g}",
            "delete all",
            "stop when v(past_window) > 0.5",
            f"tran {step:.4g} {last + END_LIMIT * period:.4g} 0 {step:.4g}",
            "delete all",
            f"stop when v(ph1) > {core / 2:.6g}",
            "resume",
            f"wrdata {name}_{index}.txt v(ph1) i(vcore)",
        ]
        lines.append("destroy all")
    return lines


def window_readings(corner, folder, name, runs, core_vdd=None):
    """Each run's (frequency, power) over every window."""
    core = corner["vdd"] if core_vdd is None else core_vdd
    results = []
    for index, (_, _, _, windows, _, _, _) in enumerate(runs):
        table = spice.read_table(Path(folder) / f"{name}_{index}.txt", ["time", "v(ph1)", "i(vcore)"])
        rising = measure.edges(table["time"], table["v(ph1)"], core / 2, "rise")
        results.append([
            (frequency_between(rising, start, end),
             measure.power(table["time"], table["i(vcore)"], core, start, end))
            for start, end in windows
        ])
    return results


def run_group(corner, folder, name, runs, core_vdd=None):
    """One ngspice process for a list of runs; gives each run's (frequency, power) over every window."""
    spice.run(tuning_deck(corner, name, run_lines(corner, name, runs, core_vdd), core_vdd), folder, name)
    return window_readings(corner, folder, name, runs, core_vdd)


class Group(spice.Session):
    """One ngspice process at the corner's supply that takes lists of runs one after another."""

    def __init__(self, corner, folder, name):
        super().__init__(tuning_deck(corner, name, []), folder, name, SESSION_TIMEOUT)
        self.corner = corner

    def run(self, name, runs):
        self.command(run_lines(self.corner, name, runs))
        return window_readings(self.corner, self.folder, name, runs)


def plot(bottom, top, name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes = np.arange(CODES)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.plot(codes, bottom / 1e9, "o-", markersize=3, label="fine 0")
    axis.plot(codes, top / 1e9, "s-", markersize=3, label="fine 127")
    axis.set_xlabel("coarse code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"ring core tuning, {name}")
    axis.grid(linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)


def window_text(window):
    return "-".join(f"{edge * 1e9:.3f}" for edge in window)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, help="save range 2's bands here")
    arguments = parser.parse_args()
    corner = spice.corner()
    folder = corner["dir"]

    runs = [band_run(coarse, fine, range_code)
            for range_code in range(RANGES) for coarse in range(CODES) for fine in (0, FINE_TOP)]
    steps = [step_run(coarse, pairs) for coarse, pairs in STEP_PAIRS.items()]
    session = Group(corner, folder, "tuning")
    try:
        bands = session.run("bands", runs)
        frequencies = np.array([readings[0][0] for readings in bands]).reshape(RANGES, CODES, 2)
        bottom, top = frequencies[:, :, 0], frequencies[:, :, 1]

        fine = {}
        rows = []
        for run, readings in zip(steps, session.run("fine_steps", steps)):
            for code, window, (frequency, _) in zip(run[1], run[3], readings):
                fine[run[0], code] = frequency
                rows.append(["fine_steps", RANGE_HELD, run[0], code, window_text(window), f"{frequency / 1e9:.6f}", ""])

        push_range = range_nearest(bottom, top, PUSH_TARGET, FINE_TOP)
        held_bottom, held_top = bottom[push_range], top[push_range]
        guess = codes_nearest(held_bottom, held_top, PUSH_TARGET, FINE_TOP)
        probe_run = push_run(*guess, push_range)
        probe = session.run("pushing_probe", [probe_run])[0][0][0]
        rows.append(["pushing_probe", push_range, *guess, window_text(probe_run[3][0]), f"{probe / 1e9:.6f}", ""])
        scale = probe / band_frequency(held_bottom[guess[0]], held_top[guess[0]], guess[1], FINE_TOP)
        push_coarse, push_fine = codes_nearest(held_bottom * scale, held_top * scale, PUSH_TARGET, FINE_TOP)
        run = push_run(push_coarse, push_fine, push_range)
        pushed = {"mid": probe if (push_coarse, push_fine) == guess else session.run("pushing_mid", [run])[0][0][0]}
    finally:
        session.close()
    for side, supply in (("low", corner["vdd"] - PUSH_STEP), ("high", corner["vdd"] + PUSH_STEP)):
        pushed[side] = run_group(corner, folder, f"pushing_{side}", [run], core_vdd=supply)[0][0][0]
    for side in ("low", "mid", "high"):
        rows.append([f"pushing_{side}", push_range, push_coarse, push_fine, window_text(run[3][0]),
                     f"{pushed[side] / 1e9:.6f}", ""])
    push_both, push_low, push_high = pushing(pushed["low"], pushed["mid"], pushed["high"])

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "range", "coarse", "fine", "window_ns", "f_ghz", "power_mw"])
        for (coarse, (code,), _, (window,), _, _, range_code), ((frequency, watts),) in zip(runs, bands):
            writer.writerow(["bands", range_code, coarse, code, window_text(window),
                             f"{frequency / 1e9:.6f}", f"{watts * 1e3:.4f}"])
        writer.writerows(rows)

    figures = range_figures(bottom, top)
    linearity = range_dnl(bottom, top)
    fine_steps = {(coarse, low): fine[coarse, high] / fine[coarse, low] - 1
                  for coarse, pairs in STEP_PAIRS.items() for low, high in pairs}
    worst = max(fine_steps, key=fine_steps.get)
    nearest = min((readings[0] for readings in bands[push_range * 2 * CODES:(push_range + 1) * 2 * CODES]),
                  key=lambda reading: abs(reading[0] - 1e9))

    print(f"f_low_ghz = {figures['f_low'] / 1e9:.4f}")
    print(f"f_high_ghz = {figures['f_high'] / 1e9:.4f}")
    print(f"overlap_min_pct = {100 * figures['overlap_min']:.2f}")
    print(f"overlap_min_range = {figures['overlap_range']}")
    print(f"overlap_min_code = {figures['overlap_code']}")
    for range_code, each in enumerate(figures["ranges"]):
        print(f"f_low_r{range_code}_ghz = {each['f_low'] / 1e9:.4f}")
        print(f"f_high_r{range_code}_ghz = {each['f_high'] / 1e9:.4f}")
        print(f"overlap_min_r{range_code}_pct = {100 * each['overlap_min']:.2f}")
    print(f"dnl_bands_max_lsb = {linearity['max']:.4f}")
    print(f"dnl_bands_min_lsb = {linearity['min']:.4f}")
    for side in ("max", "min"):
        range_code, end, code = linearity[f"{side}_at"]
        print(f"dnl_bands_{side}_range = {range_code}")
        print(f"dnl_bands_{side}_fine = {(0, FINE_TOP)[end]}")
        print(f"dnl_bands_{side}_code = {code}")
    for range_code, each in enumerate(linearity["ranges"]):
        print(f"dnl_bands_r{range_code}_max_lsb = {each['max']:.4f}")
        print(f"dnl_bands_r{range_code}_min_lsb = {each['min']:.4f}")
    print(f"fine_step_max_pct = {100 * fine_steps[worst]:.4f}")
    print(f"fine_step_max_range = {RANGE_HELD}")
    print(f"fine_step_max_band = {worst[0]}")
    print(f"fine_step_max_code = {worst[1]}")
    print(f"fine_step_min_pct = {100 * min(fine_steps.values()):.4f}")
    print(f"fine_range_min_pct = {100 * np.min(top / bottom - 1):.2f}")
    print(f"coarse_step_max_pct = {100 * np.max(bottom[:, 1:] / bottom[:, :-1] - 1):.2f}")
    print(f"power_1ghz_mw = {nearest[1] * 1e3:.3f}")
    print(f"power_1ghz_f_ghz = {nearest[0] / 1e9:.4f}")
    print(f"pushing_pct = {push_both:.4f}")
    print(f"pushing_low_pct = {push_low:.4f}")
    print(f"pushing_high_pct = {push_high:.4f}")
    print(f"pushing_range = {push_range}")
    print(f"pushing_coarse = {push_coarse}")
    print(f"pushing_fine = {push_fine}")
    print(f"pushing_f_ghz = {pushed['mid'] / 1e9:.5f}")
    print(f"pushing_f_low_ghz = {pushed['low'] / 1e9:.5f}")
    print(f"pushing_f_high_ghz = {pushed['high'] / 1e9:.5f}")
    if arguments.plot:
        plot(held_bottom, held_top, corner["name"], arguments.plot)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, TableError) as failure:
        print(f"tuning failed: {failure}", file=sys.stderr)
        sys.exit(1)
