"""The logic closed around the cycle plant in Icarus, as the model and the logic bench run it."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import cycle

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "bench" / "logic"

# limit of the cold start here, well past the specification's 20 us so the time is still read
LOCK_TIME_LIMIT = 10000
RUN_TIMEOUT_S = 600

# the calibration register after reset, the sign count of one trim step
CALIBRATION_COUNT = 32

RESULT = re.compile(r"^result (\S+) (pass|fail)(.*)$", re.M)
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$", re.M)

# the settling run's lines, each column with its pattern
INTEGER = r"-?[0-9]+"
REAL = r"-?[0-9]+\.[0-9]+"
ROW_COLUMNS = {"cycle": INTEGER, "error_ps": REAL, "correction_ps": REAL, "early": "[01]",
               "hit": "[01]", "fine": INTEGER, "fraction": INTEGER, "integrated": INTEGER,
               "gear": INTEGER, "trim": INTEGER, "injected": "[01]"}
ROW = re.compile("^" + " ".join(f"{key} ({form})" for key, form in ROW_COLUMNS.items()) + "$")
STATE_KEYS = {"integrated": INTEGER, "residue": INTEGER, "gear": INTEGER, "run": INTEGER,
              "last_sign": "[01]", "fine": INTEGER, "fraction": INTEGER, "error_ps": REAL}
STATE = re.compile("^state " + " ".join(f"{key}=({form})" for key, form in STATE_KEYS.items())
                   + "$")
SETTLE_ERRORS = ("loop_logic error", "plant error", "settle_tb error")
SETTLE_SOURCES = [ROOT / "bench" / "loop_logic.sv", RTL / "ascilo_tracker.sv",
                  RTL / "ascilo_crossing.sv", RTL / "ascilo_fraction.sv", BENCH / "plant.sv",
                  BENCH / "settle_tb.sv"]


class LogicError(RuntimeError):
    pass


@dataclass
class Outcome:
    name: str
    passed: bool
    text: str
    figures: dict = field(default_factory=dict)


def tool(name):
    found = shutil.which(name)
    if not found:
        raise LogicError(f"{name} not found")
    return found


def sources(top):
    return sorted(RTL.glob("ascilo_*.sv")) + [BENCH / "plant.sv", BENCH / f"{top}.sv"]


def build(folder, top="logic_tb", files=None):
    """Compile the logic with the plant and one testbench; the image path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    if files is None:
        files = sources(top)
    missing = [str(path) for path in files if not Path(path).is_file()]
    if missing:
        raise LogicError(f"missing {', '.join(missing)}")
    done = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
         *map(str, files)],
        capture_output=True, text=True, timeout=RUN_TIMEOUT_S,
    )
    log = done.stdout + done.stderr
    if done.returncode != 0 or "error" in log.lower() or not image.is_file():
        raise LogicError(f"iverilog failed for {top}:\n{log}")
    return image


