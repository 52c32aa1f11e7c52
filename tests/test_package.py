import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import ip  # noqa: E402
import loop  # noqa: E402
import supply_step  # noqa: E402

NS = 1e-9


def element(body, name):
    found = [line for line in body if line.split() and line.split()[0] == name]
    assert len(found) == 1, name
    return found[0].split()


def test_every_supply_pin_through_its_own_package():
    body = ip.top(ip.range_codes(ip.RANGE_HELD), 5 * NS)
    for node in ("vdd_ip", "vss_ip", "vdd_ring", "vss_ring"):
        resistor, inductor = element(body, f"rpin_{node}"), element(body, f"bpin_{node}")
        sense, store = element(body, f"bsense_{node}"), element(body, f"cpin_{node}")
        assert resistor[2] == inductor[1] == f"{node}_bond"
        assert float(resistor[3]) == 0.5
        # the current node integrates the inductor's voltage: L di/dt = v(bond) - v(die)
        assert inductor[2:] == [node, f"i=v({node}_current)/{ip.CURRENT_SCALE}"]
        assert sense[1:] == ["0", f"{node}_current", f"i=v({node}_bond)-v({node})"]
        assert store[1:3] == [f"{node}_current", "0"]
        assert float(store[3]) * ip.CURRENT_SCALE == pytest.approx(1e-9)
    assert element(body, "rpin_vdd_ip")[1] == "vdd_ip_board" and element(body, "vip")[1:] == ["vdd_ip_board", "0", "{vdd}"]
    assert element(body, "rpin_vdd_ring")[1] == "vdd_ring_board"
    assert element(body, "vring")[1:] == ["vdd_ring_board", "0", "{vdd}"]
    assert element(body, "rpin_vss_ip")[1] == element(body, "rpin_vss_ring")[1] == "0"


def test_ip_ports_end_with_both_supplies():
    ports = element(ip.top(ip.range_codes(ip.RANGE_HELD), None), "xdut")[1:]
    assert ports[-1] == "ascilo"
    assert ports[-5:-1] == ["vdd_ip", "vss_ip", "vdd_ring", "vss_ring"]
    header = (ip.spice.ROOT / "spice/ascilo.sp").read_text().split(".subckt ascilo", 1)[1]
    header = header.split("\n\n", 1)[0].replace("\n+", " ").split()
    assert len(header) == len(ip.PORTS) and header[-4:] == ["vdd", "vss", "vdd_ring", "vss_ring"]


def test_logic_decaps_on_the_ip_supply():
    body = ip.top(ip.range_codes(ip.RANGE_HELD), None)
    for cell, count in ip.LOGIC_DECAPS.items():
        assert element(body, f"x{cell.split('_', 1)[1]}")[1:] == ["vdd_ip", "vss_ip", cell, f"m={count}"]


def test_logic_draw_carries_its_charge_each_reference_cycle():
    line = element(ip.top(ip.range_codes(ip.RANGE_HELD), 5 * NS), "ilogic")
    assert line[1:3] == ["vdd_ip", "vss_ip"]
    values = re.fullmatch(r"pulse\((.*)\)", " ".join(line[3:])).group(1).split()
    low, peak, start, rise, fall, top, period = (float(value) for value in values)
    assert low == 0 and period == ip.T_REF
    assert start == pytest.approx(5 * NS + 50e-12 + ip.LOGIC_LAG)
    assert peak * ((rise + fall) / 2 + top) == pytest.approx(ip.LOGIC_CHARGE, rel=1e-5)
    assert ip.LOGIC_CHARGE == pytest.approx(38.08e-12, rel=1e-3)
    # no reference, no logic clock
    assert not [line for line in ip.top(ip.range_codes(ip.RANGE_HELD), None) if line.startswith("ilogic")]


def test_ripple_peak_to_peak_against_its_own_ground_in_the_window():
    time = np.linspace(0, 10 * NS, 1001)
    table = {"time": time, "v(vdd_ring)": 1.2 + 0.002 * np.sin(time * 2e9) + 0.001 * (time > 9 * NS),
             "v(vss_ring)": 0.001 * np.sin(time * 2e9)}
    assert loop.ripple(table, "vdd_ring", "vss_ring", 1 * NS, 8 * NS) == pytest.approx(0.002, rel=0.01)
    with pytest.raises(loop.LoopError):
        loop.ripple(table, "vdd_ring", "vss_ring", 3 * NS, 3 * NS)


def test_analog_power_leaves_out_the_logic():
    time = np.linspace(0, 10 * NS, 1001)
    logic = ip.LOGIC_CHARGE / ip.T_REF
    table = {"time": time, "i(vip)": np.full_like(time, -(1e-3 + logic)), "i(vring)": np.full_like(time, -2e-3)}
    assert loop.analog_power(table, 1.2, 0, 10 * NS) == pytest.approx(3.6e-3)


def test_supply_step_moves_the_ring_supply():
    line = supply_step.supply_line(40 * NS, -5e-3)
    assert line.split()[:3] == ["vring", "vdd_ring_board", "0"]
    body = loop.with_lines(ip.top(ip.range_codes(ip.RANGE_HELD), 5 * NS), [line])
    assert element(body, "vring") == line.split()
    assert element(body, "vip")[1:] == ["vdd_ip_board", "0", "{vdd}"]


def test_die_grounds_and_the_bench_cells_on_the_die():
    body = ip.top(ip.range_codes(ip.RANGE_HELD), 5 * NS)
    for node in ("vss_ip", "vss_ring"):
        assert element(body, f"cdie_{node}")[1:3] == [node, f"{node}_substrate"]
        assert element(body, f"rdie_{node}")[1:3] == [f"{node}_substrate", "0"]
    assert not [line for line in body if line.startswith("cdie_vdd")]
    assert element(body, "vbench")[1:3] == ["vdd_bench", "vss_ip"]
    cells = [line.split() for line in body if line.split() and line.split()[-1].startswith("sg13g2_")
             and not line.startswith("xdecap")]
    assert cells and all(words[-3:-1] == ["vdd_bench", "vss_ip"] for words in cells)


def test_saved_state_carries_the_package(tmp_path, monkeypatch):
    vectors = {"time": np.array([0.0, 1.0]), "v(xdut.nbias)": np.array([0.5, 0.49]),
               "v(vdd_ring_current)": np.array([0.1, 0.13]), "v(vss_ip_substrate)": np.array([0.0, 0.001]),
               "v(tie_hi)": np.array([1.2, 1.2])}
    monkeypatch.setattr(ip.rawfile, "read", lambda path: ({}, vectors))
    path = tmp_path / "run.raw"
    path.write_text("")
    state = ip.last_state(path)
    assert state == {"xdut.nbias": 0.49, "vdd_ring_current": 0.13, "vss_ip_substrate": 0.001}
    assert set(ip.package_nodes()) >= {"vdd_ip", "vss_ring_bond", "vdd_ip_current", "vss_ring_substrate"}
