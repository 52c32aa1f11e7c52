import importlib.util
import struct

import numpy as np
import pytest

from bench.lib import characterise, rawfile
from model import phase

ROOT = characterise.spice.ROOT
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# transfers

@pytest.mark.parametrize("beta, expected", [(0.25, 4.6e6), (0.3, 5.7e6), (0.4, 8.3e6), (0.45, 9.8e6)])
def test_tracking_bandwidth_matches_the_plan(beta, expected):
    assert phase.tracking_bandwidth(beta) == pytest.approx(expected, abs=0.06e6)


def test_bandwidth_is_where_the_reference_transfer_is_half_power():
    for beta in (0.2, 0.37, 0.6):
        corner = phase.tracking_bandwidth(beta)
        assert abs(phase.reference_transfer(corner, beta)) ** 2 == pytest.approx(0.5, rel=1e-9)


def test_transfers_pass_and_stop_at_low_frequency():
    assert abs(phase.reference_transfer(1.0, 0.3)) == pytest.approx(1, abs=1e-6)
    assert abs(phase.ring_transfer(1.0, 0.3)) < 1e-6
    assert abs(phase.ring_transfer(50e6, 0.3)) == pytest.approx(2 * 0.7 / 1.7)


def test_a_strong_injection_never_falls_three_db():
    assert phase.tracking_bandwidth(0.9) == phase.F_REF / 2


@pytest.mark.parametrize("beta", [0, 1, -0.1, float("nan")])
def test_strength_outside_zero_to_one_fails(beta):
    with pytest.raises(phase.ModelError):
        phase.tracking_bandwidth(beta)


# jitter from spectra

def test_integrated_jitter_of_a_flat_spectrum():
    f = np.geomspace(1e3, 1e9, 61)
    level = 1e-30
    expected = np.sqrt(level * (40e6 - 10e3))
    assert phase.integrated_jitter(f, np.full(f.size, level)) == pytest.approx(expected, rel=1e-6)


def test_integrated_jitter_of_a_falling_spectrum():
    f = np.geomspace(1e3, 1e9, 61)
    psd = 1e-18 / f**2
    expected = np.sqrt(1e-18 * (1 / 10e3 - 1 / 40e6))
    assert phase.integrated_jitter(f, psd) == pytest.approx(expected, rel=1e-3)


def test_period_jitter_of_white_frequency_noise():
    white = 4e-16
    period = 1e-9
    assert phase.period_jitter(white, period) == pytest.approx(np.sqrt(white * period), rel=1e-12)
    f = np.geomspace(1, 1e13, 4000)
    spectral = phase.period_jitter(0.0, period, f, phase.white_timing_psd(f, white), f_low=1)
    assert spectral == pytest.approx(np.sqrt(white * period), rel=0.02)


def test_phase_noise_of_a_known_timing_spectrum():
    # 1 ps rms of timing in 1 Hz at 1 GHz is (2 pi 1e-3)^2 / 2 rad^2/Hz
    assert phase.phase_noise_dbc(1e-24, 1e9) == pytest.approx(10 * np.log10((2 * np.pi * 1e-3) ** 2 / 2))


@pytest.mark.parametrize("psd", [[1.0, float("nan"), 1.0], [1.0, -1.0, 1.0], [1.0, 1.0], "garbled"])
def test_garbled_spectra_fail(psd):
    with pytest.raises(phase.ModelError):
        phase.integrated_jitter([1e3, 1e6, 1e9], psd)


def test_band_outside_the_grid_fails():
    with pytest.raises(phase.ModelError):
        phase.integrated_jitter([1e5, 1e6, 1e9], [1.0, 1.0, 1.0])


# ring noise from the ISF

def test_constant_isf_and_white_current_give_half_h_squared_s():
    f = np.geomspace(1e3, 1e9, 25)
    h = np.full(8, 5e3)
    spectrum = np.full((8, f.size), 2e-24)
    white, excess, _ = phase.ring_timing_psd(f, {"ph0": h}, {"m1": {"ph0": spectrum}}, 100e6)
    assert white == pytest.approx(0.5 * 5e3**2 * 2e-24)
    assert np.all(excess == 0)


