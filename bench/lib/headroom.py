"""Saturation margin of bias devices from ngspice's operating-point quantities.

A reading is one device at one operating point, as the deck prints it:

    headroom SETTING DEVICE VDS VDSAT IDS

with VDS and VDSAT in volts and IDS in amperes, all as the PSP model gives them for the
device's own type (positive for a PMOS that conducts from source to drain). The margin is
VDS - VDSAT. A device that carries less than IDLE has no saturation to keep (the DAC's dump
mirror with every unit steered to the output), so it sets no margin.
"""

import math
import re
from dataclasses import dataclass

TAG = "headroom"
IDLE = 1e-8
LINE = re.compile(rf"^\s*{TAG}\s+(.*)$", re.M)


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    setting: str
    device: str
    vds: float
    vdsat: float
    ids: float

    @property
    def margin(self):
        return self.vds - self.vdsat


def _number(text, what, line):
    try:
        value = float(text)
    except ValueError:
        raise HeadroomError(f"{what} is not a number in {line!r}") from None
    if not math.isfinite(value):
        raise HeadroomError(f"{what} is not finite in {line!r}")
    return value


def readings(text):
    """Every reading printed in a log, in order; a garbled reading raises."""
    found = []
    for match in LINE.finditer(text):
        line = match.group(0).strip()
        words = match.group(1).split()
        if len(words) != 5:
            raise HeadroomError(f"expected setting, device, vds, vdsat and ids in {line!r}")
        setting, device = words[:2]
        vds, vdsat, ids = (_number(word, what, line) for word, what in zip(words[2:], ("vds", "vdsat", "ids")))
        if vdsat <= 0:
            raise HeadroomError(f"vdsat must be positive in {line!r}")
        found.append(Reading(setting, device, vds, vdsat, ids))
    return found


def least(found, expected):
    """The conducting reading with the least margin, once every expected (setting, device) pair
    is present exactly once and nothing else is."""
    expected = list(expected)
    if not expected:
        raise HeadroomError("no readings expected")
    if len(set(expected)) != len(expected):
        raise HeadroomError("a (setting, device) pair is expected twice")
    counts = {}
    for reading in found:
        key = (reading.setting, reading.device)
        counts[key] = counts.get(key, 0) + 1
    missing = [key for key in expected if key not in counts]
    if missing:
        raise HeadroomError(f"{len(missing)} readings missing, first {missing[0]}")
    extra = [key for key in counts if key not in set(expected)]
    if extra:
        raise HeadroomError(f"{len(extra)} readings not expected, first {extra[0]}")
    repeated = [key for key, count in counts.items() if count > 1]
    if repeated:
        raise HeadroomError(f"reading {repeated[0]} printed {counts[repeated[0]]} times")
    conducting = [reading for reading in found if abs(reading.ids) >= IDLE]
    if not conducting:
        raise HeadroomError("no reading carries current")
    return min(conducting, key=lambda reading: reading.margin)


def least_among(found, devices):
    """The conducting reading with the least margin among the named devices."""
    chosen = [reading for reading in found if reading.device in set(devices) and abs(reading.ids) >= IDLE]
    if not chosen:
        raise HeadroomError("no conducting reading among the named devices")
    return min(chosen, key=lambda reading: reading.margin)
