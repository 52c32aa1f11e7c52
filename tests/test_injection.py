import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import injection  # noqa: E402
from injection import MapError  # noqa: E402

PS = 1e-12


def clipped_line(beta=0.3, stable=200 * PS, retard=40 * PS, advance=50 * PS, points=None):
    offsets = stable + np.array(points if points is not None else
                                [-450, -300, -150, -45, -15, 15, 45, 150, 300, 450]) * PS
    shifts = np.clip(-beta * (offsets - stable), -advance, retard)
    return offsets, shifts


def test_line_gives_its_slope_stable_point_and_hold():
    offsets, shifts = clipped_line()
    result = injection.read_map(offsets, shifts, close=210 * PS)
    assert result["beta"] == pytest.approx(0.3, rel=1e-9)
    assert result["stable"] == pytest.approx(200 * PS, abs=1e-16)
    assert result["retard"] == pytest.approx(40 * PS)
    assert result["advance"] == pytest.approx(50 * PS)
    assert result["hold"] == pytest.approx(40 * PS)
    assert result["falling"] == 1


def test_hold_is_the_weaker_side_in_both_orders():
    for retard, advance in ((30 * PS, 45 * PS), (45 * PS, 30 * PS)):
        offsets, shifts = clipped_line(retard=retard, advance=advance)
        result = injection.read_map(offsets, shifts, close=200 * PS)
        assert result["hold"] == pytest.approx(30 * PS)
        assert result["retard"] == pytest.approx(retard)
        assert result["advance"] == pytest.approx(advance)


def test_double_slope_reads_double():
    offsets, shifts = clipped_line(beta=0.6, retard=80 * PS, advance=80 * PS)
    assert injection.read_map(offsets, shifts, close=200 * PS)["beta"] == pytest.approx(0.6, rel=1e-9)


def two_crossings():
    offsets = np.array([-500, -400, -300, -280, -260, -240, -200, -100, 0, 100, 180, 200, 220, 240, 300, 400]) * PS
    shifts = np.array([-30, -10, 8, 3, -1, -5, -8, 5, 30, 40, 6, 0, -6, -12, -30, -40]) * PS
    return offsets, shifts


def test_crossing_nearest_the_close_is_taken_in_both_orders():
    offsets, shifts = two_crossings()
    late = injection.read_map(offsets, shifts, close=190 * PS, fit_span=25 * PS)
    early = injection.read_map(offsets, shifts, close=-250 * PS, fit_span=30 * PS)
    assert late["falling"] == early["falling"] == 2
    assert late["stable"] == pytest.approx(200 * PS, abs=1e-15)
    assert late["beta"] == pytest.approx(0.3, rel=1e-6)
    assert early["stable"] == pytest.approx(-265 * PS, abs=1e-15)
    assert early["beta"] == pytest.approx(0.2, rel=1e-6)


def test_branch_stops_at_the_neighbouring_crossings():
    offsets, shifts = two_crossings()
    result = injection.read_map(offsets, shifts, close=190 * PS, fit_span=25 * PS)
    on = result["offsets"][result["branch"]]
    assert on.min() == pytest.approx(100 * PS) and on.max() == pytest.approx(400 * PS)
    assert result["retard"] == pytest.approx(40 * PS)
    assert result["advance"] == pytest.approx(40 * PS)


def test_a_far_point_off_the_branch_sets_no_hold():
    offsets, shifts = clipped_line(advance=45 * PS, points=[-450, -300, -150, -45, -15, 15, 45, 150, 300])
    offsets = np.append(offsets, offsets[0] - 60 * PS)
    shifts = np.append(shifts, -90 * PS)
    result = injection.read_map(offsets, shifts, close=200 * PS)
    assert result["hold"] == pytest.approx(40 * PS)
    assert result["advance"] == pytest.approx(45 * PS)


def test_rising_only_map_fails():
    offsets, shifts = clipped_line()
    with pytest.raises(MapError):
        injection.read_map(offsets, -shifts, close=200 * PS)