def test_flicker_of_one_device_adds_coherently_over_nodes():
    f = np.geomspace(1e3, 1e9, 25)
    floor = 1e-24
    spectrum = floor + 1e-18 / f
    grid = np.tile(spectrum, (4, 1))
    isf = {"ph0": np.full(4, 2e3), "ph1": np.full(4, 1e3)}
    _, excess, _ = phase.ring_timing_psd(f, isf, {"bias": {"ph0": grid, "ph1": grid}}, 100e6)
    below = f < 100e6
    expected = (3e3) ** 2 * (1e-18 / f[below] - 1e-18 / 100e6) / (2 * np.pi * f[below]) ** 2
    assert excess[below] == pytest.approx(expected, rel=1e-6)


def test_opposite_signs_of_isf_cancel_one_device_flicker():
    f = np.geomspace(1e3, 1e9, 25)
    grid = np.tile(1e-18 / f, (2, 1))
    _, excess, _ = phase.ring_timing_psd(f, {"ph0": np.array([1e3, -1e3])}, {"m": {"ph0": grid}}, 100e6)
    assert np.all(excess == 0)


def test_a_source_on_a_node_without_isf_fails():
    f = np.geomspace(1e3, 1e9, 25)
    with pytest.raises(phase.ModelError):
        phase.ring_timing_psd(f, {"ph0": np.ones(4)}, {"m": {"ph9": np.ones((4, 25))}}, 100e6)


def test_bias_noise_through_the_gain():
    f = np.array([1e5, 1e6, 1e7])
    psd = phase.bias_timing_psd(f, np.full(3, 1e-16), 5e9, 1e9)
    assert psd == pytest.approx(25 * 1e-16 / (2 * np.pi * f) ** 2)


def test_edge_jitter_of_white_input_noise():
    f = np.geomspace(1e3, 1e10, 29)
    psd, rms = phase.edge_jitter_psd(f, np.full(f.size, 25e-18), slope=12e9, bandwidth=5e9, f_white=1e9)
    assert rms == pytest.approx(np.sqrt(25e-18 * 5e9) / 12e9)
    assert psd[f < 50e6] == pytest.approx(rms**2 / 50e6)
    assert np.all(psd[f > 50e6] == 0)


# tracker's modulator

def test_fraction_step_is_the_fine_step_over_n():
    assert phase.fraction_step(0.00073, 10) * 1e12 == pytest.approx(0.73, rel=1e-12)
    assert phase.fraction_step(0.00073, 8) * 1e12 == pytest.approx(0.9125, rel=1e-12)


@pytest.mark.parametrize("fine_step, n", [(0.0, 10), (-0.00073, 10), (float("nan"), 10), (0.00073, 0),
                                          (0.00073, 8.5), ("garbled", 10)])
def test_bad_fraction_steps_fail(fine_step, n):
    with pytest.raises(phase.ModelError):
        phase.fraction_step(fine_step, n)


def test_modulator_spectrum_of_a_known_step():
    f = np.concatenate([np.geomspace(1, 40e6, 60), [50e6, 60e6, 1e9]])
    step = 0.73e-12
    psd = phase.modulator_timing_psd(f, step)
    level = step**2 / (6 * 100e6)
    assert psd[f <= 50e6] / level == pytest.approx(np.ones(np.count_nonzero(f <= 50e6)), rel=1e-12)
    assert np.all(psd[f > 50e6] == 0)
    rms = phase.integrated_jitter(f, np.maximum(psd, 1e-300), 1, 40e6)
    assert rms * 1e12 == pytest.approx(0.73 / np.sqrt(12) * np.sqrt(0.8), rel=1e-3)


