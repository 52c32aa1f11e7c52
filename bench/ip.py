import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench.lib import measure, rawfile, spice  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF
DELAY_CODE = 8
TRIM_MID = 32
ARM_LEAD = 0.3e-9
PULSE = "xdut.xpulse"

CODE_NETS = [f"c{bit}" for bit in range(5)] + [f"f{bit}" for bit in range(7)]
RANGE_NETS = ["r0", "r1"]
RANGES = 4
RANGE_HELD = 2
TRIM_NETS = [f"t{bit}" for bit in range(6)]
FRACTION_NETS = ["fx0", "fx1"]
DELAY_NETS = [f"d{bit}" for bit in range(5)]
JOHNSON = [f"js{bit}" for bit in range(5)]
PORTS = ["ref_in", *CODE_NETS[:5], *RANGE_NETS, *CODE_NETS[5:], *FRACTION_NETS, *TRIM_NETS, *DELAY_NETS,
         "inj_en", "n10", "rst_n", "ref_clk", "early", "hit", "div", *JOHNSON, "clk_out",
         "vdd_ip", "vss_ip", "vdd_ring", "vss_ring"]

# package, one bond wire and pin a supply
PIN_INDUCTANCE = 1e-9
PIN_RESISTANCE = 0.5
# die supply node, its ideal source's name (none for a ground pin)
SUPPLY_PINS = {"vdd_ip": "vip", "vss_ip": None, "vdd_ring": "vring", "vss_ring": None}
# Each die ground sees the board's ground through its pads and the substrate, an estimate.
# Without it the domains float between pins, and a restart from a saved state threw a die
# ground 0.4 V off within 10 ps; the resistance damps the ground's resonance with its pins.
DIE_CAPACITANCE = 2e-12
DIE_RESISTANCE = 20
# A pin's inductance is drawn as a capacitor whose voltage is its current (CURRENT_SCALE volts
# an ampere), because a saved state holds node voltages alone. A restart that left the
# inductors' currents to the operating point kicked vdd_ring by 25 mV, and nbias took 20 ns
# to recover.
CURRENT_SCALE = 100

# the kit's decoupling cells that the logic's flow placed (flow bench, sim 3f9c85c), 364 pF at
# tt_1v20_25c (35.5 and 17.9 fF a cell)
LOGIC_DECAPS = {"sg13g2_decap_8": 9072, "sg13g2_decap_4": 2362}

# The logic's draw on vdd, a triangle after each reference edge. Its charge is the routed
# logic's power at 100 MHz over the supply and the reference rate, 4.57 mW at the typical
# Liberty (flow bench, CI 6e4a7d3), so 38.1 pC an edge. It starts at ref_clk's edge, which
# follows the source's by the receiver's 70 ps (open-loop run at tt_1v20_25c).
LOGIC_POWER = 4.57e-3
LOGIC_VDD = 1.2
LOGIC_CHARGE = LOGIC_POWER / (LOGIC_VDD * F_REF)
LOGIC_LAG = 70e-12
LOGIC_RISE = 0.1e-9
LOGIC_FALL = 0.3e-9
LOGIC_TOP = 1e-12

# the constant-gm reference's nodes, as .nodeset for runs from the operating point
REFERENCE_NODES = ["xdac.pref", "xdac.nr", "xdac.rs", "xdac.run", "xdac.st"]
RUNS = {}


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def reference_nodes(corner):
    return [f"xdut.xcore.{spice.core_node(corner['netlist'], node)}" for node in REFERENCE_NODES]


def range_codes(range_code):
    """The range select's bits for a range code."""
    if isinstance(range_code, bool) or range_code not in range(RANGES):
        raise spice.SimulationError(f"range {range_code!r}: only 0 to {RANGES - 1}")
    return dict(zip(RANGE_NETS, bits(range_code, 2)))


def corner_range(corner):
    """The range a bench runs at, range 2 until its own search moves it."""
    return range_codes(corner.get("range", RANGE_HELD))


def held_codes(coarse, fine, trim, delay=DELAY_CODE, fraction=(0, 0)):
    values = dict(zip(CODE_NETS, bits(coarse, 5) + bits(fine, 7))) | dict(zip(FRACTION_NETS, fraction))
    values |= dict(zip(TRIM_NETS, bits(trim, len(TRIM_NETS))))
    values |= dict(zip(DELAY_NETS, bits(delay, 5)))
    return values


