import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's SG13_dev library
from merge_fingers import number  # noqa: E402

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "topm1": (126, 0), "m5_pin": (67, 2), "m5_text": (67, 25),
}

BLOCKS = {"xring": "spice/ring.sp", "xdac": "spice/coarse_dac.sp", "xfine": "spice/fine_bank.sp"}
PORTS = ("win edge c0 c1 c2 c3 c4 r0 r1 f0 f1 f2 f3 f4 f5 f6 fx0 fx1 t0 t1 t2 t3 t4 t5 "
         "nbias inj own ph0 ph1 ph2 divider_clock vdd_ring vss_ring").split()
POWER = ("vdd_ring", "vss_ring")
VDD, VSS = POWER

# The ring's nodes get the trunks next to the rows, so that their tracks stay short, and
# room on both sides of their tracks and trunks, since coupling between two of them
# slows the ring twice over.
RING = ("ph2", "ph1", "ph0", "xring_rep")
NEAR = RING + ("nbias", "xring_pbias")
MATCHED = ("ph0", "xring_rep")
RING_SPACE = 1.5

# The divider's clock buffer and its dummy have both stages side by side in the ring's rows, and
# the node between the stages joins its two rows by a Metal5 riser right of its devices rather
# than by a trunk. The first stage is small, to keep ph0's load light, and cannot swing a route
# out to the trunks and back to a second stage in other rows, about 140 fF.
LOCAL = ("xring_clockb", "xring_dummyb")
LOCAL_REACH = 0.8

# pitches in um
GRID = 0.005
RISER = 0.6
RING_RISER = 1.2
TRACK = 0.7
TRUNK = 0.4
POWER_TRUNK = 2.0
TRUNK_SPACE = 0.5
GAP = 0.6
TAP_EVERY = 18.0
PIECE_WIDTH = 14.0
RSIL_SEGMENTS = 8
RSIL_PITCH = 1.2
RPPD_PITCH = 1.8
# supply decoupling: room around each MIM tile, the strap zone under the array, the vdd_ring pad's reach
MIM_MARGIN = 1.0
MIM_STRAP = 9.0
MIM_PAD = 13.0

