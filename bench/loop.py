import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, spice  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
FINE_OFFSET = 3
START_ERROR_MIN = 100e-12
START_ERROR_MAX = 200e-12
LOCK_BAND = 50e-12
SETTLED_CYCLES = 30
LAST_CYCLES = 20
CLOSED_CYCLES = 50
STEPS_PER_CYCLE = 200
FREE_STEPS = 2
DELAY_CODE = 8
DELAY_STEP = 20e-12
START_CYCLES = (1, 2)
LATE_START_CYCLES = 8
SEARCH_STOP = 14e-9
FINE_REFINE = 3
EDGE_CODES = 8

CODE_NETS = [f"c{bit}" for bit in range(5)] + [f"f{bit}" for bit in range(7)]
DELAY_NETS = [f"d{bit}" for bit in range(5)]
JOHNSON = [f"js{bit}" for bit in range(5)]
RUNS = {}


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def top(held):
    """The IP, its reference source and its loads, common to every run. Inputs that the run
    holds come from one tie-high and one tie-low cell."""
    ports = ["ref_in", *CODE_NETS, *DELAY_NETS, "inj_en", "n10", "rst_n",
             "ref_clk", "early", "div", *JOHNSON, "clk_out", "vdd_ip", "0"]
    ports = [("tie_hi" if held[net] else "tie_lo") if net in held else net for net in ports]
    lines = [
        "vip vdd_ip 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        "* reference through 50 ohm, 100 ps edges",
        f"vref ref_src 0 pulse(0 {{vdd}} 2n 100p 100p {T_REF / 2 - 100e-12:.4g} {T_REF:.4g})",
        "rref ref_src ref_in 50",
        "cref ref_in 0 20f",
        "",
        "xdut " + " ".join(ports) + " ascilo",
        "xtie_hi tie_hi vdd_bench 0 sg13g2_tiehi",
        "xtie_lo tie_lo vdd_bench 0 sg13g2_tielo",
        "",
        "* clock spine input and logic loads",
        "xspine spine clk_out vdd_bench 0 sg13g2_inv_16",
        "cspine clk_out 0 60f",
        "xdivload div_n div vdd_bench 0 sg13g2_inv_1",
    ]
    for bit, net in enumerate(JOHNSON):
        lines.append(f"xjsload{bit} js_n{bit} {net} vdd_bench 0 sg13g2_inv_1  ; as the count flop's d input")
    return lines


def transient(corner, folder, name, body, stop, step, probes):
    text = spice.deck(
        f"ascilo loop bench, {name}",
        "\n".join(body + [
            "",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            "save " + " ".join(probes),
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"wrdata {name}.txt " + " ".join(probes),
            "rusage tranpoints traniter trantime",
            ".endc",
        ]),
        corner,
        includes=["spice/ring_core.sp", "spice/ascilo.sp"],
    )
    text = text.replace(f".include {corner['netlist']}",
                        f".include {corner['netlist']}\n.include {spice.stdcells()}")
    started = time.monotonic()
    output = spice.run(text, folder, name)
    RUNS[name] = {"seconds": time.monotonic() - started,
                  "timepoints": int(re.findall(r"Transient timepoints\s*=\s*(\d+)", output)[-1])}
    return spice.read_table(folder / f"{name}.txt")


def open_loop(corner, folder, name, coarse, fine, n10, stop, step=20e-12):
    """The IP with injection held off and codes from kit buffers."""
    values = dict(zip(CODE_NETS, bits(coarse, 5) + bits(fine, 7)))
    values |= dict(zip(DELAY_NETS, bits(DELAY_CODE, 5)))
    values |= {"inj_en": 0, "rst_n": 1, "n10": n10}
    body = top(values)
    probes = ["v(ref_clk)", "v(xdut.edge)", "v(xdut.own)", "v(clk_out)"]
    return transient(corner, folder, name, body, stop, step, probes)


def ring_frequency(table, level, skip=6e-9):
    return measure.frequency(table["time"], table["v(clk_out)"], level, skip)


