import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench import core  # noqa: E402
from bench.lib.spice import SimulationError  # noqa: E402

VDD = 1.2
NS = 1e-9


def write_table(path, frequency, stop, steps=200):
    time = np.linspace(0, stop, int(stop * frequency * steps) + 1)
    volts = VDD / 2 * (1 - np.cos(2 * np.pi * frequency * time))
    rows = ["time v(ph1)"] + [f"{t:.12e} {v:.9e}" for t, v in zip(time, volts)]
    path.write_text("\n".join(rows) + "\n")


def test_even_edges_give_their_frequency():
    edges = np.arange(20) * 0.8 * NS
    assert core.cycles_frequency(edges, 8, 8) == pytest.approx(1.25e9, rel=1e-12)


def test_count_is_whole_cycles_not_edges():
    edges = np.arange(5) * 1.0 * NS
    assert core.cycles_frequency(edges, 0, 4) == pytest.approx(1e9, rel=1e-12)
    with pytest.raises(core.CountError):
        core.cycles_frequency(edges, 0, 5)


def test_settling_edges_are_skipped():
    start = np.cumsum([2.0, 1.6, 1.3])
    edges = np.concatenate([[0.0], start, start[-1] + np.arange(1, 12)]) * NS
    assert core.cycles_frequency(edges, 3, 8) == pytest.approx(1e9, rel=1e-12)
    assert core.cycles_frequency(edges, 0, 8) == pytest.approx(8 / 9.9e-9, rel=1e-12)


def test_slow_and_fast_halves_in_both_orders():
    slow_first = np.concatenate([np.arange(9) * 2.0, 16 + np.arange(1, 9) * 1.0]) * NS
    fast_first = np.concatenate([np.arange(9) * 1.0, 8 + np.arange(1, 9) * 2.0]) * NS
    assert core.cycles_frequency(slow_first, 8, 8) == pytest.approx(1e9, rel=1e-12)
    assert core.cycles_frequency(fast_first, 8, 8) == pytest.approx(0.5e9, rel=1e-12)


def test_bad_edges_fail():
    with pytest.raises(core.CountError):
        core.cycles_frequency([0, 1e-9, 1e-9, 3e-9], 0, 3)
    with pytest.raises(core.CountError):
        core.cycles_frequency([0, np.nan, 2e-9, 3e-9], 0, 3)
    with pytest.raises(core.CountError):
        core.cycles_frequency(np.arange(10) * NS, -1, 3)


def test_table_gives_ph1_frequency(tmp_path):
    path = tmp_path / "f_high_ghz.txt"
    write_table(path, 1.3e9, 20 * NS)
    assert core.read_frequency(path, VDD) == pytest.approx(1.3e9, rel=1e-4)


def test_short_run_fails(tmp_path):
    path = tmp_path / "f_low_ghz.txt"
    write_table(path, 0.5e9, 12 * NS)
    with pytest.raises(core.CountError):
        core.read_frequency(path, VDD)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        core.read_frequency(tmp_path / "absent.txt", VDD)
    path = tmp_path / "garbled.txt"
    write_table(path, 1e9, 20 * NS)
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-9 nonsense"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        core.read_frequency(path, VDD)


def test_codes_reach_the_right_bits():
    corner = {"vdd": VDD}
    lines = core.control(corner, 1, 2, 2, 0.5e9, 1e9, "run")
    high = {line.split("@v")[1].split("[")[0] for line in lines if line.endswith(f"{VDD:.6g} ]")}
    assert high == {"c0", "f1", "r1"}
    lines = core.control(corner, 31, 127, 3, 0.5e9, 1e9, "run")
    assert sum(line.endswith(f"{VDD:.6g} ]") for line in lines) == 14
    lines = core.control(corner, 0, 0, 0, 0.5e9, 1e9, "run")
    assert not any(line.endswith(f"{VDD:.6g} ]") for line in lines)
    assert sum(line.startswith("alter @vr") for line in lines) == 2


def test_judged_runs_take_the_extreme_ranges():
    assert core.RUNS["f_high_ghz"][:3] == (31, 127, 3)
    assert core.RUNS["f_low_ghz"][:3] == (0, 0, 0)
    assert core.RUNS["f_high_r2_ghz"][:3] == (31, 127, core.RANGE_HELD) == (31, 127, 2)
    assert core.RUNS["f_low_r2_ghz"][:3] == (0, 0, 2)
    assert set(core.JUDGED) == {"f_high_ghz", "f_low_ghz"}