# Rows from the bottom up: pmos ("p"), nmos ("n") or resistors ("r"). An entry is a device of
# the schematic as block/name, with ":fingers" to fold a wide device, or a dummy as
# dummy_KIND:W:L, whose terminals all go to its rail.
ROWS = [
    # fine bank drivers
    ("n", ["xfine/xmi0n", "xfine/xmo0n", "xfine/xmix0n", "xfine/xmox0n", "xfine/xmix1n", "xfine/xmox1n",
           "xfine/xmi1n", "xfine/xmo1n", "xfine/xmi2n", "xfine/xmo2n", "xfine/xmi3n", "xfine/xmo3n",
           "xfine/xmi4n", "xfine/xmo4n", "xfine/xmi5n", "xfine/xmo5n", "xfine/xmi6n", "xfine/xmo6n"]),
    ("p", ["xfine/xmi0p", "xfine/xmo0p", "xfine/xmix0p", "xfine/xmox0p", "xfine/xmix1p", "xfine/xmox1p",
           "xfine/xmi1p", "xfine/xmo1p", "xfine/xmi2p", "xfine/xmo2p", "xfine/xmi3p", "xfine/xmo3p",
           "xfine/xmi4p", "xfine/xmo4p", "xfine/xmi5p", "xfine/xmo5p", "xfine/xmi6p", "xfine/xmo6p"]),

    # fine bank units on ph2
    ("n", ["dummy_n:0.15:0.15", "xfine/xmu02", "xfine/xmux02", "xfine/xmux12", "xfine/xmu12",
           "xfine/xmu22", "xfine/xmu32", "xfine/xmu42", "xfine/xmu52", "xfine/xmu62", "dummy_n:0.15:0.15"]),
    # ring stages, then the injection stage and its replica side by side, each with its sense buffer's
    # first stage and the divider's clock buffer or its dummy; the clock buffer sits past the
    # replica's stage-1 copy, so that the tracks of ph0 and rep reach equally far from the trunks
    ("n", ["xring/xmn1s:2", "xring/xmn1", "xring/xmn2s:2", "xring/xmn2",
           "xring/xmn0s:2", "xring/xmn0", "xring/xbinj1n", "xring/xmniw", "xring/xmnie", "xring/xmnis",
           "xring/xmrn0s:2", "xring/xmrn0", "xring/xbown1n", "xring/xbdum1n", "xring/xbdum2n", "xring/xmrnw",
           "xring/xmrne", "xring/xmrns", "xring/xmrn1s:2", "xring/xmrn1", "xring/xbclk1n", "xring/xbclk2n",
           "xring/xmrl2n",
           "xring/xmbn:2", "xring/xmbn2", "xring/xmbn3", "xring/xmwn", "xring/xmcn"]),
    ("p", ["xring/xmp1s:4", "xring/xmp1:2", "xring/xmp2s:4", "xring/xmp2:2",
           "xring/xmp0s:4", "xring/xmp0:2", "xring/xbinj1p", "xring/xmpiw", "xring/xmpie", "xring/xmpis",
           "xring/xmr0s:4", "xring/xmr0:2", "xring/xbown1p", "xring/xbdum1p", "xring/xbdum2p", "xring/xmriw",
           "xring/xmrie", "xring/xmris", "xring/xmr1s:4", "xring/xmr1:2", "xring/xbclk1p", "xring/xbclk2p",
           "xring/xmrl2p:2",
           "xring/xmbp:2", "xring/xmbp2", "xring/xmbp3", "xring/xmwp", "xring/xmcp",
           "xring/xmcap_p:4"]),

    # the trim's copy on ph0 and the replica's trim, a row each, drawn alike
    ("n", ["xring/xmcu0", "xring/xmcu1", "xring/xmcu2", "xring/xmcu3", "xring/xmcu4", "xring/xmcu5"]),
    ("n", ["xring/xmtu0", "xring/xmtu1", "xring/xmtu2", "xring/xmtu3", "xring/xmtu4", "xring/xmtu5"]),

    # second buffer stages and trim drivers
    ("n", ["xring/xbinj2n", "xring/xbown2n",
           "xring/xmt0n", "xring/xms0n", "xring/xmt1n", "xring/xms1n", "xring/xmt2n", "xring/xms2n",
           "xring/xmt3n", "xring/xms3n", "xring/xmt4n", "xring/xms4n", "xring/xmt5n", "xring/xms5n",
           "xring/xmchn", "xring/xmcln"]),
    ("p", ["xring/xbinj2p", "xring/xbown2p",
           "xring/xmt0p", "xring/xms0p", "xring/xmt1p", "xring/xms1p", "xring/xmt2p", "xring/xms2p",
           "xring/xmt3p", "xring/xms3p", "xring/xmt4p", "xring/xms4p", "xring/xmt5p", "xring/xms5p",
           "xring/xmchp", "xring/xmclp"]),

    # dac switches, units, reference and its resistors
    ("p", ["xdac/xmw5", "xdac/xmw0", "xdac/xmd0", "xdac/xmw1", "xdac/xmd1", "xdac/xmw2", "xdac/xmd2",
           "xdac/xmw3", "xdac/xmd3", "xdac/xmw4", "xdac/xmd4"]),
    ("p", ["dummy_p:2:2", "xdac/xmu5[0:12]", "xdac/xmu0", "xdac/xmu1", "xdac/xmu2", "xdac/xmu3",
           "xdac/xmu4", "dummy_p:2:2"]),
    ("p", ["dummy_p:2:2", "xdac/xmu5[12:43]", "dummy_p:2:2"]),
    ("p", ["xdac/xmr3[0:48]"]),
    ("p", ["xdac/xmr3[48:96]"]),
    ("p", ["xdac/xmr4[0:48]"]),
    ("p", ["xdac/xmr4[48:96]"]),
    ("p", ["xdac/xms1", "xdac/xms3",
           "xdac/xmi0p", "xdac/xmj0p", "xdac/xmi1p", "xdac/xmj1p", "xdac/xmi2p", "xdac/xmj2p",
           "xdac/xmi3p", "xdac/xmj3p", "xdac/xmi4p", "xdac/xmj4p", "xdac/xmr0p", "xdac/xmr1p"]),
    ("n", ["xdac/xmr1", "xdac/xmr2", "xdac/xms2", "xdac/xms4", "xdac/xms5",
           "xdac/xmi0n", "xdac/xmj0n", "xdac/xmi1n", "xdac/xmj1n", "xdac/xmi2n", "xdac/xmj2n",
           "xdac/xmi3n", "xdac/xmj3n", "xdac/xmi4n", "xdac/xmj4n", "xdac/xmr0n", "xdac/xmr1n",
           "xdac/xmm:2", "xdac/xmg", "xdac/xmm0:2", "xdac/xmg0", "xdac/xmm1:2", "xdac/xmg1",
           "xdac/xmdm:2", "xdac/xmdg"]),
    ("r", ["xring/xccap_n", "xdac/xrs[0:12]", "xdac/xrt[0:6]"]),
    ("r", ["xdac/xrs[12:24]", "xdac/xrt[6:12]"]),
]