def test_a_doubled_step_gives_six_db_more():
    f = np.array([1e5, 1e6, 1e7])
    single = phase.phase_noise_dbc(phase.modulator_timing_psd(f, 0.73e-12), 1e9)
    double = phase.phase_noise_dbc(phase.modulator_timing_psd(f, 1.46e-12), 1e9)
    assert double - single == pytest.approx(np.full(3, 20 * np.log10(2)), abs=1e-9)


def test_the_modulator_at_eight_is_ten_eighths_of_that_at_ten():
    at_ten = phase.modulator_jitter(phase.fraction_step(0.00073, 10), 0.3)
    at_eight = phase.modulator_jitter(phase.fraction_step(0.00073, 8), 0.3)
    assert at_eight / at_ten == pytest.approx(1.25, rel=1e-9)


@pytest.mark.parametrize("beta", [0.25, 0.43])
def test_modulator_jitter_matches_a_simulated_modulator_under_injection(beta):
    # a plain first-order modulator on a busy input, its error summed into the ring's phase and
    # taken out by a share beta at every injection
    from scipy.signal import lfilter

    step = 0.73e-12
    wanted = np.random.default_rng(7).uniform(0, 20, 200000)
    residue = 0.0
    error = np.zeros(wanted.size)
    for k, value in enumerate(wanted):
        total = value + residue
        output = np.floor(total + 0.5)
        residue = total - output
        error[k] = output - value
    after = lfilter([1 - beta], [1, -(1 - beta)], step * error)
    simulated = np.std(after[1000:]) * 1e12
    expected = (1 - beta) * 0.73 / np.sqrt(12) * np.sqrt(2 / (2 - beta))
    assert simulated == pytest.approx(expected, rel=0.02)
    assert phase.modulator_jitter(step, beta, f_low=1, f_high=50e6) * 1e12 == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("step", [0.0, -1e-12, float("nan")])
def test_bad_modulator_steps_fail(step):
    with pytest.raises(phase.ModelError):
        phase.modulator_timing_psd([1e3, 1e6, 1e9], step)


def quiet_ring():
    f = np.geomspace(1e3, 1e9, 25)
    return {"f": f, "period": 1e-9, "white": 0.0, "excess": np.zeros(f.size), "dac": np.zeros(f.size),
            "reference": np.zeros(f.size)}


def test_bench_jitter_takes_the_modulator_with_injection_on_only():
    ring = quiet_ring()
    at_ten = bench.jitter(ring, 0.3, phase.fraction_step(0.00073, 10))
    at_eight = bench.jitter(ring, 0.3, phase.fraction_step(0.00073, 8))
    assert at_ten["ij"] / at_ten["ij_by_source"]["modulator"] == pytest.approx(1, rel=1e-9)
    assert at_ten["ij"] / phase.modulator_jitter(0.73e-12, 0.3) == pytest.approx(1, rel=1e-9)
    assert at_eight["ij"] / at_ten["ij"] == pytest.approx(1.25, rel=1e-9)
    assert at_ten["pj"] == at_eight["pj"] == 0

    inside = ring["f"] <= 50e6
    shaped = at_ten["locked"]["modulator"][inside] / phase.modulator_timing_psd(ring["f"], 0.73e-12)[inside]
    assert shaped == pytest.approx(np.abs(phase.ring_transfer(ring["f"][inside], 0.3)) ** 2, rel=1e-9)


def test_bench_jitter_adds_the_modulator_in_power():
    ring = quiet_ring()
    ring["dac"] = 1e-29 * (1e6 / ring["f"]) ** 3
    without = bench.jitter(ring, 0.3, 1e-18)["ij"] * 1e12
    figures = bench.jitter(ring, 0.3, 7.3e-12)
    modulator = figures["ij_by_source"]["modulator"] * 1e12
    assert 0.5 < modulator / without < 2
    assert (figures["ij"] * 1e12) ** 2 == pytest.approx(without**2 + modulator**2, rel=1e-6)


