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


def test_held_start_keeps_the_code_and_the_fraction_near_mid_range():
    for n in (8, 10):
        for code in (88.12, 88.5, 88.93, 97.7, 3.05):
            start = loop.held_start(code, n)
            assert start["fine"] + start["fraction"] / n == pytest.approx(code, abs=0.5 / n)
            assert n / 2 <= start["fraction"] < 3 * n / 2
            # the integrated register counts 1/256 of a fraction step of fine + (k - N) / N
            assert start["integrated"] / (256 * n) + 1 == pytest.approx(code, abs=1 / (512 * n))


def test_held_start_integer_and_fraction_follow_the_register():
    start = loop.held_start(88.12, 10)
    assert (start["fine"], start["fraction"], start["integrated"]) == (87, 11, 223027)
    low = loop.held_start(88.64, 10)
    assert (low["fine"], low["fraction"]) == (88, 6)


def test_held_start_refuses_a_code_outside_the_range():
    with pytest.raises(loop.LoopError):
        loop.held_start(129.5, 10)
    with pytest.raises(loop.LoopError):
        loop.held_start(-0.5, 8)


def test_carry_keeps_the_effective_code_both_ways():
    assert loop.carried_codes(88, 3, 10) == (87, 13)
    assert loop.carried_codes(88, 13, 10) == (89, 3)
    for fine, k in ((50, 0), (50, 7), (50, 8), (50, 15)):
        after = loop.carried_codes(fine, k, 8)
        assert after[0] + after[1] / 8 == fine + k / 8
        assert 0 <= after[1] < 16


def test_zero_drift_is_the_code_at_n_times_the_reference():
    band = {"low": 0.9e9, "slope": 0.74e6}
    code = loop.zero_drift(band, 10)
    assert band["low"] + band["slope"] * code == pytest.approx(1e9, rel=1e-12)
    assert loop.zero_drift(band | {"slope": 1.48e6}, 10) == pytest.approx(code / 2, rel=1e-12)


def test_with_lines_replaces_a_named_element_and_adds_the_rest():
    body = ["vip vdd_ip 0 {vdd}", "vbench vdd_bench 0 {vdd}", ".ic v(a)=0"]
    out = loop.with_lines(body, ["VIP vdd_ip 0 pwl(0 1.2 10n 1.19)", "rload vdd_ip 0 1k", ".ic v(b)=1"])
    assert out[0] == "VIP vdd_ip 0 pwl(0 1.2 10n 1.19)"
    assert out[1:3] == body[1:3]
    assert out[3:] == ["rload vdd_ip 0 1k", ".ic v(b)=1"]
    assert body[0] == "vip vdd_ip 0 {vdd}"


def test_with_lines_refuses_an_element_named_twice():
    with pytest.raises(loop.LoopError):
        loop.with_lines(["vip a 0 1", "vip b 0 1"], ["vip a 0 2"])


def test_trace_reads_the_applied_code_when_printed():
    line = ("loop_logic edge 12.5000 early 1 hit 1 integrated 222771 fine 87 fraction 11 gear 6 "
            "applied_fine 87 applied_fraction 11\n")
    older = "loop_logic edge 22.5000 early 0 hit 1 integrated 222770 fine 87 fraction 11 gear 6\n"
    rows = loop.trace_rows(line + older)
    assert rows[0][7:] == (87, 11)
    assert len(rows[1]) == 9 and np.isnan(rows[1][7])


LOG = """search_steps_per_ring_cycle = {prepared}
trim_steps_per_ring_cycle = {prepared}
read_cycles = 40
steps_per_ring_cycle = {steps}
dj_pp_ps = {dj}
spur_dbc = {spur}
"""


def log(steps, dj, spur):
    return LOG.format(prepared=50 if steps == 100 else steps, steps=steps, dj=dj, spur=spur)


def test_step_check_agrees_within_1_ps_and_1_db():
    verdict = loop.compare_steps(log(steps=100, dj=7.2, spur=-45.0), log(steps=200, dj=7.9, spur=-45.8))
    assert verdict["agree"]
    assert verdict["differences"]["dj_pp_ps"] == pytest.approx(0.7)


def test_step_check_fails_on_either_figure_in_either_direction():
    base = log(steps=100, dj=7.2, spur=-45.0)
    assert not loop.compare_steps(base, log(steps=200, dj=8.4, spur=-45.0))["agree"]
    assert not loop.compare_steps(base, log(steps=200, dj=6.0, spur=-45.0))["agree"]
    assert not loop.compare_steps(base, log(steps=200, dj=7.2, spur=-43.5))["agree"]
    assert not loop.compare_steps(base, log(steps=200, dj=7.2, spur=-46.5))["agree"]


