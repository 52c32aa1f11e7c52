import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from doc import datasheet_tables as tables
from doc.datasheet_tables import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures" / "signoff_partial"
CORNERS = ["tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c"]
CONFIGURATIONS = ["ascilo.toml", "ascilo.limits.toml", "ring_core.toml", "ring_core.limits.toml"]
CORE_ROWS = ("core_range_high", "core_divider_clock_swing", "core_divider_count", "core_dnl_high",
             "core_dnl_low")
HEADER = "row,where,value,unit,netlist\n"


def csv_of(rows):
    return HEADER + "".join(f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in rows)


def loop_log(corner, n, **changes):
    figures = {"dj_pp_ps": 4.0, "spur_dbc": -50.0, "power_mw": 1.8, "output_phase_pp_ps": 3.0,
               "fallback_freq_error_pct": 0.05, "read_cycles": 40 if n == 10 else 20,
               "settle_run_settle_cycle": 15, "trim": 20, "locked_run_timepoints": 50000,
               "held_code_error_lsb": 0.002}
    if (corner, n) == ("tt_1v20_25c", 10):
        figures.update(carry_cycle=25, acquisition_settle_cycle=18, acquisition_locked=1,
                       applied_code_after_carry=88.045, logic_code_after_carry=88.039)
    figures.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None)


def make_run(tmp_path, values=HEADER, states=None, pending=None, logs=None, notes=None,
             core_values=None, report_changes=None):
    """A run folder of a whole sign-off run of the IP and the drawn core, made up."""
    root = tmp_path / "clone"
    (root / "signoff").mkdir(parents=True)
    for name in CONFIGURATIONS:
        shutil.copy(ROOT / "signoff" / name, root / "signoff" / name)
    _, _, specs = tables.read_configuration(root / "signoff/ascilo.toml", root)
    states, pending = states or {}, pending or {}
    items, stretch_notes = [], []
    for name, spec in specs.items():
        status = states.get(name, "pass")
        if spec.stretch:
            word = {"pass": "met", "fail": "missed"}.get(status, status)
            stretch_notes.append(f"stretch row {name}, {word} on the schematic: 1 (at most 2)")
            continue
        item = {"name": name, "status": status, "text": states.get(name + "/text", "a text")}
        if name in pending:
            item["pending"] = pending[name]
        items.append(item)
    items.append({"name": "pending/sense_offset", "status": "fail", "text": "remove the row"})
    report = {"version": "1.6c", "name": "ascilo", "verdict": "OPEN", "not_run": [],
              "figures": {"power_total_mw": 5.69},
              "checks": {"lock": {"status": "pass", "items": [], "notes": []},
                         "spec": {"status": "fail", "items": items,
                                  "notes": (notes if notes is not None else stretch_notes)},
                         "goals": {"status": "pass", "notes": [], "items": [
                             {"name": "power_total_mw", "status": "pass", "text": "5.69 (at most 10)"}]}}}
    report.update(report_changes or {})
    ip = root / "build/signoff/ascilo"
    (ip / "spec").mkdir(parents=True)
    (ip / "report.json").write_text(json.dumps(report))
    (ip / "spec/values.csv").write_text(values)
    logs = logs if logs is not None else {(c, n): loop_log(c, n) for c in CORNERS for n in (10, 8)}
    for (corner, n), text in logs.items():
        folder = ip / "spec/loop" / (corner if n == 10 else f"{corner}_ndiv_{n}")
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)

    core = root / "build/signoff/ring_core"
    (core / "spec").mkdir(parents=True)
    core_report = {"verdict": "PASS", "not_run": [],
                   "figures": {"ring_core.area_um2": 105972.1374, "ring_core.wiring_fF": 5807.276},
                   "checks": {"spec": {"status": "pass", "notes": [],
                                       "items": [{"name": name, "status": "pass", "text": "a text"}
                                                 for name in CORE_ROWS]}}}
    (core / "report.json").write_text(json.dumps(core_report))
    (core / "spec/values.csv").write_text(core_values if core_values is not None else csv_of(
        [("core_range_high", c, f, "GHz") for c, f in zip(CORNERS, (1.221, 1.005, 1.436))]
        + [("core_dnl_high", c, 0.4, "LSB") for c in CORNERS] + [("core_dnl_low", c, -0.3, "LSB") for c in CORNERS]))
    for corner, low in zip(CORNERS, (0.489, 0.5, 0.513)):
        folder = core / "spec/core" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"f_high_ghz = 1.2\nf_low_ghz = {low}\nf_high_magic_ghz = 1.2\n"
                                            "ph0_wiring_ff = 42.88\nreplica_wiring_ff = 43.17\n")
    return tables.Run(root, "1a2b3c4")