def test_fine_share_of_a_band_is_its_step_over_the_frequency():
    low = np.array([0.9e9, 1.0e9])
    high = np.array([1.0e9, 1.127e9])
    assert bench.fine_share(low, high, 1, 0) == pytest.approx(0.001)
    assert bench.fine_share(low, high, 1, 127) == pytest.approx(0.001 / 1.127)


# impulse sensitivity from kicks

def ring_waveforms(delays_at, period=1e-9, cycles=12, points=6000):
    """Three triangle-free ring nodes as clean sawtooth crossings, delayed by delays_at(t)."""
    time = np.linspace(0, cycles * period, points * cycles)
    nodes = {}
    for j in range(3):
        shifted = time - delays_at(time) - j * period / 3
        nodes[f"v(ph{j})"] = 0.6 + 0.5 * np.sin(2 * np.pi * shifted / period)
    return {"time": time, **nodes}


def test_kick_shifts_recover_known_steps_and_their_sign():
    period = 1e-9
    kicks = period * (np.arange(2, 9) + 0.3)
    steps = np.array([3e-12, -2e-12, 5e-12, 0.0, -4e-12, 1e-12, 2e-12])

    def delay(t):
        return sum(step * (t > kick + 0.25 * period) for kick, step in zip(kicks, steps))

    free = ring_waveforms(lambda t: 0 * t)
    kicked = ring_waveforms(delay)
    shifts, built = characterise.kick_shifts(free, kicked, kicks, period, 0.6, ["v(ph0)", "v(ph1)", "v(ph2)"])
    assert shifts == pytest.approx(steps, abs=0.05e-12)
    assert built[1] == pytest.approx(steps[0], abs=0.05e-12)


def test_kick_shifts_ignore_a_kick_that_bounces_a_node_across_the_level():
    period = 1e-9
    kicks = period * (np.arange(2, 9) + 0.3)
    steps = np.array([3e-12, -2e-12, 5e-12, 0.0, -4e-12, 1e-12, 2e-12])

    def delay(t):
        return sum(step * (t > kick + 0.25 * period) for kick, step in zip(kicks, steps))

    free = ring_waveforms(lambda t: 0 * t)
    kicked = ring_waveforms(delay)
    rises = characterise.measure.edges(kicked["time"], kicked["v(ph1)"], 0.6, "rise")
    crossing = rises[np.argmin(np.abs(rises - kicks[3]))]
    bump = np.clip(1 - np.abs(kicked["time"] - crossing - 6e-12) / 5e-12, 0, 1)
    kicked["v(ph1)"] = kicked["v(ph1)"] - 0.05 * bump
    bounced = characterise.measure.edges(kicked["time"], kicked["v(ph1)"], 0.6, "rise")
    assert bounced.size == rises.size + 1

    shifts, _ = characterise.kick_shifts(free, kicked, kicks, period, 0.6, ["v(ph0)", "v(ph1)", "v(ph2)"])
    assert shifts == pytest.approx(steps, abs=0.05e-12)


@pytest.mark.parametrize("gap, rises, falls", [
    (0.05, [0.5, 4.52 + 0.48 / 51], [2.52 + 0.48 / 51]),
    (1e-3, [0.5, 2.515, 4.5, 4.52 + 0.48 / 51], [2.5, 2.52 + 0.48 / 51, 4.515])])
def test_settled_crossings_keep_the_last_crossing_of_a_fall_and_of_a_rise(gap, rises, falls):
    time = np.arange(6001) * 1e-3
    volts = np.interp(time, [0, 1, 2, 2.51, 2.52, 3, 4, 4.51, 4.52, 5, 6],
                      [0, 1, 1, 0.49, 0.51, 0, 0, 0.51, 0.49, 1, 1])
    crossings = characterise.settled_crossings(time, volts, 0.5, gap)
    assert crossings["rise"] == pytest.approx(rises, abs=1e-9)
    assert crossings["fall"] == pytest.approx(falls, abs=1e-9)


def test_settled_crossings_of_a_flat_node_fail():
    with pytest.raises(characterise.measure.MeasurementError):
        characterise.settled_crossings(np.arange(10.0), np.full(10, 0.2), 0.5, 0.05)


