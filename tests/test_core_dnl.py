import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import core_dnl  # noqa: E402
from bench.core import CountError  # noqa: E402

NS = 1e-9


def test_settled_edges_give_their_frequency():
    edges = np.arange(30) * 1.25 * NS
    assert core_dnl.settled_frequency(edges, 12, 8, 3e-4) == pytest.approx(0.8e9, rel=1e-12)


def test_a_start_before_the_window_is_skipped():
    start = np.cumsum([1.6, 1.4, 1.3, 1.2])
    edges = np.concatenate([[0.0], start, start[-1] + np.arange(1, 20) * 1.0]) * NS
    assert core_dnl.settled_frequency(edges, 4, 8, 3e-4) == pytest.approx(1e9, rel=1e-12)


def test_halves_apart_fail_as_not_settled():
    periods = np.concatenate([np.full(16, 1.0), np.full(4, 1.001)])
    edges = np.concatenate([[0.0], np.cumsum(periods)]) * NS
    with pytest.raises(core_dnl.NotSettled):
        core_dnl.settled_frequency(edges, 12, 8, tolerance=1e-4)
    assert core_dnl.settled_frequency(edges, 12, 8, tolerance=2e-3) == pytest.approx(8 / 8.004e-9, rel=1e-12)


def test_a_drift_within_the_tolerance_passes():
    periods = np.concatenate([np.full(16, 1.0), np.full(4, 1.00005)])
    edges = np.concatenate([[0.0], np.cumsum(periods)]) * NS
    assert core_dnl.settled_frequency(edges, 12, 8, tolerance=1e-4) == pytest.approx(8 / 8.0002e-9, rel=1e-12)


def test_too_few_edges_or_an_odd_count_fail():
    edges = np.arange(20) * NS
    with pytest.raises(CountError):
        core_dnl.settled_frequency(edges, 12, 8, 3e-4)
    with pytest.raises(CountError):
        core_dnl.settled_frequency(np.arange(30) * NS, 12, 7, 3e-4)


def test_each_band_runs_from_its_held_codes():
    corner = {"vdd": 1.2}
    lines = core_dnl.run_lines(corner, 5, 3, 1e-11, 3e-8, "r3_c5")
    levels = {line.split()[1]: line.split()[5] for line in lines if line.startswith("alter")}
    assert [levels[f"@vc{bit}[pwl]"] for bit in range(5)] == ["1.2", "0", "1.2", "0", "0"]
    assert all(levels[f"@vf{bit}[pwl]"] == "0" for bit in range(7))
    assert (levels["@vr0[pwl]"], levels["@vr1[pwl]"]) == ("1.2", "1.2")
    assert "tran 1e-11 3e-08 0 1e-11" in lines
    assert "wrdata r3_c5.txt v(ph1)" in lines
