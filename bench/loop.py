import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, rawfile, spice  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
DELAY_CODE = 8
TRIM_MID = 16
FINE_OFFSET = 2
EDGE_CODES = 8
FINE_REFINE = 3

SEARCH_STOP = 14e-9
SEARCH_SKIP = 6e-9
SEARCH_STEPS = 50
SETTLE_STOP = 30e-9
SETTLE_SKIP = 20e-9
REFINE_STOP = 10e-9
REFINE_SKIP = 2e-9
FINE_REACH = 0.002
TRIM_STOP = 6e-9
TRIAL_REF = 1e-9
ARM_LEAD = 0.3e-9
DECISION_TIME = 1e-9

START_ERROR = 170e-12
START_ERROR_MIN = 100e-12
STABLE_ESTIMATE = 210e-12
# a closed run ends at the first check from FIRST_CHECK on that finds it locked, and at
# CLOSED_CYCLES at the latest; a run cut at its first lock reads the settle gear's tail as jitter
CLOSED_CYCLES = 80
FIRST_CHECK = 65
CHECK_EVERY = 5
LAST_CYCLES = 20
FALLBACK_START = 1e-9
FALLBACK_CYCLES = 11
SESSION_TIMEOUT = 7200
SETTLE_WINDOW = 10
PHASE_BAND = 25e-12
STEPS_PER_CYCLE = int(os.environ.get("ASCILO_LOOP_STEPS", "100"))

CODE_NETS = [f"c{bit}" for bit in range(5)] + [f"f{bit}" for bit in range(7)]
TRIM_NETS = [f"t{bit}" for bit in range(5)]
FRACTION_NETS = ["fx0", "fx1"]
DELAY_NETS = [f"d{bit}" for bit in range(5)]
JOHNSON = [f"js{bit}" for bit in range(5)]
PORTS = ["ref_in", *CODE_NETS, *FRACTION_NETS, *TRIM_NETS, *DELAY_NETS, "inj_en", "n10", "rst_n",
         "ref_clk", "early", "hit", "div", *JOHNSON, "clk_out", "vdd_ip", "0"]

# the constant-gm reference's nodes, as .nodeset for runs from the operating point
REFERENCE_NODES = ["xdut.xcore.xdac.pref", "xdut.xcore.xdac.nr", "xdut.xcore.xdac.rs",
                   "xdut.xcore.xdac.run", "xdut.xcore.xdac.st"]
RUNS = {}


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def held_codes(coarse, fine, trim, delay=DELAY_CODE):
    values = dict(zip(CODE_NETS, bits(coarse, 5) + bits(fine, 7))) | dict.fromkeys(FRACTION_NETS, 0)
    values |= dict(zip(TRIM_NETS, bits(trim, 5)))
    values |= dict(zip(DELAY_NETS, bits(delay, 5)))
    return values


def top(held, ref_start):
    """The IP, its reference source and its loads. Held inputs come from kit tie cells."""
    ports = [("tie_hi" if held[net] else "tie_lo") if net in held else net for net in PORTS]
    if ref_start is None:
        source = "vref ref_src 0 0"
    else:
        source = f"vref ref_src 0 pulse(0 {{vdd}} {ref_start:.6g} 100p 100p {T_REF / 2 - 100e-12:.4g} {T_REF:.4g})"
    lines = [
        "vip vdd_ip 0 {vdd}",
        "vbench vdd_bench 0 {vdd}",
        "",
        "* reference through 50 ohm, 100 ps edges",
        source,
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
        "xearlyload early_n early vdd_bench 0 sg13g2_inv_1",
        "xhitload hit_n hit vdd_bench 0 sg13g2_inv_1",
    ]
    lines += [f"xjsload{bit} js_n{bit} {net} vdd_bench 0 sg13g2_inv_1" for bit, net in enumerate(JOHNSON)]
    return lines