def find_preset(corner, folder, n, n10, level):
    """Codes for N times the reference: coarse by bisection at fine mid-scale, then fine by
    interpolation across the band. A fine code within a few steps of either end also tries
    the neighbour band, and the better-centred pair is kept."""
    target = n * F_REF
    measured = {}

    def frequency(coarse, fine):
        if (coarse, fine) not in measured:
            table = open_loop(corner, folder, f"search_c{coarse}_f{fine}", coarse, fine, n10, SEARCH_STOP)
            measured[coarse, fine] = ring_frequency(table, level)
        return measured[coarse, fine]

    def fine_in(coarse):
        low, high = frequency(coarse, 0), frequency(coarse, 127)
        if not low <= target <= high:
            return None
        code = int(np.clip(round(127 * (target - low) / (high - low)), 0, 127))
        slope = (high - low) / 127
        for _ in range(FINE_REFINE):
            step = int(round((target - frequency(coarse, code)) / slope))
            if step == 0:
                break
            code = int(np.clip(code + step, 0, 127))
        known = [code for (band, code) in measured if band == coarse]
        return min(known, key=lambda code: abs(frequency(coarse, code) - target))

    low, high = 0, 31
    while low < high:
        middle = (low + high + 1) // 2
        if frequency(middle, 64) <= target:
            low = middle
        else:
            high = middle - 1

    found = {}
    for coarse in (low, low + 1, low - 1):
        if 0 <= coarse <= 31:
            fine = fine_in(coarse)
            if fine is not None:
                found[coarse] = fine
                if EDGE_CODES <= fine <= 127 - EDGE_CODES:
                    break
    if not found:
        raise spice.SimulationError(f"no band holds {target / 1e9:.3f} GHz: {measured}")
    coarse = min(found, key=lambda band: abs(found[band] - 63.5))
    return coarse, found[coarse], measured


def start_errors(table, level):
    axis = table["time"]
    edge = measure.edges(axis, table["v(xdut.edge)"], level, "rise")
    own = measure.edges(axis, table["v(xdut.own)"], level, "rise")
    return edge, measure.phase_error(own, edge)


def delay_options(errors, cycles, period):
    """(distance from the nominal code, delay code) for each way into the start band."""
    target = (START_ERROR_MIN + START_ERROR_MAX) / 2
    options = []
    for cycle in cycles:
        for wanted in (target, -target):
            shift = (errors[cycle] - wanted + period / 2) % period - period / 2
            delay = DELAY_CODE + int(round(shift / DELAY_STEP))
            if 0 <= delay <= 31:
                options.append((abs(delay - DELAY_CODE), delay))
    return options


def start_point(corner, folder, coarse, fine, n10, n, level, step):
    """Delay code and reference cycle at which injection starts with 100 to 200 ps of error.

    A first free run at the nominal delay code gives the ring's phase; the delay code is
    then moved by the line's nominal step so that the error lands in the middle of the
    band, and a second free run confirms it, since the step varies over corners. The delay
    line spans about half a period at 800 MHz, so when neither of the first two cycles can
    be reached, a longer free run lets the ring's drift bring a later cycle within reach.
    """
    period = 1 / (n * F_REF)
    cycles = START_CYCLES
    stop = (cycles[-1] + 1.6) * T_REF
    table = closed_loop(corner, folder, "free", coarse, fine, n10, DELAY_CODE, None, stop, FREE_STEPS * step)
    options = delay_options(start_errors(table, level)[1], cycles, period)
    if not options:
        cycles = tuple(range(1, LATE_START_CYCLES + 1))
        stop = (cycles[-1] + 1.6) * T_REF
        table = closed_loop(corner, folder, "free_long", coarse, fine, n10, DELAY_CODE, None, stop,
                            FREE_STEPS * step)
        options = delay_options(start_errors(table, level)[1], cycles, period)
    if not options:
        raise spice.SimulationError("no delay code moves the start error into its band")
    delay = min(options)[1]

    table = closed_loop(corner, folder, "start", coarse, fine, n10, delay, None, stop, FREE_STEPS * step)
    edges, errors = start_errors(table, level)
    for cycle in cycles:
        if START_ERROR_MIN <= abs(errors[cycle]) <= START_ERROR_MAX:
            return delay, cycle, edges[cycle], errors[cycle]
    raise spice.SimulationError(f"delay code {delay}: start errors {errors * 1e12} ps, none in the band")


