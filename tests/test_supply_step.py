import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import supply_step  # noqa: E402
from supply_step import SearchError  # noqa: E402

MV = 1e-3


def test_holds_over_the_cycles_after_the_step():
    hits, counts = np.ones(50, dtype=int), np.full(49, 10)
    hits[0] = 0
    assert supply_step.holds(hits, counts, 6, 10, 40) == (True, "")
    missed = hits.copy()
    missed[20] = 0
    assert supply_step.holds(missed, counts, 6, 10, 40) == (False, "miss in cycle 15 after the step")
    slipped = counts.copy()
    slipped[30] = 11
    assert supply_step.holds(hits, slipped, 6, 10, 40) == (False, "count 11 in cycle 25 after the step")
    # the cycle that holds the step counts, its injection before the step does not
    early = counts.copy()
    early[5] = 9
    assert supply_step.holds(hits, early, 6, 10, 40)[0] is False
    before = hits.copy()
    before[5] = 0
    assert supply_step.holds(before, counts, 6, 10, 40)[0] is True


def test_holds_reads_the_first_failure_in_either_order():
    hits, counts = np.ones(50, dtype=int), np.full(49, 10)
    hits[12], counts[30] = 0, 9
    assert supply_step.holds(hits, counts, 6, 10, 40) == (False, "miss in cycle 7 after the step")
    hits, counts = np.ones(50, dtype=int), np.full(49, 10)
    hits[30], counts[12] = 0, 9
    assert supply_step.holds(hits, counts, 6, 10, 40) == (False, "count 9 in cycle 7 after the step")


def test_holds_fails_on_short_or_garbled_runs():
    hits, counts = np.ones(50, dtype=int), np.full(49, 10)
    with pytest.raises(SearchError, match="needed"):
        supply_step.holds(hits[:45], counts, 6, 10, 40)
    with pytest.raises(SearchError, match="needed"):
        supply_step.holds(hits, counts[:44], 6, 10, 40)
    with pytest.raises(SearchError):
        supply_step.holds(np.full(50, 0.5), counts, 6, 10, 40)
    with pytest.raises(SearchError):
        supply_step.holds(hits, np.full(49, 10.5), 6, 10, 40)
    with pytest.raises(SearchError):
        supply_step.holds(hits, counts, 0, 10, 40)
    with pytest.raises(SearchError):
        supply_step.holds([], [], 6, 10, 40)


def search(threshold):
    """The search of one sign against a loop that holds up to threshold."""
    results = {}
    while (size := supply_step.next_size(results)) is not None:
        results[size] = size <= threshold
    return results


def test_search_of_known_thresholds():
    assert search(3.2 * MV) == {2 * MV: True, 5 * MV: False, 3.5 * MV: False}
    assert supply_step.outcome(search(3.2 * MV)) == (2 * MV, 3.5 * MV)
    assert supply_step.outcome(search(4 * MV)) == (3.5 * MV, 5 * MV)
    assert supply_step.outcome(search(0.5 * MV)) == (None, 1 * MV)
    assert supply_step.outcome(search(1.5 * MV)) == (1 * MV, 2 * MV)
    assert supply_step.outcome(search(12 * MV)) == (10 * MV, 15 * MV)
    assert supply_step.outcome(search(50 * MV)) == (20 * MV, None)
    assert len(search(50 * MV)) == 4
    assert all(len(search(t * MV)) <= 5 for t in (0.5, 3, 7, 12, 18, 50))


def test_search_fails_on_garbled_results():
    with pytest.raises(SearchError, match="not held or lost"):
        supply_step.next_size({2 * MV: 1})
    with pytest.raises(SearchError, match="order"):
        supply_step.next_size({5 * MV: True})
    with pytest.raises(SearchError, match="past its first loss"):
        supply_step.next_size({2 * MV: False, 5 * MV: True})
    with pytest.raises(SearchError, match="off the search"):
        supply_step.next_size({2 * MV: True, 5 * MV: False, 3 * MV: True})
    with pytest.raises(SearchError, match="not finished"):
        supply_step.outcome({2 * MV: True})


def test_main_searches_both_signs_against_a_fake_loop(tmp_path, monkeypatch, capsys):
    ref_start, n = 20e-9, 10
    corner = {"name": "tt_1v20_25c", "vdd": 1.2, "dir": tmp_path}

    def run_in_lock(corner, folder, prepared, name, read_cycles, extra=(), probes=()):
        size = float(extra[0].split("{vdd")[-1].rstrip("})"))
        at = float(extra[0].split()[5])
        cycles = supply_step.loop.LEAD_CYCLES + supply_step.loop.SETTLE_LEAD + read_cycles + 1
        hits, counts = np.ones(cycles, dtype=int), np.full(cycles - 1, n)
        # up to 3 mV down and 6 mV up hold; beyond, a miss 10 cycles after the step
        if size < -3.05 * MV or size > 6.05 * MV:
            hits[int((at - ref_start) / 1e-8) + 10] = 0
        time = np.linspace(0, ref_start + cycles * 1e-8, 1000)
        supply = np.where(time < at, 1.2, 1.2 + size)
        return {"run": {"hits": hits, "counts": counts}, "table": {"time": time, "v(vdd_ring_board)": supply},
                "figures": {"held": True, "dj": 1e-12}}

    monkeypatch.setattr(supply_step.spice, "corner", lambda: corner)
    monkeypatch.setattr(supply_step.loop, "prepare", lambda *a, **k: {"n": n, "ref_start": ref_start})
    monkeypatch.setattr(supply_step.loop, "save_prepared", lambda *a: None)
    monkeypatch.setattr(supply_step.loop, "run_in_lock", run_in_lock)
    monkeypatch.setenv("SIGNOFF_NDIV", "10")
    supply_step.main()
    out = capsys.readouterr().out
    assert "step_down_held_mv = 2\n" in out and "step_down_lost_mv = 3.5\n" in out
    assert "step_up_held_mv = 5\n" in out and "step_up_lost_mv = 7.5\n" in out
    assert "step_runs = 7" in out
    assert (tmp_path / "supply_step.csv").read_text().count("\n") == 8
