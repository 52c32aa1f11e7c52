import argparse
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench.lib import characterise, measure, rawfile, spice  # noqa: E402
from bench.lib.tuning import band_frequency, next_range, saturated_end  # noqa: E402
from model import cycle, phase, rtl_lock  # noqa: E402

N = characterise.ndiv()
F_REF = characterise.F_REF
T_REF = 1 / F_REF
TARGET = N * F_REF
TRIM_HIGH = 63
TRIM_RUN = 6e-9
THETA_GRID = 480
SEED = 1

# agreement run, in reference cycles
PHASE_STEP = 50e-12
FIRST_STEP = 4
WORD_STEP = 13
CYCLES = 22
BASELINE = 3
READ_EDGES = range(3, N)
FREE_RUN = 7e-9
RESETTLE = 20e-9
AIM_CODES = 1.5
FLIP_EDGES = 2.5


def band_table(bench):
    """Bands at fine 0 and 127 for every coarse code, fitted to a few measured ones."""
    table = bench.bands()
    codes = characterise.BAND_CODES
    low, low_residual = phase.fit_bands(codes, [table[code, 0][0] for code in codes])
    high, high_residual = phase.fit_bands(codes, [table[code, 127][0] for code in codes])
    return table, low, high, max(low_residual, high_residual)


def operating_point(bench):
    """The band table and the codes for TARGET, with the range searched as the sequencer does.

    The search starts at range 2 and moves one range down or up while the band search at
    fine mid-scale saturates at coarse code 0 or 31, so a corner where range 2 serves runs
    no more than before.
    """
    tried = []
    while True:
        tried.append(bench.range_code)
        table, low, high, residual = band_table(bench)
        end = saturated_end(band_frequency(low[0], high[0], 64, 127), band_frequency(low[-1], high[-1], 64, 127),
                            TARGET)
        moved = None if end is None else next_range(bench.range_code, end, tried)
        if moved is None:
            coarse, fine = phase.operating_codes(low, high, TARGET)
            return table, low, high, residual, coarse, fine
        print(f"range_{bench.range_code}_saturated_at = {end}")
        bench.range_code = moved


def gain(table, fine, at):
    """df/dV of nbias at the operating codes, between the fits at fine 0 and fine 127."""
    codes = characterise.BAND_CODES
    ends = []
    for end in (0, 127):
        voltages = [table[code, end][1] for code in codes]
        frequencies = [table[code, end][0] for code in codes]
        ends.append(phase.frequency_gain(voltages, frequencies, at))
    return ends[0] + (ends[1] - ends[0]) * fine / 127


def fine_share(low, high, coarse, fine):
    """The fine bank's mean step in the operating band, as a share of the frequency at the codes."""
    step = (high[coarse] - low[coarse]) / 127
    return step / (low[coarse] + step * fine)


def resample_sources(theta, sources, grid):
    """Each device's spectra at every node, moved from the bias points onto grid."""
    moved = {}
    for device, nodes in sources.items():
        moved[device] = {}
        for node, spectrum in nodes.items():
            moved[device][node] = np.column_stack(
                [phase.periodic_resample(theta, spectrum[:, column], grid) for column in range(spectrum.shape[1])])
    return moved


def injection(bench, coarse, fine, f0):
    """The map at the operating codes, from the ring core fed by the reference chain."""
    settled = bench.settle_chain(coarse, fine)
    result = bench.injection_map(coarse, fine, bench.state(settled), 1 / f0)
    # the fit takes the crossing that the dense points were placed at
    parameters = phase.map_parameters(result["offset"], result["shift"], close_to=result["stable"])
    window = phase.hit_window(result["offset"], result["hit"], parameters["stable_s"])
    parameters["hit_window_s"] = window
    parameters["reach_s"] = min(window) if window else 0.0
    return result, parameters


def hit_extent(result, stable):
    """Earliest and latest hitting points against the stable point, for the report."""
    hits = result["offset"][result["hit"] > 0] - stable
    if hits.size == 0:
        return None
    return hits.min(), hits.max()


