from pathlib import Path

import pytest

from doc import datasheet_tables as tables
from doc.datasheet_tables import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ["tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c"]


def run(tmp_path, values, extra=None, pending=""):
    """Tables of a values file against the project's configuration."""
    values_path = tmp_path / "values.csv"
    values_path.write_text(values)
    extra_path = tmp_path / "extra.csv"
    extra_path.write_text(extra if extra is not None else "row,where,value,unit,netlist\n")
    pending_path = tmp_path / "pending"
    pending_path.write_text(pending)
    sections, _, _ = tables.tables(values_path, extra_path, ROOT / "signoff/ascilo.toml", pending_path)
    return sections


def line(sections, section, label, n):
    found = [one for one in sections[section] if one.label.startswith(label) and one.n == n]
    assert len(found) == 1
    least, typical, most, worst, limit, status, source = found[0].cells
    return {"min": least, "typ": typical, "max": most, "worst": worst, "limit": limit,
            "status": status, "source": source, "notes": found[0].notes}


def csv_of(rows):
    return "row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in rows)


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
    for order in (fine_step + overlap, (fine_step + overlap)[::-1]):
        sections = run(tmp_path, csv_of(order))
        step = line(sections, "tuning", "Largest fine step", None)
        assert (step["min"], step["typ"], step["max"]) == ("0.05", "0.07", "0.09")
        assert step["worst"] == "ff_1v26_m40c"
        assert step["status"] == "met"
        least = line(sections, "tuning", "Least overlap", None)
        assert (least["min"], least["typ"], least["max"]) == ("21", "29", "35")
        assert least["worst"] == "ss_1v14_125c"


def test_missed_limit_is_shown(tmp_path):
    rows = [("fine_step", corner, value, "%") for corner, value in zip(CORNERS, (0.07, 0.12, 0.09))]
    step = line(run(tmp_path, csv_of(rows)), "tuning", "Largest fine step", None)
    assert step["worst"] == "ss_1v14_125c"
    assert step["status"] == "missed"


# the small known table

def test_known_table(tmp_path):
    sections = run(tmp_path, (CASES / "datasheet_small.csv").read_text())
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


def test_missing_corner_takes_reason_from_pending(tmp_path):
    rows = [("int_jitter", "tt_1v20_25c", 4.8, "ps"), ("int_jitter", "ff_1v26_m40c", 5.4, "ps")]
    pending = "ascilo:spec:int_jitter      the model bench crashed at the slow corner\n"
    sections = run(tmp_path, csv_of(rows), pending=pending)
    jitter = line(sections, "on", "Integrated jitter", 10)
    assert jitter["status"] == "measured in part"
    assert jitter["notes"] == ["Not measured at ss_1v14_125c: the model bench crashed at the slow corner."]
    spur = line(sections, "on", "Reference spur", 10)
    assert spur["min"] == spur["typ"] == spur["max"] == "not measured"


def test_lock_flags_and_absent_extras(tmp_path):
    rows = [("lock_corners", "tt_1v20_25c", 1.0, ""), ("lock_corners", "ss_1v14_125c", 0.0, ""),
            ("lock_corners", "ff_1v26_m40c", 1.0, ""), ("lock_typical", "tt_1v20_25c", 1.0, "")]
    sections = run(tmp_path, csv_of(rows))
    lock = line(sections, "on", "Lock", 10)
    assert (lock["min"], lock["typ"], lock["max"], lock["worst"]) == ("not locked", "locked", "locked", "ss_1v14_125c")
    assert lock["status"] == "missed"
    fallback = line(sections, "fallback", "Deterministic jitter", 10)
    assert fallback["min"] == fallback["typ"] == fallback["max"] == fallback["status"] == "not run"


