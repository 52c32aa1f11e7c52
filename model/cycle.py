"""Cycle model of the analog blocks, one step a reference cycle.

A plant is one JSON-serialisable dict:

=================  ==========================================================
run                the run that the band table came from
f_ref_hz           reference frequency
band_low_hz        32 frequencies at fine code 0, one a coarse code
band_high_hz       32 frequencies at fine code 127
range_scale        the DAC's unit current in each of the four ranges, as a
                   share of range 2's (optional, default 0.7, 0.85, 1.0,
                   1.2); the bands are those of range 2
beta               share of the phase error that one injection removes
hold_ps            largest correction of one injection (the hold range)
reach_ps           largest phase error at which injection acts (a hit)
sense_offset_ps    offset of the sense chain at trim code 32, in picoseconds
                   of correction (the sign reads correction + offset)
trim_step_ps       shift of the decision a trim code, a higher code reads
                   earlier (more early signs)
noise_ps_rms       ring phase noise, Gaussian, added once a reference cycle
sense_noise_ps_rms decision noise of the sense flop (optional, default 0)
skip_sign          sign read on a cycle whose window was held off: 1 early,
                   -1 late, 0 the sign of a draw of the noise generator
                   (optional, default 0)
seed               seed of the noise generator
=================  ==========================================================

The ring phase theta counts ring cycles. The injected edge sits at integer
theta, so the phase error at a reference edge is (theta - round(theta)) ring
periods, positive when the ring is ahead. The divider's Johnson state changes
half a ring period away from it, so a correction never moves the state back.

The ring's frequency goes with the DAC's current, so a range scales every band by its
share of range 2's current.

The fine bank's code is fine + k / N, where the fraction k counts the unit-cycles of
its two fractional units, each one LSB, in a reference period. A reference edge that
comes late, early or not at all is an interval other than one reference period.

The injection pulse samples its enable when arm falls, half a reference period after the
edge, so the enable given with one cycle's step opens the window of the next edge. On a
cycle whose window was held off the ring runs its full drift, and ph0 and the replica fall
together, so the sign is skip_sign and carries neither the correction nor the offset.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

BANDS = 32
FINE_MAX = 127
TRIM_CENTRE = 32
RANGES = 4
RANGE_BANDS = 2
NOMINAL_RANGE_SCALE = [0.7, 0.85, 1.0, 1.2]

# order of the numbers in the file that the SystemVerilog plant reads
SCALARS = ["f_ref_hz", "beta", "hold_ps", "reach_ps", "sense_offset_ps", "trim_step_ps",
           "noise_ps_rms", "sense_noise_ps_rms", "skip_sign", "seed"]
FILE_END = 24680

OPTIONAL = {"sense_noise_ps_rms": 0.0, "skip_sign": 0, "range_scale": NOMINAL_RANGE_SCALE}


class PlantError(ValueError):
    pass


def checked(plant):
    """The plant with its optional fields filled, or PlantError."""
    if not isinstance(plant, dict):
        raise PlantError("a plant is a dict")
    full = {**OPTIONAL, **plant}
    missing = [key for key in ["run", "band_low_hz", "band_high_hz", *SCALARS] if key not in full]
    if missing:
        raise PlantError(f"plant lacks {', '.join(missing)}")
    for key in ("band_low_hz", "band_high_hz"):
        if len(full[key]) != BANDS:
            raise PlantError(f"{key} has {len(full[key])} bands, not {BANDS}")
    if not isinstance(full["range_scale"], (list, tuple)) or len(full["range_scale"]) != RANGES:
        raise PlantError(f"range_scale needs {RANGES} numbers")
    numbers = [*full["band_low_hz"], *full["band_high_hz"], *full["range_scale"],
               *(full[key] for key in SCALARS)]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise PlantError("plant holds a value that is not a finite number")
    if any(low <= 0 or high <= low for low, high in zip(full["band_low_hz"], full["band_high_hz"])):
        raise PlantError("every band needs 0 < f(fine 0) < f(fine 127)")
    if any(scale <= 0 for scale in full["range_scale"]):
        raise PlantError("every range scale must be above 0")
    if not 0 < full["beta"] < 1 or full["hold_ps"] <= 0 or full["reach_ps"] <= 0:
        raise PlantError("beta must lie in (0, 1), hold and reach above 0")
    if full["f_ref_hz"] <= 0 or full["noise_ps_rms"] < 0 or full["sense_noise_ps_rms"] < 0:
        raise PlantError("f_ref_hz must be above 0 and noise not negative")
    if full["skip_sign"] not in (-1, 0, 1):
        raise PlantError("skip_sign must be -1, 0 or 1")
    if int(full["seed"]) != full["seed"] or not 0 <= full["seed"] < 2**32:
        raise PlantError("seed must be a 32-bit unsigned integer")
    return full


def load(path):
    return checked(json.loads(Path(path).read_text()))


def write_for_bench(plant, path):
    """The plant as the SystemVerilog plant reads it: one number a line, in a fixed order."""
    plant = checked(plant)
    values = [*plant["band_low_hz"], *plant["band_high_hz"], *plant["range_scale"],
              *(plant[key] for key in SCALARS)]
    lines = [repr(float(value)) for value in values] + [str(FILE_END)]
    Path(path).write_text("\n".join(lines) + "\n")


def band_frequency(plant, coarse, fine, range_code=RANGE_BANDS):
    """f(coarse, fine) in a range, linear in fine between the band's ends."""
    low = plant["band_low_hz"][coarse]
    high = plant["band_high_hz"][coarse]
    scales = plant.get("range_scale", OPTIONAL["range_scale"])
    return (low + (high - low) * fine / FINE_MAX) * scales[range_code] / scales[RANGE_BANDS]