def ring_model(bench, table, coarse, fine):
    """Every block simulation that the noise model and the plant need, at the operating codes."""
    settled = bench.settle_core(coarse, fine)
    state = bench.state(settled)
    nbias = float(np.mean(characterise.node(settled, "nbias")))
    own_minus_inj, f0 = bench.sense_timing(settled)
    trimmed = bench.core_free("trim_high", coarse, fine, TRIM_HIGH, state, TRIM_RUN)
    own_minus_inj_high, _ = bench.sense_timing(trimmed)

    isf, free, period, anchor = bench.isf(coarse, fine, state, 1 / f0)
    f, theta, sources = bench.ring_noise(coarse, fine, nbias, free, period, anchor)
    levels = {node: float(np.interp(anchor, free["time"], free[f"v({node})"])) for node in characterise.RING_NODES}
    f_dac, dac = bench.dac_noise(coarse, fine, levels)
    f_receiver, receiver, threshold = bench.receiver_noise()
    if not np.allclose(f_dac, f):
        raise spice.SimulationError("the DAC's noise grid differs from the ring's")

    grid = np.arange(THETA_GRID) / THETA_GRID
    isf_grid = {node: phase.periodic_resample(*isf[node], grid) for node in isf}
    white, excess, by_device = phase.ring_timing_psd(f, isf_grid, resample_sources(theta, sources, grid),
                                                     characterise.F_WHITE)
    k_v = gain(table, fine, nbias)
    slope = bench.vdd / characterise.REFERENCE_RISE
    reference, edge_rms = phase.edge_jitter_psd(f_receiver, receiver, slope, 1 / (2 * characterise.REFERENCE_RISE),
                                                F_REF, f_white=1e9)
    reference = np.exp(np.interp(np.log(f), np.log(f_receiver), np.log(np.maximum(reference, 1e-300))))
    reference[f > F_REF / 2] = 0.0

    return {
        "f0": 1 / period, "period": period, "nbias": nbias, "k_v": k_v, "threshold": threshold,
        "sense_offset": -own_minus_inj,
        "trim_step": (own_minus_inj - own_minus_inj_high) / (TRIM_HIGH - characterise.TRIM_MID),
        "isf": isf, "f": f, "white": white, "excess": excess, "by_device": by_device,
        "dac": phase.bias_timing_psd(f, dac, k_v, 1 / period), "dac_voltage": dac,
        "reference": reference, "edge_rms": edge_rms,
    }


def jitter(ring, beta, fraction):
    """Integrated and period jitter from the spectra, by source.

    fraction is the tracker modulator's step, the move of the drift over a reference period.
    The modulator holds still in fallback, so it enters only with injection on.
    """
    f = ring["f"]
    period = ring["period"]
    white = phase.white_timing_psd(f, ring["white"])
    high_pass = np.abs(phase.ring_transfer(f, beta)) ** 2
    low_pass = np.abs(phase.reference_transfer(f, beta)) ** 2
    locked = {
        "ring_white": high_pass * white,
        "ring_flicker": high_pass * ring["excess"],
        "dac": high_pass * ring["dac"],
        "modulator": high_pass * phase.modulator_timing_psd(f, fraction, F_REF),
        "reference": low_pass * ring["reference"],
    }
    total = sum(locked.values())
    free_running = white + ring["excess"] + ring["dac"]
    slow = ring["excess"] + ring["dac"]

    # The modulator's spectrum ends at f_ref / 2 between two points of the noise grid, so it is
    # integrated apart and added in power.
    grid_sources = {name: psd for name, psd in locked.items() if name != "modulator"}
    by_source = {name: phase.integrated_jitter(f, np.maximum(psd, 1e-300)) for name, psd in grid_sources.items()}
    by_source["modulator"] = phase.modulator_jitter(fraction, beta, F_REF)
    return {
        "ij": float(np.hypot(phase.integrated_jitter(f, sum(grid_sources.values())), by_source["modulator"])),
        "ij_by_source": by_source,
        "pj": phase.period_jitter(ring["white"], period, f, slow),
        "pj_ring": phase.period_jitter(ring["white"], period, f, ring["excess"]),
        "pj_dac": phase.period_jitter(0.0, period, f, ring["dac"]),
        "cycle": phase.cycle_jitter(ring["white"], T_REF, f, slow),
        "locked": locked, "total": total, "free": free_running,
    }