def run(tmp_path, values=HEADER, **options):
    return tables.tables(make_run(tmp_path, values, **options))


def sections_of(tmp_path, values=HEADER, **options):
    made = make_run(tmp_path, values, **options)
    corners, typical, specs = tables.read_configuration(made.root / "signoff/ascilo.toml", made.root)
    report = tables.read_report(made.ip)
    verdicts = tables.read_verdicts(report, specs, "report")
    found = tables.read_values(made.ip / "spec/values.csv", corners, {n: s.unit for n, s in specs.items()})
    sections = tables.collect(found, verdicts, made, corners, typical, specs)
    for key, lines in tables.collect_extras(made, corners, typical).items():
        sections[key] += lines
    return sections


def line(sections, section, label, n):
    found = [one for one in sections[section] if one.label.startswith(label) and one.n == n]
    assert len(found) == 1
    least, typical, most, worst, limit, status, source = found[0].cells
    return {"min": least, "typ": typical, "max": most, "worst": worst, "limit": limit,
            "status": status, "source": source, "notes": found[0].notes}


# worst-corner pick

def test_worst_of_a_max_limited_row_in_both_orders():
    values = [(5.0, "tt"), (9.0, "ss"), (7.0, "ff")]
    for order in (values, values[::-1]):
        assert tables.pick_worst(order, high=15) == (9.0, ["ss"])


def test_worst_of_a_min_limited_row_in_both_orders():
    values = [(1.3, "tt"), (1.0, "ss"), (1.9, "ff")]
    for order in (values, values[::-1]):
        assert tables.pick_worst(order, low=1.0) == (1.0, ["ss"])


def test_worst_of_a_two_sided_row_is_nearest_a_limit():
    values = [(0.30, "tt"), (0.44, "ss"), (0.27, "ff")]
    for order in (values, values[::-1]):
        assert tables.pick_worst(order, low=0.25, high=0.45) == (0.44, ["ss"])


def test_worst_corner_named_in_both_orders(tmp_path):
    fine_step = [("fine_step", "tt_1v20_25c", 0.07, "%"), ("fine_step", "ss_1v14_125c", 0.05, "%"),
                 ("fine_step", "ff_1v26_m40c", 0.09, "%")]
    overlap = [("band_overlap", "tt_1v20_25c", 29, "%"), ("band_overlap", "ss_1v14_125c", 21, "%"),
               ("band_overlap", "ff_1v26_m40c", 35, "%")]
    for number, order in enumerate((fine_step + overlap, (fine_step + overlap)[::-1])):
        sections = sections_of(tmp_path / str(number), csv_of(order))
        step = line(sections, "tuning", "Largest fine step", None)
        assert (step["min"], step["typ"], step["max"]) == ("0.05", "0.07", "0.09")
        assert step["worst"] == "ff_1v26_m40c"
        least = line(sections, "tuning", "Least overlap", None)
        assert (least["min"], least["typ"], least["max"]) == ("21", "29", "35")
        assert least["worst"] == "ss_1v14_125c"


# the state is signoff's verdict, never a comparison of the generator's own

def test_state_is_signoffs_verdict(tmp_path):
    rows = [("fine_step", corner, value, "%") for corner, value in zip(CORNERS, (0.07, 0.12, 0.09))]
    step = line(sections_of(tmp_path / "a", csv_of(rows), states={"fine_step": "fail"}),
                "tuning", "Largest fine step", None)
    assert step["worst"] == "ss_1v14_125c"
    assert step["status"] == "missed"
    # a figure over the limit that signoff passed stays met: the datasheet does not judge again
    step = line(sections_of(tmp_path / "b", csv_of(rows)), "tuning", "Largest fine step", None)
    assert step["status"] == "met"