def budget_noise_ps(dbc_hz, offset_hz, f0_hz, f_ref_hz):
    """Phase noise in one reference period, from L(offset) of a 1/f^2 spectrum.

    sigma = (offset / f0) sqrt(L T_ref), with L in 1/Hz.
    """
    return offset_hz / f0_hz * math.sqrt(10 ** (dbc_hz / 10) / f_ref_hz) * 1e12


def johnson(index, ndiv):
    """js[4:0] of the divider's Johnson counter in state index (N / 2 stages)."""
    stages = ndiv // 2
    ones = index if index <= stages else ndiv - index
    if index <= stages:
        return (1 << ones) - 1
    return ((1 << stages) - 1) & ~((1 << (stages - ones)) - 1)


class Noise:
    """xorshift32 and Box-Muller, so that the SystemVerilog plant draws the same numbers."""

    def __init__(self, seed):
        self.state = int(seed) or 1

    def uniform(self):
        x = self.state
        x ^= (x << 13) & 0xFFFFFFFF
        x ^= x >> 17
        x ^= (x << 5) & 0xFFFFFFFF
        self.state = x
        return (x + 0.5) / 4294967296.0

    def gauss(self):
        radius = math.sqrt(-2.0 * math.log(self.uniform()))
        return radius * math.cos(2.0 * math.pi * self.uniform())


@dataclass
class Cycle:
    error_ps: float
    correction_ps: float
    early: int
    hit: int
    injected: int
    js: int
    div_edges: int
    frequency_hz: float


class Plant:
    """The ring, injection, sense flop and divider, advanced one reference cycle a step."""

    def __init__(self, plant, ndiv, window=False):
        if ndiv not in (8, 10):
            raise PlantError("N must be 8 or 10")
        self.plant = checked(plant)
        self.ndiv = ndiv
        self.theta = 0.0
        self.shown = 0
        self.scale = 1.0
        self.noise = Noise(self.plant["seed"])
        self.window = bool(window)

    def js(self):
        return johnson(self.shown % self.ndiv, self.ndiv)

    def code(self, fine, fraction):
        return fine + fraction / self.ndiv

    def set_error(self, error_ps, coarse, fine, fraction=0, range_code=RANGE_BANDS):
        """Move the ring forward until its phase error at the next edge is error_ps."""
        frequency = band_frequency(self.plant, coarse, self.code(fine, fraction),
                                   range_code) * self.scale
        period_ps = 1e12 / frequency
        shift = error_ps / period_ps - (self.theta - math.floor(self.theta + 0.5))
        self.theta += shift - math.floor(shift)

    def step(self, coarse, fine, trim, inject, fraction=0, interval=1.0,
             range_code=RANGE_BANDS):
        """One reference edge, and the free run of interval reference periods to the next.

        inject is the enable as the pulse samples it in this cycle; it opens the next window.
        """
        p = self.plant
        frequency = band_frequency(p, coarse, self.code(fine, fraction), range_code) * self.scale
        period_ps = 1e12 / frequency

        # injection at this reference edge, if the window was enabled
        injected = self.window
        error_ps = (self.theta - math.floor(self.theta + 0.5)) * period_ps
        hit = abs(error_ps) <= p["reach_ps"]
        correction_ps = 0.0
        if injected and hit:
            correction_ps = min(max(p["beta"] * error_ps, -p["hold_ps"]), p["hold_ps"])
        self.theta -= correction_ps / period_ps

        # sense decision, held until the next edge
        sense_noise = self.noise.gauss()
        ring_noise = self.noise.gauss()
        decision = (correction_ps + p["sense_offset_ps"] + p["trim_step_ps"] * (trim - TRIM_CENTRE)
                    + p["sense_noise_ps_rms"] * sense_noise)
        if not injected:
            decision = p["skip_sign"] or sense_noise
        early = decision > 0
        self.window = bool(inject)

        # free run to the next edge, div rising as the Johnson state enters N / 2
        span = frequency / p["f_ref_hz"] + p["noise_ps_rms"] * ring_noise / period_ps
        self.theta += span * interval
        shown = math.floor(self.theta + 0.5)
        half = self.ndiv // 2
        div_edges = (shown - half) // self.ndiv - (self.shown - half) // self.ndiv
        self.shown = shown

        return Cycle(error_ps, correction_ps, int(early), int(hit), int(injected), self.js(),
                     div_edges, frequency)
