import copy
import math
import os
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import cycle, rtl_lock  # noqa: E402

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
CORNERS = ["tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c"]

# ring phase noise of the noise budget, at the worst corner
RING_DBC_HZ = -95.0
RING_OFFSET_HZ = 1e6

# sense flop decision noise that makes the signs random outside the window's reach
RANDOM_SIGN_PS = 4.0

# count window of one coarse search step, reference cycles
COARSE_WINDOW = 16

# sense chain offsets that the calibration takes out, ps of correction
CALIBRATION_OFFSETS_PS = [-14.0, -5.0, 0.0, 5.0, 14.0]


def corner_plant(corner):
    return cycle.load(CASES / f"plant_{corner}.json")


def scaled(plant, factor, note):
    out = copy.deepcopy(plant)
    out["band_low_hz"] = [f * factor for f in plant["band_low_hz"]]
    out["band_high_hz"] = [f * factor for f in plant["band_high_hz"]]
    out["run"] = f"{plant['run']}, {note}"
    return out


def search_range(plant, ndiv):
    """The range that the sequencer picks from its count at range 2 and code 16.

    The nominal scale nearest, in ratio, to the target over that band's frequency wins.
    A plant that one count more or less would move to another range is refused, since the
    count's phase decides there.
    """
    window = COARSE_WINDOW * ndiv
    counted = cycle.band_frequency(plant, 16, 64) / (ndiv * plant["f_ref_hz"])
    nominal = cycle.NOMINAL_RANGE_SCALE
    picks = set()
    for error in (-1, 1):
        ratio = counted + error / window
        distance = [abs(math.log(scale / nominal[cycle.RANGE_BANDS] * ratio)) for scale in nominal]
        picks.add(distance.index(min(distance)))
    if len(picks) != 1:
        raise cycle.PlantError("the range picked depends on the count's phase")
    return picks.pop()


def wide_step(plant, target_hz):
    """Bands above band k raised so that band k + 1 overlaps band k by only 5 %, in the
    range that the sequencer picks.

    k is the highest band whose top lies below the target, so the coarse search
    ends in k, its fine search saturates, and only band k + 1 holds the target.
    """
    f = cycle.band_frequency
    for range_code in range(cycle.RANGES):
        k = max(band for band in range(31)
                if f(plant, band, cycle.FINE_MAX, range_code) < target_hz)
        low, high = plant["band_low_hz"][k], plant["band_high_hz"][k]
        factor = (high - 0.05 * (high - low)) / plant["band_low_hz"][k + 1]
        out = copy.deepcopy(plant)
        for band in range(k + 1, 32):
            out["band_low_hz"][band] *= factor
            out["band_high_hz"][band] *= factor
        out["run"] = (f"{plant['run']}, bands above {k} raised by {100 * (factor - 1):.2f} %, "
                      f"range {range_code}")
        if search_range(out, round(target_hz / plant["f_ref_hz"])) == range_code:
            return out, range_code, k + 1
    raise cycle.PlantError("no range raised for a wide step is the range picked")


def near_band_end(plant):
    """Every band scaled so that the searched band k holds the target at fine 123, in the
    range that the sequencer picks.

    The fine search then ends within 8 codes of the top and band k + 1 holds the
    target nearer mid-scale. Of the targets at N = 10 and 8, the ranges and the bands that
    allow this, the one that needs the least scaling is taken.
    """
    found = []
    for ndiv in (10, 8):
        target = ndiv * plant["f_ref_hz"]
        for range_code in range(cycle.RANGES):
            def f(out, band, fine):
                return cycle.band_frequency(out, band, fine, range_code)

            for k in range(31):
                factor = target / f(plant, k, 123)
                note = f"target {target / 1e9:.1f} GHz at fine 123 of band {k} in range {range_code}"
                out = scaled(plant, factor, note)
                try:
                    if search_range(out, ndiv) != range_code:
                        continue
                except cycle.PlantError:
                    continue

                # the coarse search must read every band above k fast whatever the count's phase
                margin = 1 + 1 / (COARSE_WINDOW * ndiv)
                below = all(f(out, band, 64) <= target for band in range(k + 1))
                above = all(f(out, band, 64) > target * margin for band in range(k + 1, 32))
                if below and above and f(out, k + 1, 8) < target:
                    found.append((abs(math.log(factor)), ndiv, range_code, k, out))
    if not found:
        raise cycle.PlantError("no band k ends its fine search near the top with band k + 1 "
                               "holding the target away from its ends")
    _, ndiv, range_code, k, out = min(found, key=lambda row: row[:4])
    return out, ndiv, range_code, k + 1