def closed_loop(corner, folder, name, coarse, fine, n10, delay, enable_at, stop, step):
    """The IP with the tracker in d_cosim; injection and tracking start at enable_at, or never."""
    image = spice.ROOT / "build/logic/loop_logic.vvp"
    if not image.is_file():
        raise spice.SimulationError(f"{image} is missing; run make logic")
    code_bits = [f"c{bit}" for bit in reversed(range(5))] + [f"f{bit}" for bit in reversed(range(7))]
    held = dict(zip(DELAY_NETS, bits(delay, 5))) | {"n10": n10}
    body = top(held) + [
        "",
        "* injection and tracking start",
        (f"venable enable_src 0 pwl(0 0 {enable_at:.5g} 0 {enable_at + 50e-12:.5g} {{vdd}})"
         if enable_at is not None else "venable enable_src 0 0"),
        "xenable inj_en enable_src vdd_bench 0 sg13g2_buf_1",
        "vreset reset_src 0 pwl(0 0 1n 0 1.05n {vdd})",
        "xreset rst_n reset_src vdd_bench 0 sg13g2_buf_1",
        "",
        "* tracker in d_cosim, codes out through kit buffers",
        "aadc [ref_clk early rst_n inj_en] [ref_d early_d rst_d enable_d] to_logic",
        ".model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p",
        "alogic [ref_d early_d rst_d enable_d] [" + " ".join(f"{net}_d" for net in code_bits)
        + " settling_d saturated_d] tracker",
        f'.model tracker d_cosim simulation="ivlng" sim_args=["{image}" "+coarse={coarse}" "+fine={fine}"] delay=10p',
        "adac [" + " ".join(f"{net}_d" for net in code_bits) + "] ["
        + " ".join(f"{net}_i" for net in code_bits) + "] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p",
    ]
    body += [f"xcode_{net} {net} {net}_i vdd_bench 0 sg13g2_buf_1" for net in code_bits]
    probes = ["v(ref_clk)", "v(xdut.edge)", "v(xdut.own)", "v(clk_out)", "v(early)", "i(vip)"]
    probes += [f"v(f{bit})" for bit in range(7)]
    return transient(corner, folder, name, body, stop, step, probes)


def fine_codes(table, at, vdd):
    """The fine code on the code lines at each given time."""
    code = np.zeros(len(at), dtype=int)
    for bit in range(7):
        level = np.interp(at, table["time"], table[f"v(f{bit})"]) > vdd / 2
        code += level.astype(int) << bit
    return code


def settle_cycle(codes, signs, window=10):
    """First cycle from which the code's running mean stays within 1 LSB of its final mean
    and both signs occur in every window."""
    final = codes[-window:].mean()
    for start in range(len(codes) - window + 1):
        ok = True
        for first in range(start, len(codes) - window + 1):
            part = slice(first, first + window)
            if abs(codes[part].mean() - final) > 1 or len(set(signs[part])) < 2:
                ok = False
                break
        if ok:
            return start
    return None


