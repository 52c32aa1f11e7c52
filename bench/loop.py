import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import injection  # noqa: E402
import ip  # noqa: E402
from ip import F_REF, T_REF, DELAY_CODE, DELAY_NETS, FRACTION_NETS, JOHNSON, TRIM_NETS  # noqa: E402
from bench.lib import measure, spice  # noqa: E402
from bench.lib.characterise import enable_sampled  # noqa: E402
from model import cycle, phase, rtl_lock  # noqa: E402

FINE_OFFSET = 2
TRIAL_REF = 1e-9

# drift of the ring at the closed run's step with injection off, in fallback mode
SLOPE_CODES = 8
SLOPE_STOP = 10e-9
SLOPE_SKIP = 4e-9
START_STOP = 10e-9
# neighbouring bands in the settling run's plant, about 36 coarse codes to a doubling
BAND_RATIO = 1 + 1 / 36

# settling run on the cycle plant
SETTLE_CYCLES = 300

# transistors started in lock: one reference edge without injection, so that the reference
# chain's first edge after idling, about 140 ps slower than the rest at ff_1v26_m40c, injects
# nothing (the pulse logic samples inj_en as arm falls, and its flop starts low), then
# three injected cycles that take up what is left of the start phase, then the read cycles
LEAD_CYCLES = 1
LAST_CYCLES = 20
SETTLE_LEAD = 3

# whole acquisition at the typical corner and N = 10: a run ends at the first check from
# FIRST_CHECK on that finds it locked, and at CLOSED_CYCLES at the latest
ACQUISITION = ("tt_1v20_25c", 10)
START_ERROR = 170e-12
START_ERROR_MIN = 100e-12
STABLE_ESTIMATE = 210e-12
CLOSED_CYCLES = 80
FIRST_CHECK = 35
CHECK_EVERY = 5

SESSION_TIMEOUT = 7200
SETTLE_WINDOW = 10
PHASE_BAND = 25e-12
STEPS_PER_CYCLE = int(os.environ.get("ASCILO_LOOP_STEPS", "100"))
SEARCH_STEPS = injection.MAP_STEPS

TRACE = re.compile(r"^loop_logic edge (\S+) early (\d) hit (\d) integrated (\d+) fine (\d+) fraction (\d+) "
                   r"gear (\d+) applied_fine \d+ applied_fraction \d+$", re.M)
TRACKING_GEAR = 6
INTEGRATED_LIMIT = {8: 127 * 256 * 8, 10: 127 * 256 * 10}


def prepare(corner, folder, n):
    """Codes, injection map and the sense's flip level, from the same search and single
    injections as the injection bench, at the operating codes and the trim's mid-scale."""
    coarse, fine, state, frequency = injection.find_codes(corner, folder, n)
    shots = injection.Injections(corner, folder, ip.held_codes(coarse, fine, ip.TRIM_MID), state, 1 / frequency,
                                 injection.CHAIN_GUESS, "injection")
    try:
        points, close = injection.map_points(shots)
    finally:
        shots.close()
    result = injection.read_map([p["offset"] for p in points], [p["shift"] for p in points], close)
    window = phase.hit_window([p["offset"] for p in points], [p["hit"] for p in points], result["stable"])
    if window is None:
        raise spice.SimulationError("the map has a miss next to the stable point on one side")
    return {"coarse": coarse, "fine": fine, "state": state, "frequency": frequency, "trim": ip.TRIM_MID,
            "beta": result["beta"], "hold": result["hold"], "stable": result["stable"], "reach": min(window),
            "falling": result["falling"]}


def ring_frequency(table, vdd, skip):
    return measure.frequency(table["time"], table["v(clk_out)"], vdd / 2, skip)


