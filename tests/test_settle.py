import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from model import cycle, rtl_lock

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location(
    "plant_from_tuning", ROOT / "bench" / "logic" / "plant_from_tuning.py")
plant_from_tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plant_from_tuning)

# band and target of each N
BANDS = {10: 12, 8: 6}
START_ERROR_PS = 170.0


def design_plant():
    low = [0.6e9 + 0.03e9 * k for k in range(32)]
    return {"run": "design", "band_low_hz": low, "band_high_hz": [1.094 * f for f in low],
            **plant_from_tuning.DESIGN}


def exact_code(plant, ndiv):
    """The effective code fine + (k - N) / N that gives N times the reference.

    The plant's fine bank reads fine + k / N, so the effective code is one LSB below it.
    """
    coarse = BANDS[ndiv]
    low = plant["band_low_hz"][coarse]
    high = plant["band_high_hz"][coarse]
    return cycle.FINE_MAX * (ndiv * plant["f_ref_hz"] - low) / (high - low) - 1


def codes_for(effective, ndiv):
    fine = round(effective)
    return fine, ndiv + round((effective - fine) * ndiv)


def effective(rows, ndiv):
    return rows["fine"] + (rows["fraction"] - ndiv) / ndiv


def settle_from_preset(folder, ndiv, cycles, offset=2.0):
    plant = design_plant()
    fine, fraction = codes_for(exact_code(plant, ndiv) + offset, ndiv)
    return rtl_lock.settle(plant, ndiv, folder, cycles, BANDS[ndiv], fine, fraction,
                           START_ERROR_PS)


@pytest.mark.parametrize("offset", [2.0, -2.0])
def test_settles_from_a_code_two_lsb_off(tmp_path, offset):
    ndiv = 10
    plant = design_plant()
    rows, state = settle_from_preset(tmp_path, ndiv, 200, offset)
    target = exact_code(plant, ndiv)
    start = codes_for(target + offset, ndiv)
    print(f"code {effective(rows, ndiv)[-20:] - target}")
    print(f"error_ps {rows['error_ps'][-20:]}")

    assert rows["error_ps"][0] == pytest.approx(START_ERROR_PS, abs=1e-6)
    assert (rows["fine"][0], rows["fraction"][0]) == start
    assert rows["hit"][-20:].all()
    assert np.abs(effective(rows, ndiv)[-20:] - target).max() <= 0.5
    assert np.abs(rows["error_ps"][-20:]).max() <= 3.0
    assert state["gear"] == 6 and state["fine"] == rows["fine"][-1]


@pytest.mark.parametrize("ndiv", [10, 8])
def test_held_start_continues_the_run_exactly(tmp_path, ndiv):
    # A held start sets the crossing as if the ring had run at the held code for a long time,
    # so the run continues exactly from a cut where the ring's code has held for a while.
    whole, _ = settle_from_preset(tmp_path / "whole", ndiv, 200)
    codes = list(zip(whole["fine"], whole["fraction"]))
    cut = next(k for k in range(110, 190) if len(set(codes[k - 4:k + 3])) == 1)
    first, state = settle_from_preset(tmp_path / "first", ndiv, cut)
    rest, _ = rtl_lock.settle(design_plant(), ndiv, tmp_path / "rest", 200 - cut, BANDS[ndiv],
                              state["fine"], state["fraction"], state["error_ps"], held=state)
    print(cut, state)

    for key in ("fine", "fraction", "early", "hit", "integrated", "gear"):
        assert np.array_equal(first[key], whole[key][:cut]), key
        assert np.array_equal(rest[key], whole[key][cut:]), key
    # the state line prints 1e-9 ps
    assert np.abs(rest["error_ps"] - whole["error_ps"][cut:]).max() < 1e-6
    assert rest["integrated"][0] == state["integrated"]
    assert rest["error_ps"][0] == pytest.approx(state["error_ps"], abs=1e-6)


def settled_state(tmp_path, ndiv):
    _, state = settle_from_preset(tmp_path / "first", ndiv, 120)
    return state


@pytest.mark.parametrize("change", [{"gear": 9}, {"fraction": 20}, {"residue": 128},
                                    {"run": 24}, {"last_sign": 2}])
def test_held_start_refuses_a_value_out_of_range(tmp_path, change):
    state = settled_state(tmp_path, 10) | change
    with pytest.raises(rtl_lock.LogicError, match="loop_logic error"):
        rtl_lock.settle(design_plant(), 10, tmp_path, 10, BANDS[10], state["fine"],
                        state["fraction"], state["error_ps"], held=state)


