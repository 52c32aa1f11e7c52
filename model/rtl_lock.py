"""The logic closed around the cycle plant in Icarus, as the model and the logic bench run it."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from model import cycle

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "bench" / "logic"

# limit of the cold start here, well past the specification's 20 us so the time is still read
LOCK_TIME_LIMIT = 10000
RUN_TIMEOUT_S = 600

RESULT = re.compile(r"^result (\S+) (pass|fail)(.*)$", re.M)
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$", re.M)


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
    files = sorted(RTL.glob("ascilo_*.sv")) + [BENCH / "plant.sv", BENCH / f"{top}.sv"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise LogicError(f"missing {', '.join(missing)}")
    return files


def build(folder, top="logic_tb"):
    """Compile the logic with the plant and one testbench; the image path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    done = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
         *map(str, sources(top))],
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


def lock_time_us(plant: dict, ndiv: int, folder) -> float:
    """Cold-start lock time of ascilo_control around this plant, from reset to locked."""
    if ndiv not in (8, 10):
        raise LogicError("N must be 8 or 10")
    plant = cycle.checked(plant)
    image = build(folder)
    case = "lock_n10" if ndiv == 10 else "lock_n8"
    outcome = run_case(image, plant, f"lock_n{ndiv}", case, folder,
                       [f"+lock_limit={LOCK_TIME_LIMIT}"])
    if not outcome.passed:
        checks = "\n".join(line for line in outcome.text.splitlines() if line.startswith("check"))
        raise LogicError(f"cold start at N = {ndiv} failed:\n{checks}")
    if "lock_cycles" not in outcome.figures:
        raise LogicError("the cold start printed no lock time")
    return outcome.figures["lock_cycles"] / plant["f_ref_hz"] * 1e6