def nearest_code(plant, target_hz, range_code=cycle.RANGE_BANDS):
    return min(((coarse, fine) for coarse in range(32) for fine in range(128)),
               key=lambda code: abs(cycle.band_frequency(plant, *code, range_code) - target_hz))


def range_span(plant, range_code):
    """Lowest and highest frequency of one range."""
    return (cycle.band_frequency(plant, 0, 0, range_code),
            cycle.band_frequency(plant, 31, cycle.FINE_MAX, range_code))


def ranges_holding(plant, target_hz):
    return [code for code in range(cycle.RANGES)
            if range_span(plant, code)[0] <= target_hz <= range_span(plant, code)[1]]


def range_only(plant, target_hz, range_code):
    """Every band scaled so that only the end range range_code holds the target, 5 % past
    the neighbouring range's end."""
    if range_code == 0:
        factor = 1.05 * target_hz / range_span(plant, 1)[0]
    elif range_code == cycle.RANGES - 1:
        factor = 0.95 * target_hz / range_span(plant, cycle.RANGES - 2)[1]
    else:
        raise cycle.PlantError("only an end range can hold the target alone")
    out = scaled(plant, factor, f"only range {range_code} holds the target")
    if ranges_holding(out, target_hz) != [range_code]:
        raise cycle.PlantError(f"range {range_code} does not hold the target alone")
    return out


def beyond_ranges(plant, target_hz, upward):
    """Every band scaled so that the target lies 5 % past the last range that way."""
    if upward:
        factor = 0.95 * target_hz / range_span(plant, cycle.RANGES - 1)[1]
        note = "every band of every range below"
    else:
        factor = 1.05 * target_hz / range_span(plant, 0)[0]
        note = "every band of every range above"
    return scaled(plant, factor, note)


def range_moved(plant, target_hz, upward):
    """A plant whose range next to range 2 runs so far from its nominal scale that the
    search in the range picked from the count saturates, and range 2 holds the target.

    Upward, range 1 runs at 0.6 of range 2 in place of 0.85, and the typical bands put
    code 16 of range 2 within range 1's share of the count. Downward, every band is scaled
    so that code 16 of range 2 runs at 0.85 of the target and range 3 at 2.2 of range 2.
    """
    if upward:
        out = with_fields(plant, "range 1 at 0.6 of range 2", range_scale=[0.45, 0.6, 1.0, 1.2])
    else:
        factor = 0.85 * target_hz / cycle.band_frequency(plant, 16, 64)
        out = with_fields(scaled(plant, factor, "code 16 at 0.85 of the target"),
                          "range 3 at 2.2 of range 2", range_scale=[0.7, 0.85, 1.0, 2.2])
    # the search in the picked range must end at code 31 or 0 whatever the count's phase
    margin = 1 + 1 / (COARSE_WINDOW * 10)
    if upward:
        saturates = cycle.band_frequency(out, 31, 64, 1) * margin < target_hz
    else:
        saturates = cycle.band_frequency(out, 1, 64, 3) > target_hz * margin
    if not saturates or 2 not in ranges_holding(out, target_hz):
        raise cycle.PlantError("the search in the picked range does not saturate, or range 2 "
                               "does not hold the target")
    return out


def reach_note(plant, ndiv):
    low = plant["band_low_hz"][0] / 1e9
    high = plant["band_high_hz"][31] / 1e9
    target = ndiv * plant["f_ref_hz"] / 1e9
    inside = "inside" if low <= target <= high else "outside"
    return f"the plant's bands span {low:.3f} to {high:.3f} GHz, the target {target:.1f} GHz lies {inside}"


def offset_name(offset):
    return f"{'minus' if offset < 0 else 'plus'}{abs(offset):g}ps"


def with_fields(plant, note, **fields):
    return {**plant, **fields, "run": f"{plant['run']}, {note}"}


