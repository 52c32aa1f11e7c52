import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# the benches read the setting once, on import, so each case imports them afresh
PROBE = """
import json, sys
sys.path.insert(0, "bench")
import injection, ip, loop


class Stop(Exception):
    pass


def first_run(corner, folder, name, codes, stop, step, *args, **kwargs):
    raise Stop(step)


ip.open_loop = first_run
try:
    injection.find_codes({"vdd": 1.2, "n10": 1}, ".", 10)
except Stop as stop:
    search = stop.args[0]
print(json.dumps({"map": injection.MAP_STEPS, "trim": injection.DECISION_STEPS, "loop": loop.STEPS_PER_CYCLE,
                  "acquisition_reference": loop.SEARCH_STEPS, "search_step": search}))
"""


def bench_steps(setting):
    environment = {key: value for key, value in os.environ.items() if key != "ASCILO_STEP_CHECK"}
    if setting is not None:
        environment["ASCILO_STEP_CHECK"] = setting
    done = subprocess.run([sys.executable, "-c", PROBE], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)
    return done.returncode, done.stdout, done.stderr


def test_without_the_setting_the_steps_are_the_sign_off_runs():
    code, output, error = bench_steps(None)
    assert code == 0, error
    steps = json.loads(output)
    assert steps.pop("search_step") == pytest.approx(1 / (50 * 1e9))
    assert steps == {"map": 50, "trim": 50, "loop": 100, "acquisition_reference": 50}


def test_the_setting_sets_every_part():
    code, output, error = bench_steps("200")
    assert code == 0, error
    steps = json.loads(output)
    assert steps.pop("search_step") == pytest.approx(1 / (200 * 1e9))
    assert steps == {"map": 200, "trim": 200, "loop": 200, "acquisition_reference": 200}


@pytest.mark.parametrize("setting", ["", "0", "fine", "-200", "2e2"])
def test_a_setting_that_is_no_step_count_stops_the_bench(setting):
    code, _, error = bench_steps(setting)
    assert code != 0
    assert "ASCILO_STEP_CHECK" in error
