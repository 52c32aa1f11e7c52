import numpy as np
import pytest

from bench.lib import tuning
from bench.lib.tuning import TableError

CODES = 32
F0 = 0.6e9
STEP = 30e6
NS = 1e-9


def linear_table(codes=CODES, f0=F0, step=STEP):
    return {code: f0 + step * code for code in range(codes)}


def test_linear_table_has_zero_dnl():
    f = tuning.code_table(linear_table(), CODES)
    assert f.size == CODES
    assert tuning.mean_step(f) == pytest.approx(STEP, rel=1e-12)
    assert np.allclose(tuning.dnl(f), 0, atol=1e-12)


def test_one_double_step():
    # codes 0..31 with step 10 except 15 -> 16, which is 20: end to end 320 over 31 steps
    table = {code: 1000.0 + 10 * code + (10 if code > 15 else 0) for code in range(CODES)}
    result = tuning.dnl(tuning.code_table(table, CODES))
    mean = 320 / 31
    assert result.size == CODES - 1
    assert result[15] == pytest.approx(20 / mean - 1, abs=1e-12)
    assert result[15] == pytest.approx(0.9375, abs=1e-12)
    assert np.allclose(np.delete(result, 15), 10 / mean - 1, atol=1e-12)
    assert max(result) == result[15]
    assert min(result) == pytest.approx(-0.03125, abs=1e-12)
    assert np.sum(result) == pytest.approx(0, abs=1e-12)


def test_wide_and_narrow_steps_in_both_orders():
    steps = np.full(CODES - 1, 10.0)
    steps[3], steps[20] = 16.0, 4.0
    for first, second in ((3, 20), (20, 3)):
        swapped = steps.copy()
        swapped[first], swapped[second] = steps[3], steps[20]
        f = 500.0 + np.concatenate([[0.0], np.cumsum(swapped)])
        result = tuning.dnl(f)
        assert np.argmax(result) == first
        assert np.argmin(result) == second
        assert max(result) == pytest.approx(0.6, abs=1e-12)
        assert min(result) == pytest.approx(-0.6, abs=1e-12)


def test_raised_code_flat_step_and_falling_step():
    raised = F0 + STEP * np.arange(CODES, dtype=float)
    raised[10] += STEP
    result = tuning.dnl(raised)
    assert result[9] == pytest.approx(1, abs=1e-12)
    assert result[10] == pytest.approx(-1, abs=1e-12)
    falling = F0 + STEP * np.arange(CODES, dtype=float)
    falling[5] = falling[4] - STEP / 2
    assert tuning.dnl(falling)[4] == pytest.approx(-1.5, abs=1e-12)


def test_reversed_code_order_fails():
    f = tuning.code_table(linear_table(), CODES)
    with pytest.raises(TableError, match="reversed"):
        tuning.dnl(f[::-1])
    with pytest.raises(TableError):
        tuning.mean_step(np.full(CODES, F0))


def test_missing_or_garbled_table_fails():
    table = linear_table()
    del table[17]
    with pytest.raises(TableError, match="missing codes \\[17\\]"):
        tuning.code_table(table, CODES)
    with pytest.raises(TableError, match="unexpected codes \\[32\\]"):
        tuning.code_table(linear_table(CODES + 1), CODES)
    with pytest.raises(TableError):
        tuning.code_table(linear_table() | {"5": F0}, CODES)
    with pytest.raises(TableError):
        tuning.code_table(linear_table() | {5: "fast"}, CODES)
    with pytest.raises(TableError):
        tuning.code_table(linear_table() | {5: float("nan")}, CODES)
    with pytest.raises(TableError):
        tuning.code_table(linear_table() | {5: -1.0}, CODES)
    with pytest.raises(TableError):
        tuning.code_table(list(linear_table().values()), CODES)
    with pytest.raises(TableError):
        tuning.code_table({}, CODES)
    with pytest.raises(TableError):
        tuning.dnl([F0])
    with pytest.raises(TableError):
        tuning.dnl([[F0, F0 + STEP], [F0, F0 + STEP]])


def test_band_overlaps():
    bottom = np.array([1.00, 1.05, 1.12])
    top = np.array([1.10, 1.16, 1.22])
    overlaps = tuning.band_overlaps(bottom, top)
    assert overlaps == pytest.approx([0.5, 0.4 / 1.1], abs=1e-12)
    assert tuning.band_overlaps([1.0, 1.1, 1.2], [1.1, 1.2, 1.3]) == pytest.approx([0, 0], abs=1e-12)
    gap = tuning.band_overlaps([1.0, 1.2], [1.1, 1.3])
    assert gap[0] == pytest.approx(-1, abs=1e-12)
    with pytest.raises(TableError):
        tuning.band_overlaps(top, bottom)
    with pytest.raises(TableError):
        tuning.band_overlaps(bottom, top[:2])