def start_state(state, vdd, nodeset=False):
    """Node voltages from an earlier run, or a fixed state of the ring alone.

    A state taken at the end of a settled run restarts the IP exactly there. With only the
    bias nodes set, the ring's first cycles kick nbias and pbias by a few millivolts and they
    take about 15 ns to recover, so every node is set.
    """
    ring = f".ic v(xdut.ph0)=0 v(xdut.ph1)={vdd:.4g} v(xdut.ph2)=0"
    if not state:
        return [ring]
    keyword = ".nodeset" if nodeset else ".ic"
    items = [f"v({node})={value:.6g}" for node, value in state.items()]
    lines = [f"{keyword} " + " ".join(items[start:start + 16]) for start in range(0, len(items), 16)]
    if nodeset:
        lines.append(ring)
    return lines


def loop_deck(corner, name, body, control):
    """The bench's deck around body, with the run settings ahead of the given control lines."""
    return spice.deck(
        f"ascilo loop bench, {name}",
        "\n".join(body + [
            "",
            ".control",
            "set num_threads=1",
            # ngspice cuts trtol from 7 to 1 once a d_cosim device is present, which adds
            # about a third more time points; the step limit bounds the error instead
            "set xtrtol=7",
            "option method=trap",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            *control,
            ".endc",
        ]),
        corner,
        includes=["spice/ring_core.sp", "spice/ascilo.sp"],
    )


def transient(corner, folder, name, body, stop, step, probes, snapshot=False):
    """One run; with snapshot, also every node voltage of the IP at its last time point."""
    keep = ["save all"] if snapshot else ["save " + " ".join(probes)]
    write = ["set filetype=binary", f"write {name}.raw"] if snapshot else []
    text = loop_deck(corner, name, body, [
        *keep,
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {name}.txt " + " ".join(probes),
        *write,
        "rusage tranpoints traniter trantime",
    ])
    started = time.monotonic()
    output = spice.run(text, folder, name)
    found = re.findall(r"Transient timepoints\s*=\s*(\d+)", output)
    if not found:
        raise spice.SimulationError(f"{name}: no time point count in the log")
    RUNS[name] = {"seconds": time.monotonic() - started, "timepoints": int(found[-1])}
    table = spice.read_table(folder / f"{name}.txt", ["time", *probes])
    if snapshot:
        table["state"] = last_state(folder / f"{name}.raw")
    return table


def last_state(path):
    """Voltages of the IP's own nodes at the last time point of a raw file, which is removed."""
    try:
        _, vectors = rawfile.read(path)
    except rawfile.RawError as failure:
        raise spice.SimulationError(str(failure)) from None
    path.unlink()
    state = {}
    for name, values in vectors.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node.startswith("xdut.") and "#" not in node:
            state[node] = float(values[-1])
    if "xdut.nbias" not in state:
        raise spice.SimulationError(f"{path}: no node voltages of the IP")
    return state


def open_loop(corner, folder, name, codes, stop, step, state=None, nodeset=True, ref_start=None, extra=(),
              snapshot=False):
    """The IP with injection held off."""
    held = codes | {"inj_en": 0, "rst_n": 1, "n10": corner["n10"]}
    body = top(held, ref_start) + start_state(state, corner["vdd"], nodeset)
    probes = ["v(clk_out)", "v(xdut.inj)", "v(xdut.own)", "v(xdut.edge)", "v(early)", "v(hit)", *extra]
    return transient(corner, folder, name, body, stop, step, probes, snapshot)


def reference_biases(corner, folder, f_out):
    """The constant-gm reference's nodes, from a short run at mid codes.

    They do not depend on the codes, and as .nodeset they keep the operating point out of
    the reference's zero-current state.
    """
    table = open_loop(corner, folder, "bias_mid", held_codes(16, 64, TRIM_MID), REFINE_STOP,
                      1 / (SEARCH_STEPS * f_out), snapshot=True)
    return {node: table["state"][node] for node in REFERENCE_NODES}