def test_pending_row_is_open_with_its_reason(tmp_path):
    rows = [("injection_hold", f"{c} ndiv={n}", v, "ps") for c in CORNERS for n, v in ((8, 45), (10, 31))]
    sections = sections_of(tmp_path, csv_of(rows), states={"injection_hold": "fail"},
                           pending={"injection_hold": "the weaker side is 31 ps at N = 10"})
    hold = line(sections, "injection", "Hold", 10)
    assert hold["status"] == "missed, open"
    assert hold["notes"] == ["Open: the weaker side is 31 ps at N = 10."]


def test_stretch_state_comes_from_signoffs_note(tmp_path):
    rows = [("det_jitter", c, v, "ps") for c, v in zip(CORNERS, (7.3, 5.5, 2.6))]
    sections = sections_of(tmp_path, csv_of(rows), states={"det_jitter_stretch": "fail"})
    jitter = line(sections, "on", "Deterministic jitter", 10)
    assert jitter["status"] == "met, stretch missed"
    assert jitter["limit"] == "at most 15 (stretch 8)"


def test_missing_state_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no note for the row det_jitter_stretch"):
        run(tmp_path, notes=[])


def test_unknown_state_fails(tmp_path):
    with pytest.raises(DatasheetError, match="status 'maybe'"):
        run(tmp_path, states={"fine_step": "maybe"})


def test_partial_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="left out faults"):
        run(tmp_path, report_changes={"not_run": ["faults"]})


# the small known table

def test_known_table(tmp_path):
    sections = sections_of(tmp_path, (CASES / "datasheet_small.csv").read_text())
    low = line(sections, "tuning", "Lowest frequency", None)
    assert (low["min"], low["typ"], low["max"], low["worst"]) == ("0.62", "0.64", "0.71", "ss_1v14_125c")
    assert low["limit"] == "at most 0.75"
    assert low["source"] == "schematic, tuning"
    jitter = line(sections, "on", "Integrated jitter", 10)
    assert (jitter["min"], jitter["typ"], jitter["max"], jitter["worst"]) == ("4.5", "5", "5.5", "ff_1v26_m40c")
    assert jitter["source"] == "model estimate from schematic blocks, model"
    dnl = line(sections, "tuning", "Coarse DAC frequency DNL before trim, upper", None)
    assert (dnl["min"], dnl["typ"], dnl["max"]) == ("0.2", "0.3", "0.4")
    assert dnl["worst"] == "tt_1v20_25c sample 3"
    power = line(sections, "on", "Power", 10)
    assert (power["min"], power["typ"], power["max"]) == ("typical only", "2", "typical only")


def test_corner_a_row_does_not_have(tmp_path):
    rows = [("int_jitter", "tt_1v20_25c", 4.8, "ps"), ("int_jitter", "ff_1v26_m40c", 5.4, "ps")]
    sections = sections_of(tmp_path, csv_of(rows), states={"int_jitter": "fail"},
                           pending={"int_jitter": "the model bench crashed at the slow corner"})
    jitter = line(sections, "on", "Integrated jitter", 10)
    assert jitter["status"] == "missed, open"
    assert jitter["notes"] == ["Not measured at ss_1v14_125c: the model bench crashed at the slow corner."]
    # no value and no run folder of its bench
    step = line(sections, "agreement", "Largest difference after a 50 ps", 10)
    assert step["min"] == step["typ"] == step["max"] == "not measured"


def test_row_without_values_reads_its_benches_output(tmp_path):
    made = make_run(tmp_path, states={"lock_time_n8": "fail"},
                    pending={"lock_time_n8": "not given at ff_1v26_m40c"})
    for corner, text in (("tt_1v20_25c", "lock_time_us = 11.830\n"), ("ss_1v14_125c", "lock_time_us = 16.520\n"),
                         ("ff_1v26_m40c", "ij_rms_ps = 34.9\n")):
        folder = made.ip / "spec/model" / f"{corner}_ndiv_8"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    corners, typical, specs = tables.read_configuration(made.root / "signoff/ascilo.toml", made.root)
    verdicts = tables.read_verdicts(tables.read_report(made.ip), specs, "report")
    sections = tables.collect([], verdicts, made, corners, typical, specs)
    lock = line(sections, "on", "Cold-start lock time", 8)
    assert (lock["min"], lock["typ"], lock["max"], lock["worst"]) == ("11.83", "11.83", "16.52", "ss_1v14_125c")
    assert lock["status"] == "missed, open"
    assert lock["notes"][-1] == "Not measured at ff_1v26_m40c: not given at ff\\_1v26\\_m40c."