def main():
    corner = spice.corner()
    folder = corner["dir"]
    n = int(os.environ.get("SIGNOFF_NDIV", "10"))
    if n not in (8, 10):
        raise SystemExit(f"ndiv {n}: only 8 and 10")
    n10 = int(n == 10)
    vdd = corner["vdd"]
    level = vdd / 2

    coarse, fine, searched = find_preset(corner, folder, n, n10, level)
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {fine}")
    print(f"search_runs = {len(searched)}")
    start_fine = fine + FINE_OFFSET if fine + FINE_OFFSET <= 127 else fine - FINE_OFFSET
    print(f"start_fine = {start_fine}")

    step = 1 / (STEPS_PER_CYCLE * n * F_REF)
    delay, cycle, edge_time, error = start_point(corner, folder, coarse, start_fine, n10, n, level, step)
    enable_at = edge_time - T_REF / 2
    print(f"delay_code = {delay}")
    print(f"start_phase_error_ps = {error * 1e12:.1f}")

    stop = enable_at + CLOSED_CYCLES * T_REF
    table = closed_loop(corner, folder, "closed", coarse, start_fine, n10, delay, enable_at, stop, step)
    print(f"closed_timepoints = {RUNS['closed']['timepoints']}")
    print(f"closed_seconds = {RUNS['closed']['seconds']:.0f}")
    print(f"bench_seconds = {sum(run['seconds'] for run in RUNS.values()):.0f}")
    analyse(table, enable_at, n, vdd, folder)


def analyse(table, enable_at, n, vdd, folder):
    """Lock, jitter, spur and power of a closed-loop run from its waveforms."""
    level = vdd / 2
    axis = table["time"]
    ref = measure.edges(axis, table["v(ref_clk)"], level, "rise")
    edge = measure.edges(axis, table["v(xdut.edge)"], level, "rise")
    own = measure.edges(axis, table["v(xdut.own)"], level, "rise")
    out = measure.edges(axis, table["v(clk_out)"], level, "rise")

    edge = edge[edge > enable_at]
    ref = ref[ref > enable_at]
    errors = measure.phase_error(own, edge)
    signs = (np.interp(edge + 2e-9, axis, table["v(early)"]) > level).astype(int)
    codes = fine_codes(table, edge + 2e-9, vdd)
    counts = measure.count_per_cycle(out, ref)
    print(f"first_injection_error_ps = {errors[0] * 1e12:.1f}")

    settled = settle_cycle(codes, signs)
    cycles = len(edge)
    print(f"cycles_after_enable = {cycles}")
    print(f"settle_cycle = {settled if settled is not None else -1}")
    window_cycles = cycles - settled - 1 if settled is not None else 0
    print(f"cycles_after_settling = {window_cycles}")

    is_locked = (settled is not None and window_cycles >= SETTLED_CYCLES
                 and measure.locked(counts, n, errors, LOCK_BAND, LAST_CYCLES)
                 and len(set(signs[-LAST_CYCLES:])) == 2)
    print(f"phase_error_mean_ps = {errors[-LAST_CYCLES:].mean() * 1e12:.2f}")
    print(f"phase_error_pp_ps = {np.ptp(errors[-LAST_CYCLES:]) * 1e12:.2f}")
    print(f"code_mean = {codes[-LAST_CYCLES:].mean():.2f}")
    print(f"code_moves = {int(np.count_nonzero(np.diff(codes)))}")
    print(f"early_share = {signs[-LAST_CYCLES:].mean():.2f}")
    print(f"locked = {int(is_locked)}")

    begin = edge[-SETTLED_CYCLES - 1]
    end = edge[-1]
    print(f"power_mw = {measure.power(axis, table['i(vip)'], vdd, begin, end) * 1e3:.3f}")
    if settled is not None and window_cycles >= SETTLED_CYCLES:
        window = out[(out >= begin) & (out < end)]
        print(f"dj_pp_ps = {measure.dj_pp(window, n) * 1e12:.2f}")
        print(f"spur_dbc = {measure.spur_dbc(window, F_REF, n * F_REF):.2f}")
    else:
        print("jitter and spur not measured: the code did not settle 30 cycles before the end", file=sys.stderr)

    np.savetxt(folder / "cycles.csv", np.column_stack([errors[:len(codes)] * 1e12, codes, signs]),
               delimiter=",", header="phase_error_ps,fine_code,early", fmt="%.3f")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
