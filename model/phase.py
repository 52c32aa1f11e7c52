"""Phase-domain model of the injection-locked ring.

Phases are timing errors in seconds, positive when the ring is late against the reference,
and spectra are one-sided. The reference is sampled once a reference cycle, so the loop is a
first-order sampled system in z = exp(j 2 pi f / f_ref).
"""

import numpy as np
from scipy.integrate import trapezoid

F_REF = 100e6
BAND_LOW = 10e3
BAND_HIGH = 40e6


class ModelError(ValueError):
    pass


def _finite(values, name, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: not numeric") from None
    if array.size < least:
        raise ModelError(f"{name}: {array.size} values, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: non-finite values")
    return array


def _strength(beta):
    beta = float(_finite(beta, "beta"))
    if not 0 < beta < 1:
        raise ModelError(f"beta {beta}: must lie in (0, 1)")
    return beta


def _grid(f):
    f = _finite(f, "frequency", 2)
    if f.ndim != 1 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("frequency: positive and strictly rising")
    return f


# injection transfers

def reference_transfer(f, beta, f_ref=F_REF):
    """Reference phase to output phase after each injection, beta / (1 - (1 - beta) z^-1)."""
    beta = _strength(beta)
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)
    return beta / (1 - (1 - beta) / z)


def ring_transfer(f, beta, f_ref=F_REF):
    """Free-running ring phase to output phase, the high-pass that complements the reference's."""
    return 1 - reference_transfer(f, beta, f_ref)


def tracking_bandwidth(beta, f_ref=F_REF):
    """-3 dB frequency of the reference transfer; f_ref / 2 when it never falls 3 dB below Nyquist."""
    beta = _strength(beta)
    cosine = (1 + (1 - beta) ** 2 - 2 * beta**2) / (2 * (1 - beta))
    if cosine <= -1:
        return f_ref / 2
    return f_ref * np.arccos(min(cosine, 1.0)) / (2 * np.pi)


# spectra to jitter

def integrated_jitter(f, psd, f_low=BAND_LOW, f_high=BAND_HIGH):
    """rms of a timing-error spectrum (s^2/Hz) between f_low and f_high, log-log interpolated."""
    f = _grid(f)
    psd = _finite(psd, "psd", f.size)
    if psd.shape != f.shape or np.any(psd < 0):
        raise ModelError("psd: one non-negative value a frequency")
    if not f[0] <= f_low < f_high <= f[-1]:
        raise ModelError(f"band {f_low} to {f_high} Hz lies outside {f[0]} to {f[-1]} Hz")
    fine = np.geomspace(f_low, f_high, 4000)
    floor = np.maximum(psd, 1e-300)
    values = np.exp(np.interp(np.log(fine), np.log(f), np.log(floor)))
    return float(np.sqrt(trapezoid(values, fine)))


def phase_noise_dbc(psd, f0):
    """L(f) in dBc/Hz of a one-sided timing-error spectrum at carrier f0."""
    psd = _finite(psd, "psd")
    return 10 * np.log10(np.maximum((2 * np.pi * f0) ** 2 * psd / 2, 1e-300))


def white_timing_psd(f, white):
    """One-sided timing-error spectrum of white frequency noise, white / (2 pi^2 f^2).

    white is the growth of the timing error's variance a second (s^2/s).
    """
    f = _grid(f)
    return white / (2 * np.pi**2 * f**2)


def period_jitter(white, period, f=None, excess=None, f_low=BAND_LOW):
    """rms period jitter of a free-running oscillator.

    white is the growth of the timing error's variance a second from white sources, which
    gives white * period over one period. excess is the timing-error spectrum of the slow
    sources (flicker, bias), weighted by the period difference |1 - exp(-j 2 pi f T)|^2 and
    integrated from f_low up.
    """
    if white < 0 or period <= 0:
        raise ModelError("white must not be negative and the period must be positive")
    variance = white * period
    if excess is not None:
        f = _grid(f)
        excess = _finite(excess, "excess", f.size)
        if np.any(excess < 0):
            raise ModelError("excess: negative values")
        inside = f >= f_low
        if np.count_nonzero(inside) >= 2:
            weight = 4 * np.sin(np.pi * f[inside] * period) ** 2
            variance += trapezoid(weight * excess[inside], f[inside])
    return float(np.sqrt(variance))


def cycle_jitter(white, period, f=None, excess=None, f_low=BAND_LOW):
    """rms growth of the free-running timing error over one interval (a reference cycle)."""
    return period_jitter(white, period, f, excess, f_low)


