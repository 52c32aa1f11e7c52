import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "bench" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)
FlowError = flow_bench.FlowError


def test_route_violations_of_the_last_iteration():
    count = flow_bench.route_violations(CASES / "flow_route.log", CASES / "flow_route_drc.rpt")
    assert count == 3


def test_route_clean_with_an_empty_report():
    count = flow_bench.route_violations(CASES / "flow_route_clean.log",
                                        CASES / "flow_route_clean_drc.rpt")
    assert count == 0


def test_route_report_and_log_disagree():
    with pytest.raises(FlowError, match="lists 0 violations"):
        flow_bench.route_violations(CASES / "flow_route.log", CASES / "flow_route_clean_drc.rpt")


def test_route_garbled_count(tmp_path):
    with pytest.raises(FlowError, match="unreadable line"):
        flow_bench.route_violations(CASES / "flow_route_garbled.log", CASES / "flow_route_drc.rpt")
    fraction = tmp_path / "5_2_route.log"
    fraction.write_text("[INFO DRT-0199]   Number of violations = 2.5.\n")
    with pytest.raises(FlowError, match="not a count"):
        flow_bench.route_violations(fraction, CASES / "flow_route_drc.rpt")


def test_route_garbled_report(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text((CASES / "flow_route_drc.rpt").read_text().replace(
        "violation type: Short", "violation type Short"))
    with pytest.raises(FlowError, match="unreadable line 'violation type Short'"):
        flow_bench.route_violations(CASES / "flow_route.log", report)


def test_route_missing_files(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        flow_bench.route_violations(tmp_path / "5_2_route.log", CASES / "flow_route_drc.rpt")
    with pytest.raises(FlowError, match="cannot read"):
        flow_bench.route_violations(CASES / "flow_route.log", tmp_path / "5_route_drc.rpt")


def test_route_log_without_a_count(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(FlowError, match="no violation count"):
        flow_bench.route_violations(log, CASES / "flow_route_clean_drc.rpt")


def test_slacks_of_each_corner():
    assert flow_bench.worst_slacks(CASES / "flow_timing_slow.log") == (0.1849, 0.2562)
    assert flow_bench.worst_slacks(CASES / "flow_timing_fast.log") == (0.3746, -0.0969)


@pytest.mark.parametrize("case, message", [
    ("flow_timing_garbled.log", "not a number"),
    ("flow_timing_no_paths.log", "'INF' is not a number"),
    ("flow_timing_unconstrained.log", "There are 5 unconstrained endpoints"),
])
def test_slacks_rejected(case, message):
    with pytest.raises(FlowError, match=message):
        flow_bench.worst_slacks(CASES / case)


def test_slacks_missing_file_or_line(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        flow_bench.worst_slacks(tmp_path / "timing_slow.log")
    partial = tmp_path / "timing_fast.log"
    partial.write_text("worst slack max 0.3746\n")
    with pytest.raises(FlowError, match="0 lines of worst min slack"):
        flow_bench.worst_slacks(partial)


def test_worst_corner_in_both_orders():
    assert flow_bench.worst({"slow": 0.1849, "fast": 0.3746}) == ("slow", 0.1849)
    assert flow_bench.worst({"fast": 0.3746, "slow": 0.1849}) == ("slow", 0.1849)
    assert flow_bench.worst({"slow": 0.2562, "fast": -0.0969}) == ("fast", -0.0969)
    assert flow_bench.worst({"fast": -0.0969, "slow": 0.2562}) == ("fast", -0.0969)
    with pytest.raises(FlowError):
        flow_bench.worst({})


def test_worst_of_the_parsed_corners():
    setup, hold = {}, {}
    for corner in ("slow", "fast"):
        setup[corner], hold[corner] = flow_bench.worst_slacks(CASES / f"flow_timing_{corner}.log")
    assert flow_bench.worst(setup) == ("slow", 0.1849)
    assert flow_bench.worst(hold) == ("fast", -0.0969)


def test_total_power_in_milliwatts():
    assert flow_bench.total_power_mw(CASES / "flow_power.log") == pytest.approx(4.435916, rel=1e-9)


def test_power_rejected(tmp_path):
    with pytest.raises(FlowError, match="unreadable line"):
        flow_bench.total_power_mw(CASES / "flow_power_garbled.log")
    with pytest.raises(FlowError, match="cannot read"):
        flow_bench.total_power_mw(tmp_path / "power_typical.log")
    warned = tmp_path / "power_warned.log"
    warned.write_text("Warning: power_typical.tcl line 9, no pins or ports found for 'js[*]'.\n"
                      + (CASES / "flow_power.log").read_text())
    with pytest.raises(FlowError, match="no pins or ports found"):
        flow_bench.total_power_mw(warned)
    wrong_sum = tmp_path / "power_typical.log"
    wrong_sum.write_text("Total 3.396108e-03 1.039133e-03 6.747771e-07 8.871832e-03 100.0%\n")
    with pytest.raises(FlowError, match="not the sum"):
        flow_bench.total_power_mw(wrong_sum)


def test_each_corner_timed_alone_with_derates(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    for corner in ("slow", "fast"):
        script = flow_bench.timing_script(corner, tmp_path)
        libraries = [line for line in script.splitlines() if line.startswith("read_liberty")]
        assert libraries == [f"read_liberty {flow_bench.liberty(corner)}"]
        assert "set_timing_derate -early 0.95" in script
        assert "set_timing_derate -late 1.05" in script
        assert script.index("read_spef") > script.index("read_sdc")
    power = flow_bench.power_script(tmp_path)
    assert [line for line in power.splitlines() if line.startswith("read_liberty")] == [
        f"read_liberty {flow_bench.liberty('typical')}"]


def test_timed_netlist_keeps_every_master_with_a_signal_pin(tmp_path):
    script = flow_bench.netlist_script(tmp_path)
    assert script.splitlines()[0] == f"read_db {tmp_path / '6_final.odb'}"
    assert 'getSigType] != "POWER"' in script and 'getSigType] != "GROUND"' in script
    assert script.splitlines()[-1] == (f"write_verilog -remove_cells $removed "
                                       f"{tmp_path / flow_bench.TIMED_NETLIST}")
    # the sessions time that netlist, never the flow's own
    timing = flow_bench.timing_script("slow", tmp_path)
    assert f"read_verilog {tmp_path / flow_bench.TIMED_NETLIST}" in timing
    assert "6_final.v" not in timing


def test_timed_netlist_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(flow_bench, "run_logged", lambda *args: None)
    with pytest.raises(flow_bench.FlowError, match="wrote no"):
        flow_bench.write_timed_netlist(tmp_path, tmp_path)


def test_decap_counts_of_each_cell():
    assert flow_bench.decap_counts(CASES / "flow_decaps.log") == {"sg13g2_decap_4": 2362, "sg13g2_decap_8": 9072}


def test_decap_counts_rejected(tmp_path):
    with pytest.raises(FlowError, match="unreadable"):
        flow_bench.decap_counts(CASES / "flow_decaps_garbled.log")
    one = tmp_path / "one.log"
    one.write_text("decap sg13g2_decap_8 10\n")
    with pytest.raises(FlowError, match="no count of sg13g2_decap_4"):
        flow_bench.decap_counts(one)
    twice = tmp_path / "twice.log"
    twice.write_text("decap sg13g2_decap_4 1\ndecap sg13g2_decap_4 1\ndecap sg13g2_decap_8 10\n")
    with pytest.raises(FlowError, match="unreadable"):
        flow_bench.decap_counts(twice)
    with pytest.raises(FlowError, match="cannot read"):
        flow_bench.decap_counts(tmp_path / "missing.log")


def test_decaps_counted_in_the_routed_database_and_placed_by_the_flow(tmp_path):
    script = flow_bench.decap_script(tmp_path)
    assert script.splitlines()[0] == f"read_db {tmp_path / '6_final.odb'}"
    assert script.count("[") == script.count("]")
    fill = next(line for line in flow_bench.CONFIG.read_text().splitlines() if line.startswith("export FILL_CELLS"))
    assert set(flow_bench.DECAP_CELLS) <= set(fill.split("=", 1)[1].split())
