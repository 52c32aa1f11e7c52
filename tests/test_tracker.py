import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TRACKER = ROOT / "rtl" / "ascilo_tracker.sv"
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


def test_tracker_closed_loop(tmp_path):
    text = build_and_run(tmp_path, "tracker_tb", [CASES / "tracker_tb.sv", TRACKER])
    assert "FAIL" not in text
    assert figure(text, "tracker cases") >= 54
    assert figure(text, "tracker failures") == 0
    assert 0 < figure(text, "worst capture from a miss") <= 40


def test_tracker_reset_leaves_no_unknowns(tmp_path):
    text = build_and_run(tmp_path, "tracker_reset_tb", [CASES / "tracker_reset_tb.sv", TRACKER])
    assert "FAIL" not in text
    assert figure(text, "reset unknowns") == 0


def test_loop_logic_builds_and_reads_presets(tmp_path):
    if not LOOP_LOGIC.exists():
        pytest.skip("no loop logic wrapper")
    text = build_and_run(
        tmp_path, "loop_logic", [LOOP_LOGIC, TRACKER],
        args=("+coarse=21", "+fine=99"),
    )
    assert "loop_logic preset coarse 21 fine 99" in text