def plant(run, low, high, parameters, ring, figures):
    return cycle.checked({
        "run": run,
        "f_ref_hz": F_REF,
        "band_low_hz": [float(value) for value in low],
        "band_high_hz": [float(value) for value in high],
        "beta": parameters["beta"],
        "hold_ps": parameters["hold_s"] * 1e12,
        "reach_ps": parameters["reach_s"] * 1e12,
        "sense_offset_ps": ring["sense_offset"] * 1e12,
        "trim_step_ps": ring["trim_step"] * 1e12,
        "noise_ps_rms": figures["cycle"] * 1e12,
        "seed": SEED,
    })


def plot(ring, figures, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = ring["f"]
    inside = (f >= phase.BAND_LOW) & (f <= 100e6)
    figure, axis = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    labels = {"ring_white": "ring, white", "ring_flicker": "ring, flicker and bias",
              "dac": "coarse DAC and its bias", "modulator": "tracker's modulator",
              "reference": "reference receiver"}
    for name, psd in figures["locked"].items():
        axis.semilogx(f[inside], phase.phase_noise_dbc(psd[inside], ring["f0"]), label=labels[name])
    axis.semilogx(f[inside], phase.phase_noise_dbc(figures["total"][inside], ring["f0"]), "k", linewidth=1.6,
                  label="total, injection on")
    axis.semilogx(f[inside], phase.phase_noise_dbc(figures["free"][inside], ring["f0"]), "k--", linewidth=0.8,
                  label="injection off")
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-160, -40)
    axis.set_title(title, fontsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)