def band_at_step(corner, folder, prepared, step):
    """The operating band's line at the closed run's step, from two free runs.

    The period at 50 steps a ring cycle reads about 0.08 % long, near one LSB, so the line
    that places the settled code is measured at the closed run's own step.
    """
    vdd = corner["vdd"]
    coarse, fine = prepared["coarse"], prepared["fine"]
    zero = injection.free_run(corner, folder, "zero", ip.held_codes(coarse, fine, ip.TRIM_MID), prepared["state"],
                              step)
    other = fine + SLOPE_CODES if fine + SLOPE_CODES <= 127 else fine - SLOPE_CODES
    moved = ip.open_loop(corner, folder, "slope", ip.held_codes(coarse, other, ip.TRIM_MID), SLOPE_STOP, step,
                         zero["state"], nodeset=False)
    f_other = ring_frequency(moved, vdd, SLOPE_SKIP)
    slope = (f_other - zero["frequency"]) / (other - fine)
    if slope <= 0:
        raise spice.SimulationError(f"the fine bank slows the ring: {zero['frequency']:.6g} Hz at {fine}, "
                                    f"{f_other:.6g} Hz at {other}")
    return {"low": zero["frequency"] - slope * fine, "slope": slope, "f_fine": zero["frequency"],
            "state": zero["state"], "first_chain": zero["first_chain"], "chain": zero["chain"]}


def calibrate(corner, folder, n, prepared):
    """The trim at which the sense flips with injection on where the ring does not drift, by
    the injection bench's search at the operating codes, the correction left there and the
    injected fall after its edge at that flip.

    The search runs at the injection bench's step; the run in lock reads the race again at
    its own.
    """
    coarse, fine, beta = prepared["coarse"], prepared["fine"], prepared["beta"]
    step = 1 / (injection.DECISION_STEPS * n * F_REF)
    codes_at = lambda trim: ip.held_codes(coarse, fine, trim)  # noqa: E731
    found = injection.calibrate(corner, folder, n, codes_at, prepared["state"], prepared["stable"], step, "calibrate")
    run = found["runs"][found["trim"]]
    left, _, detuned = injection.read_offset(corner, folder, n, codes_at(found["trim"]), None, found["level"],
                                             run["phase"], step, "calibrate", run=run)
    # the sense flips where injection corrects left a cycle, with the free phase left / beta
    # before the stable point, and the injected fall moves by 1 - beta of the free phase
    return {"trim": found["trim"], "level": found["level"], "race": run["race"], "race_at_mid": found["run"]["race"],
            "predicted": found["predicted"], "line": found["line"], "left": left, "race_detuned": detuned["race"],
            "sense_phase": run["phase"] - (1 - beta) * left / beta, "phase": run["phase"],
            "settling": run["settling"]}


def settling_plant(corner, prepared, band, left):
    """The cycle plant at this corner from the bench's own runs.

    Only the operating band is measured; its neighbours are scaled copies, which the settling
    run never reaches. The sense's decision carries the correction left at the trimmed flip.
    """
    coarse = prepared["coarse"]
    low = [band["low"] * BAND_RATIO ** (k - coarse) for k in range(32)]
    high = [(band["low"] + 127 * band["slope"]) * BAND_RATIO ** (k - coarse) for k in range(32)]
    return cycle.checked({
        "run": f"loop bench at {corner['name']}",
        "f_ref_hz": F_REF,
        "band_low_hz": low,
        "band_high_hz": high,
        "beta": prepared["beta"],
        "hold_ps": prepared["hold"] * 1e12,
        "reach_ps": prepared["reach"] * 1e12,
        "sense_offset_ps": -left * 1e12,
        "trim_step_ps": 0.0,
        "noise_ps_rms": 0.0,
        "seed": 1,
    })


def settling_run(corner, folder, n, plant, coarse, start_fine, name):
    """The RTL around the cycle plant from the preset codes, START_ERROR late."""
    rows, state = rtl_lock.settle(plant, n, folder / name, SETTLE_CYCLES, coarse, start_fine - 1, n,
                                  -START_ERROR * 1e12)
    codes = rows["fine"] + rows["fraction"] / n
    settled = settle_cycle(codes, rows["hit"], rows["error_ps"] * 1e-12)
    with open(folder / f"{name}.csv", "w") as handle:
        handle.write("cycle,error_ps,correction_ps,early,hit,effective_code\n")
        for k in range(len(codes)):
            handle.write(f"{k},{rows['error_ps'][k]:.3f},{rows['correction_ps'][k]:.3f},{int(rows['early'][k])},"
                         f"{int(rows['hit'][k])},{codes[k]:.3f}\n")
    return rows, state, codes, settled


def start_run(corner, folder, coarse, trim, state, fine, step):
    """The ring at the settled integer code with both fraction units at half the period on
    average, held as one unit on, from the zero run's state; no reference."""
    codes = ip.held_codes(coarse, fine, trim, fraction=(1, 0))
    return ip.open_loop(corner, folder, "lock_start", codes, START_STOP, step, state, nodeset=False, snapshot=True)


