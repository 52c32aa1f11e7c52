import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import bias  # noqa: E402
import ip  # noqa: E402
from bench.lib import spice  # noqa: E402

SCHEMATIC = """* cells from their schematics
.subckt ring win edge nbias vdd vss
.ends ring
.subckt coarse_dac c0 nbias vdd vss
.ends coarse_dac
.subckt output_buffer a y vdd vss
.ends output_buffer
"""

DRAWN = """* drawn core, flat
.subckt ring_core win edge nbias vdd vss
X0 xdac_rt xdac_rs vss rppd l=20.8u w=0.5u b=0
.ends
.subckt output_buffer a y vdd vss
.ends output_buffer
"""


@pytest.fixture(params=["schematic", "drawn"])
def corner(request, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC if request.param == "schematic" else DRAWN)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    return {"name": "tt_1v20_25c", "vdd": 1.2, "temp": 25.0, "header": header, "netlist": netlist,
            "dir": tmp_path, "drawn": request.param == "drawn"}


def included(text):
    return [line.split(maxsplit=1)[1] for line in text.splitlines() if line.startswith(".include")]


def test_core_schematic_included_only_when_the_netlist_lacks_the_core(corner):
    text = spice.deck("title", "r1 a 0 1", corner, includes=["spice/ring_core.sp", "spice/ascilo.sp"])
    files = included(text)
    assert (str(spice.ROOT / "spice/ring_core.sp") in files) != corner["drawn"]
    assert str(spice.ROOT / "spice/ascilo.sp") in files
    assert files[:2] == [str(corner["header"]), str(corner["netlist"])]


def test_kit_includes_are_kept(corner):
    kit = corner["dir"] / "kit.spice"
    kit.write_text(".subckt ring_core a\n.ends\n")
    assert str(kit) in included(spice.deck("title", "r1 a 0 1", corner, includes=[kit]))


def test_inner_core_nodes_follow_the_flat_extraction(corner):
    name = spice.core_node(corner["netlist"], "xring.xstage.n")
    assert name == ("xring_xstage_n" if corner["drawn"] else "xring.xstage.n")
    expected = "xdut.xcore.xdac_pref" if corner["drawn"] else "xdut.xcore.xdac.pref"
    assert ip.reference_nodes(corner)[0] == expected


def test_start_deck_runs_the_dac_alone_when_the_netlist_holds_it(corner):
    text, probe = bias.start_deck(corner)
    if corner["drawn"]:
        assert probe == "xcore.xdac_rs"
        assert any(line.startswith("xcore ") and line.endswith(" ring_core") for line in text.splitlines())
        assert str(spice.ROOT / "spice/ring_core.sp") not in included(text)
    else:
        assert probe == "xdac.rs"
        assert "xdac c0 c1 c2 c3 c4 r0 r1 nbias vdd_core 0 coarse_dac" in text.splitlines()
        assert "xcore" not in text
    assert f"wrdata start.txt v(vdd_core) v({probe})" in text.splitlines()