def find_preset(corner, folder, n, reference):
    """Codes for n times the reference, with the IP's state settled at them.

    Short runs from the operating point read about 1 % fast, because the ring's state move
    for about 20 ns once it runs, so they only pick the band: coarse by bisection at fine
    mid-scale, then a first fine code from the band's ends. A run long enough to settle
    gives the state, and short runs restarted from it refine the fine code. A fine code
    near either end also tries the neighbour band, and the better-centred pair is kept.
    """
    target = n * F_REF
    step = 1 / (SEARCH_STEPS * target)
    level = corner["vdd"] / 2
    rough = {}

    def quick(coarse, fine):
        if (coarse, fine) not in rough:
            table = open_loop(corner, folder, f"search_c{coarse}_f{fine}",
                              held_codes(coarse, fine, TRIM_MID), SEARCH_STOP, step, reference)
            rough[coarse, fine] = measure.frequency(table["time"], table["v(clk_out)"], level, SEARCH_SKIP)
        return rough[coarse, fine]

    def settled(coarse, fine, state):
        """Frequency and node voltages at the end of a run; a run from a settled state is short."""
        stop = SETTLE_STOP if state is None else REFINE_STOP
        skip = SETTLE_SKIP if state is None else REFINE_SKIP
        table = open_loop(corner, folder, f"settle_c{coarse}_f{fine}", held_codes(coarse, fine, TRIM_MID), stop,
                          step, reference if state is None else state, nodeset=state is None, snapshot=True)
        return measure.frequency(table["time"], table["v(clk_out)"], level, skip), table["state"]

    def in_band(coarse):
        low, high = quick(coarse, 0), quick(coarse, 127)
        slope = (high - low) / 127
        fine = int(np.clip(round((target - low) / slope), 0, 127))
        frequency, state = settled(coarse, fine, None)
        best = (abs(frequency - target), fine, state, frequency)
        for _ in range(FINE_REFINE):
            move = int(round((target - best[3]) / slope))
            fine = int(np.clip(best[1] + move, 0, 127))
            if move == 0 or fine == best[1]:
                break
            frequency, state = settled(coarse, fine, best[2])
            best = min(best, (abs(frequency - target), fine, state, frequency), key=lambda item: item[0])
        return best

    low, high = 0, 31
    while low < high:
        middle = (low + high + 1) // 2
        if quick(middle, 64) <= target:
            low = middle
        else:
            high = middle - 1

    found = {}
    for coarse in (low, low + 1, low - 1):
        if not 0 <= coarse <= 31:
            continue
        error, fine, state, frequency = in_band(coarse)
        if error <= FINE_REACH * target:
            found[coarse] = (fine, state, frequency)
            if EDGE_CODES <= fine <= 127 - EDGE_CODES:
                break
    if not found:
        raise spice.SimulationError(f"no band holds {target / 1e9:.3f} GHz: {rough}")
    coarse = min(found, key=lambda band: abs(found[band][0] - 63.5))
    fine, state, frequency = found[coarse]
    return coarse, fine, state, frequency, len(rough)


def sense_decision(table, level):
    """The sense flop's decision at the end of a run."""
    return int(table["v(early)"][-1] > level), int(table["v(hit)"][-1] > level)


def find_trim(corner, folder, coarse, fine, state, step):
    """Replica trim by a binary search on the sign with injection off, as the sequencer does.

    A higher code lightens the replica, so own falls earlier and the flop reads 1 more often.
    The search keeps the highest code that still reads 0.
    """
    level = corner["vdd"] / 2
    code = 0
    signs = {}
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        table = open_loop(corner, folder, f"trim_{trial}", held_codes(coarse, fine, trial), TRIM_STOP, step,
                          state, nodeset=False, ref_start=TRIAL_REF)
        edge = measure.edges(table["time"], table["v(xdut.edge)"], level, "rise")
        falls = fall_times(table, "v(xdut.inj)", level)
        armed = falls[falls > edge[0] - ARM_LEAD] if edge.size else falls[:0]
        if armed.size == 0 or table["time"][-1] - armed[0] < DECISION_TIME:
            raise spice.SimulationError(f"trim_{trial}: the run ends before the sense flop has decided")
        signs[trial] = sense_decision(table, level)[0]
        if signs[trial] == 0:
            code = trial
    return code, signs