def cases():
    """(name, plant, testbench case, plusargs) of every case."""
    typical = corner_plant("tt_1v20_25c")
    target = 10 * typical["f_ref_hz"]
    listed = []
    for corner in CORNERS:
        plant = corner_plant(corner)
        listed.append((f"lock_{corner}_n10", plant, "lock_n10", []))
        listed.append((f"lock_{corner}_n8", plant, "lock_n8", []))

    plant, range_code, band = wide_step(typical, target)
    listed.append(("wide_step", plant, "band",
                   [f"+searched={band - 1}", f"+expect={band}", f"+range={range_code}"]))
    plant, ndiv, range_code, band = near_band_end(typical)
    listed.append(("near_band_end", plant, "band",
                   [f"+searched={band - 1}", f"+expect={band}", f"+ndiv={ndiv}",
                    f"+range={range_code}"]))
    listed.append(("target_above_bands", beyond_ranges(typical, target, upward=True), "failure",
                   [f"+expect={cycle.RANGES - 1}"]))
    listed.append(("target_below_bands", beyond_ranges(typical, target, upward=False), "failure",
                   ["+expect=0"]))
    listed.append(("range_search_low", range_only(typical, target, 0), "range",
                   ["+expect=0", "+moves=0"]))
    listed.append(("range_search_high", range_only(typical, target, cycle.RANGES - 1), "range",
                   [f"+expect={cycle.RANGES - 1}", "+moves=0"]))
    listed.append(("range_move_up", range_moved(typical, target, upward=True), "range",
                   ["+expect=2", "+moves=1"]))
    listed.append(("range_move_down", range_moved(typical, target, upward=False), "range",
                   ["+expect=2", "+moves=1"]))
    coarse, fine = nearest_code(typical, target, cycle.RANGES - 1)
    listed.append(("range_preset", typical, "range_preset",
                   [f"+range={cycle.RANGES - 1}", f"+coarse={coarse}", f"+fine={fine}"]))
    coarse, fine = nearest_code(typical, 8 * typical["f_ref_hz"])
    listed.append(("wrong_n", typical, "wrong_n", [f"+coarse={coarse}", f"+fine={fine}"]))
    listed.append(("write_n_while_locked", typical, "write_n", []))
    listed.append(("write_mode_while_locked", typical, "write_mode", []))
    listed.append(("fallback_and_back", typical, "fallback_and_back", []))
    listed.append(("fallback_drift", typical, "fallback_drift", []))

    noise = cycle.budget_noise_ps(RING_DBC_HZ, RING_OFFSET_HZ, target, typical["f_ref_hz"])
    listed.append(("ring_noise", with_fields(typical, f"ring noise {noise:.2f} ps a cycle",
                                             noise_ps_rms=noise), "noise", []))
    for beta in (0.25, 0.45):
        listed.append((f"swing_beta{round(100 * beta):03d}",
                       with_fields(typical, f"beta {beta}", beta=beta), "swing", []))
    listed.append(("sense_offset_8ps",
                   with_fields(typical, "sense offset 8 ps", sense_offset_ps=8.0), "calibration", []))
    for ndiv in (10, 8):
        for offset in CALIBRATION_OFFSETS_PS:
            listed.append((f"calibration_n{ndiv}_{offset_name(offset)}",
                           with_fields(typical, f"sense offset {offset:g} ps", sense_offset_ps=offset),
                           "calibration", [f"+ndiv={ndiv}"]))
    listed.append(("calibration_count_1",
                   with_fields(typical, "sense offset 5 ps", sense_offset_ps=5.0), "calibration",
                   ["+count=1"]))
    for sign, word in ((1, "early"), (-1, "late")):
        listed.append((f"calibration_skipped_{word}",
                       with_fields(typical, f"sense offset 5 ps, skipped cycles read {word}",
                                   sense_offset_ps=5.0, skip_sign=sign),
                       "calibration", []))
    listed.append(("calibration_reset",
                   with_fields(typical, "sense offset -5 ps", sense_offset_ps=-5.0), "calibration_reset", []))
    listed.append(("calibration_n_change",
                   with_fields(typical, "sense offset 5 ps", sense_offset_ps=5.0), "calibration_n_change",
                   []))
    listed.append(("calibration_repeat",
                   with_fields(typical, "sense offset 5 ps, then 8 ps", sense_offset_ps=5.0),
                   "calibration_repeat", []))
    listed.append(("outside_random_signs",
                   with_fields(typical, "random signs", sense_noise_ps_rms=RANDOM_SIGN_PS),
                   "outside", ["+random_signs"]))
    listed.append(("outside_constant_sign", typical, "outside", []))
    for ndiv in (10, 8):
        listed.append((f"fraction_n{ndiv}", typical, "fraction", [f"+ndiv={ndiv}"]))
    for kind in ("missing", "early", "late"):
        listed.append((f"edge_{kind}", typical, f"event_{kind}", []))
    for ndiv in (10, 8):
        listed.append((f"carry_n{ndiv}", typical, "carry", [f"+ndiv={ndiv}"]))
    listed.append(("move", typical, "move", []))
    for ndiv in (10, 8):
        listed.append((f"settle_wait_n{ndiv}", typical, "settle_wait", [f"+ndiv={ndiv}"]))
    listed.append(("divider_stopped", typical, "divider_stopped", []))
    return listed


