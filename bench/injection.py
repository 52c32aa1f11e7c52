import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import ip  # noqa: E402
from bench.lib import measure, spice  # noqa: E402
from bench.lib.characterise import enable_sampled  # noqa: E402
from bench.lib.tuning import next_range  # noqa: E402


def step_check():
    """Steps a ring cycle that ASCILO_STEP_CHECK sets for every run of the injection and loop
    benches, or None when it is absent."""
    setting = os.environ.get("ASCILO_STEP_CHECK")
    if setting is None:
        return None
    if not setting.isdigit() or int(setting) == 0:
        raise SystemExit(f"ASCILO_STEP_CHECK={setting!r}: give a whole number of steps a ring cycle")
    return int(setting)


# make step-check runs every part at one finer step; the sign-off run sets nothing
STEP_CHECK = step_check()
MAP_STEPS = STEP_CHECK or 50
DECISION_STEPS = STEP_CHECK or 50

FIRST_REF = 0.1e-9
EDGE_RAMP = 100e-12

# preset search
QUICK_STOP = 5e-9
QUICK_SKIP = 2e-9
SETTLE_STOP = 8e-9
SETTLE_SKIP = 3e-9
REFINE_STOP = 6e-9
REFINE_SKIP = 2e-9
REFINES = 4
PRESET_REACH = 0.004
BAND_TRIES = 6
FINE_GAIN = 0.00074
ROUGH_FAST = 0.012
CODES_PER_BAND_GUESS = 80

# first guess of the reference chain's delay
CHAIN_GUESS = 1.6e-9

# map
COARSE_POINTS = 12
DENSE_OFFSETS = (-35e-12, 0.0, 35e-12)
REFINE_OFFSETS = (-20e-12, 0.0, 20e-12)
REFINE_ROUNDS = 2
CROWDED = 8e-12
NEIGHBOUR_SHARE = 0.6
FIT_SPAN = 50e-12
MONOTONIC_SPAN = 200e-12
RIPPLE = 2e-12
SKIP_PERIODS = 2
READ_PERIODS = 1.0
CHECK_READ_PERIODS = 2

# sense offset
CHECK_CODES = (10, 117)
QUIET = 250e-12

# calibration with injection on
FREE_REF = 1e-9
# long enough for the sense flop to decide after the second edge, one ring period after it
FREE_STOP = FREE_REF + ip.T_REF + 3.5e-9
FREE_SKIP = 3e-9
FREE_RACE_SHARE = 0.25
STEADY_CYCLES = 5
STEADY_READ = 2
MID_CYCLES = 6
SEARCH_CYCLES = 4
SEARCH_RUNS = 8
SECANT_SHARE = (0.25, 2.0)
# The flop's flip level in race, 0.03 to 0.43 ps in the loop bench's bisections at the six
# points of CI cc2ba91; the search measures it, this only aims its first run.
LEVEL_GUESS = 0.2e-12
INJECT_AFTER = 1.5e-9
RESTART_FALLS = 60
# a detune that moves the phase by about ten picoseconds, well inside the hit window
DETUNE = 4e-12
RACE_PROBES = ["v(xdut.xsense.fi)", "v(xdut.xsense.fo)"]
ACROSS = ("tt_1v20_25c", 10)
COLD = -40.0
HOT = 125.0

SESSION_TIMEOUT = 1200

RUNS = {}


class MapError(ValueError):
    pass


class Undecided(MapError):
    pass


# map reading

def falling_crossings(offsets, shifts):
    """Offsets where the shift falls through zero, interpolated, with the index before each."""
    found = []
    for i in range(len(offsets) - 1):
        if shifts[i] > 0 >= shifts[i + 1]:
            at = offsets[i] + shifts[i] * (offsets[i + 1] - offsets[i]) / (shifts[i] - shifts[i + 1])
            found.append((at, i))
    return found


def stable_points(offsets, shifts, period):
    """Falling crossings of a map over one ring period, the pair across the period's end included."""
    order = np.argsort(np.mod(np.asarray(offsets, dtype=float), period))
    shifts = np.asarray(shifts, dtype=float)[order]
    shifts = np.append(shifts, shifts[0])
    return int(np.count_nonzero((shifts[:-1] > 0) & (shifts[1:] <= 0)))


def branch_ends(shifts, index, ripple=RIPPLE):
    """Indices of the largest retard and advance on the branch through the crossing after index."""
    low = peak = index
    while low > 0 and shifts[low - 1] >= shifts[peak] - ripple:
        low -= 1
        if shifts[low] > shifts[peak]:
            peak = low
    high = trough = index + 1
    while high < shifts.size - 1 and shifts[high + 1] <= shifts[trough] + ripple:
        high += 1
        if shifts[high] < shifts[trough]:
            trough = high
    return peak, trough


def extreme_probes(offsets, shifts, close):
    """Offsets halfway from the branch's largest retard and advance towards their larger neighbour.

    The coarse points lie a seventh of a period apart, which can straddle a narrow peak, so one
    more point on each side looks for the larger correction there.
    """
    order = np.argsort(offsets)
    offsets, shifts = np.asarray(offsets)[order], np.asarray(shifts)[order]
    crossings = falling_crossings(offsets, shifts)
    if not crossings:
        raise MapError("the map has no falling crossing")
    index = min(crossings, key=lambda item: abs(item[0] - close))[1]
    probes = []
    for end, sign in zip(branch_ends(shifts, index), (1, -1)):
        sides = [j for j in (end - 1, end + 1) if 0 <= j < offsets.size]
        side = max(sides, key=lambda j: sign * shifts[j])
        if sign * shifts[side] >= NEIGHBOUR_SHARE * sign * shifts[end]:
            probes.append((offsets[end] + offsets[side]) / 2)
    return probes


