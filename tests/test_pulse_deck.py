import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import ip  # noqa: E402

DECK = ROOT / "bench/injection_pulse.sp"
VDD = 1.2
TAU = 0.5e-9
RAMP = 100e-12

# Every block and kit cell of the deck as a stub. The delay line is an RC of TAU and the pulse
# passes its input to edge, so edge crosses its supply's half at a time that rises with the
# supply as -TAU ln(1 - s / 2V) for a source of amplitude V.
STUBS = """
.subckt reference_receiver ref_in ref_clk vdd vss
bout ref_clk vss v = v(ref_in)
.ends
.subckt delay_line in d0 d1 d2 d3 d4 out vdd vss
r1 in out 500
c1 out vss 1p
.ends
.subckt injection_pulse in en nbias win edge arm reach vdd vss
bedge edge vss v = {edge}
rwin win vss 1k
rarm arm vss 1k
rreach reach vss 1k
.ends
.subckt coarse_dac c0 c1 c2 c3 c4 r0 r1 nbias vdd vss
r1 nbias vss 1k
.ends
.subckt sense_flop a b arm reach q hit vdd vss
rq q vss 1k
rhit hit vss 1k
.ends
.subckt sg13g2_buf_1 x a vdd vss
r1 x vss 1meg
.ends
.subckt sg13g2_buf_2 x a vdd vss
r1 x vss 1meg
.ends
.subckt sg13g2_inv_1 y a vdd vss
r1 y vss 1meg
.ends
.subckt sg13g2_nand2_1 y a b vdd vss
r1 y vss 1meg
.ends
.subckt sg13g2_tiehi l_hi vdd vss
r1 l_hi vdd 1
.ends
.subckt sg13g2_tielo l_lo vdd vss
r1 l_lo vss 1
.ends
"""


def run_deck(tmp_path, edge="v(in)"):
    text = DECK.read_text().replace("{vdd}", f"{VDD}")
    title, rest = text.split("\n", 1)
    path = tmp_path / "pulse.sp"
    path.write_text(title + "\n" + STUBS.replace("{edge}", edge) + rest)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(found) == 1, f"{name}: {found}"
    return float(found[0])


def rc_delay(supply):
    """ref_in at its half to the RC's output at supply / 2, for a ramp of RAMP into TAU."""
    lag = TAU / RAMP * math.expm1(RAMP / TAU)
    return -TAU * math.log((1 - supply / (2 * VDD)) / lag) - RAMP / 2


def test_delay_per_millivolt_of_an_rc_path(tmp_path):
    output = run_deck(tmp_path)
    expected = (rc_delay(VDD + 0.01) - rc_delay(VDD - 0.01)) * 1e12 / 20
    assert expected == pytest.approx(TAU * 1e12 / (2 * VDD - VDD) * 1e-3, rel=0.01)
    assert figure(output, "ref_path_ps_per_mv") == pytest.approx(expected, rel=0.02)
    assert figure(output, "ref_path_ns") * 1e-9 == pytest.approx(rc_delay(VDD), abs=5e-12)
    assert figure(output, "ref_path_low_ns") * 1e-9 == pytest.approx(rc_delay(VDD - 0.01), abs=5e-12)
    assert figure(output, "ref_path_high_ns") * 1e-9 == pytest.approx(rc_delay(VDD + 0.01), abs=5e-12)
    low = figure(output, "ref_path_low_ps_per_mv")
    high = figure(output, "ref_path_high_ps_per_mv")
    assert low < figure(output, "ref_path_ps_per_mv") < high
    assert (low + high) / 2 == pytest.approx(figure(output, "ref_path_ps_per_mv"), rel=1e-6)


def test_an_edge_missing_at_one_side_prints_no_slope(tmp_path):
    output = run_deck(tmp_path, edge=f"v(vdd) < {VDD + 0.005} ? v(in) : 0")
    assert "error: a reference path measure failed" in output
    assert not re.search(r"^ref_path_\w+ = ", output, re.M)


def test_an_edge_missing_at_the_supply_prints_no_slope(tmp_path):
    output = run_deck(tmp_path, edge=f"abs(v(vdd) - {VDD}) > 0.005 ? v(in) : 0")
    assert "error: a reference path measure failed" in output
    assert not re.search(r"^ref_path_\w+ = ", output, re.M)


def test_the_deck_holds_the_loop_delay_code():
    line = next(line for line in DECK.read_text().splitlines() if line.startswith("xdelay "))
    words = line.split()
    levels = [{"tie_lo": 0, "tie_hi": 1}[word] for word in words[2:7]]
    assert sum(level << bit for bit, level in enumerate(levels)) == ip.DELAY_CODE
