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

MAP_STEPS = 50
DECISION_STEPS = 50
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
CODES_PER_BAND_GUESS = 36

# trim search
TRIM_DECISION = 1e-9
CHAIN_GUESS = 1.6e-9

# map
COARSE_POINTS = 7
DENSE_OFFSETS = (-35e-12, 0.0, 35e-12)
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
BRACKET = 10e-12
BISECTIONS = 5
RESOLUTION = 2.5e-12
DECIDE = 1.0e-9
DECIDE_MORE = 0.4e-9
DECIDE_LIMIT = 2.5e-9
QUIET = 250e-12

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

    peak, trough = branch_ends(shifts, index, ripple)
    branch = np.zeros(offsets.size, dtype=bool)
    branch[peak:trough + 1] = True
    fit = branch & (np.abs(offsets - stable) <= fit_span)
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


def race_crossing(points, level):
    """Offset where the sense flop's race passes the given level between two hit readings, or None."""
    hits = sorted((p for p in points if p["hit"] and math.isfinite(p["race"])), key=lambda p: p["offset"])
    found = [(a, b) for a, b in zip(hits, hits[1:]) if a["race"] < level <= b["race"]]
    if not found:
        return None
    a, b = found[0]
    return a["offset"] + (level - a["race"]) * (b["offset"] - a["offset"]) / (b["race"] - a["race"])


def stable_point(offsets, shifts, close):
    """The falling crossing nearest the window's close."""
    order = np.argsort(offsets)
    crossings = falling_crossings(np.asarray(offsets)[order], np.asarray(shifts)[order])
    if not crossings:
        raise MapError("the map has no falling crossing")
    return min(crossings, key=lambda item: abs(item[0] - close))[0]


def flip_near(points, stable):
    """Middle between an early and a late hit reading next to each other, nearest the stable point."""
    hits = sorted((p for p in points if p["hit"]), key=lambda p: p["offset"])
    flips = [(a["offset"] + b["offset"]) / 2 for a, b in zip(hits, hits[1:]) if a["early"] == 1 and b["early"] == 0]
    return min(flips, key=lambda x: abs(x - stable)) if flips else None


def bracket(points, guess):
    """The adjacent early and late hit readings nearest the expected flip, or None."""
    hits = sorted((p for p in points if p["hit"]), key=lambda p: p["offset"])
    pairs = [(a, b) for a, b in zip(hits, hits[1:]) if a["early"] == 1 and b["early"] == 0]
    if not pairs:
        return None
    return min(pairs, key=lambda pair: abs(pair[0]["offset"] + pair[1]["offset"] - 2 * guess))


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