def test_kicks_spread_evenly_over_each_node():
    assert 20 <= characterise.KICKS <= 50
    for j in range(3):
        phases = np.arange(j, characterise.KICKS, 3) / characterise.KICKS
        assert np.diff(phases) == pytest.approx(np.full(phases.size - 1, 3 / characterise.KICKS))


def test_cycle_phase_within_the_ring_cycle():
    rises = np.array([0.0, 1.0, 2.1, 3.1])
    assert characterise.cycle_phase(rises, np.array([0.25, 1.55, 3.0])) == pytest.approx([0.25, 0.5, 0.9])
    with pytest.raises(characterise.spice.SimulationError):
        characterise.cycle_phase(rises, np.array([3.5]))


# injection map

def synthetic_map(beta=0.3, hold=40e-12, stable=150e-12, span=500e-12):
    offset = stable + np.concatenate([np.linspace(-span, span, 21), np.linspace(-40e-12, 40e-12, 5)])
    offset = np.unique(offset)
    shift = np.clip(-beta * (offset - stable), -hold, hold)
    return offset, shift


def test_the_bench_map_counts_give_beta():
    period = 1e-9
    stable = 420e-12
    coarse = np.arange(characterise.MAP_COARSE) / characterise.MAP_COARSE * period
    dense = stable + np.linspace(-characterise.MAP_DENSE_SPAN, characterise.MAP_DENSE_SPAN, characterise.MAP_DENSE)
    offset = np.concatenate([coarse, dense])
    shift = np.clip(-0.35 * (offset - stable), -45e-12, 45e-12)
    parameters = phase.map_parameters(offset, shift)
    assert parameters["beta"] == pytest.approx(0.35, rel=1e-6)
    assert parameters["stable_s"] == pytest.approx(stable, abs=1e-15)


def test_map_parameters_of_a_clipped_line():
    offset, shift = synthetic_map()
    parameters = phase.map_parameters(offset, shift)
    assert parameters["beta"] == pytest.approx(0.3, rel=1e-9)
    assert parameters["stable_s"] == pytest.approx(150e-12, abs=1e-15)
    assert parameters["hold_s"] == pytest.approx(40e-12)
    assert parameters["falling_crossings"] == 1


def test_hold_is_the_weaker_side_in_both_orders():
    offset, shift = synthetic_map()
    weak_retard = np.where(shift > 0, np.minimum(shift, 25e-12), shift)
    weak_advance = np.where(shift < 0, np.maximum(shift, -25e-12), shift)
    for weaker in (weak_retard, weak_advance):
        assert phase.map_parameters(offset, weaker)["hold_s"] == pytest.approx(25e-12)
    assert phase.map_parameters(offset, weak_retard)["advance_max_s"] == pytest.approx(40e-12)


def test_map_without_a_stable_point_fails():
    offset, shift = synthetic_map()
    with pytest.raises(phase.ModelError):
        phase.map_parameters(offset, np.abs(shift) + 1e-12)


def test_settled_phase_cancels_the_drift():
    offset, shift = synthetic_map()
    phase_map = phase.PhaseMap(offset, shift)
    settled = phase_map.settled(9e-12)
    assert phase_map(settled) == pytest.approx(-9e-12, abs=1e-15)
    assert settled == pytest.approx(150e-12 + 30e-12, abs=1e-14)
    with pytest.raises(phase.ModelError):
        phase_map.settled(60e-12)


def test_hit_window_around_the_stable_point():
    offset = np.array([-200, -100, -20, 10, 80, 200]) * 1e-12
    assert phase.hit_window(offset, [0, 1, 1, 1, 1, 0], 0.0) == pytest.approx((100e-12, 80e-12))
    assert phase.hit_window(offset, [1, 1, 1, 0, 1, 1], 0.0) is None
    assert phase.hit_window(offset, [1, 1, 0, 1, 1, 1], 0.0) is None


