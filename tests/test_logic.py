import importlib.util
import json
import math
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from model import cycle, rtl_lock

ROOT = Path(__file__).resolve().parents[1]
PLANT_TB = ROOT / "bench" / "logic" / "plant_tb.sv"
PLANT_SV = ROOT / "bench" / "logic" / "plant.sv"
FROM_TUNING = ROOT / "bench" / "logic" / "plant_from_tuning.py"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def flat_plant(f_hz=1.0e9, **fields):
    """Every band from f_hz to 1.094 f_hz, so fine 0 gives f_hz at any coarse code."""
    plant = {
        "run": "synthetic", "f_ref_hz": 100e6,
        "band_low_hz": [f_hz] * 32, "band_high_hz": [1.094 * f_hz] * 32,
        "beta": 0.3, "hold_ps": 50.0, "reach_ps": 250.0, "sense_offset_ps": 0.0,
        "trim_step_ps": 0.75, "noise_ps_rms": 0.0, "seed": 7,
    }
    plant.update(fields)
    return plant


def ramp_plant(**fields):
    low = [0.72e9 * 1.0322 ** k for k in range(32)]
    plant = flat_plant(**fields)
    plant["band_low_hz"] = low
    plant["band_high_hz"] = [1.094 * f for f in low]
    return plant


def test_band_frequency_is_linear_in_fine():
    plant = ramp_plant()
    assert cycle.band_frequency(plant, 5, 0) == plant["band_low_hz"][5]
    assert cycle.band_frequency(plant, 5, 127) == pytest.approx(plant["band_high_hz"][5])
    middle = (plant["band_low_hz"][5] + plant["band_high_hz"][5]) / 2
    assert cycle.band_frequency(plant, 5, 63.5) == pytest.approx(middle)


