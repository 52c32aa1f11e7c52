import sys

import pytest

from doc import run_times


def test_exit_status_and_processor_time_are_logged(tmp_path):
    log = tmp_path / "times.csv"
    burn = [sys.executable, "-c", "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass"]
    assert run_times.timed("busy", burn, log) == 0
    assert run_times.timed("failing", [sys.executable, "-c", "raise SystemExit(3)"], log) == 3
    table = run_times.parts(log).splitlines()
    busy = table[2].split("|")
    assert busy[1].strip() == "busy" and busy[2].strip() == "0"
    core = float(log.read_text().splitlines()[1].split(",")[3])
    assert 0.55 <= core < 1.1
    assert table[3].split("|")[2].strip() == "3"


def test_two_processes_at_once_count_twice(tmp_path):
    log = tmp_path / "times.csv"
    one = "import time\nend = time.process_time() + 0.9\nwhile time.process_time() < end: pass"
    both = [sys.executable, "-c",
            f"import subprocess, sys\nprocs = [subprocess.Popen([sys.executable, '-c', {one!r}]) for _ in range(2)]\n"
            "sys.exit(max(p.wait() for p in procs))"]
    run_times.timed("pair", both, log)
    row = log.read_text().splitlines()[1].split(",")
    assert 1.7 <= float(row[3]) < 3.0


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_times.parts(tmp_path / "absent.csv")


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "times.csv"
    log.write_text("part,status,wall_s,core_s\nbuild,zero,1.0,2.0\n")
    with pytest.raises(SystemExit):
        run_times.parts(log)
    log.write_text("part,seconds\nbuild,1.0\n")
    with pytest.raises(SystemExit):
        run_times.parts(log)