def processor_seconds():
    """Processor time of this bench and every simulation it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + characterise.child_processor_seconds()


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value}")


def run_model(arguments):
    corner = spice.corner()
    bench = characterise.Bench(corner, n=N)
    started = time.monotonic()
    table, low, high, residual, coarse, fine = operating_point(bench)
    fraction = phase.fraction_step(fine_share(low, high, coarse, fine), N, F_REF)
    ring = ring_model(bench, table, coarse, fine)
    result, parameters = injection(bench, coarse, fine, ring["f0"])
    beta = parameters["beta"]
    figures = jitter(ring, beta, fraction)

    run = arguments.run or f"model bench at {corner['name']}"
    figures_out = {
        "ij_rms_ps": f"{figures['ij'] * 1e12:.3f}",
        "pj_fallback_ps": f"{figures['pj'] * 1e12:.3f}",
        "track_bw_mhz": f"{phase.tracking_bandwidth(beta) / 1e6:.3f}",
        "beta": f"{beta:.4f}",
        "hold_ps": f"{parameters['hold_s'] * 1e12:.2f}",
        "reach_ps": f"{parameters['reach_s'] * 1e12:.1f}",
        "map_points": len(result["offset"]),
        "map_stable_points": parameters["falling_crossings"],
        "range": bench.range_code,
        "coarse": coarse,
        "fine": fine,
        "f0_ghz": f"{ring['f0'] / 1e9:.4f}",
        "band_fit_residual_pct": f"{100 * residual:.3f}",
        "kv_ghz_per_v": f"{ring['k_v'] / 1e9:.3f}",
        "sense_offset_ps": f"{ring['sense_offset'] * 1e12:.2f}",
        "trim_step_ps": f"{ring['trim_step'] * 1e12:.3f}",
        "ij_ring_white_ps": f"{figures['ij_by_source']['ring_white'] * 1e12:.3f}",
        "ij_ring_flicker_ps": f"{figures['ij_by_source']['ring_flicker'] * 1e12:.3f}",
        "ij_dac_ps": f"{figures['ij_by_source']['dac'] * 1e12:.3f}",
        "ij_modulator_ps": f"{figures['ij_by_source']['modulator'] * 1e12:.4f}",
        "fraction_step_ps": f"{fraction * 1e12:.3f}",
        "ij_reference_ps": f"{figures['ij_by_source']['reference'] * 1e12:.4f}",
        "pj_ring_ps": f"{figures['pj_ring'] * 1e12:.3f}",
        "pj_dac_ps": f"{figures['pj_dac'] * 1e12:.3f}",
        "edge_jitter_reference_ps": f"{ring['edge_rms'] * 1e12:.4f}",
        "noise_per_cycle_ps": f"{figures['cycle'] * 1e12:.3f}",
        "free_l_1mhz_dbc": f"{phase.phase_noise_dbc(np.interp(1e6, ring['f'], figures['free']), ring['f0']):.1f}",
    }
    extent = hit_extent(result, parameters["stable_s"])
    if extent:
        figures_out["hit_from_ps"] = f"{extent[0] * 1e12:.1f}"
        figures_out["hit_to_ps"] = f"{extent[1] * 1e12:.1f}"
    print_figures(figures_out)
    sys.stdout.flush()

    missed = None
    if parameters["hit_window_s"] is None:
        missed = "the sense flop's hit window does not hold injection's stable point, so the logic cannot lock"
    else:
        the_plant = plant(run, low, high, parameters, ring, figures)
        (corner["dir"] / "plant.json").write_text(json.dumps(the_plant, indent=1) + "\n")
        print(f"lock_time_us = {rtl_lock.lock_time_us(the_plant, N, corner['dir'] / 'lock'):.3f}")
    print(f"bench_seconds = {time.monotonic() - started:.0f}")
    print(f"bench_processor_seconds = {processor_seconds():.0f}")
    print(f"bench_timepoints = {bench.runs.timepoints()}")
    print("random jitter here is an estimate from device noise (.noise) and simulated sensitivities "
          "(ISF, band gain), never the jitter of a noiseless run", file=sys.stderr)
    with open(corner["dir"] / "runs.txt", "w") as handle:
        for name, seconds, processor, points in bench.runs.records:
            handle.write(f"{name} {seconds:.1f} s, {processor:.1f} s of processor, {points} time points\n")
    title = f"{run}\n{ring['f0'] / 1e9:.3f} GHz, beta {beta:.2f}, coarse {coarse}, fine {fine}"
    plot(ring, figures, title, arguments.plot or corner["dir"] / "phase_noise.png")
    if missed:
        print(f"lock time not given: {missed}", file=sys.stderr)


# agreement with the transistors

def settled_frequency(bench, settled):
    return measure.frequency(settled["time"], characterise.node(settled, "clk_out"), bench.vdd / 2)


def free_periods(bench, coarse, start, moved, state, suffix):
    """Free runs at the step's two codes and their mean periods, both at the closed run's step,
    since 50 steps a cycle lengthens the period by about 0.08 %."""
    free = bench.ip_free("free_start" + suffix, coarse, start, state, FREE_RUN)
    after = bench.ip_free("free_moved" + suffix, coarse, moved, state, FREE_RUN)
    return free, after, *(float(np.mean(np.diff(edges[edges > 2e-9]))) for edges in (free, after))


def aimed_code(start, moved, drift_start, drift_moved):
    """The zero-drift code on the line through the two free runs, where the start lies more than
    AIM_CODES codes from it, else None; None too where the line does not fall with the code."""
    per_code = (drift_moved - drift_start) / (moved - start)
    if per_code >= 0 or abs(drift_start) <= AIM_CODES * abs(per_code):
        return None
    return int(np.clip(round(start - drift_start / per_code), 1, 125))


def word_codes(fine):
    """A start code whose bit 1 is clear, near fine - 1, and the code with bit 1 set."""
    for start in (fine - 1, fine - 2, fine):
        if 0 <= start and start + 2 <= 127 and not (start >> 1) & 1:
            return start, start + 2
    raise phase.ModelError(f"no 2 LSB step through bit 1 near fine code {fine}")


def read_cycles(edges, references, chain, n=N):
    """Output phase against each reference edge, the mean over the read edges of the cycle."""
    spacing = T_REF / n
    phases = []
    for t_ref in references:
        injection_time = t_ref + chain
        first = int(np.argmin(np.abs(edges - injection_time)))
        indices = [first + i for i in READ_EDGES]
        if indices[-1] >= edges.size:
            raise measure.MeasurementError("the run ends inside a read cycle")
        phases.append(np.mean([edges[j] - t_ref - i * spacing for i, j in zip(READ_EDGES, indices)]))
    return np.array(phases)


def model_cycles(phase_map, start, drifts, steps, n=N):
    """The model's observable: the same mean over read edges, with each edge's own drift.

    drifts[k][i] is the drift of ring period i of cycle k against the reference's grid.
    """
    before = start
    observed = []
    for k in range(len(drifts)):
        before -= steps[k]
        after = before + phase_map(before)
        edge = after + np.concatenate([[0.0], np.cumsum(drifts[k])])
        observed.append(np.mean([edge[i] for i in READ_EDGES]))
        before = edge[n]
    return np.array(observed)


def run_agreement(arguments):
    corner = spice.corner()
    bench = characterise.Bench(corner, n=N)
    started = time.monotonic()
    table, low, high, _, coarse, fine_guess = operating_point(bench)
    print(f"range = {bench.range_code}")

    settled = bench.settle_ip(coarse, fine_guess)
    state = bench.state(settled)
    f_guess = settled_frequency(bench, settled)
    lsb = (high[coarse] - low[coarse]) / 127
    fine_best = int(np.clip(fine_guess + round((TARGET - f_guess) / lsb), 0, 127))
    # The bank's steps differ by up to twice over its range, so a move of more than one code
    # from the band table's line is read again on the IP and aimed with the local step. At
    # ff_1v26_m40c a move of 27 codes on the line left the ring 0.2 % fast.
    if abs(fine_best - fine_guess) > 1:
        settled = bench.settle_ip(coarse, fine_best, RESETTLE, state)
        state = bench.state(settled)
        f_best = settled_frequency(bench, settled)
        step = (f_best - f_guess) / (fine_best - fine_guess)
        if step <= 0:
            raise spice.SimulationError(f"the fine bank does not raise the IP's frequency: {f_guess:.6g} Hz at "
                                        f"{fine_guess}, {f_best:.6g} Hz at {fine_best}")
        fine_guess, fine_best = fine_best, int(np.clip(fine_best + round((TARGET - f_best) / step), 0, 127))
    fine_start, fine_moved = word_codes(fine_best)

    # settle again at the start code, since the fine bank takes nanoseconds to settle after a change
    if fine_start != fine_guess:
        state = bench.state(bench.settle_ip(coarse, fine_start, RESETTLE, state))

    # The start code should lie within a code or two of the ring's zero drift, as at tt and ss. At
    # ff_1v26_m40c the settled runs' aim left the start 13.7 ps a period fast and the moved code
    # 27.5 ps, near the hold, so the codes are aimed once more from the free runs' own drifts.
    free, moved, period_start, period_moved = free_periods(bench, coarse, fine_start, fine_moved, state, "")
    fine_aimed = aimed_code(fine_start, fine_moved, N * period_start - T_REF, N * period_moved - T_REF)
    if fine_aimed is not None:
        fine_start, fine_moved = word_codes(fine_aimed + 1)
        state = bench.state(bench.settle_ip(coarse, fine_start, RESETTLE, state))
        free, moved, period_start, period_moved = free_periods(bench, coarse, fine_start, fine_moved, state, "_1")
    print(f"aim_rounds = {0 if fine_aimed is None else 1}")
    drift_start = N * period_start - T_REF
    drift_moved = N * period_moved - T_REF

    result, parameters = injection(bench, coarse, fine_start, 1 / period_start)
    phase_map = phase.PhaseMap(result["offset"], result["shift"])
    chain = result["chain"]
    settled_phase = phase_map.settled(drift_start)

    # first reference edge where the free ring's phase equals the settled phase
    anchor = free[np.argmin(np.abs(free - characterise.next_edge() - chain))]
    first = characterise.near_time(anchor, settled_phase, period_start, characterise.next_edge())
    references = first + T_REF * np.arange(CYCLES) + PHASE_STEP * (np.arange(CYCLES) >= FIRST_STEP)
    corners = ["0 0"]
    for t in references:
        corners += [f"{t:.6e} 0", f"{t + characterise.REFERENCE_RISE:.6e} {bench.vdd:.4g}",
                    f"{t + T_REF / 2:.6e} {bench.vdd:.4g}", f"{t + T_REF / 2 + characterise.REFERENCE_RISE:.6e} 0"]
    flip = references[WORD_STEP] + chain + FLIP_EDGES * period_start
    word = f"pwl(0 0 {flip:.6e} 0 {flip + 50e-12:.6e} {bench.vdd:.4g})"
    stop = references[-1] + T_REF + chain

    closed = bench.ip_closed("closed", coarse, fine_start, state, f"pwl({' '.join(corners)})", ("f1", word), stop,
                             period_start / characterise.PHASE_STEPS)
    edges = measure.edges(closed["time"], closed["v(clk_out)"], bench.vdd / 2, "rise")
    measured = read_cycles(edges, references, chain)

    drifts = []
    for k in range(CYCLES):
        per_edge = np.full(N, drift_start / N)
        if k > WORD_STEP:
            per_edge[:] = drift_moved / N
        elif k == WORD_STEP:
            whole = int(FLIP_EDGES)
            per_edge[whole] += (drift_moved - drift_start) / N * (1 - (FLIP_EDGES - whole))
            per_edge[whole + 1:] = drift_moved / N
        drifts.append(per_edge)
    steps = PHASE_STEP * (np.arange(CYCLES) == FIRST_STEP)
    predicted = model_cycles(phase_map, settled_phase, drifts, steps)

    phase_window = slice(FIRST_STEP, WORD_STEP)
    word_window = slice(WORD_STEP, CYCLES)

    def relative(values, step):
        return values - np.mean(values[step - BASELINE:step])

    phase_model = relative(predicted, FIRST_STEP)[phase_window]
    phase_measured = relative(measured, FIRST_STEP)[phase_window]
    word_model = relative(predicted, WORD_STEP)[word_window]
    word_measured = relative(measured, WORD_STEP)[word_window]
    word_size = np.mean(word_measured[-BASELINE:])

    np.savetxt(corner["dir"] / "agreement.csv",
               np.column_stack([np.arange(CYCLES), measured * 1e12, predicted * 1e12]),
               delimiter=",", header="cycle,transistors_ps,model_ps", fmt="%.3f")
    print_figures({
        "phase_step_err_pct": f"{phase.agreement_error(phase_model, phase_measured, PHASE_STEP):.2f}",
        "word_step_err_pct": f"{phase.agreement_error(word_model, word_measured, word_size):.2f}",
        "beta": f"{parameters['beta']:.4f}",
        "coarse": coarse,
        "fine_start": fine_start,
        "fine_moved": fine_moved,
        "drift_start_ps": f"{drift_start * 1e12:.2f}",
        "drift_moved_ps": f"{drift_moved * 1e12:.2f}",
        "word_step_ps": f"{word_size * 1e12:.2f}",
        "closed_timepoints": bench.runs.records[-1][3],
        "closed_seconds": f"{bench.runs.records[-1][1]:.0f}",
        "closed_processor_seconds": f"{bench.runs.records[-1][2]:.0f}",
        "bench_seconds": f"{time.monotonic() - started:.0f}",
        "bench_processor_seconds": f"{processor_seconds():.0f}",
        "bench_timepoints": bench.runs.timepoints(),
    })


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("entry", choices=["model", "agreement"])
    parser.add_argument("--plot", type=Path, help="save the phase noise by source here (model), "
                        "in place of the run's folder")
    parser.add_argument("--run", help="name of the run, for the plant and the plot's title")
    arguments = parser.parse_args()
    if arguments.entry == "model":
        run_model(arguments)
    else:
        run_agreement(arguments)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, phase.ModelError, rawfile.RawError,
            cycle.PlantError, rtl_lock.LogicError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