def test_run_covers_its_cycles_at_the_slower_frequency():
    tran = next(line for line in core.control({"vdd": VDD}, 0, 0, 2, 0.5e9, 1e9, "run")
                if line.startswith("tran"))
    step, stop = (float(word) for word in tran.split()[1:3])
    assert step == pytest.approx(1 / (1e9 * core.STEPS_PER_CYCLE), rel=1e-3)
    assert stop == pytest.approx((core.SETTLE + core.COUNT + 2) / 0.5e9, rel=1e-3)
    assert stop * 0.5e9 > core.SETTLE + core.COUNT + 1


def write_netlist(path, cards):
    path.write_text("* extracted\n.subckt ring_core ph0 vss\n" + "\n".join(cards) + "\n.ends\n")


def test_wiring_sums_every_capacitor_on_each_net(tmp_path):
    path = tmp_path / "cells.spice"
    write_netlist(path, ["X1 ph0 a b vss sg13_lv_nmos w=1u l=0.13u",
                         "Cw1 ph0 vss 10e-15", "Cw2 ph0 xring_rep 1e-15", "Cw3 xring_rep vss 25e-15",
                         "Cw4 ph1 vss 7e-15"])
    found = core.wiring(path, core.MATCHED)
    assert found["ph0"] == pytest.approx(11e-15, rel=1e-12)
    assert found["xring_rep"] == pytest.approx(26e-15, rel=1e-12)


def test_wiring_in_both_orders_of_the_nets(tmp_path):
    path = tmp_path / "cells.spice"
    write_netlist(path, ["Cw1 vss ph0 3e-15", "Cw2 xring_rep vss 5e-15"])
    assert core.wiring(path, ("ph0", "xring_rep")) == {"ph0": pytest.approx(3e-15), "xring_rep": pytest.approx(5e-15)}
    assert core.wiring(path, ("xring_rep", "ph0")) == {"xring_rep": pytest.approx(5e-15), "ph0": pytest.approx(3e-15)}


def test_schematic_has_no_wiring(tmp_path):
    path = tmp_path / "cells.spice"
    write_netlist(path, ["X1 ph0 a b vss sg13_lv_nmos w=1u l=0.13u"])
    assert core.wiring(path, core.MATCHED) is None


def test_missing_net_or_garbled_value_fails(tmp_path):
    path = tmp_path / "cells.spice"
    write_netlist(path, ["Cw1 ph0 vss 3e-15"])
    with pytest.raises(core.WiringError):
        core.wiring(path, core.MATCHED)
    write_netlist(path, ["Cw1 ph0 vss 3e-15", "Cw2 xring_rep vss three"])
    with pytest.raises(core.WiringError):
        core.wiring(path, core.MATCHED)
    with pytest.raises(FileNotFoundError):
        core.wiring(tmp_path / "absent.spice", core.MATCHED)


def test_merge_difference_is_relative_to_magic():
    assert core.merge_difference(1.2210e9, 1.2211e9) == pytest.approx(-1 / 12211, rel=1e-9)
    assert core.merge_difference(0.4885e9, 0.4885e9) == 0
    assert abs(core.merge_difference(1.0011e9, 1.0e9)) > core.MERGE_LIMIT
    assert abs(core.merge_difference(1.0009e9, 1.0e9)) < core.MERGE_LIMIT


def test_merge_difference_needs_two_frequencies():
    with pytest.raises(core.MergeError):
        core.merge_difference(float("nan"), 1e9)
    with pytest.raises(core.MergeError):
        core.merge_difference(1e9, 0.0)


def test_magic_netlist_is_read_from_the_project():
    assert core.MAGIC == Path(__file__).resolve().parent.parent / "build/extracted/ring_core.spice"


