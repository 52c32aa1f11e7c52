from pathlib import Path

from bench.lib import spice

ROOT = Path(__file__).resolve().parent.parent
CORNER = {"header": ROOT / "header.spice", "netlist": ROOT / "spice/coarse_dac.sp"}


def initial_conditions(text):
    return {word for line in text.splitlines() if line.startswith(".ic") for word in line.split()[1:]}


def test_a_transient_deck_runs_klu():
    text = spice.deck("title", "vdd vdd 0 1.2\n.control\ntran 1n 10n\n.endc", CORNER)
    assert ".option klu" in text.splitlines()
    assert ".option sparse" not in text


def test_a_noise_deck_stays_on_the_sparse_solver():
    body = "vdd vdd 0 1.2\n.control\nnoise v(nbias) vin dec 4 1e3 1e9 1\n.endc"
    text = spice.deck("title", body, CORNER)
    assert ".option sparse" in text.splitlines()
    assert ".option klu" not in text


def test_a_node_between_kit_resistor_ends_leaves_the_saved_state():
    body = "\n".join([
        "xdac 0 0 0 0 0 0 vdd nbias vdd 0 coarse_dac",
        ".ic v(xdac.rt)=0.05 v(xdac.rs)=0.3 v(nbias)=0.5",
        ".ic v(xdac.pref)=0.7",
        ".nodeset v(xdac.rt)=0.05",
    ])
    text = spice.deck("title", body, CORNER)
    assert initial_conditions(text) == {"v(xdac.rs)=0.3", "v(nbias)=0.5", "v(xdac.pref)=0.7"}
    assert ".nodeset" not in text


def test_a_resistor_bulk_or_an_unknown_cell_keeps_the_node():
    body = "\n".join([
        ".subckt pair a b",
        "xr1 a mid body rppd w=0.5u l=10u",
        "xr2 mid b body rsil w=0.5u l=10u",
        ".ends pair",
        ".subckt tapped a b",
        "xr1 a mid b rppd w=0.5u l=10u",
        "xr2 mid b mid rppd w=0.5u l=10u",
        ".ends tapped",
        "xpair 1 0 pair",
        "xtapped 1 0 tapped",
        "xmos d g 0 0 sg13_lv_nmos w=1u l=0.13u",
        ".ic v(xpair.mid)=0.5 v(xpair.body)=0 v(xtapped.mid)=0.5 v(xmos.x)=0",
    ])
    text = spice.deck("title", body, CORNER)
    assert initial_conditions(text) == {"v(xpair.body)=0", "v(xtapped.mid)=0.5", "v(xmos.x)=0"}


def test_a_port_reaching_only_resistor_ends_leaves_the_saved_state():
    body = "\n".join([
        ".subckt half a b",
        "xr a b 0 rppd w=0.5u l=10u",
        ".ends half",
        "xtop 1 mid half",
        "xbottom mid 0 half",
        "cload 1 0 1f",
        ".ic v(mid)=0.5 v(1)=1",
    ])
    assert initial_conditions(spice.deck("title", body, CORNER)) == {"v(1)=1"}