@pytest.mark.parametrize("ndiv", [8, 10])
def test_johnson_states_step_one_bit(ndiv):
    states = [cycle.johnson(index, ndiv) for index in range(ndiv)]
    assert len(set(states)) == ndiv
    assert states[0] == 0 and states[ndiv // 2] == (1 << ndiv // 2) - 1
    for index in range(ndiv):
        assert bin(states[index] ^ states[(index + 1) % ndiv]).count("1") == 1


def test_free_run_on_target_counts_n_and_holds_phase():
    ring = cycle.Plant(flat_plant(), 10)
    outputs = [ring.step(3, 0, 16, inject=False) for _ in range(20)]
    assert {out.js for out in outputs} == {0}
    assert all(out.div_edges == 1 for out in outputs)
    assert all(abs(out.error_ps) < 1e-6 for out in outputs)


def test_fast_ring_runs_ahead_by_its_drift():
    ring = cycle.Plant(flat_plant(1.001e9), 10)
    errors = [ring.step(0, 0, 16, inject=False).error_ps for _ in range(6)]
    drift = (10e-9 - 10 / 1.001e9) * 1e12
    assert [b - a for a, b in zip(errors, errors[1:])] == pytest.approx([drift] * 5, abs=1e-6)
    assert drift == pytest.approx(9.99, abs=0.01)


def test_slow_ring_at_n8_counts_one_less_every_ring_cycle_lost():
    ring = cycle.Plant(flat_plant(0.7e9), 8)
    edges = sum(ring.step(0, 0, 16, inject=False).div_edges for _ in range(80))
    assert edges == 70


@pytest.mark.parametrize("ndiv", [8, 10])
def test_fraction_adds_k_over_n_lsb(ndiv):
    plant = ramp_plant()
    ring = cycle.Plant(plant, ndiv)
    lsb = (plant["band_high_hz"][4] - plant["band_low_hz"][4]) / 127
    for fraction in (0, 3, 2 * ndiv - 1):
        assert ring.step(4, 10, 16, False, fraction).frequency_hz == pytest.approx(
            plant["band_low_hz"][4] + (10 + fraction / ndiv) * lsb, rel=1e-12)


def test_late_early_and_missing_edges_scale_the_free_run():
    ring = cycle.Plant(flat_plant(1.001e9), 10)
    errors = [ring.step(0, 0, 16, False, interval=length).error_ps for length in (1.0, 2.0, 1.0)]
    assert errors[1] - errors[0] == pytest.approx(9.99, abs=0.01)
    assert errors[2] - errors[1] == pytest.approx(2 * (errors[1] - errors[0]), abs=1e-6)

    ring = cycle.Plant(flat_plant(), 10)
    assert ring.step(0, 0, 16, False, interval=1.03).div_edges == 1
    assert ring.step(0, 0, 16, False, interval=0.97).error_ps == pytest.approx(300.0, abs=1e-6)
    missing = ring.step(0, 0, 16, False, interval=2.0)
    assert missing.error_ps == pytest.approx(0.0, abs=1e-6) and missing.div_edges == 2


def test_injection_removes_beta_of_the_error_within_hold_and_reach():
    ring = cycle.Plant(flat_plant(), 10, window=True)
    ring.set_error(100.0, 0, 0)
    first = ring.step(0, 0, 16, inject=True)
    assert first.error_ps == pytest.approx(100.0)
    assert first.correction_ps == pytest.approx(30.0)
    assert first.hit == 1 and first.early == 1
    assert ring.step(0, 0, 16, inject=True).error_ps == pytest.approx(70.0)

    ring.set_error(-200.0, 0, 0)
    held = ring.step(0, 0, 16, inject=True)
    assert held.correction_ps == pytest.approx(-50.0)
    assert held.early == 0

    ring.set_error(300.0, 0, 0)
    outside = ring.step(0, 0, 16, inject=True)
    assert outside.hit == 0 and outside.correction_ps == 0.0


def test_sense_offset_and_trim_set_the_sign_around_mid_scale_32():
    # on target the correction is 0, so the sign reads 2 ps + 0.75 ps a code from 32
    ring = cycle.Plant(flat_plant(sense_offset_ps=2.0), 10, window=True)
    assert ring.step(0, 0, 32, inject=True).early == 1
    assert ring.step(0, 0, 30, inject=True).early == 1
    assert ring.step(0, 0, 29, inject=True).early == 0
    assert ring.step(0, 0, 63, inject=True).early == 1
    ring = cycle.Plant(flat_plant(sense_offset_ps=-2.0), 10, window=True)
    assert ring.step(0, 0, 32, inject=True).early == 0
    assert ring.step(0, 0, 35, inject=True).early == 1


def test_the_sense_reads_correction_plus_offset():
    ring = cycle.Plant(flat_plant(sense_offset_ps=-5.0), 10, window=True)
    ring.set_error(20.0, 0, 0)
    assert ring.step(0, 0, 32, inject=True).correction_ps == pytest.approx(6.0)
    ring.set_error(15.0, 0, 0)
    below = ring.step(0, 0, 32, inject=True)
    assert below.correction_ps == pytest.approx(4.5) and below.early == 0
    ring.set_error(17.0, 0, 0)
    assert ring.step(0, 0, 32, inject=True).early == 1


def test_the_enable_opens_the_next_window():
    ring = cycle.Plant(flat_plant(), 10)
    ring.set_error(100.0, 0, 0)
    first = ring.step(0, 0, 32, inject=True)
    assert first.injected == 0 and first.correction_ps == 0.0 and first.hit == 1
    second = ring.step(0, 0, 32, inject=False)
    assert second.injected == 1 and second.correction_ps == pytest.approx(30.0)
    third = ring.step(0, 0, 32, inject=True)
    assert third.injected == 0 and third.error_ps == pytest.approx(70.0)


def test_a_skipped_window_leaves_the_full_drift():
    # 0.1 % fast: 9.99 ps of drift a reference period
    drift = (10e-9 - 10 / 1.001e9) * 1e12
    ring = cycle.Plant(flat_plant(1.001e9), 10, window=True)
    ring.set_error(40.0, 0, 0)
    injected = ring.step(0, 0, 32, inject=False)
    skipped = ring.step(0, 0, 32, inject=True)
    after = ring.step(0, 0, 32, inject=True)
    assert injected.correction_ps == pytest.approx(12.0)
    assert skipped.injected == 0 and skipped.correction_ps == 0.0
    assert skipped.error_ps == pytest.approx(40.0 - 12.0 + drift, abs=1e-6)
    assert after.error_ps == pytest.approx(skipped.error_ps + drift, abs=1e-6)
    assert after.correction_ps == pytest.approx(0.3 * after.error_ps)


@pytest.mark.parametrize("alternate, factor", [(False, 1.0), (True, 2.0)])
def test_settled_correction_is_the_drift_of_the_cycles_between_injections(alternate, factor):
    drift = (10e-9 - 10 / 1.001e9) * 1e12
    ring = cycle.Plant(flat_plant(1.001e9), 10, window=True)
    corrections = [ring.step(0, 0, 32, inject=not (alternate and k % 2 == 0)).correction_ps
                   for k in range(120)]
    last = [value for value in corrections[-20:] if value != 0.0]
    assert len(last) == (10 if alternate else 20)
    assert last == pytest.approx([factor * drift] * len(last), abs=1e-6)


@pytest.mark.parametrize("sign, early", [(1, 1), (-1, 0)])
def test_skipped_cycles_read_the_constant_sign(sign, early):
    # an offset and a trim that would read the other way, and an error well inside the reach
    offset = -30.0 if early else 30.0
    ring = cycle.Plant(flat_plant(sense_offset_ps=offset, skip_sign=sign,
                                  sense_noise_ps_rms=2.0), 10)
    ring.set_error(50.0 if not early else -50.0, 0, 0)
    steps = [ring.step(0, 0, 32 if early else 0, inject=False) for _ in range(50)]
    assert {step.early for step in steps} == {early}
    assert {step.hit for step in steps} == {1}


def test_skipped_cycles_read_noise_from_the_seed():
    plant = flat_plant(sense_offset_ps=30.0, skip_sign=0, seed=99)
    ring = cycle.Plant(plant, 10)
    drawn = [ring.step(0, 0, 32, inject=False).early for _ in range(400)]
    assert 0.4 < sum(drawn) / len(drawn) < 0.6
    again = cycle.Plant(plant, 10)
    assert [again.step(0, 0, 32, inject=False).early for _ in range(400)] == drawn


def test_ring_noise_has_its_rms_per_cycle():
    ring = cycle.Plant(flat_plant(noise_ps_rms=2.0, reach_ps=1.0), 10)
    errors = [ring.step(0, 0, 16, inject=False).error_ps for _ in range(4001)]
    steps = [b - a for a, b in zip(errors, errors[1:]) if abs(b - a) < 400]
    mean = sum(steps) / len(steps)
    rms = math.sqrt(sum((s - mean) ** 2 for s in steps) / len(steps))
    assert rms == pytest.approx(2.0, rel=0.05)
    assert abs(mean) < 0.1


def test_set_error_moves_the_ring_forward_only():
    ring = cycle.Plant(flat_plant(), 10)
    before = ring.theta
    ring.set_error(-300.0, 0, 0)
    assert ring.theta > before
    assert ring.step(0, 0, 16, inject=False).error_ps == pytest.approx(-300.0)


def test_budget_noise_from_phase_noise():
    assert cycle.budget_noise_ps(-95, 1e6, 1e9, 1e8) == pytest.approx(1.778, abs=0.001)
    assert cycle.budget_noise_ps(-101, 1e6, 1e9, 1e8) == pytest.approx(1.778 / 2, rel=0.01)


def test_bad_plants_are_refused(tmp_path):
    with pytest.raises(cycle.PlantError):
        cycle.checked({key: value for key, value in flat_plant().items() if key != "beta"})
    with pytest.raises(cycle.PlantError):
        cycle.checked(flat_plant(band_low_hz=[1e9] * 31))
    with pytest.raises(cycle.PlantError):
        cycle.checked(flat_plant(hold_ps=float("nan")))
    with pytest.raises(cycle.PlantError):
        cycle.checked(flat_plant(band_high_hz=[0.9e9] * 32))
    with pytest.raises(cycle.PlantError):
        cycle.Plant(flat_plant(), 9)
    with pytest.raises(cycle.PlantError):
        cycle.checked(flat_plant(skip_sign=2))
    with pytest.raises(cycle.PlantError):
        cycle.checked(flat_plant(skip_sign=0.5))
    with pytest.raises(cycle.PlantError):
        cycle.checked(flat_plant(range_scale=[0.7, 0.85, 1.0]))
    with pytest.raises(cycle.PlantError):
        cycle.checked(flat_plant(range_scale=[0.0, 0.85, 1.0, 1.2]))
    text = json.dumps(flat_plant())
    (tmp_path / "cut.json").write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        cycle.load(tmp_path / "cut.json")


def test_plant_file_holds_every_number(tmp_path):
    cycle.write_for_bench(ramp_plant(), tmp_path / "p.plant")
    lines = (tmp_path / "p.plant").read_text().split()
    assert len(lines) == 64 + cycle.RANGES + len(cycle.SCALARS) + 1
    assert int(lines[-1]) == cycle.FILE_END
    assert float(lines[0]) == 0.72e9
    assert [float(value) for value in lines[64:68]] == [0.7, 0.85, 1.0, 1.2]


def test_a_range_scales_every_band_with_its_current():
    plant = ramp_plant()
    for code, share in enumerate((0.7, 0.85, 1.0, 1.2)):
        assert cycle.band_frequency(plant, 7, 40, code) == pytest.approx(
            share * cycle.band_frequency(plant, 7, 40))
    assert cycle.band_frequency(plant, 7, 40, 2) == cycle.band_frequency(plant, 7, 40)
    own = ramp_plant(range_scale=[0.5, 0.9, 1.1, 1.3])
    assert cycle.band_frequency(own, 3, 0, 0) == pytest.approx(own["band_low_hz"][3] * 0.5 / 1.1)
    ring = cycle.Plant(ramp_plant(), 10)
    assert ring.step(5, 64, 32, False, 0, 1.0, 0).frequency_hz == pytest.approx(
        0.7 * cycle.band_frequency(plant, 5, 64))


def stimulus(count, seed, ndiv, ranges=(2,)):
    """Codes as a sequencer and tracker would set them: ranges, searches, fractions, trim
    steps, injection, phase jumps, drift, and reference edges late, early or left out."""
    draw = random.Random(seed)
    rows = []
    coarse, fine, fraction, trim = 9, 64, ndiv, 32
    selected = ranges[0]
    for k in range(count):
        if k % 53 == 0:
            selected = draw.choice(ranges)
        if k % 37 == 0:
            coarse = min(31, max(0, coarse + draw.choice([-1, 0, 1])))
        if k % 5 == 0:
            fine = min(127, max(0, fine + draw.randint(-3, 3)))
        fraction = min(2 * ndiv - 1, max(0, fraction + draw.choice([-1, 0, 1])))
        if k % 11 == 0:
            trim = draw.randint(0, 63)
        # off, on, and on alternate cycles
        inject = int(k % 150 > 20 and not (60 < k % 150 < 100 and k % 2))
        setting = int(k % 97 == 50)
        wanted = draw.uniform(-400, 400)
        scale = 1.0 + 0.002 * math.sin(k / 40)
        interval = {61: 2.0, 122: 0.97, 123: 1.03, 244: 1.03, 245: 0.97}.get(k % 250, 1.0)
        rows.append((selected, coarse, fine, fraction, trim, inject, setting, wanted, scale,
                     interval))
    return rows


def python_trace(plant, ndiv, rows):
    ring = cycle.Plant(plant, ndiv)
    out = []
    for selected, coarse, fine, fraction, trim, inject, setting, wanted, scale, interval in rows:
        ring.scale = scale
        if setting:
            ring.set_error(wanted, coarse, fine, fraction, selected)
        step = ring.step(coarse, fine, trim, bool(inject), fraction, interval, selected)
        out.append((step.js, step.div_edges, step.early, step.hit, step.injected, step.error_ps,
                    step.correction_ps))
    return out


@pytest.mark.parametrize("ndiv, skip_sign, ranges", [
    (10, 0, (2,)), (8, -1, (2,)), (10, 1, (2,)), (10, 0, (0, 1, 2, 3)), (8, 1, (3, 0)),
])
def test_systemverilog_plant_matches_the_python_model(tmp_path, ndiv, skip_sign, ranges):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is needed"
    plant = ramp_plant(noise_ps_rms=2.0, sense_noise_ps_rms=1.0, sense_offset_ps=0.6,
                       reach_ps=180.0, seed=12345, skip_sign=skip_sign)
    if ndiv == 8:
        plant["range_scale"] = [0.68, 0.83, 1.02, 1.19]
    rows = stimulus(700, ndiv, ndiv, ranges)
    assert {row[0] for row in rows} == set(ranges)
    (tmp_path / "stimulus.txt").write_text(
        "\n".join(" ".join(repr(value) for value in row) for row in rows) + "\n")
    cycle.write_for_bench(plant, tmp_path / "plant.txt")
    image = tmp_path / "plant_tb.vvp"
    built = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", "plant_tb",
                            "-o", str(image), str(PLANT_SV), str(PLANT_TB)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run([vvp, "-n", str(image), "+plant=plant.txt", "+stimulus=stimulus.txt",
                          "+trace=trace.txt", f"+ndiv={ndiv}"],
                         capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert ran.returncode == 0 and "plant_tb cycles = 700" in ran.stdout, ran.stdout + ran.stderr

    sv = [line.split() for line in (tmp_path / "trace.txt").read_text().splitlines()]
    py = python_trace(plant, ndiv, rows)
    assert len(sv) == len(py) == 700
    hits = sum(row[3] for row in py)
    assert 0 < hits < 700 and len({row[0] for row in py}) == ndiv
    assert 0 < sum(row[4] for row in py) < 700
    for k, (mine, theirs) in enumerate(zip(py, sv)):
        assert [int(value) for value in theirs[:5]] == list(mine[:5]), f"cycle {k}"
        # tolerance: the trace prints 1e-9 ps
        assert float(theirs[5]) == pytest.approx(mine[5], abs=1e-6), f"cycle {k}"
        assert float(theirs[6]) == pytest.approx(mine[6], abs=1e-6), f"cycle {k}"


def test_lock_time_of_the_logic_on_a_ramp_of_bands(tmp_path):
    time_us = rtl_lock.lock_time_us(ramp_plant(), 10, tmp_path)
    assert 5.0 < time_us < 20.0
    figures = (tmp_path / "lock_n10.log").read_text()
    cycles = int(figures.split("lock_cycles = ")[1].split()[0])
    assert time_us == pytest.approx(cycles / 100.0)


def test_lock_time_counts_the_calibrations_trim_steps(tmp_path):
    # six trim steps of 32 signs against six of one: 186 cycles, and lock is declared at the
    # end of a 64-cycle window
    slow = rtl_lock.lock_time_us(ramp_plant(sense_offset_ps=5.0), 10, tmp_path / "slow")
    fast = rtl_lock.lock_time_us(ramp_plant(sense_offset_ps=5.0), 10, tmp_path / "fast", count=1)
    assert round((slow - fast) * 100) in (128, 192, 256)
    with pytest.raises(rtl_lock.LogicError):
        rtl_lock.lock_time_us(ramp_plant(), 10, tmp_path, count=64)


def test_calibration_cases_cover_both_n_and_every_offset():
    names = [name for name, *_ in logic_bench.cases()]
    for ndiv in (10, 8):
        for offset in (-14, -5, 0, 5, 14):
            assert f"calibration_n{ndiv}_{logic_bench.offset_name(offset)}" in names
    assert logic_bench.offset_name(-14.0) == "minus14ps"
    assert logic_bench.offset_name(5.0) == "plus5ps"
    signs = {plant.get("skip_sign") for name, plant, *_ in logic_bench.cases()
             if name.startswith("calibration_skipped")}
    assert signs == {1, -1}


def test_lock_time_raises_when_no_band_holds_the_target(tmp_path):
    # every band of the highest range below the target
    plant = ramp_plant()
    factor = 0.9e9 / cycle.band_frequency(plant, 31, cycle.FINE_MAX, cycle.RANGES - 1)
    plant["band_low_hz"] = [factor * f for f in plant["band_low_hz"]]
    plant["band_high_hz"] = [factor * f for f in plant["band_high_hz"]]
    with pytest.raises(rtl_lock.LogicError):
        rtl_lock.lock_time_us(plant, 10, tmp_path)


def test_lock_time_refuses_a_garbled_plant(tmp_path):
    with pytest.raises(cycle.PlantError):
        rtl_lock.lock_time_us(flat_plant(beta=2.0), 10, tmp_path)


# plants from a tuning run

def tuning_rows(low, high):
    rows = ["run,coarse,fine,window_ns,f_ghz,power_mw"]
    for k in range(32):
        rows.append(f"bands,{k},0,3.000-6.000,{low[k] / 1e9:.6f},0.7")
        rows.append(f"bands,{k},127,3.000-6.000,{high[k] / 1e9:.6f},0.7")
    return rows


def from_tuning(tmp_path, rows):
    (tmp_path / "tuning.csv").write_text("\n".join(rows) + "\n")
    return subprocess.run([sys.executable, str(FROM_TUNING), str(tmp_path / "tuning.csv"),
                           "synthetic run", str(tmp_path / "plant.json")],
                          capture_output=True, text=True, timeout=60)


def test_plant_takes_the_band_run_only(tmp_path):
    low = [0.6e9 * 1.05 ** k for k in range(32)]
    high = [1.08 * f for f in low]
    # the fine-step run repeats band 0 with other figures, which must not replace the band run
    rows = tuning_rows(low, high) + ["fine_steps,0,0,40.000-44.000,0.590000,",
                                     "fine_steps,0,127,201.333-205.333,0.700000,"]
    done = from_tuning(tmp_path, rows)
    assert done.returncode == 0, done.stderr
    plant = cycle.load(tmp_path / "plant.json")
    assert plant["run"] == "synthetic run"
    assert plant["band_low_hz"][0] == 600e6 and plant["band_high_hz"][0] == 648e6
    assert plant["band_low_hz"][31] == pytest.approx(low[31], abs=1e3)
    assert plant["band_high_hz"][30] == pytest.approx(high[30], abs=1e3)


def test_plant_from_a_short_or_garbled_run_fails(tmp_path):
    low = [0.6e9 * 1.05 ** k for k in range(32)]
    rows = tuning_rows(low, [1.08 * f for f in low])
    assert from_tuning(tmp_path, rows[:-1]).returncode != 0
    fields = rows[5].split(",")
    garbled = rows[:5] + [",".join([*fields[:4], "0.6x", *fields[5:]])] + rows[6:]
    assert from_tuning(tmp_path, garbled).returncode != 0
    assert from_tuning(tmp_path, ["coarse,fine", "0,0"]).returncode != 0
    assert not (tmp_path / "plant.json").exists()


# near-band-end case of the logic bench

def stepped_plant(base_hz, ratio=1.05, span=1.08):
    low = [base_hz * ratio ** k for k in range(32)]
    return flat_plant(band_low_hz=low, band_high_hz=[span * f for f in low])


FINE_123 = 1 + 0.08 * 123 / 127


@pytest.mark.parametrize("base_hz, ndiv, range_code, band", [
    # band 15 holds 1.0 GHz at fine 123 in range 2, whose code 16 the count reads 1.3 % fast
    (1.0e9 / (1.05 ** 15 * FINE_123), 10, 2, 16),
    # band 16 of range 0 needs 1 % more, while code 16 of range 2 reads 38 % fast
    (0.6e9, 10, 0, 17),
    # band 4 holds 0.8 GHz at fine 123 in range 0
    (0.8e9 / (0.7 * 1.05 ** 4 * FINE_123), 8, 0, 5),
])
def test_near_band_end_takes_the_least_scaling(base_hz, ndiv, range_code, band):
    plant = stepped_plant(base_hz)
    out, found_ndiv, found_range, found_band = logic_bench.near_band_end(plant)
    assert (found_ndiv, found_range, found_band) == (ndiv, range_code, band)
    assert logic_bench.search_range(out, ndiv) == range_code
    target = ndiv * plant["f_ref_hz"]

    def f(which, code, fine):
        return cycle.band_frequency(which, code, fine, range_code)

    assert f(out, band - 1, 123) == pytest.approx(target, rel=1e-12)
    assert f(out, band, 64) > target * (1 + 1 / (16 * ndiv))
    assert f(out, band, 8) < target < f(out, band, 64)
    assert f(out, band, 0) / f(plant, band, 0) == pytest.approx(
        f(out, band - 1, 127) / f(plant, band - 1, 127))


def test_near_band_end_refuses_bands_that_overlap_past_mid_scale():
    # each band's mid-scale lies below the last one's fine 123, so the search never ends near the top
    with pytest.raises(cycle.PlantError):
        logic_bench.near_band_end(stepped_plant(0.6e9, ratio=1.0322, span=1.094))
    with pytest.raises(cycle.PlantError):
        logic_bench.near_band_end(stepped_plant(0.6e9, ratio=1.05, span=1.12))


def test_near_band_end_needs_one_count_of_the_coarse_window():
    # the next band's mid-scale lies 0.7 % above fine 123, more than a count at N = 10
    # (0.625 %) and less than one at N = 8 (0.78 %), so only N = 10 is taken
    fine_123 = 1 + 0.08 * 123 / 127
    ratio = 1.007 * fine_123 / (1 + 0.08 * 64 / 127)
    out, ndiv, _, band = logic_bench.near_band_end(
        stepped_plant(0.8e9 / (ratio ** 4 * fine_123), ratio=ratio))
    assert ndiv == 10
    ratio = 1.005 * fine_123 / (1 + 0.08 * 64 / 127)
    with pytest.raises(cycle.PlantError):
        logic_bench.near_band_end(stepped_plant(0.6e9, ratio=ratio))


def carry_case(tmp_path, ndiv, fraction_source=None):
    """The logic bench's carry case, with the divided domain from fraction_source if given."""
    sources = rtl_lock.sources("logic_tb")
    if fraction_source is not None:
        sources = [fraction_source if path.name == "ascilo_fraction.sv" else path
                   for path in sources]
    image = rtl_lock.build(tmp_path, "logic_tb", sources)
    return rtl_lock.run_case(image, logic_bench.corner_plant("tt_1v20_25c"), f"carry_n{ndiv}",
                             "carry", tmp_path, [f"+ndiv={ndiv}"])


@pytest.mark.parametrize("ndiv", [10, 8])
def test_carry_case_reads_one_step_of_lag(tmp_path, ndiv):
    # the first period after a step runs the old code, one fraction step off
    outcome = carry_case(tmp_path, ndiv)
    assert outcome.passed
    assert outcome.figures["carry_difference_max"] == 1
    assert outcome.text.count("carry slot ") == ndiv


def test_carry_case_catches_a_fraction_a_period_behind_its_integer(tmp_path):
    # the fault of the first calibrated loop: the integer reaches the ring a period before
    # its fraction
    source = (ROOT / "rtl" / "ascilo_fraction.sv").read_text()
    late = source.replace("    logic        pending;\n",
                          "    logic        pending;\n    logic [4:0]  fraction_late;\n"
                          "    logic [11:0] shown_late;\n", 1)
    late = late.replace("            {fine_held, fraction, code_now} <= next;\n",
                        "            {fine_held, code_now} <= {next[22:16], next[10:0]};\n"
                        "            fraction_late <= next[15:11];\n"
                        "            fraction <= fraction_late;\n", 1)
    late = late.replace("                <= shown;\n", "                <= shown_late;\n"
                        "            shown_late <= shown;\n", 1)
    assert late.count("fraction_late") == 3 and late.count("shown_late") == 3
    path = tmp_path / "ascilo_fraction.sv"
    path.write_text(late)
    outcome = carry_case(tmp_path / "run", 10, path)
    assert not outcome.passed
    assert outcome.figures["carry_difference_max"] >= 5


def test_carry_case_refuses_a_wrong_n(tmp_path):
    outcome = carry_case(tmp_path, 9)
    assert not outcome.passed
    assert "carry_difference_max" not in outcome.figures


# range from the count at range 2 and code 16

def test_the_sequencer_picks_the_range_nearest_the_target_in_ratio(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is needed"
    image = tmp_path / "range_pick_tb.vvp"
    built = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", "range_pick_tb",
                            "-o", str(image), str(ROOT / "tests" / "cases" / "range_pick_tb.sv"),
                            str(ROOT / "rtl" / "ascilo_sequencer.sv")],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    picks = {}
    for line in ran.stdout.splitlines():
        if line.startswith("pick "):
            ndiv, error, picked = map(int, line.split()[1:])
            picks[ndiv, error] = picked
    assert len(picks) == (2 * 160 + 1) + (2 * 128 + 1)

    scales = cycle.OPTIONAL["range_scale"]
    for (ndiv, error), picked in picks.items():
        window = 16 * ndiv
        if error == -window:
            assert picked == cycle.RANGES - 1
            continue
        # code 16 of range 2 runs at (W + e) / W of the target
        ratio = (window + error) / window
        distance = [abs(math.log(scale / scales[cycle.RANGE_BANDS] * ratio)) for scale in scales]
        assert picked == distance.index(min(distance)), (ndiv, error)
    assert picks[10, 0] == picks[8, 0] == cycle.RANGE_BANDS


def test_range_cases_put_the_target_where_they_say():
    target = 1e9
    plant = logic_bench.corner_plant("tt_1v20_25c")
    assert logic_bench.ranges_holding(logic_bench.range_only(plant, target, 0), target) == [0]
    assert logic_bench.ranges_holding(logic_bench.range_only(plant, target, 3), target) == [3]
    with pytest.raises(cycle.PlantError):
        logic_bench.range_only(plant, target, 1)
    for upward in (True, False):
        assert logic_bench.ranges_holding(logic_bench.beyond_ranges(plant, target, upward),
                                          target) == []
        moved = logic_bench.range_moved(plant, target, upward)
        assert 2 in logic_bench.ranges_holding(moved, target)
    low, high = logic_bench.range_span(logic_bench.beyond_ranges(plant, target, True), 3)
    assert high == pytest.approx(0.95 * target)
    low, high = logic_bench.range_span(logic_bench.beyond_ranges(plant, target, False), 0)
    assert low == pytest.approx(1.05 * target)
    names = {name: case for name, _, case, _ in logic_bench.cases()}
    for name in ("range_search_low", "range_search_high", "range_move_up", "range_move_down"):
        assert names[name] == "range"
    assert names["target_above_bands"] == names["target_below_bands"] == "failure"


def test_search_range_refuses_a_count_on_a_limit():
    plant = flat_plant()
    # code 16 of range 2 at 1.0 GHz, then 1.0 GHz over the limit between ranges 1 and 2
    assert logic_bench.search_range(plant, 10) == 2
    limit = 1 / math.sqrt(0.85)
    on_limit = flat_plant(1.0e9 * limit / (1 + 0.094 * 64 / 127))
    with pytest.raises(cycle.PlantError):
        logic_bench.search_range(on_limit, 10)
    assert logic_bench.search_range(flat_plant(1.0e9 * 1.02 * limit / (1 + 0.094 * 64 / 127)),
                                    10) == 1


def test_plant_takes_range_2_from_a_ranged_run(tmp_path):
    low = [0.6e9 * 1.05 ** k for k in range(32)]
    rows = ["run,range,coarse,fine,window_ns,f_ghz,power_mw"]
    for range_code, scale in enumerate((0.7, 0.79, 1.0, 1.2)):
        for k in range(32):
            rows.append(f"bands,{range_code},{k},0,3.000-6.000,{scale * low[k] / 1e9:.6f},0.7")
            rows.append(f"bands,{range_code},{k},127,3.000-6.000,{1.08 * scale * low[k] / 1e9:.6f},0.7")
    done = from_tuning(tmp_path, rows)
    assert done.returncode == 0, done.stderr
    plant = cycle.load(tmp_path / "plant.json")
    assert plant["band_low_hz"][0] == 600e6
    assert plant["band_high_hz"][31] == pytest.approx(1.08 * low[31], abs=1e3)
    assert from_tuning(tmp_path, [row for row in rows if not row.startswith("bands,2,5,")]).returncode != 0