def side_by_side(tmp_path, monkeypatch, merged_hz, magic_hz, magic_exists=True):
    """main() on a small extracted netlist, with each netlist's frequencies given."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring_core ph0 xring_rep vss\nCw0 ph0 vss 4e-14\nCw1 xring_rep vss 4.1e-14\n.ends\n")
    magic = tmp_path / "ring_core.spice"
    if magic_exists:
        magic.write_text(netlist.read_text())
    corner = {"name": "tt_1v20_25c", "vdd": VDD, "temp": 25.0, "header": tmp_path / "header.spice",
              "netlist": netlist, "dir": tmp_path}
    monkeypatch.setattr(core.spice, "corner", lambda: corner)
    monkeypatch.setattr(core, "MAGIC", magic)

    def simulate(corner_info, folder, names=tuple(core.RUNS)):
        frequencies = magic_hz if corner_info["netlist"] == magic else merged_hz
        return dict(zip(names, frequencies)), 1.0

    monkeypatch.setattr(core, "simulate", simulate)
    monkeypatch.setattr(core, "simulate_divider", lambda corner_info, folder: (1.0312, 10, 0.98e9))
    core.main()


def test_side_by_side_prints_both_netlists(tmp_path, monkeypatch, capsys):
    side_by_side(tmp_path, monkeypatch, (1.2210e9, 0.4885e9), (1.2211e9, 0.4885e9))
    printed = capsys.readouterr().out
    assert "f_high_ghz = 1.2210" in printed
    assert "f_high_magic_ghz = 1.2211" in printed
    assert "f_low_magic_ghz = 0.4885" in printed
    assert "f_low_merge_difference_pct = 0.0000" in printed
    assert "ph0_wiring_ff = 40.00" in printed
    assert "divider_clock_swing = 1.0312" in printed
    assert "divider_count = 10" in printed
    assert "divider_run_ghz = 0.9800" in printed


def test_side_by_side_fails_past_the_limit(tmp_path, monkeypatch):
    with pytest.raises(core.MergeError, match="f_low"):
        side_by_side(tmp_path, monkeypatch, (1.2211e9, 0.4880e9), (1.2211e9, 0.4885e9))


def test_side_by_side_fails_without_magic_netlist(tmp_path, monkeypatch):
    with pytest.raises(core.MergeError, match="missing"):
        side_by_side(tmp_path, monkeypatch, (1.2211e9, 0.4885e9), (1.2211e9, 0.4885e9), magic_exists=False)


def square_wave(time, period, low, high, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, high, low)


def test_swing_is_the_smallest_cycle():
    time = np.linspace(0, 10 * NS, 2001)
    volts = square_wave(time, 1 * NS, 0.0, 1.2, delay=0.3 * NS)
    volts[(time >= 4 * NS) & (time < 5 * NS)] *= 0.5
    edges = np.arange(1, 10) * NS
    assert core.cycle_swing(time, volts, edges) == pytest.approx(0.6, rel=1e-12)
    assert core.cycle_swing(time, volts, edges[5:]) == pytest.approx(1.2, rel=1e-12)


def test_swing_of_a_stuck_node_is_small():
    time = np.linspace(0, 10 * NS, 2001)
    volts = 0.94 + 0.29 * (1 + np.sin(2 * np.pi * 1e9 * time)) / 2
    assert core.cycle_swing(time, volts, np.arange(1, 10) * NS) == pytest.approx(0.29, rel=1e-3)


def test_swing_on_bad_input_fails():
    time = np.linspace(0, 10 * NS, 2001)
    volts = square_wave(time, 1 * NS, 0.0, 1.2)
    with pytest.raises(core.DividerError):
        core.cycle_swing(time, volts, [1 * NS])
    with pytest.raises(core.DividerError):
        core.cycle_swing(time, volts, [1 * NS, 3 * NS, 2 * NS])
    with pytest.raises(core.DividerError):
        core.cycle_swing(time, volts, [1 * NS, 12 * NS])
    with pytest.raises(core.DividerError):
        core.cycle_swing(time[::400], volts[::400], [1 * NS, 2 * NS])
    garbled = volts.copy()
    garbled[10] = np.nan
    with pytest.raises(core.DividerError):
        core.cycle_swing(time, garbled, [1 * NS, 2 * NS])
    with pytest.raises(core.DividerError):
        core.cycle_swing(time, volts[:-1], [1 * NS, 2 * NS])


def test_divider_counting_n_reads_n():
    ring = np.arange(31) * 1.0
    assert core.divider_count(ring, np.arange(3.5, 40, 10), 10) == 10
    assert core.divider_count(ring, np.arange(0.0, 40, 10), 10) == 10
    assert core.divider_count(ring, np.arange(-6.5, 40, 10), 10) == 10


def test_divider_counting_wrong_reads_its_count():
    ring = np.arange(31) * 1.0
    assert core.divider_count(ring, np.arange(3.5, 40, 9), 10) == 9
    assert core.divider_count(ring, np.arange(3.5, 40, 11), 10) == 11
    assert core.divider_count(ring, np.array([3.5, 13.5, 22.5]), 10) == 9


def test_divider_that_stops_reads_the_window():
    ring = np.arange(31) * 1.0
    assert core.divider_count(ring, np.array([]), 10) == 31
    assert core.divider_count(ring, np.array([-3.5]), 10) == 31
    assert core.divider_count(ring, np.array([2.5]), 10) == 28
    assert core.divider_count(ring, np.array([25.5]), 10) == 26


def test_divider_count_on_bad_edges_fails():
    ring = np.arange(31) * 1.0
    with pytest.raises(core.CountError):
        core.divider_count(ring[:15], np.array([3.5]), 10)
    with pytest.raises(core.CountError):
        core.divider_count(ring, np.array([13.5, 3.5]), 10)
    with pytest.raises(core.CountError):
        core.divider_count(np.where(ring == 7, np.nan, ring), np.array([3.5]), 10)
    with pytest.raises(core.CountError):
        core.divider_count(ring, np.array([3.5]), 0)


def write_divider_table(path, frequency, stop, n=core.DIVIDER_N, clock=(0.0, VDD), steps=200):
    time = np.linspace(0, stop, int(stop * frequency * steps) + 1)
    ph1 = VDD / 2 * (1 - np.cos(2 * np.pi * frequency * time))
    clock_volts = square_wave(time, 1 / frequency, *clock, delay=0.2 / frequency)
    div = square_wave(time, n / frequency, 0.0, VDD, delay=0.4 / frequency) if n else np.zeros_like(time)
    rows = ["time v(ph1) v(divider_clock) v(div)"]
    rows += [f"{t:.12e} {a:.9e} {b:.9e} {c:.9e}" for t, a, b, c in zip(time, ph1, clock_volts, div)]
    path.write_text("\n".join(rows) + "\n")


def test_divider_table_gives_swing_count_and_frequency(tmp_path):
    path = tmp_path / "divider.txt"
    write_divider_table(path, 1e9, 60 * NS)
    swing, count, frequency = core.read_divider(path, VDD)
    assert swing == pytest.approx(1.0, rel=1e-12)
    assert count == core.DIVIDER_N
    assert frequency == pytest.approx(1e9, rel=1e-4)


def test_divider_table_of_the_fault(tmp_path):
    path = tmp_path / "divider.txt"
    write_divider_table(path, 1e9, 60 * NS, n=0, clock=(0.94, 1.23))
    swing, count, _ = core.read_divider(path, VDD)
    assert swing == pytest.approx(0.29 / VDD, rel=1e-9)
    assert count == core.DIVIDER_PERIODS * core.DIVIDER_N + 1


def test_short_or_garbled_divider_table_fails(tmp_path):
    path = tmp_path / "divider.txt"
    write_divider_table(path, 1e9, 30 * NS)
    with pytest.raises(core.CountError):
        core.read_divider(path, VDD)
    write_divider_table(path, 1e9, 60 * NS)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n" + lines[-1][:20])
    with pytest.raises(SimulationError):
        core.read_divider(path, VDD)
    lines[500] = "2.5e-9 0.6 garbled 0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        core.read_divider(path, VDD)
    with pytest.raises(SimulationError):
        core.read_divider(tmp_path / "absent.txt", VDD)


def test_divider_deck_swaps_the_load():
    corner = {"vdd": VDD, "netlist": Path(__file__)}
    body = core.divider_body(corner)
    assert not any(line.startswith(core.DIVIDER_LOAD) for line in body)
    divider = [line for line in body if line.startswith("xdivider ")]
    assert divider == ["xdivider divider_clock n10 rst_n div js0 js1 js2 js3 js4 vdd_bench 0 divider"]
    assert f"vn10 n10 0 {VDD}" in body