def um(value):
    return int(round(value * 1000))


def kit_device(line, nets, where):
    words = [word for word in line.split() if "=" not in word]
    params = dict(word.split("=") for word in line.split() if "=" in word)
    return {
        "model": words[-1],
        "nets": [nets(net) for net in words[1:-1]],
        "w": number(params.get("w", "0"), f"{where}: {words[0]}") * 1e6,
        "l": number(params.get("l", "0"), f"{where}: {words[0]}") * 1e6,
        "ng": int(params.get("ng", "1")),
        "m": int(params.get("m", "1")),
    }


def read_devices():
    """Kit devices of the three blocks and of the core itself, their nets named as in ring_core."""
    devices = {}
    for raw in (ROOT / "spice/ring_core.sp").read_text().lower().splitlines():
        line = raw.split(";")[0].strip()
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        if words[0] not in BLOCKS:
            devices[words[0]] = kit_device(line, lambda net: net, "spice/ring_core.sp")
            continue
        instance, outer, block = words[0], words[1:-1], words[-1]
        text = (ROOT / BLOCKS[instance]).read_text().lower()
        header = re.search(rf"^\.subckt {block} (.*)$", text, re.M).group(1).split()
        mapping = dict(zip(header, outer))
        for raw_inner in text.splitlines():
            inner = raw_inner.split(";")[0].strip()
            if inner.startswith("x"):
                name = inner.split()[0]
                devices[f"{instance}/{name}"] = kit_device(
                    inner, lambda net: mapping.get(net, f"{instance}_{net}"), BLOCKS[instance])
    return devices


class Terminal:
    def __init__(self, net, x, y, layer="m3"):
        self.net, self.x, self.y, self.layer = net, x, y, layer


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring_core")
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYER.items()}
        self.variants = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, net, x, y):
        self.top.shapes(self.layers["m5_text"]).insert(db.Text(net, db.Trans(um(x), um(y))))
        self.top.shapes(self.layers["m5_pin"]).insert(db.Box(um(x - 0.2), um(y - 0.2), um(x + 0.2), um(y + 0.2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))

    def boxes(self, cell, layer):
        index = self.layout.find_layer(*LAYER[layer])
        found = set()
        for shape in cell.each_shape(index):
            if shape.is_box():
                box = shape.box
                found.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        return sorted(found)

    def m1_to_m2(self, x, y, upward):
        """Via1 from a Metal1 wire, on a Metal2 pad long enough for its area."""
        self.square("m1", x, y, 0.29)
        self.square("via1", x, y, 0.19)
        if upward:
            self.box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.355)
        else:
            self.box("m2", x - 0.145, y - 0.355, x + 0.145, y + 0.145)

    def m2_to_m3(self, x, y):
        self.square("via2", x, y, 0.19)