def find_codes(corner, folder, n):
    """Coarse and fine codes for n times the reference, with the IP's state settled at them.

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

    first = ip.open_loop(corner, folder, "bias_mid", ip.held_codes(16, 64, ip.TRIM_MID), QUICK_STOP, step,
                           snapshot=True)
    reference = {node: first["state"][node] for node in ip.REFERENCE_NODES}
    try:
        rough[16] = (frequency(first, QUICK_SKIP), first["state"])
    except measure.MeasurementError:
        pass

    def quick(coarse):
        if coarse not in rough:
            table = ip.open_loop(corner, folder, f"search_c{coarse}", ip.held_codes(coarse, 64, ip.TRIM_MID),
                                   QUICK_STOP, step, reference, snapshot=True)
            rough[coarse] = (frequency(table, QUICK_SKIP), table["state"])
        return rough[coarse][0]

    # secant on the coarse code, the first slope from the DAC's offset of about 20 codes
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
            raise spice.SimulationError(f"no band holds {target / 1e9:.3f} GHz: "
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
        table = ip.open_loop(corner, folder, f"settle_c{coarse}_f{fine}", codes,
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


def find_trim(injection):
    """Replica trim by a binary search on the sign with injection off, as the sequencer does.

    A higher code lightens the replica, so own falls earlier and the flop reads 1 more often.
    The search keeps the highest code that still reads 0. Each run ends once the flop has decided
    on the first ring fall after arming.
    """
    level = injection.level
    period = injection.period
    chain = CHAIN_GUESS
    chains = []
    code = 0
    injection.set({"inj_en": 0})
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        injection.set({f"t{k}": (trial >> k) & 1 for k in range(5)})
        stop = FIRST_REF + chain + 0.1e-9 + 1.2 * period + TRIM_DECISION
        table = injection.session.transient(FIRST_REF, stop, period / MAP_STEPS)
        edge = measure.edges(table["time"], table["v(xdut.edge)"], level, "rise")
        falls = ip.fall_times(table, "v(xdut.inj)", level)
        armed = falls[falls > edge[0] - ip.ARM_LEAD] if edge.size else falls[:0]
        if armed.size == 0 or table["time"][-1] - armed[0] < TRIM_DECISION:
            raise spice.SimulationError(f"trim {trial}: the run ends before the sense flop has decided")
        chains.append(edge[0] - FIRST_REF)
        chain = max(chains)
        if ip.sense_decision(table, level)[0] == 0:
            code = trial
    injection.set({f"t{k}": (code >> k) & 1 for k in range(5)} | {"inj_en": 1})
    injection.chain = chain
    return code


# injections

class Injections:
    """Single injections into the ring, each from the same settled state and codes."""

    def __init__(self, corner, folder, codes, state, period, chain, tag, driven=()):
        self.corner = corner
        self.folder = folder
        self.level = corner["vdd"] / 2
        self.period = period
        self.chain = chain
        self.tag = tag
        held = codes | {"inj_en": 1, "rst_n": 1, "n10": corner["n10"]}
        body = reference_source(ip.top({net: value for net, value in held.items() if net not in driven}, None))
        body += ["", "* codes that the bench changes between runs, through kit buffers"]
        for net in driven:
            body += [f"v{net}_src {net}_src 0 {corner['vdd'] if held[net] else 0:.4g}",
                     f"x{net}_buf {net} {net}_src vdd_bench 0 sg13g2_buf_1"]
        self.values = {net: held[net] for net in driven}
        body += ip.start_state(state, corner["vdd"])
        probes = ["v(xdut.inj)", "v(xdut.edge)", "v(xdut.win)", "v(early)", "v(hit)", "v(xdut.xsense.fi)",
                  "v(xdut.xsense.fo)"]
        self.session = Session(corner, folder, tag, body, probes)
        self.free = None

    def long_stop(self, ref_at, read=READ_PERIODS):
        return ref_at + self.chain + (SKIP_PERIODS + read + 0.3) * self.period

    def close(self):
        self.session.close()

    def set(self, values):
        """New levels on driven code lines, for the runs that follow."""
        lines = [f"alter v{net}_src dc = {self.corner['vdd'] if value else 0:.4g}"
                 for net, value in values.items() if self.values[net] != value]
        self.values.update(values)
        if lines:
            self.session.command(lines)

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
    """The map over a whole ring period, then densely around the stable point nearest the window's close."""
    period = injection.period
    coarse = [FIRST_REF + period * k / COARSE_POINTS for k in range(COARSE_POINTS)]
    free_stop = injection.long_stop(FIRST_REF + period) + period / 2
    points = injection.run([(ref, injection.long_stop(ref), MAP_STEPS) for ref in coarse], free_stop)
    close = float(np.nanmean([p["close"] for p in points]))
    stable = stable_point([p["offset"] for p in points], [p["shift"] for p in points], close)
    wanted = [stable + d for d in DENSE_OFFSETS]
    wanted += extreme_probes([p["offset"] for p in points], [p["shift"] for p in points], close)
    taken = [p["offset"] for p in points]
    dense = []
    for offset in wanted:
        if np.min(np.abs(np.array(taken) - offset)) > CROWDED:
            dense.append(injection.ref_for(offset, injection.free["falls"]))
            taken.append(offset)
    if dense and max(injection.long_stop(ref) for ref in dense) > injection.free["stop"]:
        raise MapError("dense points run past the free run")
    points += injection.run([(ref, injection.long_stop(ref), MAP_STEPS) for ref in dense])
    return points, close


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


def sense_offset(check, code, guess, reach, close, threshold):
    """Correction left at the sense flop's decision point with injection on.

    The flop reads 1 (ring fast) when injection retarded the fall, so its reading flips at the
    stable point when the sense chain has no offset. A search on the offset finds the flip, and
    the phase step of an injection there is the correction that the tracker would leave. Each
    run takes the earliest ring fall that its offset allows. Readings at twice the distance on
    either side of the expected flip are added until an early and a late hit lie next to each
    other, out to the window's reach.
    """
    tag = f"fine {code}"
    check.set({f"f{k}": (code >> k) & 1 for k in range(7)})
    check.run([], FIRST_REF + check.chain + (SKIP_PERIODS + CHECK_READ_PERIODS + 1.8) * check.period * 1.06)

    wait = [DECIDE]

    def decide(ref, offset):
        """The flop's reading; a run that ends before hit and early have settled is run longer."""
        while True:
            stop = ref + check.chain + max(offset, close, 0.0) + wait[0]
            try:
                return check.run([(ref, stop, DECISION_STEPS)])[0]
            except Undecided:
                if wait[0] >= DECIDE_LIMIT:
                    raise
                wait[0] += DECIDE_MORE

    readings = []
    half = BRACKET
    sides = [guess - half, guess + half]
    while True:
        readings += [decide(check.ref_for(x, check.free["falls"]), x) for x in sides]
        pair = bracket(readings, guess)
        if pair is not None:
            break
        half *= 2
        sides = [x for x in (guess - half, guess + half) if reach[0] <= x <= reach[1]]
        if not sides:
            found = ", ".join(f"{p['offset'] * 1e12:.1f} ps {p['early']}{p['hit']}" for p in readings)
            raise MapError(f"{tag}: the sense flop never flips within the window's reach "
                           f"({reach[0] * 1e12:.0f} to {reach[1] * 1e12:.0f} ps): {found}")
    low, high = pair

    # the first try aims at the race where the flop flipped before and the second steps one
    # resolution past it, which closes the bracket at once; plain halving takes over after
    threshold = race_threshold(readings, threshold)
    aim = sum(threshold) / 2 if all(map(math.isfinite, threshold)) and threshold[0] < threshold[1] else 0.0
    aimed = None
    middle = low
    for _ in range(BISECTIONS):
        if high["offset"] - low["offset"] <= RESOLUTION * 1.01:
            break
        inner = (low["offset"] + RESOLUTION / 2, high["offset"] - RESOLUTION / 2)
        target = (low["offset"] + high["offset"]) / 2
        if aimed is None and math.isfinite(low["race"]) and math.isfinite(high["race"]) \
                and low["race"] < aim < high["race"]:
            slope = (high["offset"] - low["offset"]) / (high["race"] - low["race"])
            target = low["offset"] + (aim - low["race"]) * slope
            aimed = "aimed"
        elif aimed == "aimed":
            target = middle["offset"] + RESOLUTION if middle["early"] == 1 else middle["offset"] - RESOLUTION
            aimed = "stepped"
        offset = float(np.clip(target, *inner))
        middle = decide(check.ref_for(offset, check.free["falls"]), offset)
        if not middle["hit"]:
            raise MapError(f"{tag}: a miss between two hits at {middle['offset'] * 1e12:.1f} ps")
        if middle["early"] == 1:
            low = middle
        else:
            high = middle
        readings.append(middle)

    at = (low["offset"] + high["offset"]) / 2
    ref = check.ref_for(at, check.free["falls"])
    final = check.run([(ref, check.long_stop(ref, CHECK_READ_PERIODS), MAP_STEPS)])[0]
    return final, high["offset"] - low["offset"], half, race_threshold(readings, threshold)


