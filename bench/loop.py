import json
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

# the ring's line at the closed run's step with injection off, in fallback mode
SLOPE_CODES = 8
SLOPE_STOP = 16e-9
SLOPE_SKIP = 8e-9
START_STOP = 10e-9
START_SKIP = 4e-9
# neighbouring bands in the settling run's plant, about 36 coarse codes to a doubling
BAND_RATIO = 1 + 1 / 36

# settling run on the cycle plant
SETTLE_CYCLES = 300

# transistors started in lock: one reference edge without injection, so that the reference
# chain's first edge after idling, about 140 ps slower than the rest at ff_1v26_m40c, injects
# nothing (the pulse logic samples inj_en as arm falls, and its flop starts low), then
# three injected cycles that take up what is left of the start phase, then the read cycles
LEAD_CYCLES = 1
SETTLE_LEAD = 3
# 40 read cycles at N = 10 cover the tracker's slowest limit cycle, 24 cycles at ss_1v14_125c
READ_CYCLES = {10: 40, 8: 20}


def read_cycles_of(n):
    """Read cycles of the run in lock; ASCILO_READ_CYCLES lengthens them for runs outside CI."""
    setting = os.environ.get("ASCILO_READ_CYCLES")
    if setting is None:
        return READ_CYCLES[n]
    if not setting.isdigit() or int(setting) < READ_CYCLES[n]:
        raise SystemExit(f"ASCILO_READ_CYCLES={setting!r}: give a whole number of at least {READ_CYCLES[n]}")
    return int(setting)

# the carry with the effective code unchanged, at tt_1v20_25c and N = 10, written at the
# reference edge that starts this read cycle
CARRY = ("tt_1v20_25c", 10)
CARRY_READ_CYCLE = 20
CARRY_AFTER = 15

# whole acquisition at the typical corner and N = 10: a run ends at the first check from
# FIRST_CHECK on that finds it locked over its last LOCK_CYCLES, and at CLOSED_CYCLES at the latest
ACQUISITION = ("tt_1v20_25c", 10)
START_ERROR = 170e-12
START_ERROR_MIN = 100e-12
STABLE_ESTIMATE = 210e-12
CLOSED_CYCLES = 80
FIRST_CHECK = 35
CHECK_EVERY = 5
LOCK_CYCLES = 20

SESSION_TIMEOUT = 7200
SETTLE_WINDOW = 10
PHASE_BAND = 25e-12
STEPS_PER_CYCLE = injection.STEP_CHECK or 100
SEARCH_STEPS = injection.MAP_STEPS

TRACE = re.compile(r"^loop_logic edge (\S+) early (\d) hit (\d) integrated (\d+) fine (\d+) fraction (\d+) "
                   r"gear (\d+)(?: applied_fine (\d+) applied_fraction (\d+))?$", re.M)
CARRIED = re.compile(r"^loop_logic carry at edge (\d+) fine (\d+) fraction (\d+) to fine (\d+) fraction (\d+)$",
                     re.M)
TRACKING_GEAR = 6
# over a period with k held the applied code must equal the logic's
HELD_CODE_LIMIT = 0.01
INTEGRATED_LIMIT = {8: 127 * 256 * 8, 10: 127 * 256 * 10}


class LoopError(spice.SimulationError):
    pass


def ring_frequency(table, vdd, skip):
    return measure.frequency(table["time"], table["v(clk_out)"], vdd / 2, skip)


def band_at_step(corner, folder, coarse, fine, trim, state, step):
    """The operating band's line at the closed run's step and the calibrated trim, from two
    free runs with the reference on and injection off.

    The period at 50 steps a ring cycle reads about 0.08 % long, near one LSB, so the line
    that places the zero-drift code is measured at the closed run's own step. The trim moves
    the ring's frequency by about 0.003 % a code, so the line is read at the calibrated trim.
    """
    vdd = corner["vdd"]
    zero = injection.free_run(corner, folder, "zero", ip.held_codes(coarse, fine, trim), state, step)
    other = fine + SLOPE_CODES if fine + SLOPE_CODES <= 127 else fine - SLOPE_CODES
    moved = ip.open_loop(corner, folder, "slope", ip.held_codes(coarse, other, trim), SLOPE_STOP, step,
                         zero["state"], nodeset=False)
    f_other = ring_frequency(moved, vdd, SLOPE_SKIP)
    slope = (f_other - zero["frequency"]) / (other - fine)
    if slope <= 0:
        raise spice.SimulationError(f"the fine bank slows the ring: {zero['frequency']:.6g} Hz at {fine}, "
                                    f"{f_other:.6g} Hz at {other}")
    return {"low": zero["frequency"] - slope * fine, "slope": slope, "f_fine": zero["frequency"],
            "state": zero["state"], "first_chain": zero["first_chain"], "chain": zero["chain"]}


def zero_drift(band, n):
    """The load in fine LSB, integer code plus k / N, at which the ring runs at n times the
    reference with injection off."""
    return (n * F_REF - band["low"]) / band["slope"]