def reference_for(table, vdd, offset, chain):
    """Reference start for a restart from the end of table, so that the second reference edge
    sees the ring's free fall offset after its injection edge."""
    falls = ip.fall_times(table, "v(xdut.inj)", vdd / 2)
    return injection.restart_reference(falls, float(table["time"][-1]), offset, chain, T_REF, TRIAL_REF, "lock_start")


def logic_image(folder):
    built = spice.ROOT / "build/logic/loop_logic.vvp"
    if not built.is_file():
        raise spice.SimulationError(f"{built} is missing; run make logic")
    # ngspice lowers the case of a model's arguments, so the image is named from the run folder
    image = "loop_logic.vvp"
    shutil.copyfile(built, Path(folder) / image)
    return image


def closed_body(corner, folder, trim, state, ref_start, enable_at, arguments):
    """The IP with the tracker and the fraction decoder in d_cosim, the codes, the trim and
    inj_en out through kit buffers; the calibration held off at the given trim."""
    vdd = corner["vdd"]
    image = logic_image(folder)
    code_bits = [*reversed(TRIM_NETS), "inj_en"] + [f"c{bit}" for bit in reversed(range(5))]
    code_bits += [f"f{bit}" for bit in reversed(range(7))] + list(reversed(FRACTION_NETS))
    johnson = list(reversed(JOHNSON))
    held = dict(zip(DELAY_NETS, ip.bits(DELAY_CODE, 5))) | {"n10": corner["n10"]}
    if enable_at > 0:
        enable = f"venable enable_src 0 pwl(0 0 {enable_at:.6g} 0 {enable_at + 50e-12:.6g} {{vdd}})"
    else:
        enable = "venable enable_src 0 {vdd}"
    arguments = arguments | {"trim": trim, "calibrate": 0}
    plusargs = " ".join(f'"+{key}={value}"' for key, value in arguments.items())
    return ip.top(held, ref_start) + ip.start_state(state, vdd) + [
        "",
        "* tracking enable, reset released at once",
        enable,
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
        f'.model tracker d_cosim simulation="ivlng" sim_args=["{image}" {plusargs}] delay=10p',
        "adac [" + " ".join(f"{net}_d" for net in code_bits) + "] ["
        + " ".join(f"{net}_i" for net in code_bits) + "] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p",
    ] + [f"xcode_{net} {net} {net}_i vdd_bench 0 sg13g2_buf_1" for net in code_bits]


PROBES = ["v(ref_clk)", "v(xdut.edge)", "v(xdut.inj)", "v(xdut.own)", "v(clk_out)", "v(early)", "v(hit)",
          "v(xdut.xsense.fi)", "v(xdut.xsense.fo)", "i(vip)"] + [f"v(f{bit})" for bit in range(7)] + \
    [f"v({net})" for net in FRACTION_NETS]


def locked_run(corner, folder, name, prepared, plant_state, state, ref_start, step, n, cycles):
    """The transistors started in lock: the tracker held in the settling run's final state.

    The tracker holds its codes at the first edge, which has no decision before it, and
    injection starts at the second, the first window whose arm falls with inj_en high.
    """
    arguments = {"coarse": prepared["coarse"], "ndiv": n, "held": 1, "trace": 1,
                 "integrated": plant_state["integrated"], "residue": plant_state["residue"],
                 "gear": plant_state["gear"], "run": plant_state["run"], "last_sign": plant_state["last_sign"],
                 "fine": plant_state["fine"], "fraction": plant_state["fraction"]}
    state = enable_sampled(state, ip.PULSE, False, corner["vdd"])
    body = closed_body(corner, folder, prepared["trim"], state, ref_start, 0.0, arguments)
    stop = ref_start + (LEAD_CYCLES + cycles + 0.5) * T_REF
    table = ip.transient(corner, folder, name, body, stop, step, PROBES)
    log = table.pop("log")
    return table, log


