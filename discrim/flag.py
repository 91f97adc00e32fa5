"""Main decisions, flags and flag thresholds of the quad, from the flag bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

from discrim.decode import MeasureError, crossings, read_params, read_waves, value_at
from discrim.quad import INPUT_LEVEL, SLICES, UNDECIDED, slice_in

LOW_THRESHOLD = 0.25
HIGH_THRESHOLD = 0.75
# widths this close to a threshold are not judged
GUARD = 0.01
ROLE_NAMES = tuple(f"{role}{index}" for role in "scr" for index in range(SLICES))
OUTPUT_NAMES = tuple(f"{name}{index}" for name in ("cmp", "fw", "fl") for index in range(SLICES))
UNIT_NAMES = tuple(f"xquad.xslice{index}.{node}" for index in range(SLICES) for node in ("c1", "wunit", "lunit"))
CLOCK_NAMES = tuple(f"xquad.xslice{index}.clk" for index in range(SLICES))
WAVE_NAMES = ("src",) + ROLE_NAMES + OUTPUT_NAMES + UNIT_NAMES + CLOCK_NAMES


def pulses(waves, vdd):
    """(rise, fall) of every whole input pulse at the midpoint of the 0.7 vdd swing."""
    level = INPUT_LEVEL * vdd
    rises = crossings(waves["time"], waves["src"], level)
    falls = crossings(waves["time"], waves["src"], level, rising=False)
    found = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after:
            found.append((rise, after[0]))
    if len(found) < 6:
        raise MeasureError(f"the input has {len(found)} whole pulses")
    return found


def level(waves, name, instant, vdd):
    share = value_at(waves["time"], waves[name], instant) / vdd
    return None if UNDECIDED[0] < share < UNDECIDED[1] else int(share > 0.5)


def fires(waves, index, start, stop, vdd):
    """Rising edges of one slice's latch clock between two instants."""
    clock = waves[f"xquad.xslice{index}.clk"]
    return [edge for edge in crossings(waves["time"], clock, vdd / 2) if start <= edge < stop]


def decisions(waves, per, vdd):
    """Main decision, both flags and the flag units of every pulse that a slice sampled.

    Pulse n is sampled by the slice in s at its rising edge. Its main decision is
    read at the rising edge of pulse n + 2 and its flags, made in r, at the
    rising edge of pulse n + 3. The units and c1 are read as the slice's latch clock
    first rises in that r."""
    edges = pulses(waves, vdd)
    found = []
    for number, (rise, fall) in enumerate(edges[:-3]):
        sampler = slice_in(waves, "s", rise, vdd)
        if sampler is None:
            continue
        start = edges[number + 1][1]
        stop = edges[number + 2][1] + per / 4
        if slice_in(waves, "r", (start + stop) / 2, vdd) != sampler:
            raise MeasureError(f"slice {sampler} sampled pulse {number} but is not in r after it")
        compare_fires = fires(waves, sampler, start, stop, vdd)
        units = {}
        if compare_fires:
            prefix = f"xquad.xslice{sampler}."
            instant = compare_fires[0]
            units = {name: value_at(waves["time"], waves[prefix + node], instant)
                     for name, node in (("v1", "c1"), ("vw", "wunit"), ("vl", "lunit"))}
        found.append({
            "pulse": number,
            "slice": sampler,
            "width": (fall - rise) / per,
            "main": level(waves, f"cmp{sampler}", edges[number + 2][0], vdd),
            "fw": level(waves, f"fw{sampler}", edges[number + 3][0], vdd),
            "fl": level(waves, f"fl{sampler}", edges[number + 3][0], vdd),
            "fires": len(compare_fires),
            **units,
        })
    return found


def expected(width):
    """(main, fw, fl) for a width, None where the width is too close to a threshold to judge."""
    def side(threshold):
        return None if abs(width - threshold) < GUARD else int(width > threshold)
    main = None if abs(width - 0.5) < GUARD else int(width > 0.5)
    fl = side(HIGH_THRESHOLD)
    return main, side(LOW_THRESHOLD), None if fl is None else 1 - fl


def threshold_estimate(decision):
    """Width at which the unit would reach v1, from the unit voltages of one window, as a share of T.

    The flag units rise linearly through the window, so a unit at v reached v1
    at the share v1/v of its own window. Only unsaturated windows near the
    threshold are used: pulses of 20 to 30% give the low threshold, 70 to 80% the high one."""
    width = decision["width"]
    if "vw" not in decision:
        return None
    if width < 0.4 and decision["vw"] > 0:
        return "low", width * decision["v1"] / decision["vw"]
    if width > 0.6 and decision["vl"] > 0:
        return "high", 1 - (1 - width) * decision["v1"] / decision["vl"]
    return None


def tally(found):
    main_errors = flag_errors = judged = 0
    slices = {index: set() for index in range(SLICES)}
    for decision in found:
        want_main, want_fw, want_fl = expected(decision["width"])
        slices[decision["slice"]].add(round(100 * decision["width"]))
        if want_main is not None:
            main_errors += decision["main"] != want_main
        for got, want in ((decision["fw"], want_fw), (decision["fl"], want_fl)):
            if want is not None:
                judged += 1
                flag_errors += got != want
    short = [index for index, seen in slices.items() if not any(width < 35 for width in seen) or not any(width > 65 for width in seen)]
    if short:
        raise MeasureError(f"slices {short} did not decide windows on both sides")
    return {"main_errors": main_errors, "flag_errors": flag_errors, "judged": judged}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        params = read_params(folder / "flag_params.txt")
        waves = read_waves(folder / "flag_waves.txt", WAVE_NAMES)
        found = decisions(waves, params["per"], params["vdd"])
        counts = tally(found)
    except MeasureError as error:
        print(f"flag: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner:
        print(f"corner {corner}")
    estimates = {"low": [], "high": []}
    for decision in found:
        show = {key: "-" if decision[key] is None else decision[key] for key in ("main", "fw", "fl")}
        estimate = threshold_estimate(decision)
        note = ""
        if estimate:
            estimates[estimate[0]].append(estimate[1])
            note = f" {estimate[0]} threshold {100 * estimate[1]:.2f}%"
        print(f"pulse {decision['pulse']} slice {decision['slice']} width {100 * decision['width']:.2f}% "
              f"main {show['main']} fw {show['fw']} fl {show['fl']} fires {decision['fires']}{note}")
    print(f"windows = {len(found)}")
    print(f"main_errors = {counts['main_errors']}")
    print(f"flag_checks = {counts['judged']}")
    print(f"flag_errors = {counts['flag_errors']}")
    for side, values in estimates.items():
        if values:
            print(f"{side}_threshold_min_pct = {100 * min(values):.3f}")
            print(f"{side}_threshold_max_pct = {100 * max(values):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