def test_garbled_maps_fail():
    offsets, shifts = clipped_line()
    with pytest.raises(MapError):
        injection.read_map(offsets[:4], shifts[:4], close=200 * PS)
    garbled = shifts.copy()
    garbled[3] = np.nan
    with pytest.raises(MapError):
        injection.read_map(offsets, garbled, close=200 * PS)
    repeated = offsets.copy()
    repeated[4] = repeated[3]
    with pytest.raises(MapError):
        injection.read_map(repeated, shifts, close=200 * PS)


def test_too_few_points_near_the_stable_point_fail():
    offsets, shifts = clipped_line(points=[-450, -300, -150, -100, 100, 150, 300, 450])
    with pytest.raises(MapError):
        injection.read_map(offsets, shifts, close=200 * PS)


def test_shift_is_read_after_the_skipped_periods():
    period = 1000 * PS
    free = np.arange(0, 12) * period + 300 * PS
    injected = free.copy()
    injected[free > 2000 * PS] += 7 * PS
    injected[(free > 2000 * PS) & (free < 3500 * PS)] += 20 * PS
    assert injection.shift_after(injected, free, 1800 * PS, period) == pytest.approx(7 * PS, abs=1e-18)
    assert injection.shift_after(free - 5 * PS, free, 1800 * PS, period) == pytest.approx(-5 * PS, abs=1e-18)


def test_short_runs_fail_the_shift():
    period = 1000 * PS
    free = np.arange(0, 12) * period
    with pytest.raises(MapError):
        injection.shift_after(free[:4], free, 1800 * PS, period)
    with pytest.raises(MapError):
        injection.shift_after(free, free[:4], 1800 * PS, period)


def test_extreme_probes_look_beside_the_largest_corrections():
    offsets = np.array([-450, -300, -150, 0, 150, 300, 450]) * PS
    shifts = np.array([-10, 5, 20, 30, -15, -35, -25]) * PS
    retard, advance = injection.extreme_probes(offsets, shifts, close=100 * PS)
    assert retard == pytest.approx(-75 * PS)
    assert advance == pytest.approx(375 * PS)
    flipped = np.array([-10, 5, 20, 30, -30, -35, -20]) * PS
    assert injection.extreme_probes(offsets, flipped, close=100 * PS)[1] == pytest.approx(225 * PS)


def raced(offset, race, early, hit=1):
    return {"offset": offset * PS, "race": race * PS, "early": early, "hit": hit}


def test_race_threshold_is_bounded_by_both_readings():
    points = [raced(150, -6, 1), raced(180, 0.5, 1), raced(200, 2.5, 0), raced(260, 9, 0), raced(400, -1, 0, hit=0)]
    low, high = injection.race_threshold(points)
    assert (low, high) == (0.5 * PS, 2.5 * PS)
    assert injection.race_threshold(points[:2]) == (0.5 * PS, np.inf)


def test_predicted_trim_moves_the_race_to_the_level():
    line = {"per_code": 0.5 * PS, "top": 63}
    assert injection.predicted_trim(3.4 * PS, 32, 0.4 * PS, line) == 38
    assert injection.predicted_trim(-2.6 * PS, 32, 0.4 * PS, line) == 26
    assert injection.predicted_trim(40 * PS, 32, 0.4 * PS, line) == 63
    assert injection.predicted_trim(-40 * PS, 32, 0.4 * PS, line) == 0


def test_flip_between_takes_the_last_late_code_and_the_level_between():
    readings = {19: (0.7 * PS, 0), 20: (0.2 * PS, 0), 21: (-0.3 * PS, 1), 32: (-4.5 * PS, 1)}
    code, level = injection.flip_between(readings)
    assert code == 20
    assert level == pytest.approx(-0.05 * PS)
    code, level = injection.flip_between({18: (1.2 * PS, 0), 19: (0.7 * PS, 1), 32: (-4.5 * PS, 1)})
    assert (code, level) == (18, pytest.approx(0.95 * PS))


