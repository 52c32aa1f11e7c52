"""Tuning figures from code-to-frequency tables and from the ring's edges.

Frequencies are in hertz and times in seconds. A table is indexed by code, and a higher
code must raise the frequency.
"""

from collections.abc import Mapping
from numbers import Integral

import numpy as np


class TableError(ValueError):
    pass


class NotHeld(TableError):
    """A well-formed table none of whose bands holds the target."""


def _frequencies(values, name, least=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{name}: not a numeric table") from None
    if array.ndim != 1:
        raise TableError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < least:
        raise TableError(f"{name}: {array.size} codes, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise TableError(f"{name}: non-finite frequencies")
    if np.any(array <= 0):
        raise TableError(f"{name}: frequencies must be positive")
    return array


def code_table(points, codes):
    """The frequencies of codes 0 to codes - 1 in code order, from a mapping of code to frequency.

    A missing, extra or repeated code, or a value that is not a positive frequency, raises.
    """
    if isinstance(codes, bool) or not isinstance(codes, Integral) or codes < 2:
        raise TableError(f"codes: at least 2 needed, got {codes!r}")
    if not isinstance(points, Mapping):
        raise TableError("table: expected a mapping of code to frequency")
    keys = []
    for key in points:
        if isinstance(key, bool) or not isinstance(key, Integral):
            raise TableError(f"table: code {key!r} is not an integer")
        keys.append(int(key))
    expected = set(range(codes))
    missing = sorted(expected - set(keys))
    extra = sorted(set(keys) - expected)
    if missing or extra or len(keys) != codes:
        raise TableError(f"table: missing codes {missing}, unexpected codes {extra}")
    return _frequencies([points[code] for code in range(codes)], "table", codes)


def mean_step(frequencies):
    """The end-to-end step, (f(last) - f(0)) / (codes - 1); a falling table raises."""
    f = _frequencies(frequencies, "frequencies")
    step = (f[-1] - f[0]) / (f.size - 1)
    if step <= 0:
        raise TableError("frequencies: the last code is not above the first (reversed code order?)")
    return step


def dnl(frequencies):
    """Differential nonlinearity in LSB for each code k but the last.

    DNL(k) = (f(k + 1) - f(k)) / mean step - 1, where the mean step is taken end to end,
    so the DNL values always sum to zero.
    """
    f = _frequencies(frequencies, "frequencies")
    return np.diff(f) / mean_step(f) - 1


def band_overlaps(bottom, top):
    """Overlap of each band k with band k + 1, as a share of band k's width.

    bottom and top are each band's frequency at the lowest and the highest fine code:
    (top(k) - bottom(k + 1)) / (top(k) - bottom(k)).
    """
    bottom = _frequencies(bottom, "bottom")
    top = _frequencies(top, "top", bottom.size)
    if top.size != bottom.size:
        raise TableError(f"top: {top.size} bands against {bottom.size}")
    width = top - bottom
    if np.any(width <= 0):
        raise TableError("top: a band whose highest fine code is not above its lowest")
    return (top[:-1] - bottom[1:]) / width[:-1]


def range_tables(bottom, top):
    """bottom and top as float arrays of one row of bands a range, of equal shape."""
    try:
        bottom = np.asarray(bottom, dtype=float)
        top = np.asarray(top, dtype=float)
    except (TypeError, ValueError):
        raise TableError("ranges: not a numeric table") from None
    if bottom.ndim != 2 or bottom.shape[0] < 1:
        raise TableError(f"bottom: expected one row of bands a range, got shape {bottom.shape}")
    if top.shape != bottom.shape:
        raise TableError(f"top: shape {top.shape} against bottom's {bottom.shape}")
    return bottom, top


def range_figures(bottom, top):
    """Range figures from each range's bands at the lowest and the highest fine code.

    bottom and top hold one row of bands a range, ranges in order of their code. Each range's
    lowest frequency is its first band's bottom, its highest its last band's top, and its least
    overlap is taken between adjacent bands of that range alone. The whole table's figures are
    the lowest, the highest and the least over all ranges, with the range and band of the least
    overlap.
    """
    bottom, top = range_tables(bottom, top)
    ranges = []
    for code, (low, high) in enumerate(zip(bottom, top)):
        try:
            overlaps = band_overlaps(low, high)
        except TableError as failure:
            raise TableError(f"range {code}: {failure}") from None
        ranges.append({"f_low": float(low[0]), "f_high": float(high[-1]), "overlap_min": float(np.min(overlaps)),
                       "overlap_code": int(np.argmin(overlaps))})
    least = min(range(len(ranges)), key=lambda code: ranges[code]["overlap_min"])
    return {
        "f_low": min(each["f_low"] for each in ranges),
        "f_high": max(each["f_high"] for each in ranges),
        "overlap_min": ranges[least]["overlap_min"],
        "overlap_range": least,
        "overlap_code": ranges[least]["overlap_code"],
        "ranges": ranges,
    }


def _range_errors(tables):
    """The DNL of each fine end's bands, ranges in order: shape (range, fine end, code)."""
    errors = []
    for code, table in enumerate(tables):
        try:
            errors.append([dnl(frequencies) for frequencies in table])
        except TableError as failure:
            raise TableError(f"range {code}: {failure}") from None
    return np.array(errors)


def _extremes(errors):
    """The largest and the least of an array of DNL whose first axis is the range, each with its
    index, and each range's own extremes."""
    high = tuple(int(index) for index in np.unravel_index(np.argmax(errors), errors.shape))
    low = tuple(int(index) for index in np.unravel_index(np.argmin(errors), errors.shape))
    return {"max": float(errors[high]), "max_at": high, "min": float(errors[low]), "min_at": low,
            "ranges": [{"max": float(each.max()), "min": float(each.min())} for each in errors]}


def range_dnl(bottom, top):
    """The coarse DNL of every range at the lowest and the highest fine code.

    bottom and top hold one row of bands a range, as for range_figures. Returns the largest
    and the least DNL over all ranges and both fine ends, each with its (range, fine end, code),
    the fine end being 0 for bottom and 1 for top, and each range's own extremes.
    """
    bottom, top = range_tables(bottom, top)
    return _extremes(_range_errors(zip(bottom, top)))


def range_dnl_at(bands):
    """The coarse DNL of every range at one fine code.

    bands holds one row of bands a range. Returns as range_dnl does, each extreme with its
    (range, code).
    """
    bands, _ = range_tables(bands, bands)
    return _extremes(_range_errors([row] for row in bands)[:, 0, :])


def saturated_end(low, high, target, codes=32):
    """The coarse code at which a search at fine mid-scale saturates, or None.

    low and high are the mid-scale frequencies of band 0 and of the top band. A target below
    band 0's saturates at 0, one above the top band's at codes - 1.
    """
    low, high = _frequencies([low, high], "mid-scale", 2)
    if not high > low:
        raise TableError("mid-scale: the top band is not above band 0")
    if not np.isfinite(target) or target <= 0:
        raise TableError(f"target: {target!r} is not a frequency")
    if target < low:
        return 0
    if target > high:
        return codes - 1
    return None


def next_range(range_code, saturated, tried=(), ranges=4, codes=32):
    """The range a search moves to after saturating at coarse code saturated, or None when
    no range lies that way or the next one was searched already.

    A search that saturates at code 0 moves one range down, at the top code one range up.
    """
    if isinstance(range_code, bool) or not isinstance(range_code, Integral) or not 0 <= range_code < ranges:
        raise TableError(f"range {range_code!r}: only 0 to {ranges - 1}")
    if saturated == 0:
        moved = range_code - 1
    elif saturated == codes - 1:
        moved = range_code + 1
    else:
        raise TableError(f"saturated at {saturated!r}: a search saturates at 0 or {codes - 1}")
    if not 0 <= moved < ranges or moved in tried:
        return None
    return moved


def relative_steps(frequencies):
    """Step from each code to the next as a share of the lower code's frequency."""
    f = _frequencies(frequencies, "frequencies")
    return np.diff(f) / f[:-1]


def _times(values, name, least):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{name}: not a numeric series") from None
    if array.ndim != 1 or array.size < least:
        raise TableError(f"{name}: at least {least} values needed in one dimension")
    if not np.all(np.isfinite(array)):
        raise TableError(f"{name}: non-finite values")
    if np.any(np.diff(array) <= 0):
        raise TableError(f"{name}: must strictly increase")
    return array


def frequency_between(edges, start, stop):
    """Mean frequency from start to stop, counting cycles between edges by linear interpolation.

    Every code read over the same window sees the same start-up, which a count of whole
    periods from the first edge after start would not give. The edges must span the window.
    """
    edges = _times(edges, "edges", 2)
    if not stop > start:
        raise TableError(f"window: stop {stop} is not after start {start}")
    if edges[0] > start or edges[-1] < stop:
        raise TableError(f"edges: {edges[0]:.4g} to {edges[-1]:.4g} s do not span {start:.4g} to {stop:.4g} s")
    count = np.arange(edges.size, dtype=float)
    return (np.interp(stop, edges, count) - np.interp(start, edges, count)) / (stop - start)


def settle_time(edges, start, tolerance, periods=4, final_span=20e-9):
    """Time from start until the ring's frequency stays within tolerance of its final value.

    The frequency is taken over each run of periods whole periods, at the run's middle. The
    final value is the frequency over the last final_span of the edges, which must hold more
    whole periods than a run. A train that never settles inside that span raises.
    """
    edges = _times(edges, "edges", 2 * periods + 2)
    if isinstance(periods, bool) or not isinstance(periods, Integral) or periods < 1:
        raise TableError(f"periods: must be a positive integer, got {periods!r}")
    if not tolerance > 0 or not final_span > 0:
        raise TableError("tolerance and final_span must be positive")
    after = edges[edges >= start]
    final_edges = after[after >= after[-1] - final_span]
    if after.size < 2 * periods + 2 or final_edges.size < periods + 2:
        raise TableError("edges: too few after the step for a settled final frequency")
    final = (final_edges.size - 1) / (final_edges[-1] - final_edges[0])

    frequency = periods / (after[periods:] - after[:-periods])
    middle = (after[periods:] + after[:-periods]) / 2
    outside = np.flatnonzero(np.abs(frequency / final - 1) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if middle[last] >= final_edges[0]:
        raise TableError("edges: the frequency has not settled before the final span")
    return middle[last + 1] - start if last + 1 < middle.size else middle[last] - start


def start_time(time, current, ready, tolerance=0.01, final_span=None):
    """Time from ready until the current stays within tolerance of its final value.

    The final value is the mean over final_span at the end of the run (the last tenth by
    default). A run that ends before the current settles, or whose final current is not
    positive, raises.
    """
    time = _times(time, "time", 3)
    try:
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError):
        raise TableError("current: not a numeric series") from None
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise TableError("current: must be finite and match the time points")
    span = (time[-1] - time[0]) / 10 if final_span is None else final_span
    if not span > 0 or not tolerance > 0:
        raise TableError("tolerance and final_span must be positive")
    tail = time >= time[-1] - span
    final = np.mean(current[tail])
    if final <= 0:
        raise TableError(f"current: final value {final} is not positive (reference off?)")

    outside = np.flatnonzero(np.abs(current / final - 1) > tolerance)
    if outside.size == 0:
        return max(time[0] - ready, 0.0)
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] >= time[-1] - span:
        raise TableError("current: not settled before the end of the run")
    return max(time[last + 1] - ready, 0.0)


def codes_nearest(bottom, top, target, fine_top):
    """Coarse and fine codes nearest target, from each band's frequency at fine 0 and fine_top.

    The period is taken as linear in the fine code, since the bank switches load capacitance.
    Of the bands that hold target, the one that holds it nearest its middle code is taken, as the
    code search takes the band whose mid-scale frequency is nearest. No band holding it raises.
    """
    bottom = _frequencies(bottom, "bottom", 1)
    top = _frequencies(top, "top", bottom.size)
    if top.size != bottom.size:
        raise TableError(f"top: {top.size} bands against {bottom.size}")
    if isinstance(fine_top, bool) or not isinstance(fine_top, Integral) or fine_top < 1:
        raise TableError(f"fine_top: a positive integer needed, got {fine_top!r}")
    if not np.isfinite(target) or target <= 0:
        raise TableError(f"target: {target!r} is not a frequency")
    if np.any(top <= bottom):
        raise TableError("top: a band whose highest fine code is not above its lowest")
    fine = fine_top * (1 / bottom - 1 / target) / (1 / bottom - 1 / top)
    holding = np.flatnonzero((fine >= 0) & (fine <= fine_top))
    if holding.size == 0:
        raise NotHeld(f"no band holds {target / 1e9:.4f} GHz")
    coarse = int(holding[np.argmin(np.abs(fine[holding] - fine_top / 2))])
    return coarse, int(round(fine[coarse]))


def range_nearest(bottom, top, target, fine_top):
    """The range whose bands hold target at the coarse code nearest their middle.

    bottom and top hold one row of bands a range, as for range_figures. A range that holds no
    band of target is passed over; a garbled range raises, and so does a table where no range
    holds target.
    """
    bottom, top = range_tables(bottom, top)
    held = []
    for code, (low, high) in enumerate(zip(bottom, top)):
        try:
            coarse, _ = codes_nearest(low, high, target, fine_top)
        except NotHeld:
            continue
        except TableError as failure:
            raise TableError(f"range {code}: {failure}") from None
        held.append((abs(coarse - (low.size - 1) / 2), code))
    if not held:
        raise NotHeld(f"no range holds {target / 1e9:.4f} GHz")
    return min(held)[1]


def pushing(low, middle, high):
    """Frequency change in percent for one supply step, from the frequencies at the supply one
    step below, at it and one step above: the slope over both sides, the low side and the high side."""
    f = _frequencies([low, middle, high], "frequencies", 3)
    return 100 * (f[2] - f[0]) / (2 * f[1]), 100 * (f[1] - f[0]) / f[1], 100 * (f[2] - f[1]) / f[1]


def band_frequency(bottom, top, fine, fine_top):
    """A band's frequency at a fine code, from its frequencies at fine 0 and fine_top with the
    period linear in the fine code."""
    bottom, top = _frequencies([bottom, top], "band", 2)
    if not 0 <= fine <= fine_top:
        raise TableError(f"fine: {fine} outside 0 to {fine_top}")
    return 1 / (1 / bottom + (1 / top - 1 / bottom) * fine / fine_top)