def package():
    """Each supply pin through its bond wire and package from an ideal source, and the
    logic's decoupling cells on vdd."""
    lines = ["* package, 1 nH and 0.5 ohm a pin"]
    for node, source in SUPPLY_PINS.items():
        board = f"{node}_board"
        if source:
            lines.append(f"{source} {board} 0 {{vdd}}")
        else:
            board = "0"
        current = f"{node}_current"
        lines += [f"rpin_{node} {board} {node}_bond {PIN_RESISTANCE:g}",
                  f"bpin_{node} {node}_bond {node} i=v({current})/{CURRENT_SCALE}",
                  f"bsense_{node} 0 {current} i=v({node}_bond)-v({node})",
                  f"cpin_{node} {current} 0 {PIN_INDUCTANCE / CURRENT_SCALE:g}"]
        if not source:
            lines += [f"cdie_{node} {node} {node}_substrate {DIE_CAPACITANCE:g}",
                      f"rdie_{node} {node}_substrate 0 {DIE_RESISTANCE:g}"]
    lines += ["", "* logic's decoupling cells"]
    lines += [f"x{cell.split('_', 1)[1]} vdd_ip vss_ip {cell} m={count}" for cell, count in LOGIC_DECAPS.items()
              if count]
    return lines


def package_nodes():
    """The package's own nodes, which a saved state carries beside the IP's."""
    nodes = []
    for node, source in SUPPLY_PINS.items():
        nodes += [node, f"{node}_bond", f"{node}_current"] + ([] if source else [f"{node}_substrate"])
    return nodes


def logic_draw(ref_start, period=T_REF):
    """The logic's current on vdd, one triangle after each edge of a running reference.

    ngspice reads a pulse width of 0 as the whole run, so the top is 1 ps wide.
    """
    peak = LOGIC_CHARGE / ((LOGIC_RISE + LOGIC_FALL) / 2 + LOGIC_TOP)
    start = ref_start + 50e-12 + LOGIC_LAG
    return [f"ilogic vdd_ip vss_ip pulse(0 {peak:.6g} {start:.6g} {LOGIC_RISE:.4g} {LOGIC_FALL:.4g} "
            f"{LOGIC_TOP:.4g} {period:.6g})"]


def top(held, ref_start, period=T_REF):
    """The IP on its package, its reference source and its loads. Held inputs come from kit
    tie cells. The logic draws its current only while the reference runs."""
    missing = [net for net in RANGE_NETS if net not in held]
    if missing:
        raise spice.SimulationError(f"the range select {', '.join(missing)} is not held")
    ports = [("tie_hi" if held[net] else "tie_lo") if net in held else net for net in PORTS]
    if ref_start is None:
        source = "vref ref_src 0 0"
    else:
        source = f"vref ref_src 0 pulse(0 {{vdd}} {ref_start:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})"
    lines = [
        *package(),
        *([] if ref_start is None else logic_draw(ref_start, period)),
        "",
        "* the bench's cells stand for the logic on the die, so they sit on its ground",
        "vbench vdd_bench vss_ip {vdd}",
        "",
        "* reference through 50 ohm, 100 ps edges",
        source,
        "rref ref_src ref_in 50",
        "cref ref_in 0 20f",
        "",
        "xdut " + " ".join(ports) + " ascilo",
        "xtie_hi tie_hi vdd_bench vss_ip sg13g2_tiehi",
        "xtie_lo tie_lo vdd_bench vss_ip sg13g2_tielo",
        "",
        "* clock spine input and logic loads",
        "xspine spine clk_out vdd_bench vss_ip sg13g2_inv_16",
        "cspine clk_out vss_ip 60f",
        "xdivload div_n div vdd_bench vss_ip sg13g2_inv_1",
        "xearlyload early_n early vdd_bench vss_ip sg13g2_inv_1",
        "xhitload hit_n hit vdd_bench vss_ip sg13g2_inv_1",
    ]
    lines += [f"xjsload{bit} js_n{bit} {net} vdd_bench vss_ip sg13g2_inv_1" for bit, net in enumerate(JOHNSON)]
    return lines