def run_cases(folder):
    image = rtl_lock.build(folder)
    failures = 0
    figures = {}
    for name, plant, case, plusargs in cases():
        try:
            outcome = rtl_lock.run_case(image, plant, name, case, folder, plusargs)
        except rtl_lock.LogicError as error:
            failures += 1
            print(f"case {name}: fail ({str(error).splitlines()[0]})")
            continue
        checks = [line.split(": ", 1)[1] for line in outcome.text.splitlines()
                  if line.startswith("check ")]
        detail = ", ".join(f"{key} {value:g}" for key, value in outcome.figures.items())
        if outcome.passed:
            print(f"case {name}: pass ({detail})")
        else:
            failures += 1
            print(f"case {name}: fail ({'; '.join(checks)})")
            if case.startswith("lock_n"):
                print(f"  {reach_note(plant, int(case[6:]))}")
        if outcome.passed:
            for key, value in outcome.figures.items():
                figures[f"{name}.{key}"] = value
    return failures, figures


def reset_test(folder):
    image = rtl_lock.build(folder, "reset_tb")
    text = rtl_lock.simulate(image, corner_plant("tt_1v20_25c"), "reset", folder)
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.M)
    checks = re.findall(r"^reset_checks = (\d+)$", text, re.M)
    if len(found) != 1 or not checks or int(checks[0]) == 0:
        raise rtl_lock.LogicError(f"reset test printed no count\n{text[-2000:]}")
    for line in text.splitlines():
        if line.startswith("unknown output bits"):
            print(f"reset test: {line}")
    return int(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        folder = Path(folder) / "logic"
    else:
        folder = Path(tempfile.mkdtemp(prefix="ascilo_logic_"))
    print(f"plants: {', '.join(corner_plant(corner)['run'] for corner in CORNERS)}")
    failures, figures = run_cases(folder)
    unknowns = reset_test(folder)

    # figures of the cases that passed
    locks = [value for key, value in figures.items() if key.endswith("lock_cycles")]
    f_ref = corner_plant("tt_1v20_25c")["f_ref_hz"]
    if locks:
        print(f"lock_time_max_us = {max(locks) / f_ref * 1e6:.2f}")
    for name in ("swing_beta025", "swing_beta045"):
        if f"{name}.swing_ps" in figures:
            print(f"{name}_ps = {figures[f'{name}.swing_ps']:.2f}")
    for ndiv in (10, 8):
        key = f"fraction_n{ndiv}.fraction_failures"
        if key in figures:
            print(f"fraction_n{ndiv}_failures = {figures[key]:.0f}")
    for kind in ("missing", "early", "late"):
        if f"edge_{kind}.event_move_lsb" in figures:
            print(f"edge_{kind}_move_lsb = {figures[f'edge_{kind}.event_move_lsb']:.3f}")
    for ndiv in (10, 8):
        key = f"carry_n{ndiv}.carry_difference_max"
        if key in figures:
            print(f"carry_n{ndiv}_difference_max = {figures[key]:.0f}")
    if "move.early_windows" in figures:
        print(f"move_early_windows = {figures['move.early_windows']:.0f}")
    settles = [value for key, value in figures.items() if key.endswith(".settle_cycles_max")]
    if settles:
        print(f"settle_cycles_max = {max(settles):.0f}")
    residuals = {key: value for key, value in figures.items() if key.endswith(".residual_ps")}
    errors = {key: value for key, value in figures.items() if key.endswith(".code_error_lsb")}
    if residuals:
        worst = max(residuals, key=lambda key: abs(residuals[key]))
        print(f"calibration_residual_max_ps = {abs(residuals[worst]):.3f} ({worst.split('.')[0]})")
    if errors:
        worst = max(errors, key=lambda key: abs(errors[key]))
        print(f"calibration_code_error_max_lsb = {abs(errors[worst]):.4f} ({worst.split('.')[0]})")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (rtl_lock.LogicError, cycle.PlantError, OSError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