def held_start(code, n):
    """The tracker's integrated register, integer code and fraction k for an effective load of
    code fine LSB, with k within N / 2 of mid-range so that no carry is near.

    The integrated register counts 1/256 of a fraction step of fine + (k - N) / N.
    """
    integrated = int(round(256 * n * (code - 1)))
    steps = int(round(integrated / 256)) + n
    fine = int(np.floor(steps / n - 0.5))
    fraction = steps - n * fine
    if not (0 <= fine <= 127 and 0 <= fraction < 2 * n and 0 <= integrated <= INTEGRATED_LIMIT[n]):
        raise LoopError(f"zero-drift code {code:.3f} lies outside the fine range")
    return {"integrated": integrated, "fine": fine, "fraction": fraction}


def carried_codes(fine, fraction, n):
    """The integer code and fraction after a carry that keeps the effective code."""
    return (fine - 1, fraction + n) if fraction < n else (fine + 1, fraction - n)


def calibrated_offset(corner, folder, n, coarse, fine, shared):
    """The correction left at the calibrated flip at the operating codes, from the search's
    steady run at the calibrated trim and one detuned run."""
    calibration = shared["calibration"]
    trim = calibration["trim"]
    run = calibration["runs"][trim]
    left, _, detuned = injection.read_offset(corner, folder, n, ip.held_codes(coarse, fine, trim), None,
                                             calibration["level"], run["phase"], shared["step"], "calibrate",
                                             run=run)
    return left, run, detuned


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


def start_run(corner, folder, coarse, trim, state, start, n, step):
    """The ring at the start's integer code with the fraction units held at the nearest static
    load, from the zero run's state; no reference."""
    units = int(round(start["fraction"] / n))
    codes = ip.held_codes(coarse, start["fine"], trim, fraction=(int(units >= 1), int(units >= 2)))
    return ip.open_loop(corner, folder, "lock_start", codes, START_STOP, step, state, nodeset=False, snapshot=True)


def reference_for(table, vdd, offset, chain, ring_period=None):
    """Reference start for a restart from the end of table, so that the second reference edge
    sees the ring's free fall offset after its injection edge."""
    falls = ip.fall_times(table, "v(xdut.inj)", vdd / 2)
    return injection.restart_reference(falls, float(table["time"][-1]), offset, chain, T_REF, TRIAL_REF,
                                       "lock_start", ring_period)


def logic_image(folder):
    built = spice.ROOT / "build/logic/loop_logic.vvp"
    if not built.is_file():
        raise spice.SimulationError(f"{built} is missing; run make logic")
    # ngspice lowers the case of a model's arguments, so the image is named from the run folder
    image = "loop_logic.vvp"
    shutil.copyfile(built, Path(folder) / image)
    return image


def closed_body(corner, folder, trim, state, ref_start, enable_at, arguments, tied=False):
    """The IP with the tracker and the fraction decoder in d_cosim, the codes, the trim and
    inj_en out through kit buffers; the calibration held off at the given trim.

    tied takes the coarse code, which the logic never changes in these runs, from tie cells in
    place of the logic's buffers. The trim stays on the logic's buffers, as in the product.
    """
    vdd = corner["vdd"]
    image = logic_image(folder)
    code_bits = [*reversed(TRIM_NETS), "inj_en"] + [f"c{bit}" for bit in reversed(range(5))]
    code_bits += [f"f{bit}" for bit in reversed(range(7))] + list(reversed(FRACTION_NETS))
    johnson = list(reversed(JOHNSON))
    held = dict(zip(DELAY_NETS, ip.bits(DELAY_CODE, 5))) | {"n10": corner["n10"]} | ip.corner_range(corner)
    driven = code_bits
    if tied:
        held |= {f"c{bit}": value for bit, value in enumerate(ip.bits(arguments["coarse"], 5))}
        driven = [net for net in code_bits if net not in held]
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
        "xenable enable enable_src vdd_bench vss_ip sg13g2_buf_1",
        "vreset reset_src 0 pwl(0 0 0.3n 0 0.35n {vdd})",
        "xreset rst_n reset_src vdd_bench vss_ip sg13g2_buf_1",
        "",
        "* tracker and fraction decoder in d_cosim, codes out through kit buffers",
        "* bridge delays of 1 ps, since XSPICE's default of 1 ns would shift the fraction's windows",
        "aadc [ref_clk early hit rst_n enable " + " ".join(johnson) + "] [ref_d early_d hit_d rst_d enable_d "
        + " ".join(f"{net}_d" for net in johnson) + "] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "alogic [ref_d early_d hit_d rst_d enable_d " + " ".join(f"{net}_d" for net in johnson) + "] ["
        + " ".join(f"{net}_d" for net in code_bits) + " settling_d saturated_d] tracker",
        f'.model tracker d_cosim simulation="ivlng" sim_args=["{image}" {plusargs}] delay=10p',
        "adac [" + " ".join(f"{net}_d" for net in driven) + "] ["
        + " ".join(f"{net}_i" for net in driven) + "] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p",
    ] + [f"xcode_{net} {net} {net}_i vdd_bench vss_ip sg13g2_buf_1" for net in driven]