def test_relative_steps():
    steps = tuning.relative_steps([1.0, 1.001, 1.003])
    assert steps == pytest.approx([0.001, 0.002 / 1.001], rel=1e-9)
    assert np.argmax(tuning.relative_steps([1.0, 1.002, 1.003])) == 0
    assert np.argmax(tuning.relative_steps([1.0, 1.001, 1.003])) == 1


def test_frequency_between():
    edges = 0.3e-9 + np.arange(40) / 1.25e9
    assert tuning.frequency_between(edges, 5e-9, 20e-9) == pytest.approx(1.25e9, rel=1e-12)
    assert tuning.frequency_between(edges, 5.1e-9, 5.5e-9) == pytest.approx(1.25e9, rel=1e-12)
    half = np.concatenate([np.arange(10) * 1e-9, 9e-9 + np.arange(1, 11) * 0.5e-9])
    assert tuning.frequency_between(half, 0, 9e-9) == pytest.approx(1e9, rel=1e-12)
    assert tuning.frequency_between(half, 9e-9, 14e-9) == pytest.approx(2e9, rel=1e-12)
    assert tuning.frequency_between(half, 4e-9, 14e-9) == pytest.approx(1.5e9, rel=1e-12)
    with pytest.raises(TableError, match="span"):
        tuning.frequency_between(edges, 5e-9, 40e-9)
    with pytest.raises(TableError, match="span"):
        tuning.frequency_between(edges, 0.1e-9, 5e-9)
    with pytest.raises(TableError):
        tuning.frequency_between(edges, 9e-9, 5e-9)
    with pytest.raises(TableError):
        tuning.frequency_between(edges[::-1], 5e-9, 9e-9)


def ring_edges(f_start, f_final, tau, t_step=20 * NS, stop=200 * NS):
    """Edges of a ring whose frequency moves exponentially from f_start to f_final after t_step."""
    time = np.arange(0, stop, 1e-12)
    frequency = np.where(time < t_step, f_start,
                         f_final + (f_start - f_final) * np.exp(-(time - t_step) / tau))
    phase = np.cumsum(frequency) * 1e-12
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def test_settle_time_of_an_exponential():
    tau = 10 * NS
    edges = ring_edges(1.0e9, 1.05e9, tau)
    expected = tau * np.log(0.05 / 1.05 / 5e-4)
    result = tuning.settle_time(edges, 20 * NS, 5e-4, periods=4, final_span=40 * NS)
    assert result == pytest.approx(expected, abs=3 * NS)
    slower = tuning.settle_time(ring_edges(1.0e9, 1.05e9, 2 * tau), 20 * NS, 5e-4, final_span=40 * NS)
    assert slower == pytest.approx(2 * expected, abs=4 * NS)
    down = tuning.settle_time(ring_edges(1.05e9, 1.0e9, tau), 20 * NS, 5e-4, final_span=40 * NS)
    assert down == pytest.approx(tau * np.log(0.05 / 5e-4), abs=3 * NS)


def test_settle_time_fails_when_never_settled():
    with pytest.raises(TableError, match="not settled"):
        tuning.settle_time(ring_edges(1.0e9, 1.05e9, 60 * NS), 20 * NS, 5e-4, final_span=40 * NS)
    with pytest.raises(TableError):
        tuning.settle_time(ring_edges(1.0e9, 1.05e9, 10 * NS)[:5], 20 * NS, 5e-4)
    with pytest.raises(TableError):
        tuning.settle_time(ring_edges(1.0e9, 1.05e9, 10 * NS)[::-1], 20 * NS, 5e-4)


def test_start_time():
    time = np.linspace(0, 2e-6, 2001)
    ready = 0.1e-6
    current = np.where(time < 0.4e-6, 0.0, 20e-6 * (1 - np.exp(-(time - 0.4e-6) / 50e-9)))
    expected = 0.4e-6 + 50e-9 * np.log(100) - ready
    assert tuning.start_time(time, current, ready, 0.01) == pytest.approx(expected, abs=2e-9)
    late = np.where(time < 0.9e-6, 0.0, 20e-6 * (1 - np.exp(-(time - 0.9e-6) / 50e-9)))
    assert tuning.start_time(time, late, ready, 0.01) == pytest.approx(expected + 0.5e-6, abs=2e-9)


