import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402
from bench.lib import spice  # noqa: E402

NS = 1e-9
PS = 1e-12


def trace(rows):
    return "\n".join(f"loop_logic edge {t:.4f} early {e} hit {h} integrated {i} fine 60 fraction 10 gear {g}"
                     f" applied_fine 60 applied_fraction 10"
                     for t, e, h, i, g in rows) + "\n"


def test_trace_moves_counts_moves_against_the_sign():
    log = "loop_logic preset coarse 9 fine 60 fraction 10 N 10\n" + trace([
        (5, 1, 1, 1000, 6),   # early, then down: right
        (15, 0, 1, 980, 6),   # late, then up: right
        (25, 0, 1, 1000, 6),  # late, then down: wrong
        (35, 1, 1, 980, 6),   # early, then up: wrong
        (45, 1, 1, 1000, 6),  # early, no move: wrong
        (55, 1, 1, 1000, 6),
    ])
    _, moves, wrong = loop.trace_moves(log, 10)
    assert (moves, wrong) == (5, 3)


def test_trace_moves_leaves_out_misses_and_the_settle_gear():
    log = trace([(5, 1, 0, 1000, 6), (15, 1, 1, 1040, 3), (25, 0, 1, 1000, 6), (35, 0, 1, 1020, 6)])
    _, moves, wrong = loop.trace_moves(log, 10)
    assert (moves, wrong) == (1, 0)


def test_trace_moves_needs_a_trace():
    with pytest.raises(spice.SimulationError):
        loop.trace_moves("loop_logic preset coarse 9 fine 60 fraction 10 N 10\n", 10)
    with pytest.raises(spice.SimulationError):
        loop.trace_moves(trace([(5, 1, 1, 1000, 6)]).replace("gear 6", "gear x") * 3, 10)


def ring_table(first_fall, period, stop, vdd=1.2):
    time = np.linspace(0, stop, int(round(stop / PS)) + 1)
    phase = ((time - first_fall) / period) % 1
    return {"time": time, "v(xdut.inj)": np.where(phase >= 0.5, vdd, 0.0)}


def test_reference_for_places_the_second_edge():
    table = ring_table(0.3 * NS, 1 * NS, 10 * NS)
    start = loop.reference_for(table, 1.2, 200 * PS, 700 * PS)
    # the wave is sampled at 1 ps and its falls read up to 1 ps off
    assert start == pytest.approx(1.4 * NS, abs=4 * PS)
    # the second edge's injection edge sees the free fall 200 ps after it
    edge = start + loop.T_REF + 700 * PS
    falls = 0.3 * NS + np.arange(40) * NS
    assert np.min(np.abs(falls - 10 * NS - (edge + 200 * PS))) == pytest.approx(0, abs=4 * PS)


def test_reference_for_follows_the_ring_period():
    slow = loop.reference_for(ring_table(0.3 * NS, 1.01 * NS, 10 * NS), 1.2, 200 * PS, 700 * PS)
    fast = loop.reference_for(ring_table(0.3 * NS, 1 * NS, 10 * NS), 1.2, 200 * PS, 700 * PS)
    assert slow != pytest.approx(fast, abs=5 * PS)


def test_reference_for_needs_ring_falls():
    table = {"time": np.arange(0, 10 * NS, 1 * PS), "v(xdut.inj)": np.zeros(10000)}
    with pytest.raises(Exception):
        loop.reference_for(table, 1.2, 200 * PS, 700 * PS)