PROBES = ["v(ref_clk)", "v(xdut.edge)", "v(xdut.inj)", "v(xdut.own)", "v(clk_out)", "v(early)", "v(hit)",
          "v(xdut.xsense.fi)", "v(xdut.xsense.fo)", "i(vip)", "i(vring)", "v(vdd_ip)", "v(vss_ip)", "v(vdd_ring)",
          "v(vss_ring)"] + [f"v(f{bit})" for bit in range(7)] + [f"v({net})" for net in FRACTION_NETS]


def with_lines(body, extra):
    """The deck's body with extra lines; a line whose first word names an element of the body
    replaces that element's line, so a source can be given a waveform."""
    body = list(body)
    for line in extra:
        word = line.split()[0].lower() if line.split() else ""
        named = [k for k, old in enumerate(body) if old.split() and old.split()[0].lower() == word
                 and not word.startswith((".", "*"))]
        if len(named) > 1:
            raise LoopError(f"{word} names {len(named)} lines of the deck")
        if named:
            body[named[0]] = line
        else:
            body.append(line)
    return body


def run_in_lock(corner, folder, prepared, name, read_cycles, extra=(), step=None, carry_at=None, probes=()):
    """The transistors started in lock from a prepared state for read_cycles cycles after the
    lead; extra deck lines are added, or replace the element they name, and extra probes are
    saved with the bench's own.

    The tracker holds its codes at the first edge, which has no decision before it, and
    injection starts at the second, the first window whose arm falls with inj_en high.
    carry_at, a count of reference edges from the first after reset, makes the d_cosim
    wrapper carry with the effective code unchanged at that edge. Gives the table of the
    probes, the logic's log, the cycles read from the table and the figures over the last
    read_cycles cycles.
    """
    n, vdd = prepared["n"], corner["vdd"]
    corner["n10"] = int(n == 10)
    corner["range"] = prepared["range"]
    step = prepared["step"] if step is None else step
    arguments = {"coarse": prepared["coarse"], "ndiv": n, "held": 1, "trace": 1} | prepared["held"]
    if carry_at is not None:
        arguments["carry_at"] = int(carry_at)
    state = enable_sampled(prepared["lock_state"], ip.PULSE, False, vdd)
    body = closed_body(corner, folder, prepared["trim"], state, prepared["ref_start"], 0.0, arguments, tied=True)
    body = with_lines(body, extra)
    cycles = SETTLE_LEAD + read_cycles
    stop = prepared["ref_start"] + (LEAD_CYCLES + cycles + 0.5) * T_REF
    table = ip.transient(corner, folder, name, body, stop, step, PROBES + [probe for probe in probes
                                                                          if probe not in PROBES])
    log = table.pop("log")
    run = cycles_of(table, prepared["ref_start"], n, vdd)
    return {"table": table, "log": log, "run": run, "name": name,
            "figures": lock_figures(table, log, run, n, vdd, read_cycles)}


def lock_figures(table, log, run, n, vdd, read_cycles):
    """Held, as the specification's two-run form reads it, and the read cycles' figures.

    Held is the count N every cycle and the tracker's correction of the right sign every
    cycle, every injection a hit and the output's phase in its band over the read cycles.
    Both signs are not asked, since a code within a few tenths of an LSB of the flip takes the
    tracking gear longer than the read cycles to cross it, and the lock detector itself holds
    lock up to 256 equal signs.
    """
    _, moves, wrong = trace_moves(log, n)
    last_phase = run["output_phase"][-read_cycles:]
    counts_ok = bool(run["counts"].size >= read_cycles and np.all(run["counts"] == n))
    in_band = bool(np.all(np.abs(last_phase - last_phase.mean()) <= PHASE_BAND))
    all_hit = bool(run["hits"][LEAD_CYCLES:].all())
    held = (run["cycles"] >= LEAD_CYCLES + SETTLE_LEAD + read_cycles and counts_ok and in_band and all_hit
            and moves > 0 and wrong == 0)
    begin, end, window = edges_window(run, n, read_cycles)
    races = race_per_cycle(table, vdd)[-read_cycles:]
    return {"held": held, "counts_ok": counts_ok, "moves": moves, "wrong": wrong,
            "hit_share": float(run["hits"][LEAD_CYCLES:].mean()),
            "early_share": float(run["signs"][-read_cycles:].mean()),
            "first_phase": float(run["sense_phase"][LEAD_CYCLES]),
            "inj_after_edge": float(run["sense_phase"][-read_cycles:].mean()),
            "phase_mean": float(last_phase.mean()), "phase_pp": float(np.ptp(last_phase)),
            "code_mean": float(run["codes"][-read_cycles:].mean()), "code_pp": float(np.ptp(run["codes"][-read_cycles:])),
            "race": float(np.nanmean(races)), "race_pp": float(np.nanmax(races) - np.nanmin(races)),
            "power": analog_power(table, vdd, begin, end),
            "ring_ripple": ripple(table, "vdd_ring", "vss_ring", begin, end),
            "vdd_ripple": ripple(table, "vdd_ip", "vss_ip", begin, end),
            "dj": measure.dj_pp(window, n), "spur": measure.spur_dbc(window, F_REF, n * F_REF),
            "read_cycles": read_cycles}