def test_phase_step_decays_by_one_minus_beta_a_cycle():
    offset, shift = synthetic_map(stable=0.0)
    before, _ = phase.trajectory(phase.PhaseMap(offset, shift), 0.0, np.zeros(8), [0, 50e-12, 0, 0, 0, 0, 0, 0])
    assert before[1:] == pytest.approx(-50e-12 * 0.7 ** np.arange(7), abs=1e-16)


# agreement

def test_agreement_of_identical_trajectories_is_zero():
    trajectory = -50e-12 * 0.7 ** np.arange(12)
    assert phase.agreement_error(trajectory, trajectory, 50e-12) == 0


def test_agreement_of_a_trajectory_scaled_by_one_and_a_half_is_fifty_percent():
    trajectory = -50e-12 * 0.7 ** np.arange(12)
    assert phase.agreement_error(1.5 * trajectory, trajectory, 50e-12) == pytest.approx(50)
    assert phase.agreement_error(trajectory, 1.5 * trajectory, 50e-12) == pytest.approx(50)
    assert phase.agreement_error(1.5 * trajectory, trajectory, -50e-12) == pytest.approx(50)


@pytest.mark.parametrize("model, measured, step", [
    ([1.0, 2.0], [1.0], 1.0), ([1.0, float("nan")], [1.0, 2.0], 1.0), ([1.0], [1.0], 0.0), (["x"], [1.0], 1.0)])
def test_agreement_of_bad_trajectories_fails(model, measured, step):
    with pytest.raises(phase.ModelError):
        phase.agreement_error(model, measured, step)


def test_read_cycles_of_edges_made_by_the_model_give_the_model_back():
    offset, shift = synthetic_map(stable=300e-12)
    phase_map = phase.PhaseMap(offset, shift)
    n = bench.N
    drift = 6e-12
    start = phase_map.settled(drift)
    steps = 50e-12 * (np.arange(10) == 3)
    drifts = [np.full(n, drift / n) for _ in range(10)]
    predicted = bench.model_cycles(phase_map, start, drifts, steps)

    references = 2e-9 + bench.T_REF * np.arange(10) + np.cumsum(steps)
    edges = []
    before = start
    for k, t_ref in enumerate(references):
        before -= steps[k]
        after = before + phase_map(before)
        edges += [t_ref + after + i * (bench.T_REF / n + drift / n) for i in range(n)]
        before = after + drift
    edges = np.array(edges + [references[-1] + bench.T_REF + before])
    measured = bench.read_cycles(edges, references, chain=start)
    assert measured == pytest.approx(predicted, abs=1e-15)
    assert phase.agreement_error(predicted, measured, 50e-12) == pytest.approx(0, abs=1e-6)


def test_word_codes_step_through_bit_one():
    for fine in range(3, 125):
        start, moved = bench.word_codes(fine)
        assert moved == start + 2 and not (start >> 1) & 1 and abs(start - (fine - 1)) <= 1


def test_codes_aimed_again_only_far_from_zero_drift():
    ps = 1e-12
    # 6.9 ps a code, zero drift two codes below the start, in both orders of the drifts' signs
    assert bench.aimed_code(49, 51, -13.8 * ps, -27.6 * ps) == 47
    assert bench.aimed_code(45, 47, 13.8 * ps, 0.0) == 47
    # within a code and a half of zero drift, as at tt and ss, the codes stay
    assert bench.aimed_code(89, 91, -3.54 * ps, -15.41 * ps) is None
    assert bench.aimed_code(89, 91, 8.0 * ps, -3.9 * ps) is None
    # a line that does not fall with the code gives no aim
    assert bench.aimed_code(49, 51, -13.8 * ps, -13.8 * ps) is None
    assert bench.aimed_code(49, 51, -13.8 * ps, 0.0) is None


# band table and gains

