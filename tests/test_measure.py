import math

import numpy as np
import pytest

from bench.lib import measure
from bench.lib.measure import MeasurementError
from bench.lib.spice import SimulationError, read_table

F0 = 1e9
F_REF = 100e6
N = 10
PS = 1e-12


def train(count=300, period=1 / F0, start=0.3e-9, shift=None):
    k = np.arange(count)
    edges = start + k * period
    return edges if shift is None else edges + shift(k)


def reference(count=30, start=0.3e-9):
    return start + np.arange(count) / F_REF


def pulse_wave(rise_times, ramp=50 * PS, high=450 * PS, vdd=1.2, step=7 * PS):
    corners_t, corners_v = [0.0], [0.0]
    for rise in rise_times:
        corners_t += [rise, rise + ramp, rise + ramp + high, rise + 2 * ramp + high]
        corners_v += [0.0, vdd, vdd, 0.0]
    time = np.arange(0.0, corners_t[-1] + 1e-9, step)
    return time, np.interp(time, corners_t, corners_v)


def sawtooth(pp, per_period, sample_span):
    """A shift rising by pp over sample_span edges of each reference period, mean zero."""
    return lambda k: pp * (k % per_period) / sample_span - pp * (per_period - 1) / (2 * sample_span)


def test_clean_train():
    edges = train()
    assert np.allclose(measure.periods(edges), 1e-9, rtol=1e-9, atol=0)
    assert np.max(np.abs(measure.tie(edges))) < 1e-18
    assert measure.dj_pp(edges, N) < 1e-18
    assert measure.spur_dbc(edges, F_REF, F0) < -150
    counts = measure.count_per_cycle(edges, reference())
    assert counts.tolist() == [10] * 29
    errors = measure.phase_error(edges, reference())
    assert np.max(np.abs(errors)) < 1e-18
    assert measure.locked(counts, N, errors, 5 * PS)


def test_rising_and_falling_edges():
    rises = 0.2e-9 + np.arange(20) * 1e-9
    time, volts = pulse_wave(rises)
    rising = measure.edges(time, volts, 0.6, "rise")
    falling = measure.edges(time, volts, 0.6, "fall")
    assert np.allclose(rising, rises + 25 * PS, rtol=0, atol=1e-18)
    assert np.allclose(falling, rises + 525 * PS, rtol=0, atol=1e-18)
    low = measure.edges(time, volts, 0.3, "rise")
    assert np.allclose(low, rises + 12.5 * PS, rtol=0, atol=1e-18)
    with pytest.raises(MeasurementError, match="direction"):
        measure.edges(time, volts, 0.6, "up")
    with pytest.raises(MeasurementError, match="no rise crossing"):
        measure.edges(time, volts, 1.3, "rise")


def test_frequency_after_settling():
    rises = np.concatenate((0.2e-9 + np.arange(10) * 1.25e-9, 12.7e-9 + np.arange(20) * 1e-9))
    time, volts = pulse_wave(rises)
    assert measure.frequency(time, volts, 0.6, skip=12e-9) == pytest.approx(1e9, rel=1e-9)
    assert measure.frequency(time, volts, 0.6) < 0.95e9
    with pytest.raises(MeasurementError, match="fewer than two"):
        measure.frequency(time, volts, 0.6, skip=time[-1])


def test_tie_sign_and_given_period():
    late = np.zeros(100)
    late[40] = 3 * PS
    errors = measure.tie(train(100, shift=lambda k: late[k]))
    leverage = 1 / 100 + (40 - 49.5) ** 2 / (100 * (100**2 - 1) / 12)
    assert errors[40] == pytest.approx(3 * PS * (1 - leverage), rel=1e-9)
    assert errors[0] < 0

    slow = train(100, period=1.001e-9)
    assert np.ptp(measure.tie(slow)) < 1e-18
    assert np.ptp(measure.tie(slow, period=1e-9)) == pytest.approx(99 * 1e-12, rel=1e-6)