def analog_power(table, vdd, begin, end):
    """The analog blocks' power from both supplies over whole reference cycles, without the
    logic's draw on vdd."""
    delivered = sum(measure.power(table["time"], table[f"i({source})"], vdd, begin, end) for source in ("vip", "vring"))
    return delivered - vdd * ip.LOGIC_CHARGE / T_REF


def ripple(table, supply, ground, begin, end):
    """Peak to peak of a supply at the die, against its own ground, over the read cycles."""
    inside = (table["time"] >= begin) & (table["time"] <= end)
    if inside.sum() < 2:
        raise LoopError(f"{supply}: no time points in the read cycles")
    across = table[f"v({supply})"][inside] - table[f"v({ground})"][inside]
    return float(np.ptp(across))


def acquisition(corner, folder, prepared, start_fine, ref_start, step, n):
    """The whole acquisition on transistors from the preset codes and a phase error.

    The fraction starts at N, mid-range, with the integer code one below, so the effective
    code is start_fine. The run pauses every few reference cycles from FIRST_CHECK on and ends
    once the lock test holds over the last LOCK_CYCLES, or at CLOSED_CYCLES.
    """
    vdd = corner["vdd"]
    arguments = {"coarse": prepared["coarse"], "fine": start_fine - 1, "fraction": n, "ndiv": n}
    state = enable_sampled(prepared["state"], ip.PULSE, True, vdd)
    body = closed_body(corner, folder, prepared["trim"], state, ref_start, ref_start + T_REF / 2, arguments,
                       tied=True)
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


def applied_between(table, bounds, vdd):
    """The code applied over each period between bounds, the integer bits weighted by their
    time high as the ring integrates them, plus both fraction units' on-time."""
    bits = [table[f"v(f{bit})"] for bit in range(7)]
    units = [table[f"v({net})"] for net in FRACTION_NETS]
    return measure.applied_code(table["time"], bits, units, vdd / 2, bounds)


def codes_before(table, at, vdd):
    """The code applied over the reference period that ends at each given time."""
    return applied_between(table, np.concatenate([[max(at[0] - T_REF, table["time"][0])], at]), vdd)


def settle_cycle(codes, hits, phases, window=SETTLE_WINDOW):
    """First cycle from which every cycle hits, the code's running mean stays within 1 LSB of
    its final mean and the output's phase stays within the lock band of its final mean."""
    final_code = codes[-window:].mean()
    final_phase = phases[-LOCK_CYCLES:].mean()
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
    codes = codes_before(table, decided, vdd)
    sense_phase = measure.phase_error(inj, edge)

    ref = ref[(ref > ref_start) & (ref < out[-1] - 2e-9)]
    output_phase = measure.phase_error(out, ref)
    counts = measure.count_per_cycle(out, ref)
    cycles = min(len(edge), len(output_phase))
    return {"cycles": cycles, "signs": signs[:cycles], "hits": hits[:cycles], "codes": codes[:cycles],
            "sense_phase": sense_phase[:cycles], "output_phase": output_phase[:cycles], "counts": counts,
            "ref": ref, "out": out}


def judge(table, ref_start, n, vdd):
    """The acquisition's lock test over its last LOCK_CYCLES."""
    run = cycles_of(table, ref_start, n, vdd)
    signs, hits, codes, sense_phase, output_phase = (run[key] for key in
                                                     ("signs", "hits", "codes", "sense_phase", "output_phase"))
    settled = settle_cycle(codes, hits, output_phase)
    after = run["cycles"] - settled if settled is not None else 0
    stable = sense_phase[-LOCK_CYCLES:].mean()
    start_error = sense_phase[0] - stable
    last_phase = output_phase[-LOCK_CYCLES:]
    in_band = bool(np.all(np.abs(last_phase - last_phase.mean()) <= PHASE_BAND))
    counts_ok = bool(np.all(run["counts"][-LOCK_CYCLES:] == n))
    both_signs = len(set(signs[-LOCK_CYCLES:])) == 2
    locked = (settled is not None and after >= LOCK_CYCLES and counts_ok and in_band and both_signs
              and bool(hits[-LOCK_CYCLES:].all()) and abs(start_error) >= START_ERROR_MIN)
    return run | {"settled": settled, "after": after, "start_error": start_error, "stable": stable,
                  "last_phase": last_phase, "locked": locked}


def trace_rows(log):
    """The wrapper's trace, one tuple a reference edge: time, early, hit, integrated, fine,
    fraction, gear, and the applied fine code and fraction where the wrapper prints them."""
    rows = []
    for match in TRACE.findall(log):
        rows.append(tuple(float(x) if x != "" else np.nan for x in match))
    return rows


def trace_moves(log, n):
    """The tracker's integrated code at each reference edge, from the wrapper's trace, and the
    moves against the sense's sign: early lowers the code, late raises it, on a hit in the
    tracking gear away from the ends of the range."""
    rows = trace_rows(log)
    if len(rows) < 2:
        raise spice.SimulationError("locked: the logic printed no trace")
    wrong = moves = 0
    for before, after in zip(rows, rows[1:]):
        _, early, hit, integrated, _, _, gear = before[:7]
        if not hit or gear < TRACKING_GEAR or integrated <= 0 or integrated >= INTEGRATED_LIMIT[n]:
            continue
        change = after[3] - integrated
        moves += 1
        wrong += int(change == 0 or (change > 0) == bool(early))
    return rows, moves, wrong