def acquisition(corner, folder, prepared, start_fine, ref_start, step, n):
    """The whole acquisition on transistors from the preset codes and a phase error.

    The fraction starts at N, mid-range, with the integer code one below, so the effective
    code is start_fine. The run pauses every few reference cycles from FIRST_CHECK on and ends
    once the lock test holds over the last LAST_CYCLES, or at CLOSED_CYCLES.
    """
    vdd = corner["vdd"]
    arguments = {"coarse": prepared["coarse"], "fine": start_fine - 1, "fraction": n, "ndiv": n}
    state = enable_sampled(prepared["state"], ip.PULSE, True, vdd)
    body = closed_body(corner, folder, prepared["trim"], state, ref_start, ref_start + T_REF / 2, arguments)
    text = ip.ip_deck(corner, "closed", body, ["save " + " ".join(PROBES)])
    stop = ref_start + CLOSED_CYCLES * T_REF
    check = FIRST_CHECK
    lines = [f"stop when time > {ref_start + check * T_REF:.6g}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
    session = spice.Session(text, folder, "closed", SESSION_TIMEOUT)
    try:
        while True:
            session.command(lines + ["wrdata closed.txt " + " ".join(PROBES)])
            table = spice.read_table(Path(folder) / "closed.txt", ["time", *PROBES])
            if check >= CLOSED_CYCLES or judge(table, ref_start, n, vdd)["locked"]:
                break
            check = min(check + CHECK_EVERY, CLOSED_CYCLES)
            pause = [f"stop when time > {ref_start + check * T_REF:.6g}"] if check < CLOSED_CYCLES else []
            lines = ["delete all", *pause, "resume"]
    finally:
        session.close()
    ip.RUNS["closed"] = {"seconds": time.monotonic() - session.started, "timepoints": len(table["time"]),
                         "cycles": check}
    return table


def reference_start(corner, folder, coarse, fine, trim, state, step):
    """Reference start that puts the acquisition's first injection START_ERROR late of the
    stable point.

    A free run from the settled state with the reference started at TRIAL_REF gives the
    chain's delay to `edge` and the ring's own falls, which the closed run repeats until
    injection acts. The stable point is taken as inj falling STABLE_ESTIMATE after edge,
    near the window's close, as the injection map shows at tt_1v20_25c (206 to 228 ps);
    the run itself measures the true start error afterwards.
    """
    level = corner["vdd"] / 2
    stop = TRIAL_REF + 2.2 * T_REF
    table = ip.open_loop(corner, folder, "free_start", ip.held_codes(coarse, fine, trim), stop, step, state,
                         nodeset=False, ref_start=TRIAL_REF)
    edge = measure.edges(table["time"], table["v(xdut.edge)"], level, "rise")
    if edge.size < 2:
        raise spice.SimulationError("free_start: no injection edge")
    chain = edge[0] - TRIAL_REF
    inj = ip.fall_times(table, "v(xdut.inj)", level)
    wanted = inj - STABLE_ESTIMATE - START_ERROR - chain
    usable = wanted[(wanted >= TRIAL_REF) & (wanted <= TRIAL_REF + T_REF)]
    if usable.size == 0:
        raise spice.SimulationError("free_start: no ring fall to start against")
    return float(usable[0])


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


def settle_cycle(codes, hits, phases, window=SETTLE_WINDOW):
    """First cycle from which every cycle hits, the code's running mean stays within 1 LSB of
    its final mean and the output's phase stays within the lock band of its final mean."""
    final_code = codes[-window:].mean()
    final_phase = phases[-LAST_CYCLES:].mean()
    running = np.convolve(codes, np.ones(window) / window, mode="valid")
    good = hits.astype(bool) & (np.abs(phases - final_phase) <= PHASE_BAND)
    good[window - 1:] &= np.abs(running - final_code) <= 1
    good[:window - 1] = False
    bad = np.flatnonzero(~good)
    start = 0 if bad.size == 0 else bad[-1] + 1
    return start if start < len(codes) else None


def cycles_of(table, ref_start, n, vdd):
    """One row a reference cycle: the injection that follows each reference edge."""
    level = vdd / 2
    axis = table["time"]
    ref = measure.edges(axis, table["v(ref_clk)"], level, "rise")
    edge = measure.edges(axis, table["v(xdut.edge)"], level, "rise")
    inj = ip.fall_times(table, "v(xdut.inj)", level)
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
    cycles = min(len(edge), len(output_phase))
    return {"cycles": cycles, "signs": signs[:cycles], "hits": hits[:cycles], "codes": codes[:cycles],
            "sense_phase": sense_phase[:cycles], "output_phase": output_phase[:cycles], "counts": counts,
            "ref": ref, "out": out}


def judge(table, ref_start, n, vdd):
    """The acquisition's lock test over its last LAST_CYCLES."""
    run = cycles_of(table, ref_start, n, vdd)
    signs, hits, codes, sense_phase, output_phase = (run[key] for key in
                                                     ("signs", "hits", "codes", "sense_phase", "output_phase"))
    settled = settle_cycle(codes, hits, output_phase)
    after = run["cycles"] - settled if settled is not None else 0
    stable = sense_phase[-LAST_CYCLES:].mean()
    start_error = sense_phase[0] - stable
    last_phase = output_phase[-LAST_CYCLES:]
    in_band = bool(np.all(np.abs(last_phase - last_phase.mean()) <= PHASE_BAND))
    counts_ok = bool(np.all(run["counts"][-LAST_CYCLES:] == n))
    both_signs = len(set(signs[-LAST_CYCLES:])) == 2
    locked = (settled is not None and after >= LAST_CYCLES and counts_ok and in_band and both_signs
              and bool(hits[-LAST_CYCLES:].all()) and abs(start_error) >= START_ERROR_MIN)
    return run | {"settled": settled, "after": after, "start_error": start_error, "stable": stable,
                  "last_phase": last_phase, "locked": locked}


def trace_moves(log, n):
    """The tracker's integrated code at each reference edge, from the wrapper's trace, and the
    moves against the sense's sign: early lowers the code, late raises it, on a hit in the
    tracking gear away from the ends of the range."""
    rows = [tuple(float(x) for x in match) for match in TRACE.findall(log)]
    if len(rows) < 2:
        raise spice.SimulationError("locked: the logic printed no trace")
    wrong = moves = 0
    for before, after in zip(rows, rows[1:]):
        _, early, hit, integrated, _, _, gear = before
        if not hit or gear < TRACKING_GEAR or integrated <= 0 or integrated >= INTEGRATED_LIMIT[n]:
            continue
        change = after[3] - integrated
        moves += 1
        wrong += int(change == 0 or (change > 0) == bool(early))
    return rows, moves, wrong


def edges_window(run, n):
    ref, out = run["ref"], run["out"]
    begin, end = ref[-LAST_CYCLES - 1], ref[-1]
    guard = 0.2 / (n * F_REF)
    return begin, end, out[(out >= begin - guard) & (out < end - guard)]


def write_cycles(path, run):
    rows = np.column_stack([run["sense_phase"] * 1e12, run["codes"], run["signs"], run["hits"],
                            run["output_phase"] * 1e12])
    np.savetxt(path, rows, delimiter=",", header="inj_after_edge_ps,effective_code,early,hit,output_phase_ps",
               fmt="%.3f")


def in_lock(corner, folder, n, prepared, band, left, start_fine, step, name, cycles, tag, sense_phase):
    """The settling run on the cycle plant whose sense flips at the correction left, then the
    transistors started in lock at its final codes for the given cycles, the first injected
    fall sense_phase after its injection edge.
    """
    vdd = corner["vdd"]
    coarse = prepared["coarse"]
    plant = settling_plant(corner, prepared, band, left)
    rows, plant_state, plant_codes, plant_settled = settling_run(corner, folder, n, plant, coarse, start_fine,
                                                                 f"settle_{name}")
    exact = (n * F_REF * (1 + left / T_REF) - band["low"]) / band["slope"]
    print(f"{tag}settle_run_cycles = {SETTLE_CYCLES}")
    print(f"{tag}settle_run_settle_cycle = {plant_settled if plant_settled is not None else -1}")
    print(f"{tag}settle_run_code_mean = {plant_codes[-LAST_CYCLES:].mean():.3f}")
    print(f"{tag}settle_run_code_expected = {exact:.3f}")
    print(f"{tag}settle_run_error_ps = {plant_state['error_ps']:.2f}")
    if plant_settled is None or SETTLE_CYCLES - plant_settled < LAST_CYCLES:
        raise spice.SimulationError("the settling run on the cycle plant did not settle")

    start = start_run(corner, folder, coarse, prepared["trim"], band["state"], plant_state["fine"], step)
    offset = sense_phase - left
    ref_start = reference_for(start, vdd, offset, band["chain"])
    table, log = locked_run(corner, folder, name, prepared, plant_state, start["state"], ref_start, step,
                            n, cycles)
    print(f"{tag}locked_run_target_offset_ps = {offset * 1e12:.2f}")
    return {"table": table, "log": log, "run": cycles_of(table, ref_start, n, vdd), "state": plant_state}


def race_per_cycle(table, vdd):
    """The sense flop's race after each arming, as the injection bench reads it from one shot."""
    level = vdd / 2
    edges = measure.edges(table["time"], table["v(xdut.edge)"], level, "rise")
    return np.array([injection.race(table, edge - ip.ARM_LEAD, level) for edge in edges])


def main():
    corner = spice.corner()
    folder = corner["dir"]
    n = int(float(os.environ.get("SIGNOFF_NDIV", "10")))
    if n not in (8, 10):
        raise SystemExit(f"ndiv {n}: only 8 and 10")
    corner["n10"] = int(n == 10)
    vdd = corner["vdd"]
    step = 1 / (STEPS_PER_CYCLE * n * F_REF)

    # block runs at this corner: codes and the injection map
    prepared = prepare(corner, folder, n)
    coarse, fine = prepared["coarse"], prepared["fine"]
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {fine}")
    print(f"preset_error_pct = {(prepared['frequency'] / (n * F_REF) - 1) * 100:.3f}")
    print(f"beta = {prepared['beta']:.4f}")
    print(f"hold_ps = {prepared['hold'] * 1e12:.2f}")
    print(f"reach_ps = {prepared['reach'] * 1e12:.1f}")
    print(f"map_falling_crossings = {prepared['falling']}")
    band = band_at_step(corner, folder, prepared, step)
    lsb = band["slope"] / (n * F_REF)
    print(f"fine_step_pct = {lsb * 100:.4f}")
    print(f"fallback_freq_error_pct = {(band['f_fine'] / (n * F_REF) - 1) * 100:.3f}")

    # the trim calibrated with injection on, at codes where the ring does not drift
    calibration = calibrate(corner, folder, n, prepared)
    prepared["trim"] = calibration["trim"]
    left = calibration["left"]
    print(f"trim_step_ps = {calibration['line']['per_code'] * 1e12:.3f}")
    print(f"calibrate_race_at_mid_ps = {calibration['race_at_mid'] * 1e12:.2f}")
    print(f"calibrate_settling_ps = {calibration['settling'] * 1e12:.2f}")
    print(f"trim_predicted = {calibration['predicted']}")
    print(f"trim = {calibration['trim']}")
    print(f"sense_level_ps = {calibration['level'] * 1e12:.2f}")
    print(f"calibrate_race_ps = {calibration['race'] * 1e12:.2f}")
    print(f"calibrate_race_detuned_ps = {calibration['race_detuned'] * 1e12:.2f}")
    print(f"calibrate_inj_after_edge_ps = {calibration['phase'] * 1e12:.2f}")
    print(f"correction_at_calibrated_flip_ps = {left * 1e12:.2f}")

    # the RTL around the cycle plant from the preset codes and a phase error, then the
    # transistors started in lock at its final codes
    start_fine = fine + FINE_OFFSET if fine + FINE_OFFSET <= 127 else fine - FINE_OFFSET
    print(f"start_fine = {start_fine}")
    settled = in_lock(corner, folder, n, prepared, band, left, start_fine, step, "locked", SETTLE_LEAD + LAST_CYCLES,
                      "", calibration["sense_phase"])
    table, log, run, plant_state = (settled[key] for key in ("table", "log", "run", "state"))
    write_cycles(folder / "cycles.csv", run)
    _, moves, wrong = trace_moves(log, n)
    last_phase = run["output_phase"][-LAST_CYCLES:]
    counts_ok = bool(run["counts"].size >= LAST_CYCLES and np.all(run["counts"] == n))
    in_band = bool(np.all(np.abs(last_phase - last_phase.mean()) <= PHASE_BAND))
    all_hit = bool(run["hits"][LEAD_CYCLES:].all())
    # Held, as the specification's two-run form reads it: the count N every cycle and the
    # tracker's correction of the right sign every cycle, every injection a hit and the
    # phase in its band. Both signs within 20 cycles are not asked, since a code within a few
    # tenths of an LSB of the flip takes the tracking gear longer than that to cross it, and
    # the lock detector itself holds lock up to 256 equal signs.
    held = (run["cycles"] >= LEAD_CYCLES + SETTLE_LEAD + LAST_CYCLES and counts_ok and in_band and all_hit
            and moves > 0 and wrong == 0)
    print(f"steps_per_ring_cycle = {STEPS_PER_CYCLE}")
    print(f"locked_run_cycles = {run['cycles']}")
    print(f"locked_run_counts_n = {int(counts_ok)}")
    print(f"locked_run_hit_share = {run['hits'][LEAD_CYCLES:].mean():.2f}")
    print(f"locked_run_early_share = {run['signs'][-LAST_CYCLES:].mean():.2f}")
    print(f"locked_run_tracker_moves = {moves}")
    print(f"locked_run_wrong_way_moves = {wrong}")
    print(f"reference_chain_ps = {band['chain'] * 1e12:.1f}")
    print(f"reference_first_chain_ps = {band['first_chain'] * 1e12:.1f}")
    print(f"locked_run_first_inj_after_edge_ps = {run['sense_phase'][LEAD_CYCLES] * 1e12:.2f}")
    print(f"locked_run_inj_after_edge_ps = {run['sense_phase'][-LAST_CYCLES:].mean() * 1e12:.2f}")
    print(f"output_phase_mean_ps = {last_phase.mean() * 1e12:.2f}")
    print(f"output_phase_pp_ps = {np.ptp(last_phase) * 1e12:.2f}")
    print(f"code_mean = {run['codes'][-LAST_CYCLES:].mean():.3f}")
    print(f"code_pp = {np.ptp(run['codes'][-LAST_CYCLES:]):.3f}")
    races = race_per_cycle(table, vdd)[-LAST_CYCLES:]
    print(f"locked_run_race_ps = {np.nanmean(races) * 1e12:.2f}")
    print(f"locked_run_race_pp_ps = {np.nanmax(races) * 1e12 - np.nanmin(races) * 1e12:.2f}")
    print(f"locked_run_held = {int(held)}")
    print(f"locked_run_timepoints = {ip.RUNS['locked']['timepoints']}")
    print(f"locked_run_seconds = {ip.RUNS['locked']['seconds']:.0f}")
    begin, end, window = edges_window(run, n)
    power = measure.power(table["time"], table["i(vip)"], vdd, begin, end)
    dj = measure.dj_pp(window, n)
    spur = measure.spur_dbc(window, F_REF, n * F_REF)

    # the whole acquisition on transistors, kept at the typical corner and N = 10
    locked = held
    if (corner["name"], n) == ACQUISITION:
        ref_start = reference_start(corner, folder, coarse, start_fine, prepared["trim"], prepared["state"],
                                    1 / (SEARCH_STEPS * n * F_REF))
        closed = judge(acquisition(corner, folder, prepared, start_fine, ref_start, step, n), ref_start, n, vdd)
        write_cycles(folder / "acquisition.csv", closed)
        print(f"acquisition_cycles = {closed['cycles']}")
        print(f"acquisition_start_phase_error_ps = {closed['start_error'] * 1e12:.1f}")
        print(f"acquisition_settle_cycle = {closed['settled'] if closed['settled'] is not None else -1}")
        print(f"acquisition_code_mean = {closed['codes'][-LAST_CYCLES:].mean():.3f}")
        print(f"acquisition_locked = {int(closed['locked'])}")
        print(f"acquisition_timepoints = {ip.RUNS['closed']['timepoints']}")
        print(f"acquisition_seconds = {ip.RUNS['closed']['seconds']:.0f}")
        locked = locked and closed["locked"]

    totals = injection.all_runs()
    print(f"bench_timepoints = {totals['timepoints']}")
    print(f"bench_seconds = {totals['seconds']:.0f}")
    print(f"locked = {int(locked)}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"dj_pp_ps = {dj * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print("locked: the transistor run started in lock"
          + (", and the whole acquisition from a phase error" if (corner["name"], n) == ACQUISITION else "")
          + "; dj_pp_ps, spur_dbc and power_mw: the transistor run started in lock, its last "
          f"{LAST_CYCLES} cycles; settle_run: the RTL around the cycle plant fitted to this bench's runs",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, injection.MapError, cycle.PlantError,
            rtl_lock.LogicError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
