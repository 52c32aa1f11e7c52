import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import tuning as ring_bench  # noqa: E402
from bench.lib import headroom, measure, spice  # noqa: E402
from bench.lib.tuning import TableError, settle_time, start_time  # noqa: E402

FINE_MID = 64

# Coarse 15 to 16 and back at fine mid-scale: the carry through every bit of the DAC, whose
# unit switches all toggle at once. The ring first settles from its start for STEP_AT.
STEP_CODES = (15, 16, 15)
STEP_AT = 40e-9
STEP_SPAN = 150e-9
FINAL_SPAN = 30e-9
TOLERANCE = 5e-4
AVERAGE = 4

# Supply ramp from zero through the source's resistance, with the codes at zero as after a
# reset; the start counts from 90 % of vdd. The reference's loop (pref, nr, rs) does not see
# nbias, so the DAC runs alone: with the ring core oscillating the same 1.5 us took five
# minutes and v(rs) followed the same path, apart from the ring's ripple through the source.
RAMP = 100e-9
SOURCE_OHMS = 2
START_STOP = 1.5e-6
START_STEP = 1e-9
START_TOLERANCE = 0.01


def settle_deck(corner):
    vdd = corner["vdd"]
    switches = [STEP_AT, STEP_AT + STEP_SPAN]
    levels = [ring_bench.code_levels(coarse, FINE_MID, vdd) for coarse in STEP_CODES]
    step = 1 / (ring_bench.fastest(max(STEP_CODES)) * ring_bench.STEPS_PER_CYCLE)
    stop = STEP_AT + 2 * STEP_SPAN
    control = [".control", "option method=trap", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for net in ring_bench.CODE_NETS:
        wave = ring_bench.level_wave([level[net] for level in levels], switches)
        control.append(f"alter @v{net}[pwl] = [ {wave} ]")
    control += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", "wrdata settle.txt v(ph1)", ".endc"]
    body = ring_bench.bench_body(corner) + [""] + control
    return spice.deck("ring core, coarse step settling", "\n".join(body), corner,
                      includes=["spice/ring_core.sp"]), switches


def start_deck(corner):
    """The start deck and the node of the reference's resistor that it writes."""
    vdd = corner["vdd"]
    supply = [
        "* supply ramp through the source's resistance, code buffers on the same rail",
        f"vsupply supply 0 pwl(0 0 {RAMP:.4g} {vdd})",
        f"rsupply supply vdd_core {SOURCE_OHMS}",
        "vbench vdd_bench vdd_core 0",
    ]
    if not spice.defines(corner["netlist"], "coarse_dac"):
        return core_start_deck(corner, supply)

    lines = supply + [
        "",
        "* coarse code zero at range 2 from kit buffers",
    ]
    coarse_nets = [net for net in ring_bench.CODE_NETS if net.startswith("c")] + ring_bench.RANGE_NETS
    levels = ring_bench.code_levels(0, 0, vdd)
    for net in coarse_nets:
        lines += [f"v{net} {net}_level 0 {levels[net]:.6g}", f"xbuf_{net} {net} {net}_level vdd_bench 0 sg13g2_buf_1"]
    lines += [
        "",
        "xdac " + " ".join(coarse_nets) + " nbias vdd_core 0 coarse_dac",
        "",
        *start_control("xdac.rs"),
    ]
    return spice.deck("coarse DAC, reference start from a supply ramp", "\n".join(lines), corner), "xdac.rs"


def core_start_deck(corner, supply):
    """The start deck on a drawn ring core, whose extracted netlist holds the DAC but no cell of
    its own, so the whole core starts with every code at zero and the ring oscillating."""
    probe = "xcore." + spice.core_node(corner["netlist"], "xdac.rs")
    lines = ring_bench.bench_body(corner, supply=supply) + ["", *start_control(probe)]
    return spice.deck("ring core, reference start from a supply ramp", "\n".join(lines), corner,
                      includes=["spice/ring_core.sp"]), probe


def start_control(probe):
    return [
        ".control", "option method=trap", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"tran {START_STEP:.4g} {START_STOP:.4g} 0 {START_STEP:.4g}",
        f"wrdata start.txt v(vdd_core) v({probe})",
        ".endc",
    ]


# Saturation margin of every mirror and starve device, from DC operating points at the corner's
# supply and at the supply's low end, at the coarse codes' ends and middle and every range. A
# starve device is read with its stage's input at the rail that turns the stage's switch on and
# its output held at mid-supply, where the edge crosses; sources hold the ring's nodes, the
# window, the edge and the reach stages' nodes for that. The fine code moves no bias, so fine 127
# is read at the top code alone.
LOW_SUPPLY = 1.14
HEADROOM_CODES = [(0, 0), (16, 0), (31, 0), (31, ring_bench.FINE_TOP)]
RANGES = (0, 1, 2, 3)
READINGS = "headroom.txt"

# a reference left in its zero-current state holds its resistor near 0 V
REFERENCE_LEAST = 0.02

# Range select, emulated until the DAC has one: every unit's multiplier is scaled by the range's
# share of the unit current, and range 2 is the circuit as it stands. A DAC with r0 and r1
# replaces these two functions with the code's levels on its pins.
RANGE_SCALE = {0: 0.7, 1: 0.85, 2: 1.0, 3: 1.2}
UNITS = [f"xcore.xdac.xmu{bit}" for bit in range(6)]


def range_setup():
    return [f"let {unit.rsplit('.', 1)[1]}_mult = @{psp_name(unit, 'sg13_lv_pmos')}[mult]" for unit in UNITS]


def range_lines(code):
    return [f"alter @{psp_name(unit, 'sg13_lv_pmos')}[mult] = {unit.rsplit('.', 1)[1]}_mult * {RANGE_SCALE[code]}"
            for unit in UNITS]


RING = "xcore.xring"
DAC = "xcore.xdac"
PULSE = "xpulse"
BIAS_DEVICES = (
    [f"{RING}.{name}" for name in ("xmbn", "xmbp", "xmbn2", "xmbp2", "xmbp3", "xmbn3")]
    + [f"{DAC}.{name}" for name in ("xmr1", "xmr2", "xmr3", "xmr4", "xmm", "xmdm")]
    + UNITS
    + [f"{PULSE}.xmbr{index}" for index in range(1, 5)]
)

# Devices that work as switches, in triode by design, are listed for the table but left out of
# the figure: the DAC's output and dump switches and the mirror stacks' degeneration.
SWITCHES = (
    [f"{DAC}.xmw{bit}" for bit in range(6)] + [f"{DAC}.xmd{bit}" for bit in range(5)]
    + [f"{DAC}.xmg", f"{DAC}.xmdg"]
)

# held nodes as shares of the supply, and the starve devices each case reads; the replica's
# reference branch is left out, since its window gates are held off and it never conducts,
# and the mirrors are read in the first case alone, since no held node moves them
HELD = {
    "ph0": "ph0", "ph1": "ph1", "ph2": "ph2", "win": "win", "edge": "edge",
    "rep": f"{RING}.rep", "repn": f"{RING}.repn",
    "reach_in": f"{PULSE}.c", "reach_1": f"{PULSE}.rr1", "reach_2": f"{PULSE}.rr2",
}
CASES = {
    "fall0": ({"ph2": 1, "ph0": 0.5, "win": 1, "edge": 1, "rep": 0.5, "reach_in": 1, "reach_1": 0.5},
              [f"{RING}.xmn0s", f"{RING}.xmnis", f"{RING}.xmrn0s", f"{PULSE}.xmrs1d"]),
    "rise0": ({"ph2": 0, "ph0": 0.5, "win": 1, "edge": 0, "rep": 0.5, "reach_in": 0, "reach_1": 0.5},
              [f"{RING}.xmp0s", f"{RING}.xmpis", f"{RING}.xmr0s", f"{PULSE}.xmrs1a"]),
    "fall1": ({"ph0": 1, "ph1": 0.5, "rep": 1, "repn": 0.5, "reach_1": 1, "reach_2": 0.5},
              [f"{RING}.xmn1s", f"{RING}.xmrn1s", f"{PULSE}.xmrs2d"]),
    "rise1": ({"ph0": 0, "ph1": 0.5, "rep": 0, "repn": 0.5, "reach_1": 0, "reach_2": 0.5},
              [f"{RING}.xmp1s", f"{RING}.xmr1s", f"{PULSE}.xmrs2a"]),
    "fall2": ({"ph1": 1, "ph2": 0.5}, [f"{RING}.xmn2s"]),
    "rise2": ({"ph1": 0, "ph2": 0.5}, [f"{RING}.xmp2s"]),
}
BIAS_CASE = "fall0"


def psp_name(device, model):
    return f"n.{device}.n{model}"


def device_models(files, body):
    """The kit model of each listed device, found by its instance path; an unknown device raises."""
    netlist = spice.Netlist([body, *[Path(path).read_text(errors="replace") for path in files]])
    models = {}
    for device in BIAS_DEVICES + SWITCHES + [name for _, names in CASES.values() for name in names]:
        *path, name = device.lower().split(".")
        cell = ""
        for instance in path + [name]:
            found = [words[-1] for words in netlist.cells.get(cell, ([], []))[1] if words[0] == instance]
            if not found:
                raise spice.SimulationError(f"headroom: no device {device} in the deck")
            cell = found[0]
        if cell not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise spice.SimulationError(f"headroom: {device} is a {cell}, not a kit transistor")
        models[device] = cell
    return models


def headroom_settings(corner):
    supplies = sorted({corner["vdd"], LOW_SUPPLY}, reverse=True)
    return [(supply, code, coarse, fine) for supply in supplies for code in RANGES for coarse, fine in HEADROOM_CODES]


def setting_name(supply, code, coarse, fine, case):
    return f"{supply:.2f}V_r{code}_c{coarse}_f{fine}_{case}"


def headroom_deck(corner):
    """The held-ring deck and the (setting, device) pairs it prints."""
    if spice.defines(corner["netlist"], "ring_core"):
        raise spice.SimulationError("headroom: the drawn core's extraction does not keep the schematic's device names")
    vdd = corner["vdd"]
    body = ring_bench.bench_body(corner, supply=[f"vcore vdd_core 0 {vdd}", f"vbench vdd_bench 0 {vdd}"])
    drivers = [line for line in body if line.startswith(("xwin ", "xedge "))]
    if len(drivers) != 2:
        raise spice.SimulationError("headroom: the bench body has no window and edge drivers to replace")
    body = [line for line in body if line not in drivers]
    body += ["", "* held nodes"]
    body += [f"vhold_{name} {node} 0 0" for name, node in HELD.items()]
    body += [
        "",
        "* reach stages on the ring's nbias, as in the IP",
        "vpulse_in pulse_in 0 0",
        "vpulse_en pulse_en 0 0",
        f"xpulse pulse_in pulse_en nbias pulse_win pulse_edge pulse_arm pulse_reach vdd_core 0 injection_pulse",
    ]
    files = [corner["netlist"], spice.ROOT / "spice/ring_core.sp"]
    models = device_models(files, "\n".join(body))

    control = [".control", "option noopiter", *range_setup()]
    expected = []
    for supply, code, coarse, fine in headroom_settings(corner):
        control += [f"alter vcore dc = {supply}", f"alter vbench dc = {supply}"]
        for net, level in ring_bench.code_levels(coarse, fine, supply).items():
            control.append(f"alter @v{net}[pwl] = [ 0 {level:.6g} ]")
        control += range_lines(code)
        for case, (held, devices) in CASES.items():
            setting = setting_name(supply, code, coarse, fine, case)
            control += [f"alter vhold_{name} dc = {held.get(name, 0) * supply:.6g}" for name in HELD]
            control += ["op", f"let reference = v({DAC}.rs)", f'echo "reference {setting} $&reference" >> {READINGS}']
            read = devices + (BIAS_DEVICES + SWITCHES if case == BIAS_CASE else [])
            for device in read:
                name = psp_name(device, models[device])
                control += [f"let vds = @{name}[vds]", f"let vdsat = @{name}[vdss]", f"let ids = @{name}[ids]",
                            f'echo "{headroom.TAG} {setting} {device} $&vds $&vdsat $&ids" >> {READINGS}']
                expected.append((setting, device))
            control.append("destroy all")
    control.append(".endc")
    text = spice.deck("ring core held at DC, bias headroom", "\n".join(body + [""] + control), corner,
                      includes=["spice/ring_core.sp"])
    return text, expected


def references(text):
    """The reference's resistor voltage at each setting, which a zero-current state would leave near 0 V."""
    found = re.findall(r"^reference (\S+) (\S+)\s*$", text, re.M)
    values = {}
    for setting, value in found:
        try:
            values[setting] = float(value)
        except ValueError:
            raise spice.SimulationError(f"headroom: reference at {setting} is {value!r}") from None
    return values


def read_headroom(corner, output):
    text, expected = output
    found = headroom.readings(text)
    counted = [reading for reading in found if reading.device not in SWITCHES]
    worst = headroom.least(counted, [pair for pair in expected if pair[1] not in SWITCHES])
    settings = {setting for setting, _ in expected}
    reference = references(text)
    missing = settings - set(reference)
    if missing:
        raise spice.SimulationError(f"headroom: no reference reading at {sorted(missing)[0]}")
    low = min(reference, key=reference.get)
    if reference[low] < REFERENCE_LEAST:
        raise spice.SimulationError(f"headroom: the reference carries no current at {low} ({reference[low]:.4f} V)")
    with open(corner["dir"] / "headroom.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["setting", "device", "vds_v", "vdsat_v", "ids_ua", "margin_mv", "counted"])
        for reading in found:
            writer.writerow([reading.setting, reading.device, f"{reading.vds:.5f}", f"{reading.vdsat:.5f}",
                             f"{reading.ids * 1e6:.4f}", f"{reading.margin * 1e3:.1f}",
                             int(reading.device not in SWITCHES and abs(reading.ids) >= headroom.IDLE)])
    starve = [device for _, devices in CASES.values() for device in devices]
    return worst, headroom.least_among(counted, BIAS_DEVICES), headroom.least_among(counted, starve)


def main():
    corner = spice.corner()
    folder = corner["dir"]
    vdd = corner["vdd"]

    text, switches = settle_deck(corner)
    spice.run(text, folder, "settle")
    table = spice.read_table(folder / "settle.txt", ["time", "v(ph1)"])
    rising = measure.edges(table["time"], table["v(ph1)"], vdd / 2, "rise")
    settles = []
    for start, end in zip(switches, switches[1:] + [table["time"][-1]]):
        edges = rising[(rising >= start) & (rising <= end)]
        settles.append(settle_time(edges, start, TOLERANCE, AVERAGE, FINAL_SPAN))

    text, probe = start_deck(corner)
    spice.run(text, folder, "start")
    resistor = f"v({probe})"
    table = spice.read_table(folder / "start.txt", ["time", "v(vdd_core)", resistor])
    supply = table["v(vdd_core)"]
    if supply[-1] < 0.95 * vdd:
        raise TableError(f"supply reached only {supply[-1]:.3f} V")
    ready = measure.edges(table["time"], supply, 0.9 * vdd, "rise")[0]
    reference = start_time(table["time"], table[resistor], ready, START_TOLERANCE)

    text, expected = headroom_deck(corner)
    (folder / READINGS).unlink(missing_ok=True)
    spice.run(text, folder, "headroom")
    if not (folder / READINGS).is_file():
        raise spice.SimulationError(f"headroom: no {READINGS} written")
    worst, mirror, starve = read_headroom(corner, ((folder / READINGS).read_text(errors="replace"), expected))
    supply, code, coarse, fine = worst.setting.split("_")[:4]

    print(f"settle_ns = {max(settles) * 1e9:.1f}")
    print(f"settle_up_ns = {settles[0] * 1e9:.1f}")
    print(f"settle_down_ns = {settles[1] * 1e9:.1f}")
    print(f"start_us = {reference * 1e6:.3f}")
    print(f"reference_v = {np.mean(table[resistor][-10:]):.4f}")
    print(f"headroom_mv = {worst.margin * 1e3:.1f}")
    print(f"headroom_device = {worst.device}")
    print(f"headroom_vdd = {float(supply[:-1]):.2f}")
    print(f"headroom_range = {int(code[1:])}")
    print(f"headroom_coarse = {int(coarse[1:])}")
    print(f"headroom_fine = {int(fine[1:])}")
    print(f"headroom_mirror_mv = {mirror.margin * 1e3:.1f}")
    print(f"headroom_mirror_device = {mirror.device}")
    print(f"headroom_starve_mv = {starve.margin * 1e3:.1f}")
    print(f"headroom_starve_device = {starve.device}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, TableError, headroom.HeadroomError) as failure:
        print(f"bias failed: {failure}", file=sys.stderr)
        sys.exit(1)