def temperature_line(temperature):
    """A temperature in place of the corner's, whose .temp comes earlier in the deck."""
    return [] if temperature is None else [f".temp {temperature:g}"]


def start_state(state, vdd, nodeset=False):
    """Node voltages from an earlier run, or a fixed state of the ring alone.

    A state taken at the end of a settled run restarts the IP exactly there. With only the
    bias nodes set, the ring's first cycles kick nbias and pbias by a few millivolts and they
    take about 15 ns to recover, so every node is set.
    """
    ring = f".ic v(xdut.ph0)=0 v(xdut.ph1)={vdd:.4g} v(xdut.ph2)=0"
    if not state:
        return [ring]
    keyword = ".nodeset" if nodeset else ".ic"
    items = [f"v({node})={value:.6g}" for node, value in state.items()]
    lines = [f"{keyword} " + " ".join(items[start:start + 16]) for start in range(0, len(items), 16)]
    if nodeset:
        lines.append(ring)
    return lines


def ip_deck(corner, name, body, control):
    """The bench's deck around body, with the run settings ahead of the given control lines."""
    return spice.deck(
        f"ascilo bench, {name}",
        "\n".join(body + [
            "",
            ".control",
            "set num_threads=1",
            # ngspice cuts trtol from 7 to 1 once a d_cosim device is present, which adds
            # about a third more time points; the step limit bounds the error instead
            "set xtrtol=7",
            "option method=trap",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=9",
            *control,
            ".endc",
        ]),
        corner,
        includes=["spice/ring_core.sp", "spice/ascilo.sp"],
    )


def transient(corner, folder, name, body, stop, step, probes, snapshot=False):
    """One run and its log; with snapshot, also every node voltage of the IP at its last time point."""
    keep = ["save all"] if snapshot else ["save " + " ".join(probes)]
    write = ["set filetype=binary", f"write {name}.raw"] if snapshot else []
    text = ip_deck(corner, name, body, [
        *keep,
        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        f"wrdata {name}.txt " + " ".join(probes),
        *write,
        "rusage tranpoints traniter trantime",
    ])
    started = time.monotonic()
    output = spice.run(text, folder, name)
    found = re.findall(r"Transient timepoints\s*=\s*(\d+)", output)
    if not found:
        raise spice.SimulationError(f"{name}: no time point count in the log")
    RUNS[name] = {"seconds": time.monotonic() - started, "timepoints": int(found[-1])}
    table = spice.read_table(folder / f"{name}.txt", ["time", *probes])
    table["log"] = output
    if snapshot:
        table["state"] = last_state(folder / f"{name}.raw")
    return table


def last_state(path):
    """Voltages of the IP's own nodes and its package's at the last time point of a raw file,
    which is removed."""
    try:
        _, vectors = rawfile.read(path)
    except rawfile.RawError as failure:
        raise spice.SimulationError(str(failure)) from None
    path.unlink()
    state = {}
    package = set(package_nodes())
    for name, values in vectors.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if (node.startswith("xdut.") and "#" not in node) or node in package:
            state[node] = float(values[-1])
    if "xdut.nbias" not in state:
        raise spice.SimulationError(f"{path}: no node voltages of the IP")
    return state


def open_loop(corner, folder, name, codes, stop, step, state=None, nodeset=True, ref_start=None, extra=(),
              snapshot=False, temperature=None):
    """The IP with injection held off, at the corner's temperature or the one given."""
    held = codes | {"inj_en": 0, "rst_n": 1, "n10": corner["n10"]} | corner_range(corner)
    body = top(held, ref_start) + start_state(state, corner["vdd"], nodeset) + temperature_line(temperature)
    probes = ["v(clk_out)", "v(xdut.inj)", "v(xdut.own)", "v(xdut.edge)", "v(early)", "v(hit)", *extra]
    return transient(corner, folder, name, body, stop, step, probes, snapshot)


def sense_decision(table, level):
    """The sense flop's decision at the end of a run."""
    return int(table["v(early)"][-1] > level), int(table["v(hit)"][-1] > level)


def fall_times(table, net, level):
    return measure.edges(table["time"], table[net], level, "fall")