def test_step_check_needs_both_figures_and_the_finer_step_second():
    base = log(steps=100, dj=7.2, spur=-45.0)
    with pytest.raises(loop.LoopError):
        loop.compare_steps(base, log(steps=200, dj=7.0, spur=-45.0).replace("spur_dbc = -45.0\n", ""))
    with pytest.raises(loop.LoopError):
        loop.compare_steps(log(steps=200, dj=7.2, spur=-45.0), base)
    with pytest.raises(loop.LoopError):
        loop.compare_steps(base, log(steps=200, dj="x7", spur=-45.0))


def test_step_check_needs_every_part_at_the_finer_step():
    base = log(steps=100, dj=7.2, spur=-45.0)
    shared = LOG.format(prepared=50, steps=200, dj=7.2, spur=-45.0)
    with pytest.raises(loop.LoopError, match="search_steps_per_ring_cycle, trim_steps_per_ring_cycle"):
        loop.compare_steps(base, shared)


def test_prepared_state_saves_and_loads(tmp_path):
    prepared = {"n": 10, "step": 1e-12, "range": 2, "coarse": 10, "fine": 88, "trim": 20,
                "held": {"integrated": 223027, "residue": 0, "gear": 6, "run": 0, "last_sign": 1, "fine": 87,
                         "fraction": 11},
                "lock_state": {"xdut.nbias": 0.61}, "ref_start": 1.3e-9, "zero_drift": 88.12, "left": -1e-12,
                "shared": object()}
    loop.save_prepared(tmp_path / "prepared.json", prepared)
    loaded = loop.load_prepared(tmp_path / "prepared.json")
    assert loaded == {key: prepared[key] for key in loop.PREPARED_KEYS}
    (tmp_path / "short.json").write_text('{"n": 10}')
    with pytest.raises(loop.LoopError):
        loop.load_prepared(tmp_path / "short.json")
    with pytest.raises(loop.LoopError):
        loop.load_prepared(tmp_path / "missing.json")


def test_closed_body_ties_the_coarse_code_only_when_asked(tmp_path):
    if not (loop.spice.ROOT / "build/logic/loop_logic.vvp").is_file():
        pytest.skip("make logic first")
    corner = {"vdd": 1.2, "n10": 1}
    arguments = {"coarse": 10, "ndiv": 10, "held": 1}
    tied = loop.closed_body(corner, tmp_path, 21, {}, 1e-9, 0.0, arguments, tied=True)
    buffered = loop.closed_body(corner, tmp_path, 21, {}, 1e-9, 0.0, arguments)
    buffers = lambda body: {line.split()[0] for line in body if line.startswith("xcode_")}  # noqa: E731
    assert buffers(buffered) >= {"xcode_c1", "xcode_t0", "xcode_f0", "xcode_fx0", "xcode_inj_en"}
    assert buffers(tied) == ({f"xcode_f{bit}" for bit in range(7)} | {f"xcode_t{bit}" for bit in range(6)}
                             | {"xcode_fx0", "xcode_fx1", "xcode_inj_en"})
    ports = next(line for line in tied if line.startswith("xdut ")).split()[1:]
    order = loop.ip.PORTS
    # coarse 10 is 01010, from the least significant bit
    assert [ports[order.index(f"c{bit}")] for bit in range(5)] == ["tie_lo", "tie_hi", "tie_lo", "tie_hi", "tie_lo"]
    assert [ports[order.index(f"t{bit}")] for bit in range(6)] == [f"t{bit}" for bit in range(6)]
    assert ports[order.index("f0")] == "f0"
    # range 2 from tie cells unless the bench's search moved it
    assert [ports[order.index(net)] for net in ("r0", "r1")] == ["tie_lo", "tie_hi"]
    moved = loop.closed_body(corner | {"range": 1}, tmp_path, 21, {}, 1e-9, 0.0, arguments, tied=True)
    ports = next(line for line in moved if line.startswith("xdut ")).split()[1:]
    assert [ports[order.index(net)] for net in ("r0", "r1")] == ["tie_hi", "tie_lo"]


def test_the_ip_deck_needs_its_range_held():
    held = loop.ip.held_codes(10, 64, 32) | {"inj_en": 0, "rst_n": 1, "n10": 1}
    with pytest.raises(loop.spice.SimulationError, match="range"):
        loop.ip.top(held, None)
    ports = next(line for line in loop.ip.top(held | loop.ip.range_codes(3), None) if line.startswith("xdut "))
    assert ports.split()[1:][loop.ip.PORTS.index("c4") + 1:loop.ip.PORTS.index("c4") + 3] == ["tie_hi", "tie_hi"]
    for wrong in (4, -1, True, None):
        with pytest.raises(loop.spice.SimulationError):
            loop.ip.range_codes(wrong)