def test_next_trim_stays_between_the_codes_read_on_either_side():
    assert injection.next_trim({20: (-1.6 * PS, 1)}, 14, 63) == 14
    assert injection.next_trim({20: (-1.6 * PS, 1)}, 22, 63) == 19
    assert injection.next_trim({20: (-1.6 * PS, 1), 14: (1.0 * PS, 0)}, 12, 63) == 15
    assert injection.next_trim({20: (-1.6 * PS, 1), 14: (1.0 * PS, 0)}, 25, 63) == 19
    assert injection.next_trim({14: (1.0 * PS, 0)}, 70, 63) == 63
    assert injection.next_trim({5: (-1.0 * PS, 1)}, -3, 63) == 0


def test_flip_between_needs_neighbours_on_either_side():
    assert injection.flip_between({19: (0.7 * PS, 0), 21: (-0.3 * PS, 1)}) is None
    assert injection.flip_between({19: (0.7 * PS, 1), 20: (0.2 * PS, 1)}) is None
    assert injection.flip_between({19: (0.7 * PS, 0), 20: (0.2 * PS, 0)}) is None
    assert injection.flip_between({19: (0.7 * PS, 1), 20: (0.2 * PS, 0)}) is None


def test_correction_left_is_the_correction_at_which_the_race_meets_the_level():
    assert injection.correction_left(2.5 * PS, 1.5 * PS, 4 * PS, 0.5 * PS) == pytest.approx(8 * PS)
    assert injection.correction_left(2.5 * PS, 3.5 * PS, 4 * PS, 0.5 * PS) == pytest.approx(-8 * PS)
    assert injection.correction_left(0.5 * PS, 1.5 * PS, 4 * PS, 0.5 * PS) == pytest.approx(0.0, abs=1e-18)
    assert injection.correction_left(2.5 * PS, 0.5 * PS, 4 * PS, 0.5 * PS) == pytest.approx(4 * PS)
    with pytest.raises(injection.spice.SimulationError):
        injection.correction_left(2.5 * PS, 2.5 * PS, 4 * PS, 0.5 * PS)


def step_table(fi_at, fo_at):
    time = np.linspace(0, 2000 * PS, 2001)

    def rise(at):
        return np.zeros_like(time) if at is None else np.clip((time - at) / (20 * PS), 0, 1) * 1.2

    return {"time": time, "v(xdut.xsense.fi)": rise(fi_at), "v(xdut.xsense.fo)": rise(fo_at)}


def test_race_sign_follows_the_later_side():
    assert injection.race(step_table(1000 * PS, 1003 * PS), 500 * PS, 0.6) == pytest.approx(3 * PS, abs=1e-15)
    assert injection.race(step_table(1003 * PS, 1000 * PS), 500 * PS, 0.6) == pytest.approx(-3 * PS, abs=1e-15)
    assert np.isnan(injection.race(step_table(1000 * PS, None), 500 * PS, 0.6))
    assert np.isnan(injection.race(step_table(300 * PS, 1000 * PS), 500 * PS, 0.6))


def test_steady_per_code_takes_the_last_two_codes_read():
    line = {"per_code": 0.64 * PS, "top": 63}
    readings = {21: (-2.04 * PS, 1), 18: (-1.04 * PS, 1)}
    assert injection.steady_per_code({21: (-2.04 * PS, 1)}, line) is None
    per_code = injection.steady_per_code(readings, line)
    assert per_code == pytest.approx(0.333 * PS, rel=1e-2)
    assert injection.predicted_trim(-1.04 * PS, 18, 0.2 * PS, line, per_code) == 14


def test_steady_per_code_falls_back_to_the_line_outside_its_share():
    line = {"per_code": 0.64 * PS, "top": 63}
    assert injection.steady_per_code({21: (-2.0 * PS, 1), 20: (-2.01 * PS, 1)}, line) is None
    assert injection.steady_per_code({21: (-2.0 * PS, 1), 18: (-2.5 * PS, 1)}, line) is None
    assert injection.steady_per_code({21: (-2.0 * PS, 1), 20: (2.0 * PS, 0)}, line) is None