def test_start_time_fails_when_the_reference_stays_off():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(TableError, match="not positive"):
        tuning.start_time(time, np.zeros_like(time), 0.0)
    ramp = 20e-6 * time / time[-1]
    with pytest.raises(TableError, match="not settled"):
        tuning.start_time(time, ramp, 0.0)
    with pytest.raises(TableError):
        tuning.start_time(time, ramp[:-1], 0.0)


def test_pushing_of_a_known_slope():
    # 0.55 % per step on one side and 0.45 % on the other
    both, low, high = tuning.pushing(1e9 * (1 - 0.0045), 1e9, 1e9 * (1 + 0.0055))
    assert both == pytest.approx(0.5, abs=1e-9)
    assert low == pytest.approx(0.45, abs=1e-9)
    assert high == pytest.approx(0.55, abs=1e-9)
    both, low, high = tuning.pushing(1e9 * (1 - 0.0055), 1e9, 1e9 * (1 + 0.0045))
    assert (low, high) == (pytest.approx(0.55, abs=1e-9), pytest.approx(0.45, abs=1e-9))
    assert tuning.pushing(1.01e9, 1e9, 0.99e9)[0] == pytest.approx(-1, abs=1e-9)


def test_pushing_fails_on_garbled_frequencies():
    for frequencies in ((0, 1e9, 1.01e9), (0.99e9, float("nan"), 1.01e9), (0.99e9, 1e9, -1e9),
                        (0.99e9, "1.0 GHz", 1.01e9), (0.99e9, None, 1.01e9)):
        with pytest.raises(TableError):
            tuning.pushing(*frequencies)
    with pytest.raises(TypeError):
        tuning.pushing(0.99e9, 1e9)


def test_codes_nearest_takes_the_band_holding_the_target_nearest_its_middle():
    # periods in ns, linear in the fine code: band 1 holds 1.0 GHz at fine 50 of 100, band 2 at fine 20
    periods = [(1.2, 1.05), (1.1, 0.9), (1.02, 0.92), (0.9, 0.8)]
    bottom = [1e9 / low for low, _ in periods]
    top = [1e9 / high for _, high in periods]
    assert tuning.codes_nearest(bottom, top, 1e9, 100) == (1, 50)
    assert tuning.codes_nearest(bottom[::-1], top[::-1], 1e9, 100) == (2, 50)
    order = [0, 2, 1, 3]
    assert tuning.codes_nearest([bottom[k] for k in order], [top[k] for k in order], 1e9, 100) == (2, 50)
    assert tuning.codes_nearest(bottom, top, 1e9 / 0.85, 100) == (3, 50)
    # band 1 holds 0.95 ns at fine 75, band 2 at fine 70: the one nearer the middle
    assert tuning.codes_nearest(bottom, top, 1e9 / 0.95, 100) == (2, 70)
    assert tuning.codes_nearest(bottom, top, 1e9 / 1.08, 100) == (0, 80)


def test_codes_nearest_fails_without_a_band_or_on_garbled_tables():
    bottom, top = [0.6e9, 0.8e9], [0.9e9, 1.1e9]
    with pytest.raises(TableError, match="no band holds"):
        tuning.codes_nearest(bottom, top, 1.2e9, 127)
    with pytest.raises(TableError):
        tuning.codes_nearest(top, bottom, 1.0e9, 127)
    with pytest.raises(TableError):
        tuning.codes_nearest(bottom, top[:1], 1.0e9, 127)
    with pytest.raises(TableError):
        tuning.codes_nearest(bottom, [0.9e9, float("nan")], 1.0e9, 127)
    with pytest.raises(TableError):
        tuning.codes_nearest(bottom, top, 1.0e9, 0)
    with pytest.raises(TableError):
        tuning.codes_nearest(bottom, top, float("nan"), 127)


def test_band_frequency_is_linear_in_the_period():
    assert tuning.band_frequency(1e9 / 1.1, 1e9 / 0.9, 50, 100) == pytest.approx(1e9, rel=1e-12)
    assert tuning.band_frequency(1e9 / 1.1, 1e9 / 0.9, 0, 100) == pytest.approx(1e9 / 1.1, rel=1e-12)
    assert tuning.band_frequency(1e9 / 1.1, 1e9 / 0.9, 25, 100) == pytest.approx(1e9 / 1.05, rel=1e-12)
    with pytest.raises(TableError):
        tuning.band_frequency(1e9 / 1.1, 1e9 / 0.9, 101, 100)
    with pytest.raises(TableError):
        tuning.band_frequency(float("nan"), 1e9 / 0.9, 50, 100)