def test_read_cycles_default_and_lengthened(monkeypatch):
    monkeypatch.delenv("ASCILO_READ_CYCLES", raising=False)
    assert loop.read_cycles_of(10) == 40
    assert loop.read_cycles_of(8) == 20
    monkeypatch.setenv("ASCILO_READ_CYCLES", "40")
    assert loop.read_cycles_of(8) == 40


@pytest.mark.parametrize("setting", ["", "ten", "12", "-40", "40.5"])
def test_read_cycles_refuses_fewer_or_garbled(monkeypatch, setting):
    monkeypatch.setenv("ASCILO_READ_CYCLES", setting)
    with pytest.raises(SystemExit):
        loop.read_cycles_of(8)


def test_window_figures_read_and_missing(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("read_cycles = 40\nlocked = 1\ndj_pp_ps = 7.67\nspur_dbc = -64.44\npower_mw = 1.751\n")
    assert loop.window_figures(log) == {"read_cycles": 40, "locked": 1, "dj_pp_ps": 7.67, "spur_dbc": -64.44,
                                        "power_mw": 1.751}
    log.write_text("read_cycles = 40\nlocked = 1\nspur_dbc = -64.44\npower_mw = 1.751\n")
    with pytest.raises(loop.LoopError):
        loop.window_figures(log)
    with pytest.raises(loop.LoopError):
        loop.window_figures(tmp_path / "absent.log")


def bank_table(code, windows, ring_period, periods, vdd=1.2):
    """Bank lines at an integer code and two fraction units, each on over the given windows
    (start and length in ring cycles, one pair a reference period), with 10 ps edges."""
    time = np.arange(0, periods * loop.T_REF + PS / 2, PS)
    table = {"time": time}
    for bit in range(7):
        table[f"v(f{bit})"] = np.full(time.size, vdd * ((code >> bit) & 1))
    for net, spans in zip(loop.FRACTION_NETS, windows):
        on = np.zeros(time.size, bool)
        for period, (start, length) in enumerate(spans):
            begin = period * loop.T_REF + start * ring_period
            on |= (time >= begin) & (time < begin + length * ring_period)
        table[f"v({net})"] = np.convolve(on * vdd, np.ones(10) / 10, mode="same")
    return table


def test_held_code_matches_whole_windows_and_fails_half_a_unit_cycle_short():
    n, ring_period = 8, loop.T_REF / 8
    bounds = np.arange(1, 5) * loop.T_REF + 0.05 * ring_period
    # k = 9 as 4 and 5 unit-cycles from states 3 and 7, the second wrapping into the next
    # period; the last read period's first unit starts half a cycle late, as a window on a
    # Johnson bit that rises half a ring cycle late would
    first = [(3, 4), (3, 4), (3, 4), (3.5, 3.5), (3, 4)]
    second = [(7, 5)] * 5
    table = bank_table(98, (first, second), ring_period, 5)
    applied = loop.applied_between(table, bounds, 1.2)
    held = loop.held_periods([(98, 9)] * 4)
    logic = np.full(3, 98 + 9 / n)
    assert applied[:2] == pytest.approx(logic[:2], abs=3e-4)
    assert applied[2] == pytest.approx(logic[2] - 0.5 / n, abs=3e-4)

    error, count = loop.held_code_error(applied[:2], logic[:2], held[:2])
    assert (count, error) == (2, pytest.approx(0, abs=3e-4))
    loop.held_check((applied[:2], None, logic[:2], None, held[:2]))
    with pytest.raises(loop.LoopError, match="by 0.06[23]. LSB"):
        loop.held_check((applied, None, logic, None, held))


def test_held_periods_leave_out_a_period_whose_code_changed():
    held = loop.held_periods([(98, 9), (98, 9), (98, 10), (98, 10), (99, 2), (99, 2)])
    assert held.tolist() == [True, False, True, False, True]
    # a short period right after a change is not judged
    error, count = loop.held_code_error([98.9, 99.0, 99.2, 98.0, 99.25], [99.125, 99.25, 99.25, 99.25, 99.25],
                                        held)
    assert (count, error) == (3, pytest.approx(0.225))


def test_held_code_needs_a_held_period_and_matching_lengths():
    with pytest.raises(loop.LoopError, match="no read cycle"):
        loop.held_code_error([99.0, 99.1], [99.0, 99.125], [False, False])
    with pytest.raises(loop.LoopError, match="length"):
        loop.held_code_error([99.0], [99.0, 99.125], [True, True])
    with pytest.raises(loop.LoopError, match="fewer than two"):
        loop.held_periods([(98, 9)])