def test_lock_flags(tmp_path):
    rows = [("lock_corners", "tt_1v20_25c", 1.0, ""), ("lock_corners", "ss_1v14_125c", 0.0, ""),
            ("lock_corners", "ff_1v26_m40c", 1.0, ""), ("lock_typical", "tt_1v20_25c", 1.0, "")]
    lock = line(sections_of(tmp_path, csv_of(rows), states={"lock_corners": "fail"}), "on", "Lock", 10)
    assert (lock["min"], lock["typ"], lock["max"], lock["worst"]) == ("not locked", "locked", "locked", "ss_1v14_125c")
    assert lock["status"] == "missed"


# figures that no row judges

def test_printed_figures_are_shown_at_each_n(tmp_path):
    logs = {(c, n): loop_log(c, n, dj_pp_ps=v) for c, v in zip(CORNERS, (4.4, 3.1, 4.8)) for n in (10, 8)}
    sections = sections_of(tmp_path, logs=logs)
    jitter = line(sections, "on", "Deterministic jitter", 8)
    assert (jitter["min"], jitter["typ"], jitter["max"], jitter["worst"]) == ("3.1", "4.4", "4.8", "ff_1v26_m40c")
    assert jitter["status"] == "printed, not judged"
    error = line(sections, "fallback", "Frequency error", 10)
    assert error["typ"] == "0.05"


def test_signed_printed_figure_is_worst_furthest_from_zero(tmp_path):
    for number, values in enumerate(((0.13, -0.23, 0.2), (0.2, -0.23, 0.13))):
        logs = {(c, n): loop_log(c, n, fallback_freq_error_pct=v) for c, v in zip(CORNERS, values)
                for n in (10, 8)}
        error = line(sections_of(tmp_path / str(number), logs=logs), "fallback", "Frequency error", 8)
        assert (error["min"], error["max"], error["worst"]) == ("-0.23", "0.2", "ss_1v14_125c")


def test_closed_loop_table(tmp_path):
    text = run(tmp_path)
    part = text.split(".. part: closed loop")[1]
    assert "   * - tt_1v20_25c\n     - 10\n     - 40\n" in part
    assert "   * - ss_1v14_125c\n     - 8\n     - 20\n" in part
    assert part.count("not run") == 5 * 5


@pytest.mark.parametrize("change, message", [
    ({"read_cycles": None}, "no line 'read_cycles = number'"),
    ({"carry_cycle": None}, "no line 'carry_cycle = number'"),
    ({"read_cycles": "4O"}, "'4O' is not a number"),
    ({"trim": "nan"}, "not a number"),
])
def test_missing_or_garbled_printed_figure_fails(tmp_path, change, message):
    logs = {(c, n): loop_log(c, n) for c in CORNERS for n in (10, 8)}
    logs[("tt_1v20_25c", 10)] = loop_log("tt_1v20_25c", 10, **change)
    with pytest.raises(DatasheetError, match=message):
        run(tmp_path, logs=logs)


def test_figure_printed_twice_differently_fails(tmp_path):
    logs = {(c, n): loop_log(c, n) for c in CORNERS for n in (10, 8)}
    logs[("ss_1v14_125c", 8)] += "trim = 21\n"
    with pytest.raises(DatasheetError, match="trim printed 2 times"):
        run(tmp_path, logs=logs)


def test_missing_bench_log_fails(tmp_path):
    made = make_run(tmp_path)
    (made.ip / "spec/loop/ff_1v26_m40c_ndiv_8/command.log").unlink()
    with pytest.raises(DatasheetError, match="command.log: no such file"):
        tables.tables(made)


def test_unreadable_run_folder_fails(tmp_path):
    made = make_run(tmp_path)
    (made.ip / "spec/loop/tt_1v20_25c_ndiv_9x").mkdir()
    with pytest.raises(DatasheetError, match="cannot tell the corner and N"):
        tables.tables(made)


def test_goal_line(tmp_path):
    text = run(tmp_path)
    assert ("   * - Power of the IP, analog blocks and routed logic (mW)\n     - 10\n     - one figure\n"
            "     - 5.69\n     - one figure\n     - none\n     - at most 10\n     - met\n") in text