def ranged_bands(scales=(0.7, 0.79, 1.0, 1.2), ratio=1.04, width=1.08):
    bottom = np.array([[F0 * scale * ratio ** code for code in range(CODES)] for scale in scales])
    return bottom, bottom * width


def test_range_figures_of_known_bands():
    bottom, top = ranged_bands()
    figures = tuning.range_figures(bottom, top)
    assert figures["f_low"] == pytest.approx(0.7 * F0)
    assert figures["f_high"] == pytest.approx(1.2 * F0 * 1.04 ** 31 * 1.08)
    # every band is 8 % wide and the next starts 4 % up, so each overlap is (1.08 - 1.04) / 0.08
    assert figures["overlap_min"] == pytest.approx(0.5)
    assert [each["f_low"] for each in figures["ranges"]] == pytest.approx([s * F0 for s in (0.7, 0.79, 1.0, 1.2)])

    # a narrow band 7 of range 1 sets the least overlap
    top[1, 7] = bottom[1, 7] * 1.05
    figures = tuning.range_figures(bottom, top)
    assert figures["overlap_range"] == 1 and figures["overlap_code"] == 7
    assert figures["overlap_min"] == pytest.approx((1.05 - 1.04) / 0.05)
    assert figures["ranges"][0]["overlap_min"] == pytest.approx(0.5)


def test_range_dnl_of_linear_bands_is_zero():
    bottom = np.array([np.linspace(0.6e9, 1.2e9, CODES) * scale for scale in (0.7, 0.85, 1.0, 1.2)])
    linearity = tuning.range_dnl(bottom, bottom * 1.08)
    assert linearity["max"] == pytest.approx(0, abs=1e-9)
    assert linearity["min"] == pytest.approx(0, abs=1e-9)


def test_range_dnl_finds_the_worst_range_end_and_code_in_both_orders():
    bottom = np.array([np.linspace(0.6e9, 1.2e9, CODES) * scale for scale in (0.7, 0.85, 1.0, 1.2)])
    top = bottom * 1.08
    # range 3's top end: code 0 to 1 twice the mean step, so +1 LSB less a share of the mean
    top[3, 1:] += top[3, 1] - top[3, 0]
    # range 1's bottom end: code 20 to 21 flat
    bottom[1, 21:] -= bottom[1, 21] - bottom[1, 20]
    linearity = tuning.range_dnl(bottom, top)
    assert linearity["max_at"] == (3, 1, 0)
    assert linearity["min_at"] == (1, 0, 20)
    assert linearity["min"] == pytest.approx(-1)
    step = (top[3, 1] - top[3, 0])
    assert linearity["max"] == pytest.approx(step / ((top[3, -1] - top[3, 0]) / (CODES - 1)) - 1)
    assert linearity["ranges"][0]["max"] == pytest.approx(0, abs=1e-9)

    # the same faults on the other ends and ranges
    clean = np.array([np.linspace(0.6e9, 1.2e9, CODES) * scale for scale in (1.3, 1.4, 1.5, 1.6)])
    linearity = tuning.range_dnl(top[::-1], clean)
    assert linearity["max_at"] == (0, 0, 0)
    linearity = tuning.range_dnl(clean * 0.5, bottom)
    assert linearity["min_at"] == (1, 1, 20)


def test_range_dnl_at_one_fine_code_finds_the_worst_range_and_code():
    bands = np.array([np.linspace(0.6e9, 1.2e9, CODES) * scale for scale in (0.7, 0.85, 1.0, 1.2)])
    bands[2, 1:] += bands[2, 1] - bands[2, 0]
    bands[0, 21:] -= bands[0, 21] - bands[0, 20]
    linearity = tuning.range_dnl_at(bands)
    assert linearity["max_at"] == (2, 0)
    assert linearity["min_at"] == (0, 20)
    assert linearity["min"] == pytest.approx(-1)
    assert linearity["max"] == pytest.approx((bands[2, 1] - bands[2, 0]) / ((bands[2, -1] - bands[2, 0]) / (CODES - 1)) - 1)
    assert linearity["ranges"][3]["max"] == pytest.approx(0, abs=1e-9)
    # the same as range_dnl's bottom end
    both = tuning.range_dnl(bands, bands * 1.08)
    assert (linearity["max"], linearity["min"]) == pytest.approx((both["max"], both["min"]))