def test_drift_sawtooth():
    # the ring drifts 1.2 ps a cycle and injection pulls it back every reference edge
    edges = train(shift=sawtooth(12 * PS, N, N))
    assert measure.dj_pp(edges, N) == pytest.approx(10.8 * PS, abs=0.01 * PS)
    spur = measure.spur_dbc(edges, F_REF, F0)
    assert spur == pytest.approx(20 * math.log10(F0 * 12 * PS), abs=0.5)
    assert spur == pytest.approx(20 * math.log10(math.pi * F0 * 1.2 * PS / math.sin(math.pi / N)), abs=0.01)


def test_sampled_sawtooth_of_twelve_ps():
    # the edges themselves span 12 ps, so the first harmonic is A / (9 sin(pi / 10)), not A / pi
    edges = train(shift=sawtooth(12 * PS, N, N - 1))
    assert measure.dj_pp(edges, N) == pytest.approx(12 * PS, abs=0.2 * PS)
    spur = measure.spur_dbc(edges, F_REF, F0)
    first_harmonic = 12 * PS / (9 * math.sin(math.pi / N))
    assert spur == pytest.approx(20 * math.log10(math.pi * F0 * first_harmonic), abs=0.01)
    assert spur == pytest.approx(-37.36, abs=0.05)


def test_fine_sawtooth_meets_formula():
    edges = train(count=3000, shift=sawtooth(12 * PS, 100, 100))
    assert measure.spur_dbc(edges, 10e6, F0) == pytest.approx(-38.416, abs=0.05)
    assert measure.dj_pp(edges, 100) == pytest.approx(11.88 * PS, abs=0.01 * PS)


def test_frequency_error_is_not_jitter():
    shift = sawtooth(12 * PS, N, N - 1)
    clean = train(shift=shift)
    slow = train(count=305, period=1.0002e-9, shift=shift)
    assert np.ptp(measure.tie(slow[:300], period=1e-9)) > 50 * PS
    assert measure.dj_pp(slow, N) == pytest.approx(measure.dj_pp(clean, N), abs=0.01 * PS)
    assert measure.spur_dbc(slow, F_REF, F0) == pytest.approx(measure.spur_dbc(clean, F_REF, F0), abs=0.01)


@pytest.mark.parametrize("phase", [0.0, 0.7, math.pi / 2])
def test_sinusoidal_shift(phase):
    amplitude = 5 * PS
    edges = train(shift=lambda k: amplitude * np.cos(2 * np.pi * k / N + phase))
    spur = measure.spur_dbc(edges, F_REF, F0)
    assert spur == pytest.approx(20 * math.log10(math.pi * F0 * amplitude), abs=0.01)
    if phase == 0.0:
        assert measure.dj_pp(edges, N) == pytest.approx(2 * amplitude, abs=0.01 * PS)


def test_spur_needs_whole_ratio():
    with pytest.raises(MeasurementError, match="whole number"):
        measure.spur_dbc(train(), 99e6, F0)


@pytest.mark.parametrize("shift, sign", [(-20 * PS, -1), (20 * PS, 1)])
def test_phase_error_sign(shift, sign):
    errors = measure.phase_error(train(start=0.3e-9 + shift), reference())
    assert np.allclose(errors, sign * 20 * PS, rtol=0, atol=1e-18)
    counts = measure.count_per_cycle(train(start=0.3e-9 + shift), reference())
    assert measure.locked(counts, N, errors, 25 * PS)
    assert not measure.locked(counts, N, errors, 15 * PS)


