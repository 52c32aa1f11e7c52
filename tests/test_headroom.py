import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import bias  # noqa: E402
from bench.lib import headroom, spice  # noqa: E402
from bench.lib.headroom import HeadroomError  # noqa: E402

LOG = """Circuit: ring core held at DC, bias headroom
reference 1.14V_r3_c31_f0_fall0 0.1121
headroom 1.14V_r3_c31_f0_fall0 xcore.xring.xmbn 2.100000e-01 1.800000e-01 2.5e-04
headroom 1.14V_r3_c31_f0_fall0 xcore.xring.xmbp 6.200000e-01 2.900000e-01 2.5e-04
headroom 1.14V_r3_c31_f0_fall0 xcore.xring.xmn0s 4.000000e-01 1.500000e-01 4.0e-04
headroom 1.20V_r2_c0_f0_fall0 xcore.xring.xmbn 5.000000e-01 9.000000e-02 1.1e-04
"""

EXPECTED = [("1.14V_r3_c31_f0_fall0", "xcore.xring.xmbn"), ("1.14V_r3_c31_f0_fall0", "xcore.xring.xmbp"),
            ("1.14V_r3_c31_f0_fall0", "xcore.xring.xmn0s"), ("1.20V_r2_c0_f0_fall0", "xcore.xring.xmbn")]


def test_least_margin_and_its_device():
    worst = headroom.least(headroom.readings(LOG), EXPECTED)
    assert worst.device == "xcore.xring.xmbn"
    assert worst.setting == "1.14V_r3_c31_f0_fall0"
    assert worst.margin == pytest.approx(0.030)


def test_triode_reads_negative():
    text = LOG.replace("2.100000e-01 1.800000e-01", "1.200000e-01 1.800000e-01")
    assert headroom.least(headroom.readings(text), EXPECTED).margin == pytest.approx(-0.060)


def test_lines_without_the_tag_are_ignored():
    assert len(headroom.readings(LOG)) == 4


def test_an_idle_device_sets_no_margin():
    text = LOG.replace("2.100000e-01 1.800000e-01 2.5e-04", "3.7e-04 1.1e-01 2.0e-12")
    worst = headroom.least(headroom.readings(text), EXPECTED)
    assert (worst.device, worst.setting) == ("xcore.xring.xmn0s", "1.14V_r3_c31_f0_fall0")


@pytest.mark.parametrize("line", [
    "headroom 1.14V_r3_c31_f0_fall0 xcore.xring.xmbn 2.100000e-01 1.8e-01",
    "headroom 1.14V_r3_c31_f0_fall0 xcore.xring.xmbn 2.1e-01 1.8e-01 2.5e-04 extra",
    "headroom 1.14V_r3_c31_f0_fall0 xcore.xring.xmbn 2.1e-01 vdss 2.5e-04",
    "headroom 1.14V_r3_c31_f0_fall0 xcore.xring.xmbn nan 1.8e-01 2.5e-04",
    "headroom 1.14V_r3_c31_f0_fall0 xcore.xring.xmbn 2.1e-01 0 2.5e-04",
    "headroom 1.14V_r3_c31_f0_fall0 xcore.xring.xmbn 2.1e-01 -1.8e-01 2.5e-04",
    "headroom 1.14V_r3_c31_f0_fall0 xcore.xdaNote: Starting dynamic gmin stepping",
])
def test_garbled_reading_raises(line):
    with pytest.raises(HeadroomError):
        headroom.readings(line + "\n")


def test_missing_reading_raises():
    text = "\n".join(line for line in LOG.splitlines() if "xmn0s" not in line)
    with pytest.raises(HeadroomError, match="missing"):
        headroom.least(headroom.readings(text), EXPECTED)


def test_repeated_or_unexpected_reading_raises():
    repeated = LOG + "headroom 1.20V_r2_c0_f0_fall0 xcore.xring.xmbn 5.0e-01 9.0e-02 1.1e-04\n"
    with pytest.raises(HeadroomError, match="times"):
        headroom.least(headroom.readings(repeated), EXPECTED)
    with pytest.raises(HeadroomError, match="not expected"):
        headroom.least(headroom.readings(LOG), EXPECTED[:3])


def test_empty_log_raises():
    with pytest.raises(HeadroomError, match="missing"):
        headroom.least(headroom.readings("no readings here\n"), EXPECTED)
    with pytest.raises(HeadroomError, match="no readings expected"):
        headroom.least([], [])
    idle = "".join(line.rsplit(" ", 1)[0] + " 1e-12\n" for line in LOG.splitlines() if line.startswith("headroom"))
    with pytest.raises(HeadroomError, match="no reading carries current"):
        headroom.least(headroom.readings(idle), EXPECTED)


def test_reference_in_its_zero_current_state_fails(tmp_path):
    settings = {setting for setting, _ in EXPECTED}
    text = LOG + "".join(f"reference {setting} 0.1\n" for setting in settings if "1.20V" in setting)
    with pytest.raises(spice.SimulationError, match="carries no current"):
        bias.read_headroom({"dir": tmp_path}, (text.replace("0.1121", "0.0004"), EXPECTED))


def test_reference_reading_missing_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no reference reading"):
        bias.read_headroom({"dir": tmp_path}, (LOG, EXPECTED))