def test_range_dnl_at_fails_on_garbled_tables():
    bottom, _ = ranged_bands()
    with pytest.raises(TableError):
        tuning.range_dnl_at(bottom[0])
    with pytest.raises(TableError, match="range 1"):
        tuning.range_dnl_at(np.where(np.arange(4)[:, None] == 1, np.nan, bottom))


def test_range_dnl_fails_on_garbled_tables():
    bottom, top = ranged_bands()
    with pytest.raises(TableError):
        tuning.range_dnl(bottom[0], top[0])
    with pytest.raises(TableError):
        tuning.range_dnl(bottom, top[:3])
    with pytest.raises(TableError, match="range 2"):
        tuning.range_dnl(bottom, np.where(np.arange(4)[:, None] == 2, np.nan, top))
    with pytest.raises(TableError):
        tuning.range_dnl([["0.6e9x"] * CODES], [[0.7e9] * CODES])


def test_range_figures_fail_on_garbled_tables():
    bottom, top = ranged_bands()
    with pytest.raises(TableError):
        tuning.range_figures(bottom[0], top[0])
    with pytest.raises(TableError):
        tuning.range_figures(bottom, top[:3])
    with pytest.raises(TableError):
        tuning.range_figures(bottom, np.where(np.arange(CODES) == 3, np.nan, top))
    with pytest.raises(TableError, match="range 2"):
        tuning.range_figures(bottom, np.where(np.arange(4)[:, None] == 2, bottom * 0.99, top))
    with pytest.raises(TableError):
        tuning.range_figures([["0.6e9x"] * CODES], [[0.7e9] * CODES])


def test_saturated_end_of_a_search():
    assert tuning.saturated_end(0.7e9, 1.5e9, 0.65e9) == 0
    assert tuning.saturated_end(0.7e9, 1.5e9, 1.6e9) == 31
    assert tuning.saturated_end(0.7e9, 1.5e9, 1.0e9) is None
    with pytest.raises(TableError):
        tuning.saturated_end(1.5e9, 0.7e9, 1.0e9)
    with pytest.raises(TableError):
        tuning.saturated_end(0.7e9, 1.5e9, float("nan"))
    with pytest.raises(TableError):
        tuning.saturated_end(None, 1.5e9, 1.0e9)


def test_next_range_moves_one_range_the_way_a_search_saturated():
    assert tuning.next_range(2, 0) == 1
    assert tuning.next_range(2, 31) == 3
    assert tuning.next_range(1, 0) == 0
    assert tuning.next_range(0, 0) is None
    assert tuning.next_range(3, 31) is None
    # never back to a range searched already
    assert tuning.next_range(1, 31, tried=[2, 1]) is None
    for range_code, saturated in ((4, 0), (-1, 0), (True, 0), (2, 16), (2, None), ("2", 0)):
        with pytest.raises(TableError):
            tuning.next_range(range_code, saturated)


def test_range_nearest_takes_the_range_holding_the_target_nearest_its_middle_code():
    # four bands a range, each 10 % wide at its fine code 100; ranges step by a factor 1.25
    base = np.array([0.8e9, 0.9e9, 1.0e9, 1.1e9])
    bottom = [base * 1.25 ** k for k in range(-1, 3)]
    top = [band * 1.1 for band in bottom]
    # 1.02 GHz lies in band 2 of range 1 and band 0 of range 2: range 1 holds it nearer its middle code
    assert tuning.range_nearest(bottom, top, 1.02e9, 100) == 1
    assert tuning.range_nearest(bottom, top, 0.65e9, 100) == 0
    assert tuning.range_nearest(bottom, top, 1.8e9, 100) == 3


def test_range_nearest_passes_over_ranges_that_miss_and_fails_on_garbled_ones():
    bottom = [[0.6e9, 0.7e9], [0.9e9, 1.0e9]]
    top = [[0.66e9, 0.77e9], [0.99e9, 1.1e9]]
    assert tuning.range_nearest(bottom, top, 1.0e9, 127) == 1
    with pytest.raises(tuning.NotHeld):
        tuning.range_nearest(bottom, top, 2.0e9, 127)
    garbled = [[0.66e9, 0.6e9], [0.99e9, 1.1e9]]
    with pytest.raises(TableError, match="range 0"):
        tuning.range_nearest(bottom, garbled, 1.0e9, 127)
    with pytest.raises(TableError):
        tuning.range_nearest(bottom, [[0.66e9, 0.77e9]], 1.0e9, 127)