# ring noise from the impulse sensitivity function

def periodic_resample(theta, values, grid):
    """Values on a periodic phase axis (fractions of a period), linearly interpolated on grid."""
    theta = _finite(theta, "theta", 2)
    values = _finite(values, "values", theta.size)
    order = np.argsort(theta % 1)
    theta = theta[order] % 1
    values = values[order]
    if np.any(np.diff(theta) <= 0):
        raise ModelError("theta: repeated phases")
    return np.interp(grid, theta, values, period=1.0)


def ring_timing_psd(f, isf, sources, f_white):
    """Timing-error spectrum of the free-running ring from its ISF and cyclostationary sources.

    isf maps a node to h(theta) on a uniform phase grid, in seconds of delay per coulomb
    injected into that node. sources maps a device to {node: S(theta, f)}, the short-circuit
    noise current that it drives into the node at each phase (A^2/Hz, rows on the same grid,
    columns on f). Each spectrum splits into its white floor, S at f_white, and the excess
    below it. A white source's timing error grows by (1/2) <h^2 S> a second. The excess
    (flicker, noise of bias lines) is slow against the cycle, so each device adds
    <sum over nodes of h sqrt(S)>^2 / (2 pi f)^2, coherent over nodes and cycle.

    Returns the white growth (s^2/s) and the excess spectrum (s^2/Hz) on f, and the same
    split for each device.
    """
    f = _grid(f)
    if not f[0] < f_white <= f[-1]:
        raise ModelError("f_white must lie inside the frequency grid")
    white_total = 0.0
    excess_total = np.zeros_like(f)
    by_device = {}
    column = np.argmin(np.abs(f - f_white))
    for device, nodes in sources.items():
        white = 0.0
        coherent = np.zeros_like(f)
        for node, spectrum in nodes.items():
            if node not in isf:
                raise ModelError(f"{device}: no ISF for node {node}")
            h = _finite(isf[node], f"isf {node}")
            spectrum = _finite(spectrum, f"{device} at {node}")
            if spectrum.shape != (h.size, f.size) or np.any(spectrum < 0):
                raise ModelError(f"{device} at {node}: expected {h.size} x {f.size} non-negative values")
            floor = spectrum[:, column]
            white += 0.5 * np.mean(h**2 * floor)
            slow = np.sqrt(np.clip(spectrum - floor[:, None], 0, None))
            coherent += np.mean(h[:, None] * slow, axis=0)
        excess = np.where(f < f_white, coherent**2, 0.0) / (2 * np.pi * f) ** 2
        by_device[device] = (white, excess)
        white_total += white
        excess_total += excess
    return white_total, excess_total, by_device


def bias_timing_psd(f, voltage_psd, gain, f0):
    """Timing-error spectrum from voltage noise on a bias line of gain df/dV (Hz/V)."""
    f = _grid(f)
    voltage_psd = _finite(voltage_psd, "voltage psd", f.size)
    return (gain / f0) ** 2 * voltage_psd / (2 * np.pi * f) ** 2


def edge_jitter_psd(f, input_psd, slope, bandwidth, f_ref=F_REF, f_white=None):
    """Timing-error spectrum of the reference edges from a receiver's input-referred noise.

    Each edge samples the input noise once, at the crossing, so the white part, integrated
    over the edge's bandwidth, folds into a white sequence over 0 to f_ref / 2. The excess
    over the white floor (flicker) is slow and passes as it is.
    """
    f = _grid(f)
    input_psd = _finite(input_psd, "input psd", f.size)
    if slope <= 0 or bandwidth <= 0:
        raise ModelError("slope and bandwidth must be positive")
    f_white = f_white if f_white is not None else f[-1]
    floor = float(np.interp(f_white, f, input_psd))
    variance = floor * bandwidth / slope**2
    folded = variance / (f_ref / 2)
    excess = np.clip(input_psd - floor, 0, None) / slope**2
    return np.where(f <= f_ref / 2, folded + excess, 0.0), float(np.sqrt(variance))


# tracker's modulator

def fraction_step(fine_step, n, f_ref=F_REF):
    """Move of the ring's drift over a reference period for one unit-cycle of a fraction unit.

    fine_step is the fine bank's least significant step as a share of the frequency. A unit
    equal to it, held on for one of the n ring cycles of a reference period, moves the drift
    by 1/n of one LSB's.
    """
    fine_step = float(_finite(fine_step, "fine step"))
    if fine_step <= 0 or n < 1 or int(n) != n:
        raise ModelError(f"fine step {fine_step} and N {n}: both must be positive, N whole")
    return fine_step / f_ref / n