def edges_window(run, n, read_cycles):
    ref, out = run["ref"], run["out"]
    begin, end = ref[-read_cycles - 1], ref[-1]
    guard = 0.2 / (n * F_REF)
    return begin, end, out[(out >= begin - guard) & (out < end - guard)]


def write_cycles(path, run):
    rows = np.column_stack([run["sense_phase"] * 1e12, run["codes"], run["signs"], run["hits"],
                            run["output_phase"] * 1e12])
    np.savetxt(path, rows, delimiter=",", header="inj_after_edge_ps,effective_code,early,hit,output_phase_ps",
               fmt="%.3f")


def applied_per_cycle(result, n, vdd):
    """The code applied over each read cycle from the waveforms, the integer code plus both
    fraction units' on-time, between reference edges, beside the tracker's code held over it
    and the logic's applied code over it, both from the trace; the read cycles across which the
    integer bits changed; and the read cycles whose logic's integer and fraction equal the
    cycle's before."""
    table, run = result["table"], result["run"]
    read_cycles = result["figures"]["read_cycles"]
    bounds = run["ref"][-read_cycles - 1:]
    applied = applied_between(table, bounds, vdd)
    steps, _ = measure.code_steps(table["time"], [table[f"v(f{bit})"] for bit in range(7)], vdd / 2, bounds)
    rows = trace_rows(result["log"])
    times = np.array([row[0] for row in rows]) * 1e-9
    tracker, pairs = [], []
    for k, end in enumerate(bounds):
        # the trace line at the edge that ends a cycle shows the codes that the edge before set
        line = int(np.argmin(np.abs(times - end)))
        if abs(times[line] - end) > T_REF / 4:
            raise LoopError(f"no trace line at the reference edge of {end * 1e9:.3f} ns")
        if np.isnan(rows[line][7]):
            raise LoopError(f"the trace line at {end * 1e9:.3f} ns has no applied code")
        pairs.append((int(rows[line][7]), int(rows[line][8])))
        if k > 0:
            tracker.append(rows[line][4] + rows[line][5] / n)
    logic = np.array([fine + fraction / n for fine, fraction in pairs[1:]])
    return applied, np.array(tracker), logic, steps + 1, held_periods(pairs)


def held_periods(pairs):
    """For each period between codes read at its two ends, whether the logic's integer and
    fraction (the pairs) stay as in the period before. The register loads once a divided
    period, so a period whose pair at its end equals the pair at its start held that code
    throughout."""
    if len(pairs) < 2:
        raise LoopError("held code: fewer than two trace lines")
    return np.array([after == before for before, after in zip(pairs, pairs[1:])])


def held_code_error(applied, logic, held):
    """The largest difference in LSB between the applied code and the logic's over the held
    periods, and their count; fails when no period is held."""
    applied, logic, held = np.asarray(applied, float), np.asarray(logic, float), np.asarray(held, bool)
    if not (applied.shape == logic.shape == held.shape):
        raise LoopError("held code: the applied codes, the logic's codes and the held periods differ in length")
    if not held.any():
        raise LoopError("held code: no read cycle holds the logic's code of the cycle before")
    return float(np.max(np.abs(applied[held] - logic[held]))), int(held.sum())


def held_check(codes):
    applied, _, logic, _, held = codes
    error, count = held_code_error(applied, logic, held)
    print(f"held_periods = {count}")
    print(f"held_code_error_lsb = {error:.4f}")
    if error > HELD_CODE_LIMIT:
        raise LoopError(f"the code applied over a period with k held differs from the logic's by {error:.4f} LSB, "
                        f"more than {HELD_CODE_LIMIT} LSB")


def race_per_cycle(table, vdd):
    """The sense flop's race after each arming, as the injection bench reads it from one shot."""
    level = vdd / 2
    edges = measure.edges(table["time"], table["v(xdut.edge)"], level, "rise")
    return np.array([injection.race(table, edge - ip.ARM_LEAD, level) for edge in edges])


