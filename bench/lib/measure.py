"""Measurements on simulated waveforms and edge trains.

Times are in seconds, frequencies in hertz, voltages in volts and currents in amperes.
"""

from collections.abc import Mapping
from numbers import Integral

import numpy as np
from scipy.integrate import trapezoid


class MeasurementError(ValueError):
    pass


def _series(values, name, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a numeric series") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < least:
        raise MeasurementError(f"{name}: {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: non-finite values")
    return array


def _rising(values, name, least=2):
    array = _series(values, name, least)
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name}: times must strictly increase")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name}: not finite")
    return number


def _positive(value, name):
    number = _number(value, name)
    if number <= 0:
        raise MeasurementError(f"{name}: must be positive, got {number}")
    return number


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < 1:
        raise MeasurementError(f"{name}: must be a positive integer, got {value!r}")
    return int(value)


def _waveform(time, values, name):
    time = _series(time, "time", 2)
    values = _series(values, name, 2)
    if values.size != time.size:
        raise MeasurementError(f"{name}: {values.size} values against {time.size} time points")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError("time: must not run backwards and must span a time")
    return time, values


def edges(time, volts, level, direction="rise"):
    """Times where the waveform crosses level, interpolated linearly between samples.

    A sample exactly at level counts as above it, so each crossing is found once.
    """
    time, volts = _waveform(time, volts, "volts")
    level = _number(level, "level")
    below = volts < level
    if direction == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif direction == "fall":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise MeasurementError(f"direction: 'rise' or 'fall', got {direction!r}")
    if index.size == 0:
        raise MeasurementError(f"no {direction} crossing of {level} V")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    return np.diff(_rising(edges, "edges", 2))


def frequency(time, volts, level, skip=0.0):
    """Mean frequency over the whole periods between the rising edges after skip."""
    skip = _number(skip, "skip")
    rising = edges(time, volts, level, "rise")
    settled = rising[rising >= skip]
    if settled.size < 2:
        raise MeasurementError(f"fewer than two rising edges after {skip} s")
    return (settled.size - 1) / (settled[-1] - settled[0])


def tie(edges, period=None):
    """Time-interval error of each edge against an ideal edge train; late is positive.

    Without a period the ideal train is the least-squares line through the edges. With
    one, only its offset is fitted, so the errors have zero mean.
    """
    edges = _rising(edges, "edges", 3 if period is None else 2)
    k = np.arange(edges.size)
    if period is None:
        period = np.sum((k - k.mean()) * (edges - edges.mean())) / np.sum((k - k.mean()) ** 2)
    else:
        period = _positive(period, "period")
    error = edges - period * k
    return error - error.mean()