def flip_start(points, result, period):
    """Where the offset search starts, how far it may go, and the race bounds known from the map."""
    ordered = [points[i] for i in result["order"]]
    hits = [p["offset"] for p in points if p["hit"]]
    reach = (min(hits) - period / COARSE_POINTS, max(hits) + period / COARSE_POINTS)
    threshold = race_threshold(points)
    level = sum(threshold) / 2 if all(map(math.isfinite, threshold)) and threshold[0] < threshold[1] else 0.0
    guess = race_crossing(ordered, level)
    if guess is None:
        guess = flip_near(ordered, result["stable"])
    if guess is None:
        guess = result["stable"]
    return guess, reach, threshold


def main():
    corner = spice.corner()
    folder = corner["dir"]
    n = int(float(os.environ.get("SIGNOFF_NDIV", "10")))
    if n not in (8, 10):
        raise SystemExit(f"ndiv {n}: only 8 and 10")
    corner["n"] = n
    corner["n10"] = int(n == 10)

    coarse, fine, state, frequency = find_codes(corner, folder, n)
    driven = [f"t{k}" for k in range(5)] + [f"f{k}" for k in range(7)] + ["inj_en"]
    injection = Injections(corner, folder, ip.held_codes(coarse, fine, ip.TRIM_MID), state, 1 / frequency,
                           CHAIN_GUESS, "injection", driven)
    trim = find_trim(injection)
    print(f"coarse = {coarse}")
    print(f"fine = {fine}")
    print(f"trim = {trim}")
    print(f"f_ring_ghz = {frequency / 1e9:.4f}")

    # map over a whole ring period, then densely around the stable point
    points, close = map_points(injection)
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
    print(f"beta = {result['beta']:.4f}")
    print(f"retard_ps = {result['retard'] * 1e12:.2f}")
    print(f"advance_ps = {result['advance'] * 1e12:.2f}")
    print(f"hold_ps = {result['hold'] * 1e12:.2f}")
    print(f"map_monotonic = {int(result['monotonic'] and result['falling'] == 1)}")

    # trimmed decision point against the stable point, at both ends of the fine range, the
    # second search starting from the first one's flip, which moves little with the code
    guess, reach, threshold = flip_start(points, result, injection.period)
    print(f"flip_guess_ps = {guess * 1e12:.2f}")
    for code in CHECK_CODES:
        final, width, half, threshold = sense_offset(injection, code, guess, reach, close, threshold)
        print(f"fine_{code}_flip_offset_ps = {final['offset'] * 1e12:.2f}")
        print(f"fine_{code}_bracket_ps = {width * 1e12:.2f}")
        print(f"fine_{code}_search_ps = {half * 1e12:.0f}")
        print(f"sense_offset_ps = {final['shift'] * 1e12:.2f}")
        guess = final["offset"]
    injection.close()

    totals = all_runs()
    print(f"bench_runs = {totals['runs']}")
    print(f"bench_analyses = {totals['analyses']}")
    print(f"bench_timepoints = {totals['timepoints']}")
    print(f"bench_seconds = {totals['seconds']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, MapError) as failure:
        print(f"injection failed: {failure}", file=sys.stderr)
        sys.exit(1)