def prepare(corner, folder, n, step=None, across=True):
    """The shared work, once: the preset codes, the injection map and the calibrated trim with
    the injection bench's figures, the operating band's line at the closed run's step, the
    zero-drift code, the settling run on the cycle plant, and the state, reference start and
    tracker registers that start the transistors in lock at the zero-drift code.
    """
    corner["n10"] = int(n == 10)
    vdd = corner["vdd"]
    step = 1 / (STEPS_PER_CYCLE * n * F_REF) if step is None else step
    shared = injection.characterise(corner, folder, n, across=across)
    coarse, fine, result = shared["coarse"], shared["fine"], shared["map"]
    points = shared["points"]
    window = phase.hit_window([p["offset"] for p in points], [p["hit"] for p in points], result["stable"])
    if window is None:
        raise spice.SimulationError("the map has a miss next to the stable point on one side")
    calibration = shared["calibration"]
    trim = calibration["trim"]
    prepared = {"n": n, "step": step, "range": shared["range"], "coarse": coarse, "fine": fine, "trim": trim,
                "state": shared["state"],
                "beta": result["beta"], "hold": result["hold"], "stable": result["stable"], "reach": min(window)}
    print(f"reach_ps = {prepared['reach'] * 1e12:.1f}")

    # the correction left at the calibrated flip at the operating codes
    left, run, detuned = calibrated_offset(corner, folder, n, coarse, fine, shared)
    print(f"calibrate_race_ps = {run['race'] * 1e12:.2f}")
    print(f"calibrate_race_detuned_ps = {detuned['race'] * 1e12:.2f}")
    print(f"calibrate_inj_after_edge_ps = {run['phase'] * 1e12:.2f}")
    print(f"correction_at_calibrated_flip_ps = {left * 1e12:.2f}")

    # the ring's own line at the closed run's step and the calibrated trim
    band = band_at_step(corner, folder, coarse, fine, trim, run["free"]["state"], step)
    print(f"fine_step_pct = {band['slope'] / (n * F_REF) * 100:.4f}")
    print(f"fallback_freq_error_pct = {(band['f_fine'] / (n * F_REF) - 1) * 100:.3f}")
    print(f"reference_chain_ps = {band['chain'] * 1e12:.1f}")
    print(f"reference_first_chain_ps = {band['first_chain'] * 1e12:.1f}")
    code = zero_drift(band, n)
    start = held_start(code, n)

    # the RTL around the cycle plant from the preset codes and a phase error; its final state
    # gives the tracking gear's registers, not the code
    start_fine = fine + FINE_OFFSET if fine + FINE_OFFSET <= 127 else fine - FINE_OFFSET
    print(f"start_fine = {start_fine}")
    plant = settling_plant(corner, prepared, band, left)
    _, plant_state, plant_codes, plant_settled = settling_run(corner, folder, n, plant, coarse, start_fine,
                                                              "settle_locked")
    exact = (n * F_REF * (1 + left / T_REF) - band["low"]) / band["slope"]
    print(f"settle_run_cycles = {SETTLE_CYCLES}")
    print(f"settle_run_settle_cycle = {plant_settled if plant_settled is not None else -1}")
    print(f"settle_run_code_expected = {exact:.3f}")
    print(f"settle_run_error_ps = {plant_state['error_ps']:.2f}")
    print(f"zero_drift_code = {code:.3f}")
    print(f"plant_code = {plant_codes[-LOCK_CYCLES:].mean():.3f}")
    print(f"zero_drift_fine = {start['fine']}")
    print(f"zero_drift_fraction = {start['fraction']}")
    if plant_settled is None or SETTLE_CYCLES - plant_settled < LOCK_CYCLES:
        raise spice.SimulationError("the settling run on the cycle plant did not settle")

    # the ring at the start codes, and the reference placed so that the first injected fall
    # sits where the steady run at the calibrated trim holds it, with the ring at n times the
    # reference from there on
    begun = start_run(corner, folder, coarse, trim, band["state"], start, n, step)
    begun_code = start["fine"] + int(round(start["fraction"] / n)) + \
        (n * F_REF - ring_frequency(begun, vdd, START_SKIP)) / band["slope"]
    print(f"zero_drift_code_check = {begun_code:.3f}")
    ref_start = reference_for(begun, vdd, run["phase"], band["chain"], T_REF / n)
    print(f"locked_run_target_offset_ps = {run['phase'] * 1e12:.2f}")
    held = {"integrated": start["integrated"], "residue": 0, "gear": plant_state["gear"], "run": plant_state["run"],
            "last_sign": plant_state["last_sign"], "fine": start["fine"], "fraction": start["fraction"]}
    return prepared | {"held": held, "lock_state": begun["state"], "ref_start": ref_start, "band": band,
                       "zero_drift": float(code), "left": float(left), "shared": shared}


PREPARED_KEYS = ("n", "step", "range", "coarse", "fine", "trim", "held", "lock_state", "ref_start", "zero_drift",
                 "left")


def save_prepared(path, prepared):
    """What run_in_lock needs, as JSON, so that later runs in lock can start from it."""
    Path(path).write_text(json.dumps({key: prepared[key] for key in PREPARED_KEYS}, indent=1))


def load_prepared(path):
    try:
        prepared = json.loads(Path(path).read_text())
    except (OSError, ValueError) as failure:
        raise LoopError(f"{path}: {failure}") from None
    missing = [key for key in PREPARED_KEYS if key not in prepared]
    if missing:
        raise LoopError(f"{path} lacks {', '.join(missing)}")
    return prepared