def _whole_periods(edges, n):
    n = _count(n, "edges per reference period")
    edges = _rising(edges, "edges", 2 * n)
    return edges[: edges.size // n * n], n


def mean_period(edges, n):
    """The mean output period over the whole reference periods in the train.

    Edge k is fitted as t_k = a_(k mod n) + k T, one offset for each place in the reference
    period. A shift that repeats every reference period goes into the offsets and does
    not tilt T, while a frequency error does.
    """
    edges, n = _whole_periods(edges, n)
    k = np.arange(edges.size)
    place = k % n
    k_offset = k - (np.bincount(place, weights=k) / np.bincount(place))[place]
    t_offset = edges - (np.bincount(place, weights=edges) / np.bincount(place))[place]
    return np.sum(k_offset * t_offset) / np.sum(k_offset**2)


def _periodic_tie(edges, n):
    edges, n = _whole_periods(edges, n)
    return tie(edges, mean_period(edges, n))


def dj_pp(edges, n):
    """Deterministic jitter: time-interval error peak to peak over whole reference periods.

    n is the number of output edges in a reference period. The ideal train runs at
    mean_period(), fitted over the same whole reference periods, so a residual frequency
    error is not counted as jitter. Edges after the last whole reference period are left
    out. A ring that drifts by A over each reference period shows (n - 1) / n of A.
    """
    error = _periodic_tie(edges, n)
    return error.max() - error.min()


def spur_dbc(edges, f_ref, f0):
    """Reference spur from the output edge times, in dBc.

    The time-interval error x_k of the edges over whole reference periods gives the phase
    phi_k = 2 pi f0 x_k. Its component at f_ref, of amplitude |Phi|, puts a sideband of
    |Phi| / 2 on each side of the carrier when the modulation is small. A sinusoidal shift
    of peak A gives 20 log10(pi f0 A), a sawtooth of peak-to-peak A about 20 log10(f0 A).
    With n = f0 / f_ref edges a period the sawtooth's first harmonic is exactly
    A / (n sin(pi / n)) for a drift of A per period, and A / ((n - 1) sin(pi / n)) when
    the edges themselves span A, 1.1 dB more at n = 10. A perfect train returns minus
    infinity.
    """
    f_ref = _positive(f_ref, "f_ref")
    f0 = _positive(f0, "f0")
    n = int(round(f0 / f_ref))
    if n < 2 or abs(f0 / f_ref - n) > 1e-6 * n:
        raise MeasurementError(f"f0 / f_ref = {f0 / f_ref}: not a whole number of at least 2")

    phase = 2 * np.pi * f0 * _periodic_tie(edges, n)
    k = np.arange(phase.size)
    component = 2 / phase.size * np.sum(phase * np.exp(-2j * np.pi * k / n))
    sideband = np.abs(component) / 2
    return 20 * np.log10(sideband) if sideband > 0 else -np.inf


def count_per_cycle(ring_edges, ref_edges):
    """Ring rising edges in each reference period, one count for each pair of reference edges.

    Each period is counted from half a ring period before its reference edge. A ring in
    lock has its edges on the reference edges, where jitter alone would move an edge
    from one period to the next.
    """
    ring = _rising(ring_edges, "ring edges", 2)
    ref = _rising(ref_edges, "reference edges", 2)
    bounds = ref - np.median(np.diff(ring)) / 2
    return np.diff(np.searchsorted(ring, bounds, side="left"))


def phase_error(ring_edges, ref_edges):
    """For each reference edge, the time from it to the nearest ring edge.

    Ring late is positive and ring early is negative. The sense flop reads 1 when the
    error is negative.
    """
    ring = _rising(ring_edges, "ring edges", 2)
    ref = _rising(ref_edges, "reference edges", 1)
    after = np.clip(np.searchsorted(ring, ref), 0, ring.size - 1)
    before = np.clip(after - 1, 0, ring.size - 1)
    early = ring[before] - ref
    late = ring[after] - ref
    return np.where(np.abs(early) <= np.abs(late), early, late)


def locked(counts, n, phase_errors, band_s, last=20):
    """True when each of the last reference cycles counts n ring edges and stays in phase.

    Both series are taken at their ends, so they must end at the same reference cycle.
    """
    last = _count(last, "last")
    n = _count(n, "n")
    band_s = _positive(band_s, "band_s")
    counts = _series(counts, "counts", last)
    errors = _series(phase_errors, "phase errors", last)
    if np.any(counts != np.round(counts)):
        raise MeasurementError("counts: must be whole numbers")
    return bool(np.all(counts[-last:] == n) and np.all(np.abs(errors[-last:]) <= band_s))


def _window(time, values, name, t_start, t_stop):
    """The samples between t_start and t_stop, with values interpolated at both ends."""
    time, values = _waveform(time, values, name)
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasurementError(
            f"window {t_start} to {t_stop} s is empty or outside the data, {time[0]} to {time[-1]} s")

    inside = (time > t_start) & (time < t_stop)
    axis = np.concatenate(([t_start], time[inside], [t_stop]))
    sampled = np.concatenate(([np.interp(t_start, time, values)], values[inside],
                              [np.interp(t_stop, time, values)]))
    return axis, sampled


def power(time, supply_current, vdd, t_start, t_stop):
    """Average power that the supply delivers between t_start and t_stop.

    supply_current is the current of the supply's voltage source as ngspice writes it,
    i(vdd), which flows into the positive terminal and so is negative while the source
    delivers. The power is -vdd times its mean, found by the trapezoid rule with the
    current interpolated at both ends of the window. Reverse current at some instants
    is subtracted, not added, and a window where the supply takes in energy raises.
    """
    vdd = _positive(vdd, "vdd")
    window, flowing = _window(time, supply_current, "supply current", t_start, t_stop)
    t_start, t_stop = window[0], window[-1]
    delivered = -vdd * trapezoid(flowing, window) / (t_stop - t_start)
    if delivered <= 0:
        raise MeasurementError(
            "the supply takes in energy over the window; pass i(vdd), negative while it delivers")
    return delivered


def high_time(time, volts, level, t_start, t_stop):
    """Time that the waveform spends at or above level between t_start and t_stop, with the
    crossings interpolated linearly between samples."""
    level = _number(level, "level")
    axis, sampled = _window(time, volts, "volts", t_start, t_stop)
    above = sampled - level
    first, second = above[:-1], above[1:]
    span = np.diff(axis)
    share = np.where((first >= 0) & (second >= 0), 1.0, 0.0)
    crossing = (first >= 0) != (second >= 0)
    ratio = np.zeros_like(span)
    ratio[crossing] = first[crossing] / (first[crossing] - second[crossing])
    share = np.where(crossing & (first >= 0), ratio, share)
    share = np.where(crossing & (first < 0), 1 - ratio, share)
    return float(np.sum(share * span))


def worst(values_by_corner, kind="max"):
    """The corner with the highest (kind='max') or lowest (kind='min') value, and that value."""
    if kind not in ("max", "min"):
        raise MeasurementError(f"kind: 'max' or 'min', got {kind!r}")
    if not isinstance(values_by_corner, Mapping) or not values_by_corner:
        raise MeasurementError("values by corner: expected a non-empty mapping")
    values = {corner: _number(value, f"corner {corner}") for corner, value in values_by_corner.items()}
    pick = max if kind == "max" else min
    corner = pick(values, key=values.get)
    return corner, values[corner]


def dnl_steps(code_to_frequency):
    """Frequency DNL of each code step in LSB: (step - mean step) / mean step.

    Codes must be consecutive integers. A step down is a result, read as a DNL below -1,
    but the frequency must rise over the whole table.
    """
    if not isinstance(code_to_frequency, Mapping) or len(code_to_frequency) < 3:
        raise MeasurementError("code to frequency: expected a mapping of at least three codes")
    codes = sorted(code_to_frequency)
    if any(isinstance(code, bool) or not isinstance(code, Integral) for code in codes):
        raise MeasurementError("code to frequency: codes must be integers")
    if codes[-1] - codes[0] != len(codes) - 1:
        raise MeasurementError(f"code to frequency: codes {codes[0]} to {codes[-1]} have gaps")
    frequencies = _series([code_to_frequency[code] for code in codes], "frequencies", 3)

    steps = np.diff(frequencies)
    lsb = steps.mean()
    if lsb <= 0:
        raise MeasurementError("code to frequency: frequency does not rise with code")
    return (steps - lsb) / lsb


def dnl(code_to_frequency):
    """The largest and smallest frequency DNL of the table, in LSB."""
    steps = dnl_steps(code_to_frequency)
    return steps.max(), steps.min()


def applied_code(time, bits, units, level, bounds):
    """The code that a binary bank and its unit loads apply over each period between bounds,
    in LSB: each bit's weight times the share of the period it is high, plus each unit's share.

    bits lists the bank's waveforms from the least significant bit up; units the waveforms of
    loads worth one LSB each.
    """
    bounds = _rising(bounds, "bounds", 2)
    codes = np.zeros(bounds.size - 1)
    for weight, volts in [(2 ** bit, wave) for bit, wave in enumerate(bits)] + [(1, wave) for wave in units]:
        codes += weight * np.array([high_time(time, volts, level, start, stop)
                                    for start, stop in zip(bounds[:-1], bounds[1:])])
    return codes / np.diff(bounds)


def code_steps(time, bits, level, bounds):
    """The periods between bounds across which a binary code, read at each bound, changes,
    as indices of the periods, and the code at each bound."""
    bounds = _rising(bounds, "bounds", 2)
    if not bits:
        raise MeasurementError("code_steps: no bits")
    code = np.zeros(bounds.size, dtype=int)
    for bit, volts in enumerate(bits):
        axis, values = _waveform(time, volts, f"bit {bit}")
        if bounds[0] < axis[0] or bounds[-1] > axis[-1]:
            raise MeasurementError("code_steps: bounds outside the data")
        code += (np.interp(bounds, axis, values) > level).astype(int) << bit
    return np.flatnonzero(np.diff(code) != 0), code