def test_switches_are_tabled_but_not_counted(tmp_path):
    switch = "xcore.xdac.xmw4"
    text = (LOG + "reference 1.20V_r2_c0_f0_fall0 0.1\n"
            + f"headroom 1.14V_r3_c31_f0_fall0 {switch} 1.0e-02 3.0e-01 2.5e-04\n")
    worst, mirror, starve = bias.read_headroom({"dir": tmp_path},
                                               (text, EXPECTED + [("1.14V_r3_c31_f0_fall0", switch)]))
    assert worst.device == mirror.device == "xcore.xring.xmbn"
    assert starve.device == "xcore.xring.xmn0s" and starve.margin == pytest.approx(0.25)
    assert switch in (tmp_path / "headroom.csv").read_text()


def ports(name):
    """A schematic cell's port list, from its .subckt line."""
    first = (ROOT / "spice" / f"{name}.sp").read_text().split("\n", 1)[0].split()
    assert first[:2] == [".subckt", name]
    return " ".join(first[2:])


def cells(tmp_path):
    """A netlist of the cells the headroom deck names, with the device names of the schematics."""
    def cell(name, ports, devices):
        lines = [f".subckt {name} {ports}"]
        lines += [f"{device} d g s b sg13_lv_{kind}mos w=1u l=1u" for device, kind in devices]
        return lines + [f".ends {name}"]

    ring = [(name.rsplit(".", 1)[1], "n" if "xmbn" in name or "xmn" in name or "xmrn" in name else "p")
            for name in bias.BIAS_DEVICES + [device for _, devices in bias.CASES.values() for device in devices]
            if name.startswith(bias.RING)]
    dac = [(name.rsplit(".", 1)[1], "p") for name in bias.BIAS_DEVICES + bias.SWITCHES if name.startswith(bias.DAC)]
    pulse = [(name.rsplit(".", 1)[1], "n") for name in bias.BIAS_DEVICES
             + [device for _, devices in bias.CASES.values() for device in devices] if name.startswith(bias.PULSE)]
    lines = cell("ring", ports("ring"), ring)
    lines += cell("coarse_dac", ports("coarse_dac"), dac)
    lines += cell("injection_pulse", ports("injection_pulse"), pulse)
    lines += [".subckt fine_bank f0 f1 f2 f3 f4 f5 f6 fx0 fx1 ph2 vdd vss", ".ends fine_bank"]
    lines += [".subckt output_buffer in out vdd vss", ".ends output_buffer"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    return {"name": "tt_1v20_25c", "vdd": 1.2, "temp": 25.0, "header": header, "netlist": netlist, "dir": tmp_path}


def test_deck_reads_every_device_at_every_setting(tmp_path):
    corner = cells(tmp_path)
    text, expected = bias.headroom_deck(corner)
    settings = bias.headroom_settings(corner)
    assert {supply for supply, *_ in settings} == {1.2, bias.LOW_SUPPLY}
    assert {code for _, code, *_ in settings} == set(bias.RANGES)
    devices = {device for _, device in expected}
    assert set(bias.BIAS_DEVICES) <= devices
    assert "xcore.xring.xmbp" in devices and "xpulse.xmrs2a" in devices
    assert len(expected) == len(set(expected))
    assert "@n.xcore.xring.xmbp.nsg13_lv_pmos[vdss]" in text
    assert "@n.xcore.xring.xmn0s.nsg13_lv_nmos[vds]" in text
    assert "@n.xcore.xring.xmn0s.nsg13_lv_nmos[ids]" in text
    assert not any(line.startswith(("xwin ", "xedge ")) for line in text.splitlines())
    assert "vhold_rep xcore.xring.rep 0 0" in text.splitlines()
    pulse = [line.split() for line in text.splitlines() if line.startswith("xpulse ")]
    assert len(pulse) == 1 and len(pulse[0]) == len(ports("injection_pulse").split()) + 2


def test_deck_refuses_an_unknown_device(tmp_path):
    corner = cells(tmp_path)
    corner["netlist"].write_text(corner["netlist"].read_text().replace("xmbp3 ", "xmbp9 "))
    with pytest.raises(spice.SimulationError, match="no device xcore.xring.xmbp3"):
        bias.headroom_deck(corner)


def test_deck_refuses_the_drawn_core(tmp_path):
    corner = cells(tmp_path)
    corner["netlist"].write_text(".subckt ring_core win edge nbias vdd vss\n.ends\n")
    with pytest.raises(spice.SimulationError, match="drawn core"):
        bias.headroom_deck(corner)


def test_every_range_sets_its_pins(tmp_path):
    text = bias.headroom_deck(cells(tmp_path))[0]
    for code in bias.RANGES:
        levels = bias.ring_bench.code_levels(0, 0, 1.2, code)
        assert f"alter @vr0[pwl] = [ 0 {levels['r0']:.6g} ]" in text
        assert f"alter @vr1[pwl] = [ 0 {levels['r1']:.6g} ]" in text


def test_least_among_a_group():
    found = headroom.readings(LOG)
    assert headroom.least_among(found, ["xcore.xring.xmbp"]).margin == pytest.approx(0.33)
    with pytest.raises(HeadroomError, match="no conducting reading"):
        headroom.least_among(found, ["xcore.xring.xmp0s"])
