import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TRACKER = ROOT / "rtl" / "ascilo_tracker.sv"
CROSSING = ROOT / "rtl" / "ascilo_crossing.sv"
FRACTION = ROOT / "rtl" / "ascilo_fraction.sv"
CASES = ROOT / "tests" / "cases"
LOOP_LOGIC = ROOT / "bench" / "loop_logic.sv"

IVERILOG = shutil.which("iverilog") or "/usr/local/bin/iverilog"
VVP = shutil.which("vvp") or "/usr/local/bin/vvp"


def build_and_run(tmp_path, top, sources, args=()):
    image = tmp_path / f"{top}.vvp"
    compiled = subprocess.run(
        [IVERILOG, "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image)]
        + [str(source) for source in sources],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert "error" not in compiled.stderr.lower(), compiled.stderr
    ran = subprocess.run(
        [VVP, "-n", str(image), *args],
        capture_output=True, text=True, timeout=300, cwd=tmp_path,
    )
    print(ran.stdout)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout


def figure(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    assert found, f"no figure {name!r} in the output"
    return float(found[-1])


@pytest.mark.parametrize("ndiv", [10, 8])
def test_tracker_closed_loop(tmp_path, ndiv):
    text = build_and_run(tmp_path, "tracker_tb", [CASES / "tracker_tb.sv", TRACKER],
                         args=(f"+ndiv={ndiv}",))
    assert "FAIL" not in text
    assert figure(text, "tracker cases") >= 54
    assert figure(text, "tracker failures") == 0
    assert 0 < figure(text, "worst capture from a miss") <= 40
    assert figure(text, "integer code changes while settled") == 0
    assert figure(text, "worst tracking swing at beta 0.25") < 7.4 / 2


def test_tracker_reset_leaves_no_unknowns(tmp_path):
    text = build_and_run(tmp_path, "tracker_reset_tb", [CASES / "tracker_reset_tb.sv", TRACKER])
    assert "FAIL" not in text
    assert figure(text, "reset unknowns") == 0


def test_loop_logic_builds_and_reads_presets(tmp_path):
    text = build_and_run(
        tmp_path, "loop_logic", [LOOP_LOGIC, TRACKER, CROSSING, FRACTION],
        args=("+coarse=21", "+fine=99", "+ndiv=8", "+fraction=3"),
    )
    assert "loop_logic preset coarse 21 fine 99 fraction 3 N 8" in text


@pytest.mark.parametrize("args", [("+ndiv=9",), ("+ndiv=8", "+fraction=16")])
def test_loop_logic_refuses_a_wrong_n_or_fraction(tmp_path, args):
    text = build_and_run(tmp_path, "loop_logic", [LOOP_LOGIC, TRACKER, CROSSING, FRACTION], args=args)
    assert "loop_logic error" in text and "loop_logic preset" not in text


@pytest.mark.parametrize("ndiv, fraction", [(10, None), (8, 3), (10, 17)])
def test_loop_logic_driven_as_in_the_loop(tmp_path, ndiv, fraction):
    args = ["+coarse=21", "+fine=99", f"+ndiv={ndiv}"]
    if fraction is not None:
        args.append(f"+fraction={fraction}")
    text = build_and_run(tmp_path, "loop_logic_tb",
                         [CASES / "loop_logic_tb.sv", LOOP_LOGIC, TRACKER, CROSSING, FRACTION], args=args)
    start = ndiv if fraction is None else fraction
    assert figure(text, "preset_coarse") == 21
    assert figure(text, "preset_fine") == 99
    assert figure(text, "held_unit_cycles") == start
    assert figure(text, "held_code") == pytest.approx(99 + start / ndiv, abs=1e-9)
    # every decision early, sampled at the falling edge, moves the code down by several LSB
    assert figure(text, "code_after_early") < figure(text, "held_code") - 5
    assert figure(text, "settling") == 1 and figure(text, "saturated") == 0
    # misses after capture hold the code, and the units then show the held fraction
    assert figure(text, "code_after_misses") == figure(text, "code_at_misses")
    assert figure(text, "unit_cycles") == figure(text, "fraction")