def pieces(entry, devices):
    """The PCells of one row entry: (kind, model, finger width, l, fingers, (d, g, s)) or passives."""
    entry, _, part = entry.partition("[")
    if part:
        first, last = (int(bound) for bound in part.rstrip("]").split(":"))
        return unit_slice(pieces(entry, devices), first, last)
    name, _, fold = entry.partition(":")
    if name.startswith("dummy_"):
        kind = name[-1]
        width, length = (float(part) for part in fold.split(":"))
        rail = VSS if kind == "n" else VDD
        return [("mos", kind, width, length, 1, (rail, rail, rail))]
    device = devices[name]
    model, nets = device["model"], device["nets"]
    if model == "cap_cmim":
        return [("cmim", device["w"], device["l"], nets[:2])]
    if model in ("rppd", "rsil"):
        return [(model, device["w"], device["l"], nets[:2])] * device["m"]
    per_device = int(fold) if fold else device["ng"]
    finger = device["w"] / per_device
    total = per_device * device["m"]
    kind = "p" if model.endswith("pmos") else "n"
    nets = tuple(device["nets"][:3])
    most = max(1, int(PIECE_WIDTH / (device["l"] + 0.45)))
    split = [most] * (total // most) + ([total % most] if total % most else [])
    return [("mos", kind, finger, device["l"], count, nets) for count in split]


def unit_slice(found, first, last):
    """Fingers or copies first to last of a device, so that a large one can span rows."""
    if found[0][0] != "mos":
        return found[first:last]
    _, kind, finger, length, _, nets = found[0]
    total = sum(piece[4] for piece in found)
    if not 0 <= first < last <= total:
        raise ValueError(f"fingers {first} to {last} of {total}")
    most = max(piece[4] for piece in found)
    count = last - first
    split = [most] * (count // most) + ([count % most] if count % most else [])
    return [("mos", kind, finger, length, size, nets) for size in split]


def draw_mos(drawing, piece, x, y):
    """A transistor with its gate bar above, source bar below and drain strap across the middle."""
    _, kind, finger, length, count, (drain, gate, source) = piece
    cell = drawing.pcell("pmos" if kind == "p" else "nmos",
                         w=f"{finger * count:.3f}u", l=f"{length:.3f}u", ng=str(count))
    origin = x + 0.35
    drawing.place(cell, origin, y)
    columns = [(left + origin, bottom + y, right + origin, top + y)
               for left, bottom, right, top in drawing.boxes(cell, "m1")]
    gates = [(left + origin, top + y, right + origin) for left, _, right, top in drawing.boxes(cell, "poly")]
    height = max(top for _, _, _, top in drawing.boxes(cell, "activ"))
    right_edge = max(right for _, _, right, _ in drawing.boxes(cell, "activ")) + origin
    pitch = RING_RISER if {drain, gate, source} & set(RING) else RISER
    riser_gate, riser_source, riser_drain = (origin + 0.15 + index * pitch for index in range(3))

    # gate bar
    poly_top = max(top for _, top, _ in gates)
    centres = [(left + right) / 2 for left, _, right in gates]
    drawing.box("poly", min(min(left for left, _, _ in gates), centres[0] - 0.15), poly_top,
                max(max(right for _, _, right in gates), centres[-1] + 0.15), poly_top + 0.40)
    for centre in centres:
        drawing.square("cont", centre, poly_top + 0.20, 0.16)
    gate_y = poly_top + 0.28
    drawing.box("m1", min(centres[0] - 0.13, riser_gate - 0.145), poly_top + 0.12,
                max(centres[-1] + 0.13, riser_gate + 0.145), poly_top + 0.44)
    drawing.m1_to_m2(riser_gate, gate_y, upward=True)
    drawing.m2_to_m3(riser_gate, gate_y)

    # source bar
    source_y = y - 0.5
    sources = columns[0::2]
    for left, bottom, right, _ in sources:
        drawing.box("m1", left, source_y, right, bottom + 0.05)
    drawing.box("m1", min(sources[0][0], riser_source - 0.145), y - 0.62,
                max(sources[-1][2], riser_source + 0.145), y - 0.38)
    drawing.m1_to_m2(riser_source, source_y, upward=False)
    drawing.m2_to_m3(riser_source, source_y)

    # drain strap
    # A device 0.665 um wide puts its middle off the 5 nm grid, so the strap snaps to it.
    drain_y = round((y + height / 2) / GRID) * GRID
    drains = [(left + right) / 2 for left, _, right, _ in columns[1::2]]
    for centre in drains:
        drawing.square("m1", centre, drain_y, 0.33)
        drawing.square("via1", centre, drain_y, 0.19)
    drawing.box("m2", min(drains[0], riser_drain) - 0.145, drain_y - 0.15,
                max(drains[-1], riser_drain) + 0.145, drain_y + 0.15)
    drawing.m2_to_m3(riser_drain, drain_y)

    terminals = [Terminal(gate, riser_gate, gate_y), Terminal(source, riser_source, source_y),
                 Terminal(drain, riser_drain, drain_y)]
    return terminals, max(right_edge, riser_drain + 0.145) + 0.35, poly_top + 0.64 - y, -0.86, height


def draw_tap(drawing, kind, x, y):
    if kind == "p":
        cell = drawing.pcell("ntap1", w="1u", l="0.78u")
        centre_x, width, net = x + 0.5 + 0.3, 1.0, VDD
    else:
        cell = drawing.pcell("ptap1", w="0.78u", l="0.78u")
        centre_x, width, net = x + 0.39 + 0.3, 0.78, VSS
    drawing.place(cell, x + 0.3, y)
    drawing.m1_to_m2(centre_x, y + 0.39, upward=True)
    drawing.m2_to_m3(centre_x, y + 0.39)
    return Terminal(net, centre_x, y + 0.39), x + 0.3 + width + 0.3


def draw_rppd(drawing, piece, x, y):
    _, width, length, (first, second) = piece
    cell = drawing.pcell("rppd", w=f"{width:.3f}u", l=f"{length:.3f}u")
    origin_x, origin_y = x + 0.2, y + 0.45
    drawing.place(cell, origin_x, origin_y)
    heads = drawing.boxes(cell, "m1")
    low, high = heads[0], heads[-1]
    riser_low, riser_high = origin_x + 0.25, origin_x + 0.25 + RISER
    low_y = origin_y + (low[1] + low[3]) / 2
    high_y = origin_y + (high[1] + high[3]) / 2
    drawing.box("m1", origin_x + high[0], origin_y + high[1], riser_high + 0.145, origin_y + high[3])
    drawing.m1_to_m2(riser_low, low_y, upward=False)
    drawing.m2_to_m3(riser_low, low_y)
    drawing.m1_to_m2(riser_high, high_y, upward=True)
    drawing.m2_to_m3(riser_high, high_y)
    top = origin_y + high[3] + 0.4 - y
    return [Terminal(first, riser_low, low_y), Terminal(second, riser_high, high_y)], x + RPPD_PITCH, top, 0.0, 0.0


def draw_rsil(drawing, piece, x, y):
    """One copy as segments in series, joined head to head on Metal1."""
    _, width, length, (first, second) = piece
    cell = drawing.pcell("rsil", w=f"{width:.3f}u", l=f"{length / RSIL_SEGMENTS:.3f}u")
    heads = drawing.boxes(cell, "m1")
    low, high = heads[0], heads[-1]
    origin_y = y + 0.45
    origins = [x + 0.2 + index * RSIL_PITCH for index in range(RSIL_SEGMENTS)]
    for origin in origins:
        drawing.place(cell, origin, origin_y)
    for index in range(RSIL_SEGMENTS - 1):
        head = high if index % 2 == 0 else low
        drawing.box("m1", origins[index] + head[0], origin_y + head[1],
                    origins[index + 1] + head[2], origin_y + head[3])
    low_y = origin_y + (low[1] + low[3]) / 2
    ends = [origins[0] + 0.25, origins[-1] + 0.25]
    for end in ends:
        drawing.m1_to_m2(end, low_y, upward=False)
        drawing.m2_to_m3(end, low_y)
    top = origin_y + high[3] + 0.4 - y
    right = origins[-1] + RSIL_PITCH + 0.2
    return [Terminal(first, ends[0], low_y), Terminal(second, ends[1], low_y)], right, top, 0.0, 0.0


def draw_cmim(drawing, piece, x, y):
    """A MIM capacitor whose top plate rises on TopMetal1 and bottom plate on Metal5."""
    _, width, length, (top_net, bottom_net) = piece
    cell = drawing.pcell("cmim", w=f"{width:.3f}u", l=f"{length:.3f}u")
    origin_x, origin_y = x + 0.8, y + 0.8
    drawing.place(cell, origin_x, origin_y)
    top = origin_y + length + 0.6
    terminals = [Terminal(bottom_net, origin_x + 1.0, top - 0.3, "m5"),
                 Terminal(top_net, origin_x + width / 2, origin_y + length - 1.0, "topm1")]
    return terminals, origin_x + width + 0.6, top - y, 0.0, 0.0


DRAW = {"mos": draw_mos, "rppd": draw_rppd, "rsil": draw_rsil, "cmim": draw_cmim}


def place_rows(drawing, devices):
    rows, y = [], 0.0
    shared = 0
    for kind, entries in ROWS:
        terminals, x, top, bottom, activ = [], 0.0, 0.0, -0.86, 0.0
        next_tap = 0.0
        for entry in entries:
            for piece in pieces(entry, devices):
                if kind in "np" and x >= next_tap:
                    terminal, x = draw_tap(drawing, kind, x, y)
                    terminals.append(terminal)
                    next_tap = x + TAP_EVERY
                found, right, piece_top, piece_bottom, height = DRAW[piece[0]](drawing, piece, x, y)
                terminals += found
                x = right + GAP
                top, bottom, activ = max(top, piece_top), min(bottom, piece_bottom), max(activ, height)
        if kind in "np":
            terminal, x = draw_tap(drawing, kind, x, y)
            terminals.append(terminal)
        if kind == "p":
            drawing.box("nwell", -1.4, y - 1.6, x + 1.4, y + max(activ + 0.6, 2.4))

        # one track a net in the channel above the row
        channel = y + top + 0.6
        tracks, level = {}, channel + 0.3
        # ph0 and rep trade places from one row that holds both to the next, so that their
        # risers come out equally long
        nets = list(dict.fromkeys(terminal.net for terminal in terminals))
        order = list(RING)
        if set(MATCHED) <= set(nets):
            if shared % 2:
                order = [net for net in RING if net not in MATCHED] + list(reversed(MATCHED))
            shared += 1
        for net in sorted(nets, key=lambda net: order.index(net) if net in order else len(order)):
            spare = RING_SPACE if net in RING else 0.0
            tracks[net] = level + spare
            level += TRACK + 2 * spare
        rows.append({"terminals": terminals, "tracks": tracks, "right": x})
        y = level + 0.6 + 1.0
    return rows, y


def connect(drawing, rows):
    """Risers up to the row's tracks, tracks out to the trunks on the left, ports labelled on the trunks."""
    counts = {}
    for row in rows:
        for net in row["tracks"]:
            counts[net] = counts.get(net, 0) + 1
    trunk_nets = [net for net in NEAR if net in counts]
    trunk_nets += [net for net in PORTS if net in counts and net not in NEAR]
    trunk_nets += sorted(net for net, count in counts.items()
                         if count > 1 and net not in trunk_nets and net not in LOCAL)
    trunks, x = {}, -1.0
    for net in trunk_nets:
        width = POWER_TRUNK if net in POWER else TRUNK
        spare = RING_SPACE if net in RING else 0.0
        x -= width / 2 + spare
        trunks[net] = (x, width)
        x -= width / 2 + TRUNK_SPACE + spare
    risers = {net: max(terminal.x for row in rows for terminal in row["terminals"] if terminal.net == net)
              + LOCAL_REACH for net in LOCAL if net in counts}

    for row in rows:
        spans = {}
        for terminal in row["terminals"]:
            track = row["tracks"][terminal.net]
            if terminal.layer == "m3":
                drawing.box("m3", terminal.x - 0.145, terminal.y - 0.145, terminal.x + 0.145, track + 0.145)
                drawing.square("via3", terminal.x, track, 0.19)
            elif terminal.layer == "m5":
                drawing.box("m5", terminal.x - 0.4, terminal.y, terminal.x + 0.4, track + 0.4)
                drawing.square("via4", terminal.x, track, 0.19)
            else:
                drawing.box("topm1", terminal.x - 0.9, terminal.y, terminal.x + 0.9, track + 0.9)
                drawing.square("topvia1", terminal.x, track, 0.42)
                drawing.square("m5", terminal.x, track, 0.7)
                drawing.square("via4", terminal.x, track, 0.19)
            low, high = spans.get(terminal.net, (terminal.x, terminal.x))
            spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
        for net, track in row["tracks"].items():
            low, high = spans[net]
            if net in trunks:
                low = min(low, trunks[net][0])
            if net in risers:
                high = max(high, risers[net])
            half = 0.1 if net in RING else 0.15
            drawing.box("m4", low - 0.3, track - half, high + 0.3, track + half)

    for net, (x, width) in trunks.items():
        levels = [row["tracks"][net] for row in rows if net in row["tracks"]]
        for level in levels:
            drawing.square("via4", x, level, 0.19)
        drawing.box("m5", x - width / 2, min(levels) - 0.3, x + width / 2, max(levels) + 0.3)
        if net in PORTS:
            drawing.label(net, x, max(levels))

    # local risers
    for net, x in risers.items():
        levels = [row["tracks"][net] for row in rows if net in row["tracks"]]
        for level in levels:
            drawing.square("via4", x, level, 0.19)
        drawing.box("m5", x - TRUNK / 2, min(levels) - 0.3, x + TRUNK / 2, max(levels) + 0.3)
    return trunks


def draw_decoupling(drawing, device, rows, trunks, core_top):
    """The supply's MIM tiles in an array above the rows, bottom plates on one Metal5 sheet
    joined to the vss_ring trunk, top plates on one TopMetal1 sheet that comes down to the
    vdd_ring trunk through a field of TopVia1."""
    if device["model"] != "cap_cmim" or device["nets"][:2] != list(POWER):
        raise ValueError(f"decoupling: expected cap_cmim from {VDD} to {VSS}, found {device}")
    width, length, tiles = device["w"], device["l"], device["m"]
    cell = drawing.pcell("cmim", w=f"{width:.3f}u", l=f"{length:.3f}u")
    vdd_x, vss_x = trunks[VDD][0], trunks[VSS][0]
    vdd_end, vss_end = (max(row["tracks"][net] for row in rows if net in row["tracks"]) for net in POWER)
    core_right = max(row["right"] for row in rows)
    left = min(x - trunk_width / 2 for x, trunk_width in trunks.values())
    pitch_x, pitch_y = width + 2 * MIM_MARGIN, length + 2 * MIM_MARGIN
    columns = max(1, int((core_right - left) // pitch_x))
    base = core_top + MIM_STRAP

    # tiles, each row's plates merged into sheets
    for index in range(tiles):
        column, row = index % columns, index // columns
        drawing.place(cell, left + column * pitch_x + MIM_MARGIN, base + row * pitch_y + MIM_MARGIN)
    for row in range(-(-tiles // columns)):
        count = min(columns, tiles - row * columns)
        bottom = base + row * pitch_y
        for layer in ("m5", "topm1"):
            drawing.box(layer, left, bottom, left + count * pitch_x, bottom + pitch_y)

    # vss_ring: its trunk runs on into the bottom sheet, widened to the left below it
    drawing.box("m5", vss_x - 1.0, vss_end, vss_x + 1.0, base)
    drawing.box("m5", left, core_top + 1.0, vss_x + 1.0, base)

    # vdd_ring: a pad on its trunk under a field of TopVia1, and a TopMetal1 strap up to the top sheet
    pad = (vdd_x - 1.0, core_top + 1.0, vdd_x + MIM_PAD, base - 2.0)
    drawing.box("m5", vdd_x - 1.0, vdd_end, vdd_x + 1.0, pad[1])
    drawing.box("m5", *pad)
    drawing.box("topm1", pad[0], pad[1], pad[2], base + 1.0)
    pitch = 0.84
    x = pad[0] + 0.6 + 0.21
    while x + 0.21 + 0.6 <= pad[2]:
        y = pad[1] + 0.6 + 0.21
        while y + 0.21 + 0.6 <= pad[3]:
            drawing.square("topvia1", x, y, 0.42)
            y += pitch
        x += pitch


def render(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1100, 820)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: ring_core.py OUT.gds [PNG]")
    gds = Path(sys.argv[1])
    drawing = Drawing()
    devices = read_devices()
    rows, top = place_rows(drawing, devices)
    trunks = connect(drawing, rows)
    draw_decoupling(drawing, devices["xmim"], rows, trunks, top)
    gds.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(gds))
    if len(sys.argv) == 3:
        render(gds, sys.argv[2])


if __name__ == "__main__":
    main()