def fall_times(table, net, level):
    return measure.edges(table["time"], table[net], level, "fall")


def reference_start(corner, folder, coarse, fine, trim, state, step, n):
    """Reference start time that puts the first injection START_ERROR late of the stable point.

    A free run from the settled state with the reference started at TRIAL_REF gives the
    chain's delay to `edge` and the ring's own falls, which the closed run repeats until
    injection acts. The stable point is taken as inj falling STABLE_ESTIMATE after edge,
    near the window's close, as the injection map shows at tt_1v20_25c (206 to 228 ps);
    the run itself measures the true start error afterwards.
    """
    level = corner["vdd"] / 2
    stop = TRIAL_REF + 2.2 * T_REF
    table = open_loop(corner, folder, "free_start", held_codes(coarse, fine, trim), stop, step, state,
                      nodeset=False, ref_start=TRIAL_REF)
    edge = measure.edges(table["time"], table["v(xdut.edge)"], level, "rise")
    if edge.size < 2:
        raise spice.SimulationError("free_start: no injection edge")
    chain = edge[0] - TRIAL_REF
    inj = fall_times(table, "v(xdut.inj)", level)
    wanted = inj - STABLE_ESTIMATE - START_ERROR - chain
    usable = wanted[(wanted >= TRIAL_REF) & (wanted <= TRIAL_REF + T_REF)]
    if usable.size == 0:
        raise spice.SimulationError("free_start: no ring fall to start against")
    return float(usable[0])