def print_lock(figures, seconds, timepoints):
    print(f"read_cycles = {figures['read_cycles']}")
    print(f"locked_run_counts_n = {int(figures['counts_ok'])}")
    print(f"locked_run_hit_share = {figures['hit_share']:.2f}")
    print(f"locked_run_early_share = {figures['early_share']:.2f}")
    print(f"locked_run_tracker_moves = {figures['moves']}")
    print(f"locked_run_wrong_way_moves = {figures['wrong']}")
    print(f"locked_run_first_inj_after_edge_ps = {figures['first_phase'] * 1e12:.2f}")
    print(f"locked_run_inj_after_edge_ps = {figures['inj_after_edge'] * 1e12:.2f}")
    print(f"output_phase_mean_ps = {figures['phase_mean'] * 1e12:.2f}")
    print(f"output_phase_pp_ps = {figures['phase_pp'] * 1e12:.2f}")
    print(f"code_mean = {figures['code_mean']:.3f}")
    print(f"code_pp = {figures['code_pp']:.3f}")
    print(f"locked_run_race_ps = {figures['race'] * 1e12:.2f}")
    print(f"locked_run_race_pp_ps = {figures['race_pp'] * 1e12:.2f}")
    print(f"locked_run_held = {int(figures['held'])}")
    print(f"locked_run_timepoints = {timepoints}")
    print(f"locked_run_seconds = {seconds:.0f}")


def carry_check(codes, log, n, carry_at):
    """The code applied each read cycle beside the tracker's, and the read cycle of the
    wrapper's carry; fails when no carry happened."""
    applied, tracker, logic, steps, held = codes
    print("code cycle applied_lsb tracker_lsb logic_applied_lsb held")
    for k, (one, other, third, kept) in enumerate(zip(applied, tracker, logic, held)):
        print(f"code {k + 1:3d} {one:8.3f} {other:8.3f} {third:8.3f} {int(kept)}")
    if carry_at is None:
        print(f"integer_changes = {len(steps)}")
        return None
    made = CARRIED.findall(log)
    if not made:
        raise LoopError(f"no carry: the logic printed no carry at edge {carry_at}")
    edge, fine_before, fraction_before, fine_after, fraction_after = (int(x) for x in made[0])
    print(f"carry_edge = {edge}")
    print(f"carry_from = {fine_before + fraction_before / n:.3f}")
    print(f"carry_to = {fine_after + fraction_after / n:.3f}")
    first = CARRY_READ_CYCLE
    later = [int(cycle) for cycle in steps if cycle >= first]
    if not later:
        raise LoopError(f"no carry: the bank's integer bits did not change from read cycle {first} on")
    carry_cycle = later[0]
    print(f"carry_cycle = {carry_cycle}")
    if len(applied) - carry_cycle < CARRY_AFTER:
        raise LoopError(f"the carry at read cycle {carry_cycle} leaves fewer than {CARRY_AFTER} read cycles")
    print(f"applied_code_after_carry = {applied[carry_cycle:].mean():.3f}")
    print(f"logic_code_after_carry = {logic[carry_cycle:].mean():.3f}")
    return carry_cycle


STEP_AGREEMENT = {"dj_pp_ps": 1.0, "spur_dbc": 1.0}
STEP_PARTS = ("search_steps_per_ring_cycle", "trim_steps_per_ring_cycle", "steps_per_ring_cycle")


def compare_steps(coarse_text, fine_text):
    """The step check's verdict from the logs of the loop bench at the coarser and the finer
    step: whether the deterministic jitter and the spur agree within 1 ps and 1 dB. Every part
    of the second run, the search and map, the trim search and the loop's own runs, must have
    run at a finer step than the first's."""
    read = []
    for text in (coarse_text, fine_text):
        try:
            read.append({key: spice.measure(text, key) for key in (*STEP_PARTS, "read_cycles", *STEP_AGREEMENT)})
        except spice.SimulationError as failure:
            raise LoopError(f"the step check's log: {failure}") from None
    coarse, fine = read
    shared = [key for key in STEP_PARTS if coarse[key] >= fine[key]]
    if shared:
        raise LoopError(f"the second log is not the finer step in {', '.join(shared)}")
    if coarse["read_cycles"] != fine["read_cycles"]:
        raise LoopError("the two runs read different cycles")
    differences = {key: fine[key] - coarse[key] for key in STEP_AGREEMENT}
    agree = all(abs(differences[key]) <= limit for key, limit in STEP_AGREEMENT.items())
    return {"coarse": coarse, "fine": fine, "differences": differences, "agree": agree}


WINDOW_FIGURES = ("read_cycles", "locked", "dj_pp_ps", "spur_dbc", "power_mw")