def read_map(offsets, shifts, close, fit_span=FIT_SPAN, ripple=RIPPLE, monotonic_span=MONOTONIC_SPAN):
    """Stable point, strength and hold of a phase-transfer map.

    offsets are the free ring's falls less the injection edge, shifts the phase steps that the
    injections gave (positive retards), close the window's close after the edge. The loop locks
    on the falling crossing nearest the close. Its branch runs out from the crossing while the
    shift keeps rising to the left and falling to the right, within a ripple, and ends at the
    largest retard and the largest advance. Beta is minus the slope of a line through the
    branch's points within fit_span of the crossing.
    """
    offsets = np.asarray(offsets, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if offsets.ndim != 1 or offsets.shape != shifts.shape or offsets.size < 5:
        raise MapError(f"expected at least five map points, got {offsets.size}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(shifts)) and math.isfinite(close)):
        raise MapError("map points must be finite")
    order = np.argsort(offsets, kind="stable")
    offsets, shifts = offsets[order], shifts[order]
    if np.any(np.diff(offsets) <= 0):
        raise MapError("map points repeat an offset")

    crossings = falling_crossings(offsets, shifts)
    if not crossings:
        raise MapError("the map has no falling crossing")
    stable, index = min(crossings, key=lambda item: abs(item[0] - close))

    peak, trough, branch, fit = fit_points(offsets, shifts, stable, index, fit_span, ripple)
    if np.count_nonzero(fit) < 3:
        raise MapError(f"only {np.count_nonzero(fit)} branch points within {fit_span * 1e12:.0f} ps of "
                       f"the stable point at {stable * 1e12:.1f} ps")
    beta = -np.polyfit(offsets[fit], shifts[fit], 1)[0]

    near = np.abs(offsets - stable) <= monotonic_span
    monotonic = bool(np.all(np.diff(offsets[near] + shifts[near]) > 0))
    retard = float(shifts[peak])
    advance = float(-shifts[trough])
    return {
        "offsets": offsets,
        "shifts": shifts,
        "order": order,
        "stable": float(stable),
        "beta": float(beta),
        "retard": retard,
        "advance": advance,
        "hold": min(retard, advance),
        "branch": branch,
        "fit": fit,
        "falling": len(crossings),
        "monotonic": monotonic,
    }


def fit_points(offsets, shifts, stable, index, fit_span=FIT_SPAN, ripple=RIPPLE):
    """The branch through the crossing after index, as its two ends and a mask of sorted points,
    and the mask of its points within fit_span of the stable point."""
    peak, trough = branch_ends(shifts, index, ripple)
    branch = np.zeros(offsets.size, dtype=bool)
    branch[peak:trough + 1] = True
    return peak, trough, branch, branch & (np.abs(offsets - stable) <= fit_span)


def fit_count(offsets, shifts, close):
    """How many points the map's fit would take at the stable point nearest the window's close."""
    order = np.argsort(offsets)
    offsets, shifts = np.asarray(offsets, dtype=float)[order], np.asarray(shifts, dtype=float)[order]
    crossings = falling_crossings(offsets, shifts)
    if not crossings:
        return 0
    stable, index = min(crossings, key=lambda item: abs(item[0] - close))
    return int(np.count_nonzero(fit_points(offsets, shifts, stable, index)[3]))


def shift_after(rises, free_rises, edge, period, skip=SKIP_PERIODS, least=1):
    """Mean move of the ring's rises against the free run, from skip periods after the edge."""
    after = rises[rises > edge + skip * period]
    if after.size < least:
        raise MapError(f"{after.size} ring edges after the injection, {least} needed")
    if free_rises.size == 0 or free_rises[-1] < after[-1] - period / 2:
        raise MapError("the free run ends before the injected run")
    nearest = free_rises[np.searchsorted(free_rises, after).clip(1, free_rises.size - 1) - 1]
    later = free_rises[np.searchsorted(free_rises, after).clip(0, free_rises.size - 1)]
    free = np.where(np.abs(later - after) < np.abs(nearest - after), later, nearest)
    return float(np.mean(after - free))


def nearest_fall(free_falls, at):
    if free_falls.size == 0:
        raise MapError("the free run has no ring falls")
    return float(free_falls[np.argmin(np.abs(free_falls - at))])


def race(table, armed, level):
    """Time by which the own side's first-fall flop rose after the inj side's, or NaN."""
    rises = []
    for net in ("v(xdut.xsense.fo)", "v(xdut.xsense.fi)"):
        try:
            edges = measure.edges(table["time"], table[net], level, "rise")
        except measure.MeasurementError:
            return math.nan
        if not np.any(edges > armed):
            return math.nan
        rises.append(edges[edges > armed][0])
    return float(rises[0] - rises[1])


def stable_point(offsets, shifts, close):
    """The falling crossing nearest the window's close."""
    order = np.argsort(offsets)
    crossings = falling_crossings(np.asarray(offsets)[order], np.asarray(shifts)[order])
    if not crossings:
        raise MapError("the map has no falling crossing")
    return min(crossings, key=lambda item: abs(item[0] - close))[0]


# runs

class Session(spice.Session):
    """The injection deck in one ngspice session; each transient restarts from its initial state."""

    def __init__(self, corner, folder, name, body, probes):
        self.corner = corner
        self.probes = probes
        self.count = 0
        setup = ["set num_threads=1", "option method=trap", "set wr_singlescale", "set wr_vecnames",
                 "option numdgt=9", "save " + " ".join(probes)]
        text = spice.deck(f"ascilo injection bench, {name}", "\n".join(body + ["", ".control", *setup, ".endc"]),
                          corner, includes=["spice/ring_core.sp", "spice/ascilo.sp"])
        super().__init__(text, folder, name, SESSION_TIMEOUT)

    def transient(self, ref_at, stop, step):
        """One run with the reference edge at ref_at, or none; the table of its probes."""
        vdd = self.corner["vdd"]
        if ref_at is None:
            points = f"0 0 {stop + 1e-9:.6g} 0 {stop + 2e-9:.6g} 0"
        else:
            points = f"0 0 {ref_at:.6g} 0 {ref_at + EDGE_RAMP:.6g} {vdd:.6g}"
        output = f"{self.name}_{self.count}.txt"
        self.count += 1
        self.command([f"alter @vref[pwl] = [ {points} ]", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                      f"wrdata {output} " + " ".join(self.probes), "rusage tranpoints"])
        return spice.read_table(self.folder / output, ["time", *self.probes])

    def close(self):
        if self.name in RUNS:
            return
        text = super().close()
        counts = [int(value) for value in re.findall(r"Transient timepoints\s*=\s*(\d+)", text)]
        RUNS[self.name] = {"seconds": time.monotonic() - self.started, "timepoints": counts[-1] if counts else 0,
                           "analyses": self.count}
        if len(counts) != self.count:
            raise spice.SimulationError(f"{self.name}: {len(counts)} time point counts for {self.count} runs")


def reference_source(body):
    """The deck's reference source as a pwl that a session can alter."""
    line = "vref ref_src 0 0"
    if line not in body:
        raise spice.SimulationError("the bench's top level has no plain reference source to replace")
    body = list(body)
    body[body.index(line)] = "vref ref_src 0 pwl(0 0 1e-6 0 2e-6 0)"
    return body


def all_runs():
    runs = list(ip.RUNS.values()) + list(RUNS.values())
    return {
        "runs": len(runs),
        "analyses": sum(run.get("analyses", 1) for run in runs),
        "timepoints": sum(run["timepoints"] for run in runs),
        "seconds": sum(run["seconds"] for run in runs),
    }


# preset codes

class Saturated(spice.SimulationError):
    """A coarse search that ran off the end of its range's bands."""

    def __init__(self, end, message):
        super().__init__(message)
        self.end = end


def range_name(corner, name):
    """A run's name, with the range added away from range 2."""
    range_code = corner.get("range", ip.RANGE_HELD)
    return name if range_code == ip.RANGE_HELD else f"{name}_r{range_code}"


def find_codes(corner, folder, n):
    """Range, coarse and fine codes for n times the reference, with the IP's state settled at
    them.

    As the sequencer does, the search starts at range 2 and moves one range down or up each
    time the coarse search saturates at code 0 or 31; only the last range's saturation fails.
    The range found is held in corner["range"] for every later run.
    """
    corner["range"] = ip.RANGE_HELD
    tried = []
    while True:
        tried.append(corner["range"])
        try:
            return (corner["range"], *search_range(corner, folder, n))
        except Saturated as saturated:
            moved = next_range(corner["range"], saturated.end, tried)
            if moved is None:
                raise
            print(f"range_{corner['range']}_saturated_at = {saturated.end}")
            corner["range"] = moved


def search_range(corner, folder, n):
    """Coarse and fine codes at the corner's range, with the IP's state settled at them.

    Short runs from the operating point read about one percent fast, so they only pick
    the band, by a secant on the coarse code at fine mid-scale. Runs restarted from the band's
    own state then set the fine code by a secant on the measured frequencies.
    """
    target = n * ip.F_REF
    rough_target = target * (1 + ROUGH_FAST)
    step = 1 / (MAP_STEPS * target)
    level = corner["vdd"] / 2
    rough = {}

    def frequency(table, skip):
        return measure.frequency(table["time"], table["v(clk_out)"], level, skip)

    first = ip.open_loop(corner, folder, range_name(corner, "bias_mid"), ip.held_codes(16, 64, ip.TRIM_MID),
                         QUICK_STOP, step, snapshot=True)
    reference = {node: first["state"][node] for node in ip.reference_nodes(corner)}
    try:
        rough[16] = (frequency(first, QUICK_SKIP), first["state"])
    except measure.MeasurementError:
        pass

    def quick(coarse):
        if coarse not in rough:
            table = ip.open_loop(corner, folder, range_name(corner, f"search_c{coarse}"),
                                 ip.held_codes(coarse, 64, ip.TRIM_MID), QUICK_STOP, step, reference, snapshot=True)
            rough[coarse] = (frequency(table, QUICK_SKIP), table["state"])
        return rough[coarse][0]

    # secant on the coarse code, the first slope about 80 codes for the band's own frequency, as the
    # DAC's 43 always-on units give at code 16
    coarse = 16
    if 16 in rough:
        coarse = int(np.clip(round(16 + (rough_target - rough[16][0]) * CODES_PER_BAND_GUESS / rough[16][0]), 0, 31))
    for _ in range(BAND_TRIES):
        quick(coarse)
        below = [k for k in rough if rough[k][0] <= rough_target]
        above = [k for k in rough if rough[k][0] > rough_target]
        low = max(below) if below else None
        high = min(above) if above else None
        if low is not None and high is not None and high == low + 1:
            break
        if (low is None and 0 in rough) or (high is None and 31 in rough):
            raise Saturated(0 if low is None else 31,
                            f"no band of range {corner['range']} holds {target / 1e9:.3f} GHz: "
                            f"{ {k: round(v[0] / 1e9, 4) for k, v in rough.items()} }")
        known = sorted(rough)
        if low is not None and high is not None:
            a, b = low, high
        else:
            pair = sorted(known, key=lambda k: abs(rough[k][0] - rough_target))[:2]
            a, b = min(pair), max(pair)
        if a == b or rough[b][0] == rough[a][0]:
            guess = a + (1 if high is None else -1)
        else:
            guess = a + (rough_target - rough[a][0]) * (b - a) / (rough[b][0] - rough[a][0])
        candidates = [k for k in range(32) if k not in rough]
        coarse = int(min(candidates, key=lambda k: abs(k - guess)))
    else:
        raise spice.SimulationError(f"band search did not close in {BAND_TRIES} runs")

    bands = sorted((low, high), key=lambda k: abs(math.log(rough[k][0] / rough_target)))
    for coarse in bands:
        found = fine_search(corner, folder, coarse, rough[coarse], target, step, frequency)
        if found is not None:
            return (coarse, *found)
    raise spice.SimulationError(f"neither band {low} nor {high} reaches {target / 1e9:.3f} GHz with its fine code")


def fine_search(corner, folder, coarse, start, target, step, frequency):
    """Fine code of one band by a secant, from the band's state at mid-scale; None when out of reach."""
    f_mid, state = start
    fine = int(np.clip(round(64 + math.log(target * (1 + ROUGH_FAST) / f_mid) / FINE_GAIN), 0, 127))
    tried = []
    for attempt in range(REFINES):
        stop, skip = (SETTLE_STOP, SETTLE_SKIP) if attempt == 0 else (REFINE_STOP, REFINE_SKIP)
        codes = ip.held_codes(coarse, fine, ip.TRIM_MID)
        table = ip.open_loop(corner, folder, range_name(corner, f"settle_c{coarse}_f{fine}"), codes,
                               stop, step, state, nodeset=False, snapshot=True)
        state = table["state"]
        measured = frequency(table, skip)
        tried.append((fine, measured, state))
        # a slope read over few periods is noisy, so it stays within a factor 3 of the design's
        gain = FINE_GAIN * measured
        if len(tried) >= 2 and abs(tried[-1][0] - tried[-2][0]) >= 8:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            gain = float(np.clip(slope, gain / 3, gain * 3))
        if abs(measured - target) <= PRESET_REACH * target / 2:
            break
        wanted = fine + (target - measured) / gain
        if wanted < -0.5 or wanted > 127.5:
            if fine in (0, 127) or attempt == REFINES - 1:
                return None
        move = int(np.clip(round(wanted), 0, 127)) - fine
        if move == 0:
            break
        fine += move
    fine, measured, state = min(tried, key=lambda item: abs(item[1] - target))
    if abs(measured - target) > PRESET_REACH * target:
        return None
    return fine, state, measured


# injections

class Injections:
    """Single injections into the ring, each from the same settled state and codes."""

    def __init__(self, corner, folder, codes, state, period, chain, tag):
        self.corner = corner
        self.folder = folder
        self.level = corner["vdd"] / 2
        self.period = period
        self.chain = chain
        self.tag = tag
        held = codes | {"inj_en": 1, "rst_n": 1, "n10": corner["n10"]} | ip.corner_range(corner)
        body = reference_source(ip.top(held, None))
        body += ip.start_state(enable_sampled(state, ip.PULSE, True, corner["vdd"]), corner["vdd"])
        probes = ["v(xdut.inj)", "v(xdut.edge)", "v(xdut.win)", "v(early)", "v(hit)", "v(xdut.xsense.fi)",
                  "v(xdut.xsense.fo)"]
        self.session = Session(corner, folder, tag, body, probes)
        self.free = None

    def long_stop(self, ref_at, read=READ_PERIODS):
        return ref_at + self.chain + (SKIP_PERIODS + read + 0.3) * self.period

    def close(self):
        self.session.close()

    def ref_for(self, offset, free_falls):
        """Earliest reference edge whose injection edge sees the given offset against a free fall."""
        wanted = free_falls - offset - self.chain
        usable = wanted[wanted >= FIRST_REF]
        if usable.size == 0:
            raise MapError(f"{self.tag}: no free ring fall late enough for an offset of {offset * 1e12:.1f} ps")
        return float(usable[0])

    def run(self, shots, free_stop=None):
        """Injections at the given reference times, after a free run when free_stop is given.

        Shots are (reference time, stop, steps a ring period); long shots also read the phase step.
        """
        if free_stop is not None:
            free = self.session.transient(None, free_stop, self.period / MAP_STEPS)
            rises = measure.edges(free["time"], free["v(xdut.inj)"], self.level, "rise")
            if rises.size < 4:
                raise MapError(f"{self.tag}: the free run has {rises.size} ring edges")
            self.period = float(np.mean(np.diff(rises[1:])))
            self.free = {"falls": ip.fall_times(free, "v(xdut.inj)", self.level), "rises": rises,
                         "stop": float(free["time"][-1])}
        return [self.read(self.session.transient(ref_at, stop, self.period / steps), ref_at)
                for ref_at, stop, steps in shots]

    def read(self, table, ref_at):
        edges = measure.edges(table["time"], table["v(xdut.edge)"], self.level, "rise")
        if edges.size != 1:
            raise MapError(f"{self.tag}: expected one injection edge, found {edges.size}")
        edge = float(edges[0])
        self.chain = edge - ref_at
        closes = ip.fall_times(table, "v(xdut.win)", self.level)
        closes = closes[closes > edge]
        early, hit = ip.sense_decision(table, self.level)
        ends = table["time"][-1]
        for net in ("v(early)", "v(hit)"):
            late = table["time"] > ends - QUIET
            values = table[net][late] > self.level
            if values.size and values.min() != values.max():
                raise Undecided(f"{self.tag}: {net} still moves at the end of the run")
        point = {"ref": ref_at, "edge": edge, "early": early, "hit": hit,
                 "close": float(closes[0] - edge) if closes.size else math.nan,
                 "race": race(table, edge - ip.ARM_LEAD, self.level), "offset": math.nan, "shift": math.nan}
        if self.free is not None:
            point["offset"] = nearest_fall(self.free["falls"], edge) - edge
            if ends >= edge + (SKIP_PERIODS + READ_PERIODS) * self.period:
                rises = measure.edges(table["time"], table["v(xdut.inj)"], self.level, "rise")
                least = 2 if ends >= edge + (SKIP_PERIODS + CHECK_READ_PERIODS) * self.period else 1
                point["shift"] = shift_after(rises, self.free["rises"], edge, self.period, least=least)
        return point


def map_points(injection):
    """The map over a whole ring period, then densely around the stable point nearest the window's close.

    The map can bend near its crossing, so that the coarse points put the stable point some
    way from where the dense points find it (19 ps on the drawn core). While fewer than three
    points of the crossing's branch lie within the fit's span of it, which is the fit's own
    count, up to REFINE_ROUNDS more rounds are taken closer around the crossing last found.
    """
    period = injection.period
    coarse = [FIRST_REF + period * k / COARSE_POINTS for k in range(COARSE_POINTS)]
    free_stop = injection.long_stop(FIRST_REF + period) + period / 2
    points = injection.run([(ref, injection.long_stop(ref), MAP_STEPS) for ref in coarse], free_stop)
    close = float(np.nanmean([p["close"] for p in points]))
    stable = stable_point([p["offset"] for p in points], [p["shift"] for p in points], close)
    extremes = extreme_probes([p["offset"] for p in points], [p["shift"] for p in points], close)
    points += injection.run(dense_shots(injection, points, [stable + d for d in DENSE_OFFSETS] + extremes))

    for _ in range(REFINE_ROUNDS):
        offsets, shifts = [p["offset"] for p in points], [p["shift"] for p in points]
        if fit_count(offsets, shifts, close) >= 3:
            break
        stable = stable_point(offsets, shifts, close)
        shots = dense_shots(injection, points, [stable + d for d in REFINE_OFFSETS])
        if not shots:
            break
        points += injection.run(shots)
    return points, close


def dense_shots(injection, points, wanted):
    """Shots at the wanted offsets that no earlier point crowds."""
    taken = [p["offset"] for p in points]
    dense = []
    for offset in wanted:
        if np.min(np.abs(np.array(taken) - offset)) > CROWDED:
            dense.append(injection.ref_for(offset, injection.free["falls"]))
            taken.append(offset)
    if dense and max(injection.long_stop(ref) for ref in dense) > injection.free["stop"]:
        raise MapError("dense points run past the free run")
    return [(ref, injection.long_stop(ref), MAP_STEPS) for ref in dense]


def race_threshold(points, known=(-math.inf, math.inf)):
    """Bounds on the race at which the flop flips, from hit readings on either side of it."""
    low, high = known
    for point in points:
        if point["hit"] and math.isfinite(point["race"]):
            if point["early"] == 1:
                low = max(low, point["race"])
            else:
                high = min(high, point["race"])
    return low, high


# calibration with injection on

def free_run(corner, folder, name, codes, state, step, temperature=None, nodeset=False):
    """The ring free at the given codes, the reference on and injection off.

    Gives the ring's frequency after the start, its falls on inj, the reference chain's delay
    to the first injection edge after idling and to the next one, the sense flop's race after
    the second arming, which on free falls is the sense chain's static offset, and the end
    state. The first arming comes while a changed code still settles, so it is not read. An
    arming that lands between the falls of inj and own makes the two first-fall flops catch
    different ring falls, so the run is then repeated with the reference half a ring period
    later.
    """
    level = corner["vdd"] / 2
    ref_start = FREE_REF
    # a state saved with no reference holds the enable flop as the operating point left it,
    # and a first window opened from it shifts the free ring by up to the hold
    if state:
        state = enable_sampled(state, ip.PULSE, False, corner["vdd"])
    for attempt in range(2):
        table = ip.open_loop(corner, folder, name, codes, ref_start + FREE_STOP - FREE_REF, step, state,
                             nodeset=nodeset, ref_start=ref_start, extra=RACE_PROBES, snapshot=True,
                             temperature=temperature)
        edges = measure.edges(table["time"], table["v(xdut.edge)"], level, "rise")
        if edges.size != 2:
            raise spice.SimulationError(f"{name}: {edges.size} injection edges, not 2")
        frequency = measure.frequency(table["time"], table["v(clk_out)"], level, FREE_SKIP)
        static = race(table, edges[1] - ip.ARM_LEAD, level)
        if math.isfinite(static) and abs(static) < FREE_RACE_SHARE / frequency:
            break
        ref_start += 0.5 / frequency
    else:
        raise spice.SimulationError(f"{name}: the sense flop's first-fall flops did not catch the same ring fall "
                                    f"after the second arming (race {static * 1e12:.1f} ps)")
    chains = edges - ref_start - ip.T_REF * np.arange(2)
    return {"frequency": frequency, "falls": ip.fall_times(table, "v(xdut.inj)", level),
            "end": float(table["time"][-1]), "first_chain": float(chains[0]), "chain": float(chains[1]),
            "race": float(static), "state": table["state"]}


def trim_line(corner, folder, codes_at, free_mid, step, tag, temperature=None):
    """The sense chain's static race at both ends of the trim and at mid-scale, from free runs.

    A higher code lightens the replica, so own falls earlier and the race falls.
    """
    top = 2 ** len(ip.TRIM_NETS) - 1
    races = {ip.TRIM_MID: free_mid["race"]}
    for trim in (0, top):
        races[trim] = free_run(corner, folder, f"{tag}_trim{trim}", codes_at(trim), free_mid["state"], step,
                               temperature)["race"]
    per_code = (races[0] - races[top]) / top
    if per_code <= 0:
        raise spice.SimulationError(f"{tag}: the race does not fall with the trim code: {races}")
    return {"top": top, "per_code": per_code, "below": races[0] - races[ip.TRIM_MID],
            "above": races[ip.TRIM_MID] - races[top], "races": races}


def restart_reference(falls, end, offset, chain, ref_period, earliest, name, ring_period=None):
    """Reference start for a run restarted from the end of a run with the given ring falls, so
    that the second reference edge sees the ring's free fall offset after its injection edge.

    The falls are extended from a line through the falls of the run's second half, or from the
    last fall at the given ring period.
    """
    late = falls[falls > end / 2]
    if late.size < 4:
        raise spice.SimulationError(f"{name}: too few ring falls to restart against")
    if ring_period is None:
        period, _ = np.polyfit(np.arange(late.size), late, 1)
    else:
        period = ring_period
    ahead = late[-1] - end + period * np.arange(1, RESTART_FALLS)
    wanted = ahead - offset - chain - ref_period
    usable = wanted[wanted >= earliest]
    if usable.size == 0:
        raise spice.SimulationError(f"{name}: no ring fall to start against")
    return float(usable[0])


def steady(corner, folder, name, codes, free, stable, n, step, temperature=None, cycles=STEADY_CYCLES, detune=0.0):
    """Injection every reference cycle at fixed codes, with the reference at n periods of the
    free ring, so that the ring does not drift and its phase settles at the map's stable point.

    The run restarts from the free run's end. The first reference edge after idling comes late,
    so it injects nothing, and the second sees the free fall at the stable offset. Gives the
    sense flop's race and decision and the injected fall after its edge for each injected
    cycle, and their means over the last STEADY_READ. A detune lengthens the reference period,
    so that the ring gains that much on it a cycle and injection must retard it by as much.
    """
    level = corner["vdd"] / 2
    vdd = corner["vdd"]
    ref_period = n / free["frequency"] + detune
    ref_start = restart_reference(free["falls"], free["end"], stable, free["chain"], ref_period, FREE_REF, name)
    inject_at = ref_start + free["first_chain"] + INJECT_AFTER

    held = codes | {"rst_n": 1, "n10": corner["n10"]} | ip.corner_range(corner)
    body = ip.top(held, ref_start, ref_period)
    body += ["", "* injection from the second reference edge on",
             f"vinject inject_src 0 pwl(0 0 {inject_at:.6g} 0 {inject_at + 50e-12:.6g} {{vdd}})",
             "xinject inj_en inject_src vdd_bench vss_ip sg13g2_buf_1"]
    body += ip.start_state(enable_sampled(free["state"], ip.PULSE, False, vdd), vdd)
    body += ip.temperature_line(temperature)
    probes = ["v(xdut.edge)", "v(xdut.inj)", "v(early)", "v(hit)", *RACE_PROBES]
    stop = ref_start + (cycles + 0.6) * ref_period
    table = ip.transient(corner, folder, name, body, stop, step, probes)

    edges = measure.edges(table["time"], table["v(xdut.edge)"], level, "rise")[1:]
    if edges.size != cycles:
        raise spice.SimulationError(f"{name}: {edges.size} injected cycles, not {cycles}")
    decided = np.append(edges[1:], table["time"][-1]) - QUIET
    races = np.array([race(table, edge - ip.ARM_LEAD, level) for edge in edges])
    hits = np.interp(decided, table["time"], table["v(hit)"]) > level
    early = (np.interp(decided, table["time"], table["v(early)"]) > level).astype(int)
    phases = measure.phase_error(ip.fall_times(table, "v(xdut.inj)", level), edges)
    if not (hits.all() and np.all(np.isfinite(races))):
        raise spice.SimulationError(f"{name}: an injected cycle missed the sense flop's reach")
    read = slice(-STEADY_READ, None)
    return {"race": float(races[read].mean()), "phase": float(phases[read].mean()),
            "settling": float(np.ptp(phases[read])), "races": races, "early": early, "phases": phases,
            "decision": int(early[-1])}


def predicted_trim(race_now, trim_now, level, line, per_code=None):
    """The trim code whose race at the stable point lies nearest the given flip level, at the
    line's race a code or the one given."""
    per_code = line["per_code"] if per_code is None else per_code
    return int(np.clip(round(trim_now + (race_now - level) / per_code), 0, line["top"]))


def steady_per_code(readings, line):
    """The race a trim code in steady injection, from the last two codes read (the readings in
    the order they were read), where it lies within SECANT_SHARE of the free runs' line;
    otherwise None.

    In steady injection the race moves less a code than on the free runs. At ff_1v26_m40c and
    N = 8 it moved 0.33 ps a code against the line's 0.64 (sim 2ecff2f), and aims from the line
    alone took six runs to reach the flip.
    """
    if len(readings) < 2:
        return None
    before, last = list(readings)[-2:]
    per_code = (readings[before][0] - readings[last][0]) / (last - before)
    low, high = SECANT_SHARE
    return per_code if low * line["per_code"] <= per_code <= high * line["per_code"] else None


def flip_between(readings):
    """The flop's flip between two neighbouring trim codes, as the sequencer's search ends:
    the highest code that still reads late, and the level halfway between the two codes' races.

    readings maps a trim code to its (race, early). A higher code lowers the race, and the flop
    reads early once the race is below its level. Gives (code, level), or None.
    """
    for code in sorted(readings):
        if code + 1 in readings and readings[code][1] == 0 and readings[code + 1][1] == 1:
            return code, (readings[code][0] + readings[code + 1][0]) / 2
    return None


def correction_left(race_at_stable, race_detuned, detune, level):
    """The correction per injection at which the sense flips, from the races of two steady runs,
    one where the ring does not drift and one where injection must correct detune a cycle."""
    per_correction = (race_detuned - race_at_stable) / detune
    if per_correction == 0:
        raise spice.SimulationError("the sense flop's race does not move with the correction")
    return (level - race_at_stable) / per_correction


def settled_state(corner, folder, codes, step, tag, temperature):
    """The IP's state after a free run from its operating point, at another temperature."""
    return free_run(corner, folder, f"{tag}_settle", codes, None, step, temperature, nodeset=True)["state"]


def next_trim(readings, aimed, top):
    """The aimed code kept strictly between the highest code read late and the lowest code
    above it read early."""
    late = [code for code, (_, early) in readings.items() if early == 0]
    low = max(late, default=-1)
    high = min((code for code, (_, early) in readings.items() if early == 1 and code > low), default=top + 1)
    return int(min(max(aimed, low + 1), high - 1))


def calibrate(corner, folder, n, codes_at, state, stable, step, tag, temperature=None):
    """The trim at which the sense flips with injection on, at codes where the ring does not drift.

    A run at mid-scale reads the race at the stable point, and the trim's line predicts the code
    for a flip level of LEVEL_GUESS. Runs in steady injection then aim again from each code's
    race, kept between the codes already read on either side, until two neighbouring codes read
    on either side. The trim moves
    the ring's frequency, about 0.17 % over its range at tt_1v20_25c through the replica's input
    on ph2, so each code has its own free run and reference; a trim changed within one run left
    the phase off its stable point by a few picoseconds.
    """
    state = state or settled_state(corner, folder, codes_at(ip.TRIM_MID), step, tag, temperature)
    free = free_run(corner, folder, f"{tag}_free", codes_at(ip.TRIM_MID), state, step, temperature)
    line = trim_line(corner, folder, codes_at, free, step, tag, temperature)
    mid = steady(corner, folder, f"{tag}_steady", codes_at(ip.TRIM_MID), free, stable, n, step, temperature,
                 cycles=MID_CYCLES)
    predicted = predicted_trim(mid["race"], ip.TRIM_MID, LEVEL_GUESS, line)
    # The mid-scale run starts from the map's stable point, up to 25 ps from the steady phase,
    # and only aims the search; the search's runs start from the phase before them.
    readings, runs = {}, {}
    trim, phase = predicted, mid["phase"]
    for _ in range(SEARCH_RUNS):
        if trim not in readings:
            start = free_run(corner, folder, f"{tag}_free_t{trim}", codes_at(trim), free["state"], step, temperature)
            run = steady(corner, folder, f"{tag}_steady_t{trim}", codes_at(trim), start, phase, n, step, temperature,
                         cycles=SEARCH_CYCLES)
            readings[trim], runs[trim], phase = (run["race"], run["decision"]), run | {"free": start}, run["phase"]
        flip = flip_between(readings)
        if flip is not None:
            code, level = flip
            return {"trim": code, "level": level, "line": line, "run": mid, "runs": runs, "readings": readings,
                    "predicted": predicted, "free": runs[code]["free"]}
        per_code = steady_per_code(readings, line)
        trim = next_trim(readings, predicted_trim(readings[trim][0], trim, LEVEL_GUESS, line, per_code), line["top"])
    raise spice.SimulationError(f"{tag}: no two neighbouring trim codes read on either side of the flip: "
                                + ", ".join(f"{k}: {v[1]}" for k, v in sorted(readings.items())))


def read_offset(corner, folder, n, codes, state, level, stable, step, tag, temperature=None, run=None):
    """The correction left at the calibrated decision point, at the given codes, from a steady
    run where the ring does not drift and one detuned by DETUNE; a given run serves as the first."""
    if run is None:
        state = state or settled_state(corner, folder, codes, step, tag, temperature)
        free = free_run(corner, folder, f"{tag}_free", codes, state, step, temperature)
        run = steady(corner, folder, f"{tag}_steady", codes, free, stable, n, step, temperature) | {"free": free}
    detuned = steady(corner, folder, f"{tag}_detuned", codes, run["free"], run["phase"], n, step, temperature,
                     detune=DETUNE)
    return correction_left(run["race"], detuned["race"], DETUNE, level), run, detuned


def characterise(corner, folder, n, across=True):
    """The preset codes, the injection map, the trim calibrated with injection on, the
    correction left at fine 10 and 117 and, at tt_1v20_25c and N = 10, across temperature,
    each printed as it is found. The loop bench runs this once as its own preparation.
    """
    range_code, coarse, fine, state, frequency = find_codes(corner, folder, n)
    injection = Injections(corner, folder, ip.held_codes(coarse, fine, ip.TRIM_MID), state, 1 / frequency,
                           CHAIN_GUESS, "injection")
    print(f"range = {range_code}")
    print(f"coarse = {coarse}")
    print(f"fine = {fine}")
    print(f"f_ring_ghz = {frequency / 1e9:.4f}")
    print(f"preset_error_pct = {(frequency / (n * ip.F_REF) - 1) * 100:.3f}")

    # map over a whole ring period, then densely around the stable point
    try:
        points, close = map_points(injection)
    finally:
        injection.close()
    result = read_map([p["offset"] for p in points], [p["shift"] for p in points], close)
    ordered = [points[i] for i in result["order"]]

    with open(folder / "injection_map.csv", "w") as handle:
        handle.write("offset_ps,shift_ps,early,hit,branch\n")
        for point, on, fitted in zip(ordered, result["branch"], result["fit"]):
            handle.write(f"{point['offset'] * 1e12:.3f},{point['shift'] * 1e12:.3f},{point['early']},"
                         f"{point['hit']},{2 if fitted else int(on)}\n")

    print("map offset_ps shift_ps early hit part")
    for point, on, fitted in zip(ordered, result["branch"], result["fit"]):
        part = "fit" if fitted else "branch" if on else "-"
        print(f"map {point['offset'] * 1e12:8.2f} {point['shift'] * 1e12:8.2f} {point['early']} {point['hit']} {part}")
    print(f"window_close_ps = {close * 1e12:.2f}")
    print(f"lock_offset_ps = {result['stable'] * 1e12:.2f}")
    print(f"map_falling_crossings = {result['falling']}")
    print(f"stable_points = {stable_points(result['offsets'], result['shifts'], injection.period)}")
    print(f"beta = {result['beta']:.4f}")
    print(f"retard_ps = {result['retard'] * 1e12:.2f}")
    print(f"advance_ps = {result['advance'] * 1e12:.2f}")
    print(f"hold_ps = {result['hold'] * 1e12:.2f}")
    print(f"map_monotonic = {int(result['monotonic'] and result['falling'] == 1)}")

    # The trim calibrated with injection on at the operating codes, as the sequencer does, and
    # the correction left at its decision point read at both ends of the fine range, each with
    # the reference at the ring's own frequency there.
    stable = result["stable"]
    step = 1 / (DECISION_STEPS * n * ip.F_REF)
    calibration = calibrate(corner, folder, n, lambda trim: ip.held_codes(coarse, fine, trim), state, stable, step,
                            "calibrate")
    trim, level, line = calibration["trim"], calibration["level"], calibration["line"]
    print(f"trim_step_ps = {line['per_code'] * 1e12:.3f}")
    print(f"trim_reach_below_ps = {line['below'] * 1e12:.2f}")
    print(f"trim_reach_above_ps = {line['above'] * 1e12:.2f}")
    print(f"steady_race_at_mid_ps = {calibration['run']['race'] * 1e12:.2f}")
    print(f"steady_inj_after_edge_ps = {calibration['run']['phase'] * 1e12:.2f}")
    print(f"steady_settling_ps = {calibration['run']['settling'] * 1e12:.2f}")
    print(f"trim_predicted = {calibration['predicted']}")
    print(f"trim = {trim}")
    print(f"sense_level_ps = {level * 1e12:.2f}")
    checks = {}
    for code in CHECK_CODES:
        left, run, detuned = read_offset(corner, folder, n, ip.held_codes(coarse, code, trim),
                                         calibration["free"]["state"], level, calibration["run"]["phase"], step,
                                         f"fine_{code}")
        checks[code] = left
        print(f"fine_{code}_race_ps = {run['race'] * 1e12:.2f}")
        print(f"fine_{code}_race_detuned_ps = {detuned['race'] * 1e12:.2f}")
        print(f"fine_{code}_settling_ps = {run['settling'] * 1e12:.2f}")
        print(f"sense_offset_ps = {left * 1e12:.2f}")

    # calibrated at one end of the temperature range and read at the other
    left_across = None
    if across and (corner["name"], n) == ACROSS:
        cold = calibrate(corner, folder, n, lambda trim: ip.held_codes(coarse, fine, trim), None, stable, step,
                         "cold", COLD)
        left_across, run, _ = read_offset(corner, folder, n, ip.held_codes(coarse, fine, cold["trim"]), None,
                                          cold["level"], cold["run"]["phase"], step, "hot", HOT)
        print(f"cold_trim = {cold['trim']}")
        print(f"hot_race_ps = {run['race'] * 1e12:.2f}")
        print(f"sense_offset_across_temperature_ps = {left_across * 1e12:.2f}")

    return {"range": range_code, "coarse": coarse, "fine": fine, "state": state, "frequency": frequency,
            "points": points,
            "close": close, "map": result, "calibration": calibration, "step": step, "checks": checks,
            "across": left_across}


def offset_note():
    return ("sense_offset_ps: the correction left at the decision point calibrated with injection on at the "
            "operating codes, read in steady injection at fine codes " + " and ".join(map(str, CHECK_CODES))
            + ", from steady runs where the ring does not drift and detuned by "
            + f"{DETUNE * 1e12:.0f} ps a cycle, with the flip level from the calibration's search")


def print_totals():
    totals = all_runs()
    print(f"bench_runs = {totals['runs']}")
    print(f"bench_analyses = {totals['analyses']}")
    print(f"bench_timepoints = {totals['timepoints']}")
    print(f"bench_seconds = {totals['seconds']:.0f}")


def main():
    corner = spice.corner()
    folder = corner["dir"]
    n = int(float(os.environ.get("SIGNOFF_NDIV", "10")))
    if n not in (8, 10):
        raise SystemExit(f"ndiv {n}: only 8 and 10")
    corner["n10"] = int(n == 10)
    characterise(corner, folder, n)
    print_totals()
    print(offset_note(), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, MapError) as failure:
        print(f"injection failed: {failure}", file=sys.stderr)
        sys.exit(1)