def test_extra_figures_are_shown(tmp_path):
    extra = csv_of([("fallback_dj_pp_ps", "tt_1v20_25c ndiv=10", 30, "ps"),
                    ("fallback_dj_pp_ps", "ss_1v14_125c ndiv=10", 45, "ps"),
                    ("fallback_dj_pp_ps", "ff_1v26_m40c ndiv=10", 38, "ps")])
    sections = run(tmp_path, csv_of([]), extra=extra)
    jitter = line(sections, "fallback", "Deterministic jitter", 10)
    assert (jitter["min"], jitter["typ"], jitter["max"], jitter["worst"]) == ("30", "30", "45", "ss_1v14_125c")
    assert jitter["status"] == "no limit"
    assert line(sections, "fallback", "Deterministic jitter", 8)["status"] == "not run"


# N split

def test_each_n_has_its_own_line(tmp_path):
    rows = []
    for corner, at8, at10 in zip(CORNERS, (46.0, 34.0, 32.0), (37.0, 38.0, 33.0)):
        rows += [("injection_hold", f"{corner} ndiv=8", at8, "ps"), ("injection_hold", f"{corner} ndiv=10", at10, "ps")]
    sections = run(tmp_path, csv_of(rows))
    holds = [one for one in sections["injection"] if one.label.startswith("Hold")]
    assert [one.n for one in holds] == [10, 8]
    ten = line(sections, "injection", "Hold", 10)
    eight = line(sections, "injection", "Hold", 8)
    assert (ten["min"], ten["typ"], ten["max"], ten["worst"]) == ("33", "37", "38", "ff_1v26_m40c")
    assert (eight["min"], eight["typ"], eight["max"], eight["worst"]) == ("32", "46", "46", "ff_1v26_m40c")


# inputs that must fail

def test_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        tables.tables(tmp_path / "absent.csv", tmp_path / "absent_extra.csv",
                      ROOT / "signoff/ascilo.toml", ROOT / "signoff/pending")
    status = tables.main(["--values", str(tmp_path / "absent.csv"), "--output", str(tmp_path / "out.rst")])
    assert status != 0
    assert not (tmp_path / "out.rst").exists()


def test_garbled_line_fails(tmp_path):
    with pytest.raises(DatasheetError, match="fields"):
        run(tmp_path, (CASES / "datasheet_garbled.csv").read_text())


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nfine_step,tt_1v20_25c,0.07,%\n", "missing column netlist"),
    ("row,where,value,unit,netlist\nfine_step,tt_1v20_25c,0.0x7,%,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nfine_step,tt_1v20_25c,nan,%,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nfine_step,tt_1v20_25c,,%,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nfine_stp,tt_1v20_25c,0.07,%,schematic\n", "unknown row"),
    ("row,where,value,unit,netlist\nfine_step,nokit_corner,0.07,%,schematic\n", "unknown corner"),
    ("row,where,value,unit,netlist\nfine_step,tt_1v20_25c,0.07,ps,schematic\n", "unit"),
    ("row,where,value,unit,netlist\ninjection_hold,tt_1v20_25c ndiv=9,40,ps,schematic\n", "ndiv 9"),
    ("", "empty"),
])
def test_bad_values_fail(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        run(tmp_path, text)


def test_unknown_extra_fails(tmp_path):
    with pytest.raises(DatasheetError, match="unknown row"):
        run(tmp_path, csv_of([]), extra=csv_of([("fine_step", "tt_1v20_25c", 0.07, "%")]))


def test_disagreeing_folded_rows_fail(tmp_path):
    rows = [("det_jitter", "tt_1v20_25c", 12, "ps"), ("det_jitter_stretch", "tt_1v20_25c", 13, "ps")]
    with pytest.raises(DatasheetError, match="disagree"):
        run(tmp_path, csv_of(rows))


def test_committed_tables_are_current(tmp_path):
    output = tmp_path / "tables.rst"
    assert tables.main(["--output", str(output)]) == 0
    text = output.read_text()
    assert text.startswith(".. Generated by doc/datasheet_tables.py from doc/datasheet/values.csv")
    assert text == (ROOT / "doc/datasheet_tables.rst").read_text()
    assert "\n     - \n" not in text