def window_figures(path):
    """The figures of a lengthened run in lock from its log; signoff sim's own verdict also
    counts the pending rows, so the figures are read here, and a missing one fails."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise LoopError(f"window: {failure}") from None
    try:
        return {key: spice.measure(text, key) for key in WINDOW_FIGURES}
    except spice.SimulationError as failure:
        raise LoopError(f"window: {path}: {failure}") from None


def step_check(paths):
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text())
        except OSError as failure:
            raise LoopError(f"step check: {failure}") from None
    verdict = compare_steps(*texts)
    for label in ("coarse", "fine"):
        one = verdict[label]
        print(f"{int(one['search_steps_per_ring_cycle'])}, {int(one['trim_steps_per_ring_cycle'])} and "
              f"{int(one['steps_per_ring_cycle'])} steps a ring cycle (search and map, trim search, loop), "
              f"{int(one['read_cycles'])} read cycles: dj_pp_ps = {one['dj_pp_ps']:.2f}, "
              f"spur_dbc = {one['spur_dbc']:.2f}")
    print(f"differences: dj {verdict['differences']['dj_pp_ps']:+.2f} ps, "
          f"spur {verdict['differences']['spur_dbc']:+.2f} dB")
    print("agree within 1 ps and 1 dB" if verdict["agree"] else "do not agree within 1 ps and 1 dB: the finer step serves")
    return verdict


def main():
    if sys.argv[1:2] == ["window"]:
        if len(sys.argv) != 3:
            raise SystemExit("usage: loop.py window LOG")
        for key, value in window_figures(sys.argv[2]).items():
            print(f"{key} = {value:g}")
        return
    if sys.argv[1:2] == ["compare-steps"]:
        if len(sys.argv) != 4:
            raise SystemExit("usage: loop.py compare-steps COARSER_LOG FINER_LOG")
        if not step_check(sys.argv[2:])["agree"]:
            sys.exit(1)
        return
    corner = spice.corner()
    folder = corner["dir"]
    n = int(float(os.environ.get("SIGNOFF_NDIV", "10")))
    if n not in (8, 10):
        raise SystemExit(f"ndiv {n}: only 8 and 10")
    vdd = corner["vdd"]
    # the read across the temperature range runs in the injection bench (make temperature-offset)
    prepared = prepare(corner, folder, n, across=False)
    save_prepared(folder / "prepared.json", prepared)
    read_cycles = read_cycles_of(n)
    carry_at = LEAD_CYCLES + SETTLE_LEAD + CARRY_READ_CYCLE if (corner["name"], n) == CARRY else None
    print(f"search_steps_per_ring_cycle = {injection.MAP_STEPS}")
    print(f"trim_steps_per_ring_cycle = {injection.DECISION_STEPS}")
    print(f"steps_per_ring_cycle = {round(1 / (prepared['step'] * n * F_REF))}")
    result = run_in_lock(corner, folder, prepared, "locked", read_cycles, carry_at=carry_at)
    figures = result["figures"]
    write_cycles(folder / "cycles.csv", result["run"])
    print_lock(figures, ip.RUNS["locked"]["seconds"], ip.RUNS["locked"]["timepoints"])
    failures = []
    try:
        codes = applied_per_cycle(result, n, vdd)
        try:
            carry_check(codes, result["log"], n, carry_at)
        except LoopError as error:
            failures.append(error)
        held_check(codes)
    except LoopError as error:
        failures.append(error)

    # the whole acquisition on transistors, kept at the typical corner and N = 10; the step
    # check leaves it out, since it runs after the run in lock and feeds none of its figures
    locked = figures["held"]
    acquired = (corner["name"], n) == ACQUISITION and injection.STEP_CHECK is None
    if acquired:
        coarse, fine, trim = prepared["coarse"], prepared["fine"], prepared["trim"]
        start_fine = fine + FINE_OFFSET if fine + FINE_OFFSET <= 127 else fine - FINE_OFFSET
        ref_start = reference_start(corner, folder, coarse, start_fine, trim, prepared["state"],
                                    1 / (SEARCH_STEPS * n * F_REF))
        closed = judge(acquisition(corner, folder, prepared, start_fine, ref_start, prepared["step"], n),
                       ref_start, n, vdd)
        write_cycles(folder / "acquisition.csv", closed)
        print(f"acquisition_cycles = {closed['cycles']}")
        print(f"acquisition_start_phase_error_ps = {closed['start_error'] * 1e12:.1f}")
        print(f"acquisition_settle_cycle = {closed['settled'] if closed['settled'] is not None else -1}")
        print(f"acquisition_code_mean = {closed['codes'][-LOCK_CYCLES:].mean():.3f}")
        print(f"acquisition_locked = {int(closed['locked'])}")
        print(f"acquisition_timepoints = {ip.RUNS['closed']['timepoints']}")
        print(f"acquisition_seconds = {ip.RUNS['closed']['seconds']:.0f}")
        locked = locked and closed["locked"]

    totals = injection.all_runs()
    print(f"bench_runs = {totals['runs']}")
    print(f"bench_timepoints = {totals['timepoints']}")
    print(f"bench_seconds = {totals['seconds']:.0f}")
    print(f"locked = {int(locked)}")
    print(f"power_mw = {figures['power'] * 1e3:.3f}")
    print(f"logic_draw_mw = {vdd * ip.LOGIC_CHARGE / T_REF * 1e3:.3f}")
    print(f"ring_ripple_mv = {figures['ring_ripple'] * 1e3:.2f}")
    print(f"vdd_ripple_mv = {figures['vdd_ripple'] * 1e3:.2f}")
    print(f"dj_pp_ps = {figures['dj'] * 1e12:.2f}")
    print(f"spur_dbc = {figures['spur']:.2f}")
    print("locked: the transistor run started in lock at the zero-drift code"
          + (", and the whole acquisition from a phase error" if acquired else "")
          + "; dj_pp_ps, spur_dbc and power_mw: the transistor run started in lock, its last "
          f"{read_cycles} cycles; settle_run: the RTL around the cycle plant fitted to this bench's runs; "
          + injection.offset_note(), file=sys.stderr)
    if failures:
        raise LoopError("; ".join(str(failure) for failure in failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, injection.MapError, cycle.PlantError,
            rtl_lock.LogicError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