def test_goal_without_its_item_fails(tmp_path):
    made = make_run(tmp_path)
    report = json.loads((made.ip / "report.json").read_text())
    report["checks"]["goals"]["items"] = []
    (made.ip / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no item for the goal power_total_mw"):
        tables.tables(made)


# N split

def test_each_n_has_its_own_line(tmp_path):
    rows = []
    for corner, at8, at10 in zip(CORNERS, (46.0, 34.0, 32.0), (37.0, 38.0, 33.0)):
        rows += [("injection_hold_n8", f"{corner} ndiv=8", at8, "ps"), ("injection_hold", corner, at10, "ps")]
    sections = sections_of(tmp_path, csv_of(rows))
    holds = [one for one in sections["injection"] if one.label.startswith("Hold")]
    assert [one.n for one in holds] == [10, 8]
    ten = line(sections, "injection", "Hold", 10)
    eight = line(sections, "injection", "Hold", 8)
    assert (ten["min"], ten["typ"], ten["max"], ten["worst"]) == ("33", "37", "38", "ff_1v26_m40c")
    assert (eight["min"], eight["typ"], eight["max"], eight["worst"]) == ("32", "46", "46", "ff_1v26_m40c")


def test_n_a_row_does_not_have(tmp_path):
    rows = [("injection_beta", c, 0.4, "") for c in CORNERS]
    sections = sections_of(tmp_path, csv_of(rows), states={"injection_beta_n8": "fail"},
                           pending={"injection_beta_n8": "the runs at N = 8 crashed"})
    eight = line(sections, "injection", "Injection strength", 8)
    assert eight["min"] == "not measured"
    assert eight["notes"] == ["Not measured: the runs at N = 8 crashed."]
    assert line(sections, "injection", "Injection strength", 10)["typ"] == "0.4"


# the drawn core

def test_drawn_core_part(tmp_path):
    rows = [("range_high", c, f, "GHz") for c, f in zip(CORNERS, (1.557, 1.278, 1.822))]
    part = run(tmp_path, csv_of(rows)).split(".. part: drawn core")[1].split(".. part: closed loop")[0]
    assert ("   * - ss_1v14_125c\n     - 1.278\n     - 1.005\n     - 1.2\n     - not measured\n     - 0.5\n"
            "     - -0.3, 0.4\n") in part
    flat = " ".join(part.split())
    assert "covers 105972 µm² and carries 5807 fF" in flat
    assert "ph0 carries 42.88 fF and the replica's node 43.17 fF" in flat
    assert ("verdict on ``core_range_high`` is met, on ``core_divider_clock_swing`` is met, on "
            "``core_divider_count`` is met, on ``core_dnl_high`` is met, on ``core_dnl_low`` is met, and its "
            "run of the drawn core ended SIGNOFF PASS") in flat


def test_drawn_core_without_its_figures_fails(tmp_path):
    made = make_run(tmp_path)
    report = json.loads((made.core / "report.json").read_text())
    del report["figures"]["ring_core.area_um2"]
    (made.core / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="no figure ring_core.area_um2"):
        tables.tables(made)


# inputs that must fail

def test_missing_report_fails(tmp_path):
    made = make_run(tmp_path)
    (made.ip / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json: no such file"):
        tables.tables(made)


def test_missing_values_fail(tmp_path):
    made = make_run(tmp_path)
    (made.ip / "spec/values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv: no such file"):
        tables.tables(made)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="fields"):
        run(tmp_path, (CASES / "datasheet_garbled.csv").read_text())


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nfine_step,tt_1v20_25c,0.07,%\n", "missing column netlist"),
    (HEADER + "fine_step,tt_1v20_25c,0.0x7,%,schematic\n", "not a number"),
    (HEADER + "fine_step,tt_1v20_25c,nan,%,schematic\n", "not a number"),
    (HEADER + "fine_step,tt_1v20_25c,,%,schematic\n", "not a number"),
    (HEADER + "fine_stp,tt_1v20_25c,0.07,%,schematic\n", "unknown row"),
    (HEADER + "fine_step,nokit_corner,0.07,%,schematic\n", "unknown corner"),
    (HEADER + "fine_step,tt_1v20_25c,0.07,ps,schematic\n", "unit"),
    (HEADER + "injection_hold,tt_1v20_25c ndiv=9,40,ps,schematic\n", "ndiv 9"),
    ("", "empty"),
])
def test_bad_values_fail(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        run(tmp_path, text)


def test_garbled_report_fails(tmp_path):
    made = make_run(tmp_path)
    (made.ip / "report.json").write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(DatasheetError, match="not JSON"):
        tables.tables(made)


def test_disagreeing_folded_rows_fail(tmp_path):
    rows = [("det_jitter", "tt_1v20_25c", 12, "ps"), ("det_jitter_stretch", "tt_1v20_25c", 13, "ps")]
    with pytest.raises(DatasheetError, match="disagree"):
        run(tmp_path, csv_of(rows))


# the real report that signoff wrote, trimmed (tests/fixtures/signoff_partial/README.md)

def fixture_specs():
    _, _, specs = tables.read_configuration(ROOT / "signoff/ascilo.toml", ROOT)
    report = json.loads((FIXTURES / "ascilo/report.json").read_text())
    names = {item["name"] for item in report["checks"]["spec"]["items"]}
    return report, {name: spec for name, spec in specs.items() if name in names or spec.stretch}


def test_real_report_verdicts():
    report, specs = fixture_specs()
    verdicts = tables.read_verdicts(report, specs, "fixture")
    assert verdicts["int_jitter"].state == "met"
    assert verdicts["range_low"].state == "missed"
    assert verdicts["int_jitter_n8"].state == "missed"
    assert verdicts["int_jitter_n8"].pending.startswith("34.93 ps at ff_1v26_m40c N = 8")
    assert verdicts["det_jitter_stretch"].state == "not measured"
    assert verdicts["logic_power"].state == "not measured"


def test_real_partial_run_is_refused():
    with pytest.raises(DatasheetError, match="left out"):
        tables.read_report(FIXTURES / "ascilo")


def test_real_values_and_bench_output():
    corners, _, specs = tables.read_configuration(ROOT / "signoff/ascilo.toml", ROOT)
    values = tables.read_values(FIXTURES / "ascilo/spec/values.csv", corners,
                                {name: spec.unit for name, spec in specs.items()})
    assert {value.row for value in values} >= {"int_jitter", "int_jitter_n8", "bias_settle"}
    assert "lock_time_n8" not in {value.row for value in values}
    folders = tables.bench_folders(FIXTURES / "ascilo", "model", corners)
    assert set(folders) == {(c, 8) for c in corners}
    assert tables.printed_at(folders, ("tt_1v20_25c", 8), "lock_time_us") == 11.83
    assert not tables.has_figure(folders[("ff_1v26_m40c", 8)][0], "lock_time_us")


def test_real_core_report():
    report = json.loads((FIXTURES / "ring_core/report.json").read_text())
    assert round(report["figures"]["ring_core.area_um2"]) == 193995
    assert round(report["figures"]["ring_core.wiring_fF"]) == 6262
    corners, _, specs = tables.read_configuration(ROOT / "signoff/ring_core.toml", ROOT)
    # the fixture's run came before the rows of the drawn core's DNL
    specs = {name: spec for name, spec in specs.items() if not name.startswith("core_dnl_")}
    verdicts = tables.read_verdicts(report, specs, "fixture")
    assert {name: verdict.state for name, verdict in verdicts.items()} == {
        "core_range_high": "met", "core_divider_clock_swing": "met", "core_divider_count": "met"}
    values = tables.read_values(FIXTURES / "ring_core/spec/values.csv", corners,
                                {name: spec.unit for name, spec in specs.items()})
    assert [(v.corner, v.number, v.netlist) for v in values][1] == ("ss_1v14_125c", 1.0011, "layout")
    assert [(v.row, v.corner, v.number) for v in values][4] == ("core_divider_clock_swing", "ss_1v14_125c", 0.9304)
    folders = tables.bench_folders(FIXTURES / "ring_core", "core", corners)
    assert tables.printed_at(folders, ("tt_1v20_25c", 10), "f_low_ghz") == 0.4744
    assert tables.printed_at(folders, ("tt_1v20_25c", 10), "divider_count") == 10


# the command and the committed tables

def test_command_names_the_clones_commit(tmp_path):
    made = make_run(tmp_path)
    git = ["git", "-C", str(made.root), "-c", "user.name=t", "-c", "user.email=t@t"]
    subprocess.run(git[:3] + ["init", "-q"], check=True)
    (made.root / ".gitignore").write_text("build/\n")
    subprocess.run(git + ["add", "-A"], check=True)
    subprocess.run(git + ["commit", "-qm", "run"], check=True)
    commit = subprocess.run(git[:3] + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    output = tmp_path / "tables.rst"
    assert tables.main(["--run", str(made.root), "--output", str(output)]) == 0
    text = output.read_text()
    assert text.startswith(".. Generated by ``make datasheet RUN=DIR``")
    assert tables.named_run(text) == commit
    assert f"the sign-off run of ``.ci/run`` on a clean clone of commit {commit}" in " ".join(text.split())
    assert "\n     - \n" not in text
    # a changed tracked file is no clean clone, and nothing is written
    (made.root / "signoff/pending").write_text("changed\n")
    subprocess.run(git[:3] + ["add", "signoff/pending"], check=True)
    again = tmp_path / "again.rst"
    assert tables.main(["--run", str(made.root), "--output", str(again)]) != 0
    assert not again.exists()


def test_command_without_a_clone_fails(tmp_path):
    output = tmp_path / "out.rst"
    assert tables.main(["--run", str(tmp_path / "absent"), "--output", str(output)]) != 0
    assert not output.exists()


# the README's main figures and the datasheet name the same run

def readme_run(text):
    """The run of the README's main figures: its table of runs begins with `| CI <hash> |`, and its
    row of deterministic jitter at 1.0 GHz names the same run."""
    lines = text.splitlines()
    header = [number for number, one in enumerate(lines) if re.fullmatch(r"\| Run \| What was run \|", one)]
    if len(header) != 1:
        raise DatasheetError(f"the README has {len(header)} tables of runs")
    first = lines[header[0] + 2] if len(lines) > header[0] + 2 else ""
    match = re.match(r"\| CI ([0-9a-f]{7,40}) \|", first)
    if not match:
        raise DatasheetError(f"the README's table of runs begins with {first!r}, not a CI run")
    jitter = [one for one in lines if one.startswith("| Deterministic jitter, 1.0 GHz (ps) |")]
    if len(jitter) != 1 or not jitter[0].rstrip().endswith(f"CI {match[1]} |"):
        raise DatasheetError(f"the README's deterministic jitter at 1.0 GHz does not name CI {match[1]}")
    return match[1]


def test_readme_run_is_read():
    text = ("| Run | What was run |\n|---|---|\n| CI 1a2b3c4 | `.ci/run` |\n| sim 9f8e7d6 | x |\n\n"
            "| Deterministic jitter, 1.0 GHz (ps) | 7.3 | 5.5 | 2.6 | at most 15 | schematic, loop, CI 1a2b3c4 |\n")
    assert readme_run(text) == "1a2b3c4"
    with pytest.raises(DatasheetError, match="not a CI run"):
        readme_run(text.replace("| CI 1a2b3c4 | `", "| sim 1a2b3c4 | `"))
    with pytest.raises(DatasheetError, match="does not name CI 1a2b3c4"):
        readme_run(text.replace("loop, CI 1a2b3c4", "loop, CI 5d6e7f8"))
    with pytest.raises(DatasheetError, match="0 tables of runs"):
        readme_run("no table\n")


def test_named_run_is_read():
    assert tables.named_run(".. from the sign-off run folders of CI 1a2b3c4, with\n") == "1a2b3c4"
    with pytest.raises(DatasheetError, match="0 runs"):
        tables.named_run(".. Generated from doc/datasheet/values.csv\n")


COMMITTED = (ROOT / "doc/datasheet_tables.rst").read_text()
STALE = "from doc/datasheet/values.csv" in COMMITTED


@pytest.mark.xfail(STALE, strict=True, reason="the committed tables are the last ones written from the "
                   "hand-copied values file; make datasheet RUN=DIR after the next clean-clone CI run "
                   "replaces them")
def test_readme_and_datasheet_name_the_same_run():
    assert readme_run((ROOT / "README.md").read_text()) == tables.named_run(COMMITTED)


@pytest.mark.xfail(STALE, strict=True, reason="as above")
def test_committed_tables_say_how_they_were_made():
    assert COMMITTED.startswith(".. Generated by ``make datasheet RUN=DIR``")
    for part in (*tables.PARTS, "end"):
        assert COMMITTED.count(f"\n.. part: {part}\n") == 1
    assert "\n     - \n" not in COMMITTED
