import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from layout import merge_fingers  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "layout/merge_fingers.py"


def merged(case):
    text, read, written = merge_fingers.merge((CASES / case).read_text(), case)
    return text, read, written


def devices(text):
    """{name: (nodes, model, {parameter: value})} of the transistor lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or "mos" not in line or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=") for word in words[6:])
        values = {key: merge_fingers.number(value, line) for key, value in params.items() if key != "pre_layout"}
        found[words[0]] = (tuple(words[1:5]), words[5], values)
    return found


def test_four_fingers_become_one_device():
    text, read, written = merged("merge_four_fingers.spice")
    assert (read, written) == (6, 2)
    found = devices(text)
    assert sorted(found) == ["X0", "X4"]

    nodes, model, values = found["X0"]
    assert nodes == ("out", "in", "vss", "vss")
    assert model == "sg13_lv_nmos"
    assert values["m"] == 4
    assert values["w"] == pytest.approx(1e-6)
    assert values["l"] == pytest.approx(0.13e-6)

    # the fingers drawn the other way round bring their areas to the other side
    assert values["ad"] == pytest.approx(0.4e-12 / 4)
    assert values["as"] == pytest.approx((0.2 + 0.1 + 0.1 + 0.3) * 1e-12 / 4)
    assert values["pd"] == pytest.approx(4e-6 / 4)
    assert values["ps"] == pytest.approx((2 + 1 + 1 + 3) * 1e-6 / 4)


def test_existing_m_multiplies_in():
    text, _, _ = merged("merge_four_fingers.spice")
    _, _, values = devices(text)["X4"]
    assert values["m"] == 3
    assert values["ad"] == pytest.approx((0.2 * 2 + 0.5) * 1e-12 / 3)
    assert values["as"] == pytest.approx((0.2 * 2 + 0.5) * 1e-12 / 3)
    assert values["pd"] == pytest.approx((2 * 2 + 5) * 1e-6 / 3)
    assert values["ps"] == pytest.approx((2 * 2 + 5) * 1e-6 / 3)
    assert "+" not in [line[:1] for line in text.splitlines()]


def test_total_junction_is_kept():
    source = devices((CASES / "merge_four_fingers.spice").read_text().replace("\n+", " "))
    text, _, _ = merged("merge_four_fingers.spice")
    for key in ("ad", "pd"):
        before = sum(values.get("m", 1) * (values[key] + values[key.replace("d", "s")])
                     for _, _, values in source.values())
        after = sum(values["m"] * (values[key] + values[key.replace("d", "s")])
                    for _, _, values in devices(text).values())
        assert after == pytest.approx(before)


def test_different_length_terminal_width_or_model_stay_apart():
    text, read, written = merged("merge_apart.spice")
    assert (read, written) == (7, 7)
    found = devices(text)
    assert all("m" not in values for _, _, values in found.values())
    assert text == (CASES / "merge_apart.spice").read_text()


def test_series_stack_is_not_merged():
    text, _, _ = merged("merge_apart.spice")
    found = devices(text)
    assert found["X5"][0] == ("c", "b", "mid", "vss")
    assert found["X6"][0] == ("mid", "b", "vss", "vss")


def test_capacitors_and_resistors_all_kept():
    source = (CASES / "merge_passives.spice").read_text().splitlines()
    text, read, written = merged("merge_passives.spice")
    lines = text.splitlines()
    assert (read, written) == (2, 1)
    kept = [line for line in source if not ("mos" in line and line.startswith("X"))]
    assert [line for line in lines if "mos" not in line] == kept
    assert sum(line.startswith("C") for line in lines) == 3
    assert sum(line.startswith("Rfloat") for line in lines) == 2
    assert sum(" rsil " in line for line in lines) == 2
    assert lines[0] == "* ring_core, extracted by Magic"
    assert lines[-1] == ".ends passives"


@pytest.mark.parametrize("case, message", [
    ("merge_empty.spice", "empty"),
    ("merge_garbled.spice", "garbled line"),
    ("merge_no_ends.spice", ".ends"),
    ("merge_bad_device.spice", "four terminals"),
    ("merge_bad_width.spice", "not a number"),
    ("merge_unknown_model.spice", "no known device"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merged(case)


def test_script_exits_non_zero_and_writes_nothing(tmp_path):
    target = tmp_path / "merged.spice"
    for case in ("merge_empty.spice", "merge_garbled.spice", "absent.spice"):
        done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(target)],
                              capture_output=True, text=True)
        assert done.returncode != 0
        assert "merge_fingers:" in done.stderr
        assert not target.exists()


def test_script_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "merge_four_fingers.spice"), str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "6 transistors into 2" in done.stdout
    assert sorted(devices(target.read_text())) == ["X0", "X4"]