def modulator_timing_psd(f, step, f_ref=F_REF):
    """Timing-error spectrum that a first-order modulator's quantisation gives the free-running ring.

    step is the move of the drift over a reference period for one step of the modulator's
    output. The output differs from the input by e[k] - e[k-1], e uniform over one step, so
    the drift's errors sum to step e[k] in the ring's phase, white of variance step^2 / 12,
    once a reference cycle, and folded into 0 to f_ref / 2.
    """
    f = _grid(f)
    step = float(_finite(step, "modulator step"))
    if step <= 0:
        raise ModelError(f"modulator step {step}: must be positive")
    return np.where(f <= f_ref / 2, step**2 / 12 / (f_ref / 2), 0.0)


def modulator_jitter(step, beta, f_ref=F_REF, f_low=BAND_LOW, f_high=BAND_HIGH):
    """rms of the modulator's timing error with injection on, between f_low and f_high.

    The spectrum ends at f_ref / 2, which a grid of a few points a decade does not resolve,
    so it is integrated on a dense grid of its own.
    """
    f = np.geomspace(f_low, f_high, 4000)
    psd = np.abs(ring_transfer(f, beta, f_ref)) ** 2 * modulator_timing_psd(f, step, f_ref)
    return integrated_jitter(f, psd, f_low, f_high)


# injection map

def map_parameters(offset, shift, fit_span=60e-12, act=2e-12, close_to=None):
    """Stable point, strength, hold range and reach of a phase-transfer map.

    offset is the ring's phase against the reference before the injection, shift the phase
    step that the injection gives (positive retards). The stable point is the first falling
    zero crossing, or the one nearest close_to where the map has more than one; beta is minus the slope of a line through the points within fit_span of
    it; hold is the smaller of the largest advance and the largest retard; reach is the
    smaller distance from the stable point, on either side, out to which every point moves
    the phase by more than act, counting the points near the stable point as acting.
    """
    offset = _finite(offset, "offset", 5)
    shift = _finite(shift, "shift", offset.size)
    order = np.argsort(offset)
    offset, shift = offset[order], shift[order]
    if np.any(np.diff(offset) <= 0):
        raise ModelError("offset: repeated points")
    falling = [i for i in range(offset.size - 1) if shift[i] > 0 >= shift[i + 1]]
    if not falling:
        raise ModelError("the map has no stable point")
    crossings = [offset[i] + shift[i] * (offset[i + 1] - offset[i]) / (shift[i] - shift[i + 1]) for i in falling]
    stable = crossings[0] if close_to is None else min(crossings, key=lambda x: abs(x - close_to))
    near = np.abs(offset - stable) <= fit_span
    if np.count_nonzero(near) < 3:
        raise ModelError(f"only {np.count_nonzero(near)} map points within {fit_span} s of the stable point")
    beta = -np.polyfit(offset[near], shift[near], 1)[0]
    hold = min(shift.max(), -shift.min())
    if hold <= 0:
        raise ModelError("the map does not both advance and retard")

    def reach(side):
        points = np.flatnonzero(side)
        points = points[np.argsort(np.abs(offset[points] - stable))]
        last = 0.0
        for j in points:
            if abs(offset[j] - stable) > fit_span and abs(shift[j]) <= act:
                break
            last = abs(offset[j] - stable)
        return last

    return {
        "stable_s": float(stable),
        "beta": float(beta),
        "hold_s": float(hold),
        "retard_max_s": float(shift.max()),
        "advance_max_s": float(-shift.min()),
        "reach_s": float(min(reach(offset < stable), reach(offset > stable))),
        "falling_crossings": len(falling),
    }