def test_held_start_refuses_a_state_without_a_register(tmp_path):
    state = settled_state(tmp_path, 8)
    del state["run"]
    with pytest.raises(rtl_lock.LogicError, match="run"):
        rtl_lock.settle(design_plant(), 8, tmp_path, 10, BANDS[8], state["fine"],
                        state["fraction"], state["error_ps"], held=state)


def test_trace_shows_each_edge_before_its_update(tmp_path):
    plant = design_plant()
    ndiv = 10
    fine, fraction = codes_for(exact_code(plant, ndiv) + 2, ndiv)
    image = rtl_lock.build(tmp_path, "settle_tb", rtl_lock.SETTLE_SOURCES)
    text = rtl_lock.simulate(image, plant, "trace", tmp_path,
                             ["+ndiv=10", "+cycles=60", f"+coarse={BANDS[ndiv]}", f"+fine={fine}",
                              f"+fraction={fraction}", "+error_ps=170.0", "+trace=1",
                              "+calibrate=0"])
    edges = re.findall(r"^loop_logic edge (\d+\.\d{4}) early (\d) hit (\d) integrated (\d+) "
                       r"fine (\d+) fraction (\d+) gear (\d+) applied_fine (\d+) "
                       r"applied_fraction (\d+)$", text, re.M)
    rows = [list(map(int, found)) for found in re.findall(
        r"^cycle \d+ error_ps \S+ correction_ps \S+ early (\d) hit (\d) fine (\d+) fraction (\d+) "
        r"integrated (\d+) gear (\d+) trim 32 injected 1$", text, re.M)]
    # 60 rows and the edge of the state line
    assert len(edges) == 61 and len(rows) == 60
    assert [float(found[0]) for found in edges] == pytest.approx([5.0 + 10.0 * k for k in range(61)])
    assert sum(row[1] for row in rows) > 30 and 0 < sum(row[0] for row in rows) < 60
    codes = [(int(found[4]), int(found[5])) for found in edges]
    applied = [(int(found[7]), int(found[8])) for found in edges]
    lagged = 0
    for k in range(1, 61):
        early, hit, integrated, fine_now, fraction_now, gear = map(int, edges[k][1:7])
        row = rows[k - 1]
        assert (early, hit) == (row[0], row[1]), f"edge {k + 1}"
        assert (integrated, gear) == (row[4], row[5]), f"edge {k + 1}"
        # The ring takes a step within one and a half reference periods; a move waits for the
        # last one's acknowledge, a few periods.
        recent = codes[max(0, k - 2):k + 1] if gear == 6 else codes[max(0, k - 6):k + 1]
        assert applied[k] in recent, f"edge {k + 1}"
        lagged += applied[k] != codes[k]
    assert applied[0] == (fine, fraction)
    assert 0 < lagged < 60


ROW = ("cycle {k} error_ps 0.500000000 correction_ps 0.150000000 early 1 hit 1 fine 55 "
       "fraction 13 integrated 141568 gear 6 trim 32 injected 1")
STATE = ("state integrated=141568 residue=-74 gear=6 run=4 last_sign=0 fine=55 fraction=13 "
         "error_ps=0.011489374")


@pytest.mark.parametrize("text, reason", [
    ("\n".join([ROW.format(k=1), ROW.format(k=2), STATE]), None),
    ("\n".join([ROW.format(k=1), ROW.format(k=2)]), "0 state lines"),
    ("\n".join([ROW.format(k=1), ROW.format(k=2), STATE.replace("gear=6", "gear=six")]),
     "garbled state"),
    ("\n".join([ROW.format(k=1), ROW.format(k=2), STATE, STATE]), "2 state lines"),
    ("\n".join([ROW.format(k=1), STATE]), "1 rows, not 2"),
    ("\n".join([ROW.format(k=1), ROW.format(k=2).replace("early 1", "early x"), STATE]),
     "garbled row"),
    ("\n".join([ROW.format(k=2), ROW.format(k=1), STATE]), "not cycles 1 to 2"),
    ("\n".join(["loop_logic error: gear 9 outside 0 to 6", ROW.format(k=1), ROW.format(k=2),
                STATE]), "gear 9"),
])
def test_settle_reads_only_whole_runs(tmp_path, monkeypatch, text, reason):
    monkeypatch.setattr(rtl_lock, "simulate", lambda *args: text)
    if reason is None:
        rows, state = rtl_lock.settle(design_plant(), 10, tmp_path, 2, 12, 55, 13, 0.0)
        assert rows["fine"].tolist() == [55, 55] and rows["error_ps"][1] == 0.5
        assert state == {"integrated": 141568, "residue": -74, "gear": 6, "run": 4,
                         "last_sign": 0, "fine": 55, "fraction": 13, "error_ps": 0.011489374}
    else:
        with pytest.raises(rtl_lock.LogicError, match=reason):
            rtl_lock.settle(design_plant(), 10, tmp_path, 2, 12, 55, 13, 0.0)


