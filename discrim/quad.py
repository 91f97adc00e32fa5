"""Decisions and boundary shift of the quad alone, from the quad bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

from discrim.decode import MeasureError, crossings, read_params, read_waves, value_at

SLICES = 4
INPUT_LEVEL = 0.35
ROLE_NAMES = tuple(f"{role}{index}" for role in "sc" for index in range(SLICES))
DECISION_NAMES = tuple(f"cmp{index}" for index in range(SLICES))
CAPACITOR_NAMES = tuple(f"xquad.xslice{index}.{node}" for index in range(SLICES) for node in ("c1", "c2"))
WAVE_NAMES = ("src", "er", "ef") + ROLE_NAMES + DECISION_NAMES + CAPACITOR_NAMES

# a pulse at least this far from 50% is a decision with a known answer,
# and one this close is the boundary window
DECIDED_SHARE = 0.02
BOUNDARY_SHARE = 0.005

# a comparator output between these shares of vdd is undecided
UNDECIDED = (0.3, 0.7)

# c1 and c2 are read this share of the period before the compare edge, as in the ratio bench
READ_AHEAD = 0.1


def pulses(waves, vdd):
    """(rise, fall) of every input pulse at the midpoint of the 0.7 vdd swing, fall None past the end."""
    level = INPUT_LEVEL * vdd
    rises = crossings(waves["time"], waves["src"], level)
    falls = crossings(waves["time"], waves["src"], level, rising=False)
    found = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        found.append((rise, after[0] if after else None))
    if len(found) < 3:
        raise MeasureError(f"the input has {len(found)} pulses")
    return found


def slice_in(waves, role, instant, vdd):
    """Index of the one slice whose role line is high at instant, or None."""
    high = [index for index in range(SLICES) if value_at(waves["time"], waves[f"{role}{index}"], instant) > vdd / 2]
    if len(high) > 1:
        raise MeasureError(f"slices {high} are all in {role} at {instant:.4g} s")
    return high[0] if high else None


def decisions(waves, per, vdd):
    """Decision of every pulse that a slice sampled and compared within the run.

    Pulse n is sampled by the slice in s at its rising edge, compared at the
    rising edge of pulse n + 1 and read at the rising edge of pulse n + 2. A
    pulse compared in the run but not read has no decision (read is False)."""
    edges = pulses(waves, vdd)
    found = []
    for number, (rise, fall) in enumerate(edges[:-1]):
        sampler = slice_in(waves, "s", rise, vdd)
        if sampler is None:
            continue
        if fall is None:
            raise MeasureError(f"pulse {number} has no falling edge")
        compare = edges[number + 1][0]
        if slice_in(waves, "c", compare, vdd) != sampler:
            raise MeasureError(f"slice {sampler} sampled pulse {number} but is not in c at its compare edge")
        decided = None
        read = number + 2 < len(edges)
        if read:
            level = value_at(waves["time"], waves[f"cmp{sampler}"], edges[number + 2][0]) / vdd
            decided = None if UNDECIDED[0] < level < UNDECIDED[1] else int(level > 0.5)
        found.append({
            "pulse": number,
            "slice": sampler,
            "deviation": (fall - rise) / per - 0.5,
            "read": read,
            "decided": decided,
            "compare": compare,
        })
    return found


def bit_errors(found):
    """Wrong and undecided decisions over the windows of known answer."""
    signs = {index: set() for index in range(SLICES)}
    errors = 0
    for decision in found:
        deviation = decision["deviation"]
        if abs(deviation) <= BOUNDARY_SHARE or not decision["read"]:
            continue
        if abs(deviation) < DECIDED_SHARE:
            raise MeasureError(f"pulse {decision['pulse']} is {100 * deviation:.2f}% from 50%, neither a decision nor the boundary")
        expected = int(deviation > 0)
        signs[decision["slice"]].add(expected)
        errors += decision["decided"] != expected
    short = [index for index, seen in signs.items() if seen != {0, 1}]
    if short:
        raise MeasureError(f"slices {short} did not decide windows of both signs")
    return errors


def edge_rise(waves, name, start, stop, vdd):
    inside = [edge for edge in crossings(waves["time"], waves[name], vdd / 2) if start <= edge < stop]
    if not inside:
        raise MeasureError(f"no rising edge of {name} between {start:.4g} and {stop:.4g} s")
    return inside[0]


def boundary_shift(waves, found, per, vdd):
    """Shift of the 50% boundary of the slice that sampled the 50% window, as a share of the period.

    v1 and v2 are read just ahead of the compare edge. With C2 = C1/2 the slope
    of v2 against the window's duty is 2 v1, so (v1 - v2)/(2 v1) is how much
    longer than this window the boundary lies. The window is taken from er to
    ef as schmitt_edge delivered it, so the figure leaves out that block's own
    width error."""
    windows = [decision for decision in found if abs(decision["deviation"]) <= BOUNDARY_SHARE]
    if len(windows) != 1:
        raise MeasureError(f"{len(windows)} windows at 50% duty, the bench needs one")
    window = windows[0]
    edges = pulses(waves, vdd)
    number = window["pulse"]
    if number < 1:
        raise MeasureError("the 50% window has no pulse before it")
    previous = edge_rise(waves, "er", edges[number - 1][0], edges[number - 1][1], vdd)
    opening = edge_rise(waves, "er", edges[number][0], edges[number][1], vdd)
    closing = edge_rise(waves, "ef", edges[number][1], edges[number][1] + per / 4, vdd)
    duty = (closing - opening) / (opening - previous)

    instant = window["compare"] - READ_AHEAD * per
    slice_index = window["slice"]
    v1 = value_at(waves["time"], waves[f"xquad.xslice{slice_index}.c1"], instant)
    v2 = value_at(waves["time"], waves[f"xquad.xslice{slice_index}.c2"], instant)
    if v1 <= 0:
        raise MeasureError(f"c1 of slice {slice_index} is not charged ({v1:.4g} V)")
    return {
        "slice": slice_index,
        "v1": v1,
        "v2": v2,
        "duty": duty,
        "shift": (v1 - v2) / (2 * v1) + duty - 0.5,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        params = read_params(folder / "quad_params.txt")
        waves = read_waves(folder / "quad_waves.txt", WAVE_NAMES)
        found = decisions(waves, params["per"], params["vdd"])
        errors = bit_errors(found)
        boundary = boundary_shift(waves, found, params["per"], params["vdd"])
    except MeasureError as error:
        print(f"quad: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner:
        print(f"corner {corner}")
    checked = [decision for decision in found if decision["read"] and abs(decision["deviation"]) > BOUNDARY_SHARE]
    for decision in checked:
        decided = "-" if decision["decided"] is None else decision["decided"]
        print(f"pulse {decision['pulse']} slice {decision['slice']} deviation {100 * decision['deviation']:+.2f}% decided {decided}")
    print(f"decisions = {len(checked)}")
    print(f"bit_errors = {errors}")
    print(f"boundary_v1_mv = {1e3 * boundary['v1']:.3f}")
    print(f"boundary_v2_mv = {1e3 * boundary['v2']:.3f}")
    print(f"edge_duty_error_pct = {100 * (boundary['duty'] - 0.5):.4f}")
    print(f"boundary_shift_signed_pct = {100 * boundary['shift']:.4f}")
    print(f"boundary_shift_pct = {100 * abs(boundary['shift']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