def simulate(image, plant, name, folder, plusargs=()):
    """Run one image on one plant; the whole output, or LogicError if the run broke."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plant_file = folder / f"{name}.plant"
    cycle.write_for_bench(plant, plant_file)
    try:
        done = subprocess.run(
            [tool("vvp"), "-n", str(image), f"+plant={plant_file}", *plusargs],
            capture_output=True, text=True, timeout=RUN_TIMEOUT_S, cwd=folder,
        )
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: vvp ran past {RUN_TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or "plant error" in text:
        raise LogicError(f"{name}: vvp failed\n{text[-2000:]}")
    return text


def run_case(image, plant, name, case, folder, plusargs=()):
    """One case of the logic testbench, judged by the testbench itself."""
    text = simulate(image, plant, name, folder, [f"+case={case}", *plusargs])
    results = RESULT.findall(text)
    if len(results) != 1 or results[0][0] != case:
        raise LogicError(f"{name}: no single result line for case {case}\n{text[-2000:]}")
    figures = {key: float(value) for key, value in FIGURE.findall(text)}
    return Outcome(name, results[0][1] == "pass", text, figures)


def lock_time_us(plant: dict, ndiv: int, folder, count: int = CALIBRATION_COUNT) -> float:
    """Cold-start lock time of ascilo_control around this plant, from reset to locked.

    Lock is declared only after the sense calibration, whose trim steps take count signs each,
    so the time includes it; count is the calibration register's value.
    """
    if ndiv not in (8, 10):
        raise LogicError("N must be 8 or 10")
    if not isinstance(count, int) or not 0 <= count <= 63:
        raise LogicError(f"count {count!r} is not a 6-bit register value")
    plant = cycle.checked(plant)
    image = build(folder)
    case = "lock_n10" if ndiv == 10 else "lock_n8"
    outcome = run_case(image, plant, f"lock_n{ndiv}", case, folder,
                       [f"+lock_limit={LOCK_TIME_LIMIT}", f"+count={count}"])
    if not outcome.passed:
        checks = "\n".join(line for line in outcome.text.splitlines() if line.startswith("check"))
        raise LogicError(f"cold start at N = {ndiv} failed:\n{checks}")
    if "lock_cycles" not in outcome.figures:
        raise LogicError("the cold start printed no lock time")
    return outcome.figures["lock_cycles"] / plant["f_ref_hz"] * 1e6


def settle(plant, ndiv, folder, cycles, coarse, fine, fraction, error_ps, held=None,
           trim=cycle.TRIM_CENTRE, calibrate=False, count=CALIBRATION_COUNT):
    """The loop bench's logic wrapper around the cycle plant for a number of reference cycles.

    From preset codes the tracker loads them at the first edge and tracks from the second.
    held is a state as this returns it, whose registers start the tracker in lock; fine,
    fraction and error_ps still come from the arguments. The rows are arrays by column, and
    the state, at the edge after the last row, starts a held run that continues this one.
    A plant with noise draws from its seed again in the held run, which then differs.
    The trim drives the plant's sense; the calibration is held off unless calibrate is set,
    and then runs once from the first edge that tracks, with count signs a trim step.
    """
    if ndiv not in (8, 10):
        raise LogicError("N must be 8 or 10")
    if not isinstance(cycles, int) or cycles < 1:
        raise LogicError(f"cycles {cycles!r} is not a count of at least 1")
    plant = cycle.checked(plant)
    codes = {"cycles": cycles, "coarse": coarse, "fine": fine, "fraction": fraction, "trim": trim,
             "count": count, "calibrate": int(bool(calibrate))}
    if held is not None:
        registers = ["integrated", "residue", "gear", "run", "last_sign"]
        missing = [key for key in registers if key not in held]
        if missing:
            raise LogicError(f"held state lacks {', '.join(missing)}")
        codes |= {"held": 1, **{key: held[key] for key in registers}}
    for key, value in codes.items():
        if not isinstance(value, (int, np.integer)):
            raise LogicError(f"{key} {value!r} is not an integer")
    if not np.isfinite(error_ps):
        raise LogicError(f"error_ps {error_ps!r} is not a finite number")
    plusargs = [f"+ndiv={ndiv}", f"+error_ps={float(error_ps):.9f}",
                *(f"+{key}={int(value)}" for key, value in codes.items())]
    image = build(folder, "settle_tb", SETTLE_SOURCES)
    name = f"settle_n{ndiv}_{'held' if held is not None else 'preset'}_{int(cycles)}"
    text = simulate(image, plant, name, folder, plusargs)

    refused = [line for line in text.splitlines() if line.startswith(SETTLE_ERRORS)]
    if refused:
        raise LogicError(f"{name}: " + "\n".join(refused))
    rows = []
    states = []
    for line in text.splitlines():
        if line.startswith("cycle "):
            found = ROW.match(line)
            if not found:
                raise LogicError(f"{name}: garbled row {line!r}")
            rows.append(found.groups())
        elif line.startswith("state"):
            found = STATE.match(line)
            if not found:
                raise LogicError(f"{name}: garbled state {line!r}")
            states.append(found.groups())
    if len(rows) != cycles:
        raise LogicError(f"{name}: {len(rows)} rows, not {cycles}")
    if len(states) != 1:
        raise LogicError(f"{name}: {len(states)} state lines, not 1")

    columns = {}
    for k, (key, form) in enumerate(ROW_COLUMNS.items()):
        kind = float if form == REAL else int
        columns[key] = np.array([kind(values[k]) for values in rows])
    if not np.array_equal(columns["cycle"], np.arange(1, cycles + 1)):
        raise LogicError(f"{name}: rows are not cycles 1 to {cycles} in order")
    final = {key: (float if form == REAL else int)(value)
             for (key, form), value in zip(STATE_KEYS.items(), states[0])}
    return columns, final