def test_the_calibration_held_off_keeps_every_window_and_the_trim(tmp_path):
    rows, _ = settle_from_preset(tmp_path, 10, 60)
    assert set(rows["injected"][1:]) == {1}
    assert set(rows["trim"]) == {cycle.TRIM_CENTRE}


def test_the_wrapper_calibrates_around_the_plant(tmp_path):
    # 5 ps of offset at 0.75 ps a code: the sense reads zero between codes 25 and 26
    plant = {**design_plant(), "sense_offset_ps": 5.0}
    fine, fraction = codes_for(exact_code(plant, 10), 10)
    rows, _ = rtl_lock.settle(plant, 10, tmp_path, 600, BANDS[10], fine, fraction, 0.0,
                              calibrate=True, count=1)
    assert 0 in set(rows["injected"][1:])
    assert rows["trim"][-1] == 25
    assert abs(5.0 + 0.75 * (rows["trim"][-1] - 32)) <= 0.75
    assert np.all(rows["hit"][-100:] == 1)


@pytest.mark.parametrize("arguments", [{"trim": 64}, {"count": -1}])
def test_a_trim_or_count_out_of_range_fails(tmp_path, arguments):
    plant = design_plant()
    with pytest.raises(rtl_lock.LogicError):
        rtl_lock.settle(plant, 10, tmp_path, 10, BANDS[10], 60, 10, 0.0, **arguments)


CARRY = re.compile(r"^loop_logic carry at edge (\d+) fine (\d+) fraction (\d+) to fine (\d+) "
                   r"fraction (\d+)$", re.M)
TRACE = re.compile(r"^loop_logic edge \S+ early \d hit \d integrated \d+ fine (\d+) fraction (\d+) "
                   r"gear (\d+) applied_fine (\d+) applied_fraction (\d+)$", re.M)


def carry_run(tmp_path, ndiv, carry_at, fine, fraction, held=None):
    plant = design_plant()
    image = rtl_lock.build(tmp_path, "settle_tb", rtl_lock.SETTLE_SOURCES)
    arguments = [f"+ndiv={ndiv}", "+cycles=40", f"+coarse={BANDS[ndiv]}", f"+fine={fine}",
                 f"+fraction={fraction}", "+error_ps=0.0", "+trace=1", "+calibrate=0",
                 f"+carry_at={carry_at}"]
    if held is not None:
        arguments += ["+held=1"] + [f"+{key}={held[key]}" for key in
                                    ("integrated", "residue", "gear", "run", "last_sign")]
    return rtl_lock.simulate(image, plant, f"carry_{carry_at}", tmp_path, arguments)


@pytest.mark.parametrize("ndiv", [10, 8])
def test_carry_at_writes_the_other_split_and_moves_the_ring_once(tmp_path, ndiv):
    state = settled_state(tmp_path, ndiv)
    text = carry_run(tmp_path / "carry", ndiv, 10, state["fine"], state["fraction"], held=state)
    carries = CARRY.findall(text)
    assert len(carries) == 1
    edge, fine, fraction, written_fine, written_fraction = map(int, carries[0])
    assert edge == 10
    assert ndiv * fine + fraction == ndiv * written_fine + written_fraction
    assert written_fine == fine + (1 if fraction >= ndiv else -1)

    rows = [tuple(map(int, found)) for found in TRACE.findall(text)]
    assert len(rows) == 41
    # the held start moves nothing, and the write reaches the tracker at the next edge
    assert all((row[3], row[4]) == (row[0], row[1]) for row in rows[:2])
    assert (rows[10][0], rows[10][1]) == (written_fine, written_fraction)
    # the ring takes the written split whole, integer and fraction at once
    applied = [(row[3], row[4]) for row in rows[10:]]
    assert any(code[0] == written_fine for code in applied)
    for k, code in enumerate(applied, start=10):
        recent = [(row[0], row[1]) for row in rows[max(0, k - 6):k + 1]]
        assert code in recent or code == (fine, fraction), f"edge {k + 1}"


def test_carry_at_off_the_range_stops_the_run(tmp_path):
    text = carry_run(tmp_path, 10, 1, 127, 15)
    assert "loop_logic error: carry at edge 1" in text
    assert not CARRY.findall(text)