def test_band_fit_is_exact_for_a_cubic():
    codes = np.array([0, 8, 16, 24, 31])
    cubic = lambda k: 0.7e9 + 3e7 * k - 4e5 * k**2 + 3e3 * k**3  # noqa: E731
    fitted, residual = phase.fit_bands(codes, cubic(codes))
    assert fitted == pytest.approx(cubic(np.arange(32)), rel=1e-9)
    assert residual < 1e-12


def test_band_fit_of_a_falling_table_fails():
    with pytest.raises(phase.ModelError):
        phase.fit_bands([0, 8, 16, 24, 31], [1.5e9, 1.2e9, 1.0e9, 0.9e9, 0.7e9])


def test_frequency_gain_of_a_parabola():
    voltages = np.array([0.40, 0.45, 0.50, 0.55, 0.60])
    frequencies = 2e10 * voltages**2
    assert phase.frequency_gain(voltages, frequencies, 0.48) == pytest.approx(4e10 * 0.48)
    with pytest.raises(phase.ModelError):
        phase.frequency_gain(voltages, frequencies, 0.7)


def test_operating_codes_pick_the_band_nearest_its_middle():
    low = np.array([0.90, 0.96, 1.02]) * 1e9
    high = low * 1.09
    assert phase.operating_codes(low, high, 1.0e9) == (1, int(round(127 * 0.04 / (0.96 * 0.09))))
    with pytest.raises(phase.ModelError):
        phase.operating_codes(low, high, 2e9)


# files

def write_raw(path, names, rows, points=None, cut=0):
    header = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode()
    blob += b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(blob[: len(blob) - cut] if cut else blob)


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e3, 2.0], [1e4, 3.0]])
    title, data = rawfile.read(path)
    assert title == "test"
    assert data["frequency"] == pytest.approx([1e3, 1e4])
    assert data["onoise_spectrum"] == pytest.approx([2.0, 3.0])