class PhaseMap:
    """The measured map as a function, linear between points, with its linear fit near the
    stable point used within the span of the dense points."""

    def __init__(self, offset, shift):
        offset = _finite(offset, "offset", 5)
        shift = _finite(shift, "shift", offset.size)
        order = np.argsort(offset)
        self.offset = offset[order]
        self.shift = shift[order]
        self.parameters = map_parameters(self.offset, self.shift)

    def __call__(self, phase):
        return np.interp(phase, self.offset, self.shift)

    def settled(self, drift):
        """The phase before injection at which the map cancels a drift a cycle."""
        stable = self.parameters["stable_s"]
        low, high = stable - 400e-12, stable + 400e-12
        target = lambda phase: self(phase) + drift  # noqa: E731
        grid = np.linspace(low, high, 8001)
        values = target(grid)
        crossing = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
        if crossing.size == 0:
            raise ModelError(f"drift {drift * 1e12:.1f} ps a cycle is beyond the map's hold")
        nearest = crossing[np.argmin(np.abs(grid[crossing] - stable))]
        a, b = grid[nearest], grid[nearest + 1]
        return float(a + values[nearest] * (b - a) / (values[nearest] - values[nearest + 1]))


def trajectory(phase_map, phase, drifts, reference_steps):
    """Phase before each injection, and the correction it gets, over a run of reference cycles.

    drifts[k] is the ring's drift over cycle k (late positive), reference_steps[k] a move of
    the reference edge at cycle k (later positive), which lowers the ring's phase against it.
    """
    drifts = _finite(drifts, "drifts")
    reference_steps = _finite(reference_steps, "reference steps", drifts.size)
    before = np.zeros(drifts.size)
    correction = np.zeros(drifts.size)
    for k in range(drifts.size):
        phase -= reference_steps[k]
        before[k] = phase
        correction[k] = phase_map(phase)
        phase += correction[k] + drifts[k]
    return before, correction


def agreement_error(model, measured, step):
    """Largest difference of two trajectories as a percentage of the step."""
    model = _finite(model, "model")
    measured = _finite(measured, "measured")
    if model.shape != measured.shape:
        raise ModelError(f"trajectories of {model.size} and {measured.size} cycles")
    step = float(_finite(step, "step"))
    if step == 0:
        raise ModelError("the step is zero")
    return float(100 * np.max(np.abs(model - measured)) / abs(step))


# band table

def fit_bands(codes, frequencies, degree=3, count=32):
    """Frequencies of every coarse code from a few, by a least-squares polynomial in the code."""
    codes = _finite(codes, "codes", degree + 2)
    frequencies = _finite(frequencies, "frequencies", codes.size)
    if frequencies.shape != codes.shape or np.any(frequencies <= 0):
        raise ModelError("frequencies: one positive value a code")
    coefficients = np.polyfit(codes, frequencies, degree)
    fitted = np.polyval(coefficients, np.arange(count))
    if np.any(np.diff(fitted) <= 0):
        raise ModelError("the fitted band table does not rise with the code")
    residual = np.max(np.abs(np.polyval(coefficients, codes) / frequencies - 1))
    return fitted, float(residual)


def hit_window(offset, hit, stable):
    """The run of hitting points around the stable point, as distances before and after it.

    Each side reaches out to the last point before the first miss. A stable point with a miss
    on either side next to it has no window, and None is returned.
    """
    offset = _finite(offset, "offset", 2)
    hit = _finite(hit, "hit", offset.size)
    sides = []
    for side in (offset < stable, offset >= stable):
        points = np.flatnonzero(side)
        points = points[np.argsort(np.abs(offset[points] - stable))]
        last = None
        for j in points:
            if not hit[j]:
                break
            last = abs(offset[j] - stable)
        sides.append(last)
    if sides[0] is None or sides[1] is None:
        return None
    return float(sides[0]), float(sides[1])


def frequency_gain(voltages, frequencies, at):
    """df/dV at a voltage, from a quadratic through the measured points."""
    voltages = _finite(voltages, "voltages", 3)
    frequencies = _finite(frequencies, "frequencies", voltages.size)
    coefficients = np.polyfit(voltages, frequencies, 2)
    if not voltages.min() <= at <= voltages.max():
        raise ModelError(f"{at} V lies outside the measured {voltages.min()} to {voltages.max()} V")
    return float(np.polyval(np.polyder(coefficients), at))


def operating_codes(band_low, band_high, target):
    """The coarse band that holds target nearest its middle, and the fine code there."""
    band_low = _finite(band_low, "band low", 2)
    band_high = _finite(band_high, "band high", band_low.size)
    best = None
    for coarse, (low, high) in enumerate(zip(band_low, band_high)):
        if low <= target <= high:
            fine = 127 * (target - low) / (high - low)
            if best is None or abs(fine - 63.5) < abs(best[1] - 63.5):
                best = (coarse, fine)
    if best is None:
        raise ModelError(f"no band holds {target / 1e9:.3f} GHz")
    return best[0], int(round(best[1]))