def test_counts_survive_jitter_at_the_reference_edge():
    ring = train(shift=lambda k: 2 * PS * (-1) ** (k // N))
    assert measure.count_per_cycle(ring, reference()).tolist() == [10] * 29


@pytest.mark.parametrize("cycle, count, expect", [(25, 11, False), (25, 9, False), (3, 11, True)])
def test_one_wrong_count(cycle, count, expect):
    ring = train()
    glitch = reference()[cycle] + 4.5e-9
    ring = np.sort(np.append(ring, glitch)) if count == 11 else np.delete(ring, 10 * cycle + 4)
    counts = measure.count_per_cycle(ring, reference())
    assert counts[cycle] == count
    assert np.sum(counts != 10) == 1
    errors = measure.phase_error(ring, reference())
    assert measure.locked(counts, N, errors, 5 * PS) is expect


def test_drifting_ring_is_not_locked():
    ring = train(period=1.0005e-9)
    counts = measure.count_per_cycle(ring, reference())
    errors = measure.phase_error(ring, reference())
    assert counts.tolist() == [10] * 29
    assert errors[-1] == pytest.approx(290 * 0.5 * PS, rel=1e-6)
    assert not measure.locked(counts, N, errors, 50 * PS)


def test_locked_needs_enough_cycles():
    with pytest.raises(MeasurementError, match="at least 20"):
        measure.locked([10] * 19, N, [0.0] * 19, 5 * PS)


def current_spikes(base, spike, cycles=100, period=1e-9):
    times, amps = [], []
    for k in range(cycles):
        start = k * period
        times += [start, start + 0.1 * period, start + 0.2 * period]
        amps += [-base, -base - spike, -base]
    return np.array(times), np.array(amps)


def test_power_of_known_current():
    time, current = current_spikes(0.5e-3, 10e-3)
    # 0.5 mA plus a 1 pC spike every ns is 1.5 mA
    assert measure.power(time, current, 1.2, 5e-9, 85e-9) == pytest.approx(1.8e-3, rel=1e-9)
    assert measure.power(time, current, 1.2, 5.3e-9, 5.9e-9) == pytest.approx(0.6e-3, rel=1e-9)
    time, current = current_spikes(1.5e-3, -5e-3)
    # 1.5 mA less a reverse 0.5 pC every ns is 1.0 mA
    assert measure.power(time, current, 1.2, 5e-9, 85e-9) == pytest.approx(1.2e-3, rel=1e-9)


def test_power_rejects_sign_and_window():
    time, current = current_spikes(0.5e-3, 10e-3)
    with pytest.raises(MeasurementError, match="takes in energy"):
        measure.power(time, -current, 1.2, 5e-9, 85e-9)
    with pytest.raises(MeasurementError, match="window"):
        measure.power(time, current, 1.2, 85e-9, 5e-9)
    with pytest.raises(MeasurementError, match="window"):
        measure.power(time, current, 1.2, 5e-9, 200e-9)


def steps_table(steps, start=0.6e9):
    return dict(enumerate(start + np.concatenate(([0.0], np.cumsum(steps)))))


def test_dnl_of_known_tables():
    steps = np.full(31, 30e6)
    steps[7] = 45e6
    steps[20] = 15e6
    assert measure.dnl(steps_table(steps)) == pytest.approx((0.5, -0.5), abs=1e-9)

    steps = np.full(31, 30e6)
    steps[7] = 45e6
    assert measure.dnl(steps_table(steps)) == pytest.approx((1.5 * 31 / 31.5 - 1, 31 / 31.5 - 1), abs=1e-9)

    steps[12] = -10e6
    assert measure.dnl(steps_table(steps))[1] < -1


def test_dnl_rejects_bad_tables():
    with pytest.raises(MeasurementError, match="gaps"):
        measure.dnl({0: 1e9, 1: 1.1e9, 3: 1.2e9})
    with pytest.raises(MeasurementError, match="does not rise"):
        measure.dnl({0: 1.2e9, 1: 1.1e9, 2: 1.0e9})
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.dnl({0: 1.0e9, 1: np.nan, 2: 1.2e9})
    with pytest.raises(MeasurementError, match="at least three"):
        measure.dnl({0: 1.0e9, 1: 1.1e9})


@pytest.mark.parametrize("order", [("ss_1v14_125c", "ff_1v26_m40c"), ("ff_1v26_m40c", "ss_1v14_125c")])
def test_worst_corner(order):
    values = {"ss_1v14_125c": 7.5, "ff_1v26_m40c": 3.25}
    ordered = {corner: values[corner] for corner in order}
    assert measure.worst(ordered, "max") == ("ss_1v14_125c", 7.5)
    assert measure.worst(ordered, "min") == ("ff_1v26_m40c", 3.25)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.worst({}, "max")
    with pytest.raises(MeasurementError, match="kind"):
        measure.worst({"tt_1v20_25c": 1.0}, "mean")
    with pytest.raises(MeasurementError, match="not finite"):
        measure.worst({"tt_1v20_25c": 1.0, "ss_1v14_125c": math.nan}, "max")


def swapped(edges):
    edges = np.array(edges)
    edges[[5, 6]] = edges[[6, 5]]
    return edges


@pytest.mark.parametrize("bad", [[], [1e-9], [0.0, math.nan, 2e-9], "abc"])
@pytest.mark.parametrize("call", [
    lambda e: measure.periods(e),
    lambda e: measure.tie(e),
    lambda e: measure.dj_pp(e, N),
    lambda e: measure.spur_dbc(e, F_REF, F0),
    lambda e: measure.count_per_cycle(e, reference()),
    lambda e: measure.count_per_cycle(train(), e),
    lambda e: measure.phase_error(e, reference()),
    lambda e: measure.locked(e, N, e, 5 * PS, last=2),
])
def test_bad_series_raise(call, bad):
    with pytest.raises(MeasurementError):
        call(bad)


@pytest.mark.parametrize("call", [
    lambda e: measure.periods(e),
    lambda e: measure.tie(e),
    lambda e: measure.dj_pp(e, N),
    lambda e: measure.spur_dbc(e, F_REF, F0),
    lambda e: measure.count_per_cycle(e, reference()),
    lambda e: measure.phase_error(e, reference()),
])
def test_swapped_edge_raises(call):
    with pytest.raises(MeasurementError, match="strictly increase"):
        call(swapped(train()))


def test_short_train_raises():
    with pytest.raises(MeasurementError, match="at least 20"):
        measure.dj_pp(train(19), N)


def test_bad_waveforms_raise():
    time, volts = pulse_wave([0.2e-9, 1.2e-9])
    with pytest.raises(MeasurementError, match="backwards"):
        measure.edges(time[::-1], volts, 0.6)
    with pytest.raises(MeasurementError, match="against"):
        measure.edges(time, volts[:-1], 0.6)
    volts = volts.copy()
    volts[10] = math.inf
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.edges(time, volts, 0.6)
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.power(time, volts, 1.2, 0.0, 1e-9)


def wrdata(rows, names=("time", "v(out)", "i(vdd)")):
    header = "".join(f" {name:<15}" for name in names) + "\n"
    return header + "".join("".join(f" {value: .8e}" for value in row) + " \n" for row in rows)


ROWS = [(k * 1e-11, 0.6 + 0.6 * math.sin(k / 5), -1e-3 - 1e-5 * k) for k in range(50)]


def test_table_reads(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(wrdata(ROWS))
    table = read_table(path, ["time", "v(out)"])
    assert table["i(vdd)"][3] == pytest.approx(-1.03e-3)
    assert table["time"].size == 50


@pytest.mark.parametrize("name, text, message", [
    ("empty", "", "empty"),
    ("cut_in_number", wrdata(ROWS)[:-30], "truncated"),
    ("cut_in_row", wrdata(ROWS)[:-19] + "\n", "truncated, line 51 has 2 of 3"),
    ("garbled", wrdata(ROWS).replace(" 1.00000000e-10", " 1.0000x000e-10"), "garbled line 12"),
    ("ragged", wrdata(ROWS[:20] + [ROWS[20][:2]] + ROWS[21:]), "ragged, line 22"),
    ("not_a_number", wrdata(ROWS[:5] + [(5e-11, math.nan, -1e-3)] + ROWS[6:]), "non-finite"),
    ("no_names", wrdata(ROWS)[wrdata(ROWS).index("\n") + 1:], "no vector names"),
    ("backwards", wrdata(ROWS[:9] + [ROWS[10], ROWS[9]] + ROWS[11:]), "backwards"),
])
def test_bad_tables_raise(tmp_path, name, text, message):
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        read_table(path)


def test_missing_table_and_column_raise(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        read_table(tmp_path / "absent.txt")
    path = tmp_path / "good.txt"
    path.write_text(wrdata(ROWS))
    with pytest.raises(SimulationError, match="no column"):
        read_table(path, ["v(in)"])


def test_high_time_of_a_known_pulse_train():
    # 1 ns high in every 4 ns, 100 ps edges, read over three whole periods
    period = 4e-9
    time, volts = [], []
    for cycle in range(5):
        start = cycle * period
        time += [start, start + 0.1e-9, start + 1.0e-9, start + 1.1e-9]
        volts += [0.0, 1.2, 1.2, 0.0]
    time.append(5 * period)
    volts.append(0.0)
    high = measure.high_time(time, volts, 0.6, period, 4 * period)
    assert high == pytest.approx(3 * 1.0e-9, rel=1e-9)


def test_high_time_window_cuts_a_pulse():
    time = [0.0, 1e-9, 3e-9, 4e-9]
    volts = [0.0, 1.0, 1.0, 0.0]
    # crossings at 0.5 and 3.5 ns; the window keeps 2 to 3.5 ns
    assert measure.high_time(time, volts, 0.5, 2e-9, 4e-9) == pytest.approx(1.5e-9, rel=1e-9)
    assert measure.high_time(time, volts, 0.5, 0.0, 2e-9) == pytest.approx(1.5e-9, rel=1e-9)


def test_high_time_rejects_bad_input():
    with pytest.raises(MeasurementError):
        measure.high_time([0.0, 1e-9], [0.0, 1.0], 0.5, 0.0, 2e-9)
    with pytest.raises(MeasurementError):
        measure.high_time([0.0, 1e-9], [0.0, float("nan")], 0.5, 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        measure.high_time([0.0, 1e-9, 2e-9], [0.0, 1.0], 0.5, 0.0, 1e-9)


def bank_waves(step=5 * PS, stop=40e-9, vdd=1.2):
    """A 3-bit code of 5 that steps to 4 at 15 ns, with a unit load on for 2 ns of each 10 ns."""
    time = np.arange(0.0, stop + step / 2, step)
    code = np.where(time < 15e-9, 5, 4)
    bits = [np.where((code >> bit) & 1, vdd, 0.0) for bit in range(3)]
    unit = np.where((time % 10e-9) < 2e-9, vdd, 0.0)
    return time, bits, unit


def test_applied_code_weighs_each_bit_and_the_unit_on_time():
    time, bits, unit = bank_waves()
    bounds = np.array([0.0, 10e-9, 20e-9, 30e-9])
    codes = measure.applied_code(time, bits, [unit], 0.6, bounds)
    # 5 plus 0.2 of a unit, then half the period at 5 and half at 4, then 4
    assert codes == pytest.approx([5.2, 4.7, 4.2], abs=2e-3)
    # a unit swapped for a bit of weight 2 reads twice its share
    doubled = measure.applied_code(time, [bits[0], unit], [], 0.6, bounds)
    assert doubled == pytest.approx([1.4, 0.9, 0.4], abs=2e-3)


def test_code_steps_finds_the_period_of_the_change():
    time, bits, _ = bank_waves()
    steps, codes = measure.code_steps(time, bits, 0.6, np.array([1e-9, 11e-9, 21e-9, 31e-9]))
    assert steps.tolist() == [1]
    assert codes.tolist() == [5, 5, 4, 4]


def test_applied_code_and_steps_refuse_garbled_input():
    time, bits, unit = bank_waves()
    with pytest.raises(MeasurementError):
        measure.applied_code(time, bits, [unit], 0.6, np.array([10e-9, 5e-9]))
    with pytest.raises(MeasurementError):
        measure.code_steps(time, bits, 0.6, np.array([1e-9, 50e-9]))
    with pytest.raises(MeasurementError):
        measure.code_steps(time, [], 0.6, np.array([1e-9, 11e-9]))