def closed_loop(corner, folder, name, coarse, fine, trim, state, ref_start, step, n):
    """The IP with the tracker and the fraction decoder in d_cosim; injection from the first
    reference edge.

    The fraction starts at N, mid-range, with the integer code one below fine, so the
    effective code is fine. The run pauses every few reference cycles from FIRST_CHECK on and ends once the lock
    test holds over the last LAST_CYCLES, or at CLOSED_CYCLES.
    """
    built = spice.ROOT / "build/logic/loop_logic.vvp"
    if not built.is_file():
        raise spice.SimulationError(f"{built} is missing; run make logic")

    # ngspice lowers the case of a model's arguments, so the image is named from the run folder
    image = "loop_logic.vvp"
    shutil.copyfile(built, Path(folder) / image)
    vdd = corner["vdd"]
    code_bits = [f"c{bit}" for bit in reversed(range(5))] + [f"f{bit}" for bit in reversed(range(7))]
    code_bits += list(reversed(FRACTION_NETS))
    johnson = list(reversed(JOHNSON))
    held = dict(zip(TRIM_NETS, bits(trim, 5))) | dict(zip(DELAY_NETS, bits(DELAY_CODE, 5)))
    held |= {"n10": corner["n10"], "inj_en": 1}
    enable_at = ref_start + T_REF / 2
    body = top(held, ref_start) + start_state(state, vdd) + [
        "",
        "* tracking from the second reference edge, reset released at once",
        f"venable enable_src 0 pwl(0 0 {enable_at:.6g} 0 {enable_at + 50e-12:.6g} {{vdd}})",
        "xenable enable enable_src vdd_bench 0 sg13g2_buf_1",
        "vreset reset_src 0 pwl(0 0 0.3n 0 0.35n {vdd})",
        "xreset rst_n reset_src vdd_bench 0 sg13g2_buf_1",
        "",
        "* tracker and fraction decoder in d_cosim, codes out through kit buffers",
        "* bridge delays of 1 ps, since XSPICE's default of 1 ns would shift the fraction's windows",
        "aadc [ref_clk early hit rst_n enable " + " ".join(johnson) + "] [ref_d early_d hit_d rst_d enable_d "
        + " ".join(f"{net}_d" for net in johnson) + "] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "alogic [ref_d early_d hit_d rst_d enable_d " + " ".join(f"{net}_d" for net in johnson) + "] ["
        + " ".join(f"{net}_d" for net in code_bits) + " settling_d saturated_d] tracker",
        f'.model tracker d_cosim simulation="ivlng" sim_args=["{image}" "+coarse={coarse}" "+fine={fine - 1}"'
        f' "+fraction={n}" "+ndiv={n}"] delay=10p',
        "adac [" + " ".join(f"{net}_d" for net in code_bits) + "] ["
        + " ".join(f"{net}_i" for net in code_bits) + "] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p",
    ]
    body += [f"xcode_{net} {net} {net}_i vdd_bench 0 sg13g2_buf_1" for net in code_bits]
    probes = ["v(ref_clk)", "v(xdut.edge)", "v(xdut.inj)", "v(xdut.own)", "v(clk_out)", "v(early)", "v(hit)",
              "i(vip)"] + [f"v(f{bit})" for bit in range(7)] + [f"v({net})" for net in FRACTION_NETS]
    text = loop_deck(corner, name, body, ["save " + " ".join(probes)])

    stop = ref_start + CLOSED_CYCLES * T_REF
    check = FIRST_CHECK
    lines = [f"stop when time > {ref_start + check * T_REF:.6g}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
    session = spice.Session(text, folder, name, SESSION_TIMEOUT)
    try:
        while True:
            session.command(lines + [f"wrdata {name}.txt " + " ".join(probes)])
            table = spice.read_table(Path(folder) / f"{name}.txt", ["time", *probes])
            if check >= CLOSED_CYCLES or judge(table, ref_start, n, vdd)["locked"]:
                break
            check = min(check + CHECK_EVERY, CLOSED_CYCLES)
            pause = [f"stop when time > {ref_start + check * T_REF:.6g}"] if check < CLOSED_CYCLES else []
            lines = ["delete all", *pause, "resume"]
    finally:
        session.close()
    RUNS[name] = {"seconds": time.monotonic() - session.started, "timepoints": len(table["time"]),
                  "cycles": check}
    return table


def fallback(corner, folder, coarse, fine, trim, state, step, n):
    """Fallback mode on transistors: injection held off at the preset codes, reference running.

    The first reference cycle is left out, and the rest give the output's deterministic
    jitter, spur and power.
    """
    vdd = corner["vdd"]
    stop = FALLBACK_START + FALLBACK_CYCLES * T_REF
    table = open_loop(corner, folder, "fallback", held_codes(coarse, fine, trim), stop, step, state,
                      nodeset=False, ref_start=FALLBACK_START, extra=["v(ref_clk)", "i(vip)"])
    axis = table["time"]
    ref = measure.edges(axis, table["v(ref_clk)"], vdd / 2, "rise")
    out = measure.edges(axis, table["v(clk_out)"], vdd / 2, "rise")
    if ref.size < FALLBACK_CYCLES:
        raise spice.SimulationError(f"fallback: {ref.size} reference edges")
    begin, end = ref[1], ref[-1]
    guard = 0.2 / (n * F_REF)
    window = out[(out >= begin - guard) & (out < end - guard)]
    period = measure.mean_period(window, n)
    print(f"fallback_freq_error_pct = {(1 / (period * n * F_REF) - 1) * 100:.3f}")
    print(f"fallback_dj_pp_ps = {measure.dj_pp(window, n) * 1e12:.2f}")
    print(f"fallback_spur_dbc = {measure.spur_dbc(window, F_REF, n * F_REF):.2f}")
    print(f"fallback_power_mw = {measure.power(axis, table['i(vip)'], vdd, begin, end) * 1e3:.3f}")


def fine_codes(table, at, vdd):
    """The fine code on the code lines at each given time."""
    code = np.zeros(len(at), dtype=int)
    for bit in range(7):
        level = np.interp(at, table["time"], table[f"v(f{bit})"]) > vdd / 2
        code += level.astype(int) << bit
    return code


def fractions(table, at, n, vdd):
    """Unit-cycles of the two fraction units in the reference period before each given time."""
    ring_cycle = T_REF / n
    count = np.zeros(len(at))
    for net in FRACTION_NETS:
        wave = table[f"v({net})"]
        count += [measure.high_time(table["time"], wave, vdd / 2, max(end - T_REF, table["time"][0]), end)
                  for end in at]
    return count / ring_cycle


def settle_cycle(codes, hits, phase, window=SETTLE_WINDOW):
    """First cycle from which every cycle hits, the code's running mean stays within 1 LSB of
    its final mean and the output's phase stays within the lock band of its final mean."""
    final_code = codes[-window:].mean()
    final_phase = phase[-LAST_CYCLES:].mean()
    running = np.convolve(codes, np.ones(window) / window, mode="valid")
    good = hits.astype(bool) & (np.abs(phase - final_phase) <= PHASE_BAND)
    good[window - 1:] &= np.abs(running - final_code) <= 1
    good[:window - 1] = False
    bad = np.flatnonzero(~good)
    start = 0 if bad.size == 0 else bad[-1] + 1
    return start if start < len(codes) else None


def judge(table, ref_start, n, vdd):
    """One row a reference cycle, and the lock test over the last LAST_CYCLES."""
    level = vdd / 2
    axis = table["time"]
    ref = measure.edges(axis, table["v(ref_clk)"], level, "rise")
    edge = measure.edges(axis, table["v(xdut.edge)"], level, "rise")
    inj = fall_times(table, "v(xdut.inj)", level)
    out = measure.edges(axis, table["v(clk_out)"], level, "rise")

    # the sense flop holds each decision until the next arming, so read it before the next edge
    decided = np.append(edge[1:], axis[-1]) - 0.5e-9
    keep = decided > edge + 2e-9
    edge, decided = edge[keep], decided[keep]
    signs = (np.interp(decided, axis, table["v(early)"]) > level).astype(int)
    hits = (np.interp(decided, axis, table["v(hit)"]) > level).astype(int)
    codes = fine_codes(table, decided, vdd) + fractions(table, decided, n, vdd) / n
    sense_phase = measure.phase_error(inj, edge)

    ref = ref[(ref > ref_start) & (ref < out[-1] - 2e-9)]
    output_phase = measure.phase_error(out, ref)
    counts = measure.count_per_cycle(out, ref)

    # one row a reference cycle: the injection that follows each reference edge
    cycles = min(len(edge), len(output_phase))
    signs, hits, codes, sense_phase = (item[:cycles] for item in (signs, hits, codes, sense_phase))
    output_phase = output_phase[:cycles]
    settled = settle_cycle(codes, hits, output_phase)
    after = cycles - settled if settled is not None else 0
    stable = sense_phase[-LAST_CYCLES:].mean()
    start_error = sense_phase[0] - stable

    last_phase = output_phase[-LAST_CYCLES:]
    in_band = bool(np.all(np.abs(last_phase - last_phase.mean()) <= PHASE_BAND))
    counts_ok = bool(np.all(counts[-LAST_CYCLES:] == n))
    both_signs = len(set(signs[-LAST_CYCLES:])) == 2
    locked = (settled is not None and after >= LAST_CYCLES and counts_ok and in_band and both_signs
              and bool(hits[-LAST_CYCLES:].all()) and abs(start_error) >= START_ERROR_MIN)
    return {"cycles": cycles, "settled": settled, "after": after, "start_error": start_error, "stable": stable,
            "signs": signs, "hits": hits, "codes": codes, "sense_phase": sense_phase, "last_phase": last_phase,
            "locked": locked, "ref": ref, "out": out}


def analyse(table, ref_start, n, vdd, folder):
    """Lock, jitter, spur and power of a closed-loop run from its waveforms."""
    run = judge(table, ref_start, n, vdd)
    hits, signs, codes = run["hits"], run["signs"], run["codes"]
    print(f"cycles = {run['cycles']}")
    print(f"start_phase_error_ps = {run['start_error'] * 1e12:.1f}")
    print(f"first_hit_cycle = {int(np.argmax(hits)) if hits.any() else -1}")
    print(f"settle_cycle = {run['settled'] if run['settled'] is not None else -1}")
    print(f"cycles_after_settling = {run['after']}")
    print(f"output_phase_mean_ps = {run['last_phase'].mean() * 1e12:.2f}")
    print(f"output_phase_pp_ps = {np.ptp(run['last_phase']) * 1e12:.2f}")
    print(f"inj_after_edge_ps = {run['stable'] * 1e12:.2f}")
    print(f"code_mean = {codes[-LAST_CYCLES:].mean():.3f}")
    print(f"code_pp = {np.ptp(codes[-LAST_CYCLES:]):.3f}")
    print(f"early_share = {signs[-LAST_CYCLES:].mean():.2f}")
    print(f"hit_share = {hits[-LAST_CYCLES:].mean():.2f}")
    print(f"locked = {int(run['locked'])}")

    ref, out = run["ref"], run["out"]
    begin = ref[-LAST_CYCLES - 1]
    end = ref[-1]
    print(f"power_mw = {measure.power(table['time'], table['i(vip)'], vdd, begin, end) * 1e3:.3f}")
    if run["settled"] is not None and run["after"] >= LAST_CYCLES:
        window = out[(out >= begin - 0.2 / (n * F_REF)) & (out < end - 0.2 / (n * F_REF))]
        print(f"dj_pp_ps = {measure.dj_pp(window, n) * 1e12:.2f}")
        print(f"spur_dbc = {measure.spur_dbc(window, F_REF, n * F_REF):.2f}")
    else:
        print("jitter and spur not measured: the loop did not settle 20 cycles before the end", file=sys.stderr)

    rows = np.column_stack([run["sense_phase"] * 1e12, codes, signs, hits])
    np.savetxt(folder / "cycles.csv", rows, delimiter=",", header="inj_after_edge_ps,effective_code,early,hit",
               fmt="%.3f")


def main():
    corner = spice.corner()
    folder = corner["dir"]
    n = int(float(os.environ.get("SIGNOFF_NDIV", "10")))
    if n not in (8, 10):
        raise SystemExit(f"ndiv {n}: only 8 and 10")
    corner["n10"] = int(n == 10)
    vdd = corner["vdd"]
    f_out = n * F_REF

    reference = reference_biases(corner, folder, f_out)

    coarse, fine, state, f_settled, searched = find_preset(corner, folder, n, reference)
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {fine}")
    print(f"search_runs = {searched}")
    print(f"preset_error_pct = {(f_settled / f_out - 1) * 100:.3f}")

    step = 1 / (STEPS_PER_CYCLE * f_out)
    search_step = 1 / (SEARCH_STEPS * f_out)
    trim, signs = find_trim(corner, folder, coarse, fine, state, search_step)
    print(f"trim = {trim}")

    start_fine = fine + FINE_OFFSET if fine + FINE_OFFSET <= 127 else fine - FINE_OFFSET
    print(f"start_fine = {start_fine}")
    fallback(corner, folder, coarse, fine, trim, state, step, n)

    ref_start = reference_start(corner, folder, coarse, start_fine, trim, state, search_step, n)
    table = closed_loop(corner, folder, "closed", coarse, start_fine, trim, state, ref_start, step, n)
    print(f"steps_per_ring_cycle = {STEPS_PER_CYCLE}")
    print(f"closed_cycles = {RUNS['closed']['cycles']}")
    print(f"closed_timepoints = {RUNS['closed']['timepoints']}")
    print(f"closed_seconds = {RUNS['closed']['seconds']:.0f}")
    print(f"bench_timepoints = {sum(run['timepoints'] for run in RUNS.values())}")
    print(f"bench_seconds = {sum(run['seconds'] for run in RUNS.values()):.0f}")
    analyse(table, ref_start, n, vdd, folder)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