class MapInjections:
    """Injections whose shift follows a given map, each shot's offset set by its reference time."""

    def __init__(self, offsets, shifts, first=0.0, period=1e-9, close=280e-12):
        self.first = first
        order = np.argsort(offsets)
        self.offsets, self.shifts = np.asarray(offsets)[order], np.asarray(shifts)[order]
        self.period = period
        self.close = close
        self.free = None
        self.rounds = []

    def long_stop(self, ref_at):
        return ref_at + 10 * self.period

    def ref_for(self, offset, free_falls):
        return injection.FIRST_REF + self.period + self.first - offset

    def offset(self, ref_at):
        return (injection.FIRST_REF + self.first - ref_at + self.period / 2) % self.period - self.period / 2

    def run(self, shots, free_stop=None):
        if free_stop is not None:
            self.free = {"falls": np.array([0.0]), "stop": math.inf}
        self.rounds.append(len(shots))
        points = []
        for ref_at, _, _ in shots:
            offset = self.offset(ref_at)
            shift = np.interp(offset, self.offsets, self.shifts, period=self.period)
            points.append({"offset": offset, "shift": shift, "close": self.close})
        return points


# the drawn core's map at tt_1v20_25c, N = 10, which bends near its crossing
DRAWN_OFFSETS = np.array([402.19, 261.45, 121.89, -22.91, -163.24, -308.49, -454.93, 296.43, 330.39, 364.67]) * PS
DRAWN_SHIFTS = np.array([-20.20, 18.88, 24.67, 37.53, 1.97, -51.83, -61.44, 14.46, 5.96, -5.57]) * PS


def test_dense_round_is_recentred_on_a_bent_map():
    fake = MapInjections(DRAWN_OFFSETS, DRAWN_SHIFTS, first=DRAWN_OFFSETS[0], period=999.5 * PS)
    points, close = injection.map_points(fake)
    assert len(fake.rounds) == 3
    result = injection.read_map([p["offset"] for p in points], [p["shift"] for p in points], close)
    assert np.count_nonzero(result["fit"]) >= 3
    assert result["stable"] == pytest.approx(348 * PS, abs=3 * PS)


def test_straight_map_takes_one_dense_round():
    offsets = np.linspace(-500, 490, 100) * PS
    fake = MapInjections(offsets, -0.3 * (offsets - 300 * PS))
    points, close = injection.map_points(fake)
    assert len(fake.rounds) == 2
    result = injection.read_map([p["offset"] for p in points], [p["shift"] for p in points], close)
    assert result["stable"] == pytest.approx(300 * PS, abs=1 * PS)


def test_code_search_moves_the_range_as_the_sequencer_does(monkeypatch):
    # range 2 saturates at code 0, range 1 at code 0 again, range 0 holds the target
    answers = {2: 0, 1: 0, 0: (7, 64, {}, 1e9)}
    searched = []

    def search(corner, folder, n):
        searched.append(corner["range"])
        answer = answers[corner["range"]]
        if isinstance(answer, tuple):
            return answer
        raise injection.Saturated(answer, f"range {corner['range']} saturated")

    monkeypatch.setattr(injection, "search_range", search)
    corner = {}
    assert injection.find_codes(corner, None, 10) == (0, 7, 64, {}, 1e9)
    assert searched == [2, 1, 0] and corner["range"] == 0

    # range 2 serves: one search, no other range
    searched.clear()
    answers[2] = (16, 60, {}, 1e9)
    assert injection.find_codes(corner, None, 10)[:3] == (2, 16, 60)
    assert searched == [2]


def test_code_search_fails_at_the_last_range_or_on_a_reversal(monkeypatch):
    def top(corner, folder, n):
        raise injection.Saturated(31, "above every band")

    monkeypatch.setattr(injection, "search_range", top)
    corner = {}
    with pytest.raises(injection.Saturated):
        injection.find_codes(corner, None, 10)
    assert corner["range"] == 3

    # down from 2 to 1, where the search saturates upward, would return to 2
    def reversal(corner, folder, n):
        raise injection.Saturated(0 if corner["range"] == 2 else 31, "between ranges")

    monkeypatch.setattr(injection, "search_range", reversal)
    with pytest.raises(injection.Saturated):
        injection.find_codes(corner, None, 10)
    assert corner["range"] == 1