@pytest.mark.parametrize("case", ["missing", "cut", "count", "ascii"])
def test_bad_raw_files_fail(tmp_path, case):
    path = tmp_path / "bad.raw"
    if case == "cut":
        write_raw(path, ["frequency", "onoise_spectrum"], [[1e3, 2.0], [1e4, 3.0]], cut=5)
    elif case == "count":
        write_raw(path, ["frequency", "onoise_spectrum"], [[1e3, 2.0], [1e4, 3.0]], points=3)
    elif case == "ascii":
        path.write_text("Title: test\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tf\tf\nValues:\n0 1\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_device_totals_keep_each_device_once():
    data = {"frequency": np.ones(2), "onoise_spectrum": np.ones(2),
            "onoise_n.x1.m1.nsg13_lv_nmos": np.full(2, 3.0),
            "onoise_n.x1.m1.nsg13_lv_nmos_flicker": np.full(2, 2.0),
            "onoise_n.x1.m1.nsg13_lv_nmos_idid": np.full(2, 1.0),
            "onoise_n.x1.r1.nr1": np.full(2, 4.0), "onoise_n.x1.r1.nr1_thermal": np.full(2, 4.0)}
    totals = characterise.device_totals(data)
    assert sorted(totals) == ["n.x1.m1.nsg13_lv_nmos", "n.x1.r1.nr1"]
    with pytest.raises(characterise.spice.SimulationError):
        characterise.device_totals({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_read_cycles_of_a_cut_run_fail():
    edges = 1e-9 * np.arange(1, 15)
    with pytest.raises(characterise.measure.MeasurementError):
        bench.read_cycles(edges, np.array([0.0, 1e-8]), chain=1e-9)


def test_no_word_step_beyond_the_fine_range():
    with pytest.raises(phase.ModelError):
        bench.word_codes(128)


# division ratio

@pytest.mark.parametrize("text, expected", [(None, 10), ("10", 10), ("8", 8), ("8.0", 8)])
def test_ndiv_reads_the_run_setting(monkeypatch, text, expected):
    if text is None:
        monkeypatch.delenv("SIGNOFF_NDIV", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NDIV", text)
    assert characterise.ndiv() == expected


@pytest.mark.parametrize("text", ["9", "16", "8.5", "", "eight"])
def test_ndiv_other_than_eight_or_ten_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_NDIV", text)
    with pytest.raises(characterise.spice.SimulationError):
        characterise.ndiv()


def test_the_ip_divides_by_ten_only_at_ten(tmp_path):
    corner = {"vdd": 1.2, "dir": tmp_path}
    assert characterise.Bench(corner, n=10).ip_values(8, 64)["n10"] == 1
    assert characterise.Bench(corner, n=8).ip_values(8, 64)["n10"] == 0


# run budget

def test_runs_add_processor_time_and_points():
    runs = characterise.Runs()
    runs.add("bands", 12.0, 11.5, 900)
    runs.add("map", 20.0, 2.5, 40)
    assert runs.processor_seconds() == pytest.approx(14.0)
    assert runs.timepoints() == 940


def test_child_processor_time_counts_a_finished_child():
    import subprocess
    import sys

    before = characterise.child_processor_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = characterise.child_processor_seconds() - before
    assert 0.25 <= spent <= 1.5


def test_enable_sampled_sets_the_flop_both_ways_and_needs_its_nodes():
    state = {f"xpulse.{node}": 0.3 for node in characterise.ENABLE_FLOP} | {"ph0": 0.6}
    on = characterise.enable_sampled(state, "xpulse", True, 1.2)
    off = characterise.enable_sampled(state, "xpulse", False, 1.2)
    assert on["xpulse.held"] == off["xpulse.h1"] == 1.2
    assert on["xpulse.h1"] == off["xpulse.held"] == 0.0
    assert on["xpulse.m1"] == on["xpulse.m3"] == 1.2 and on["xpulse.m2"] == 0.0
    assert on["ph0"] == off["ph0"] == 0.6
    with pytest.raises(characterise.spice.SimulationError):
        characterise.enable_sampled({"ph0": 0.6}, "xpulse", True, 1.2)


def test_map_parameters_take_the_crossing_nearest_the_given_point():
    offset = np.array([-300, -250, -200, -150, -100, -50, 0, 50, 100, 150, 200, 250, 300]) * 1e-12
    shift = np.array([10, 5, -5, -10, -6, 4, 12, 6, 0.0, -6, -12, -8, -2]) * 1e-12
    first = phase.map_parameters(offset, shift, fit_span=100e-12)
    later = phase.map_parameters(offset, shift, fit_span=100e-12, close_to=90e-12)
    assert first["stable_s"] == pytest.approx(-225e-12)
    assert later["stable_s"] == pytest.approx(100e-12)
    assert later["beta"] == pytest.approx(0.12, rel=0.01)


def test_operating_point_moves_the_range_only_when_the_band_search_saturates(monkeypatch):
    class Bench:
        range_code = 2

    scale = {0: 0.7, 1: 0.85, 2: 1.0, 3: 1.5}
    tables = []

    def bands(which):
        tables.append(which.range_code)
        low = 0.4e9 * scale[which.range_code] * 1.035 ** np.arange(32)
        return {}, low, low * 1.07, 0.0

    monkeypatch.setattr(bench, "band_table", bands)
    one = Bench()
    _, low, high, _, coarse, fine = bench.operating_point(one)
    assert one.range_code == 2 and tables == [2]
    assert low[coarse] <= bench.TARGET <= high[coarse]

    # every band of ranges 2 and 3 lies below the target, so the search goes up to range 3 and stops
    scale.update({2: 0.2, 3: 0.3})
    tables.clear()
    top = Bench()
    with pytest.raises(phase.ModelError):
        bench.operating_point(top)
    assert tables == [2, 3] and top.range_code == 3

    # above every band of range 2, held by range 1
    scale.update({1: 1.0, 2: 3.0})
    tables.clear()
    low_side = Bench()
    _, low, high, _, coarse, _ = bench.operating_point(low_side)
    assert tables == [2, 1] and low_side.range_code == 1
    assert low[coarse] <= bench.TARGET <= high[coarse]
