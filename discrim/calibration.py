"""Each slice's comparator threshold after calibration, from the calibration bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

from discrim.decode import MeasureError, crossings, read_params, read_waves, value_at

SLICES = 4
CODE_BITS = 6
INPUT_LEVEL = 0.35
ROLE_NAMES = tuple(f"s{index}" for index in range(SLICES))
DECISION_NAMES = tuple(f"cmp{index}" for index in range(SLICES))
INPUT_NAMES = tuple(f"xquad.xslice{index}.{node}" for index in range(SLICES) for node in ("c1out", "c2out", "clk"))
CODE_NAMES = tuple(f"trim{index}_{bit}" for index in range(SLICES) for bit in range(CODE_BITS))
WAVE_NAMES = ("src", "cal") + ROLE_NAMES + DECISION_NAMES + INPUT_NAMES + CODE_NAMES

# preamp inputs are read this long before the latch clock rises
READ_AHEAD = 0.3e-9

# a comparator output between these shares of vdd is undecided
UNDECIDED = (0.3, 0.7)


def high(waves, name, instant, vdd):
    return value_at(waves["time"], waves[name], instant) > vdd / 2


def pulses(waves, vdd):
    """(rise, fall) of every input pulse at the midpoint of the 0.7 vdd swing."""
    level = INPUT_LEVEL * vdd
    rises = crossings(waves["time"], waves["src"], level)
    falls = crossings(waves["time"], waves["src"], level, rising=False)
    found = []
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        found.append((rise, after[0] if after else None))
    if len(found) < 4:
        raise MeasureError(f"the input has {len(found)} pulses")
    return found


def decisions(waves, per, vdd):
    """Every window that a slice sampled after calibration, with its input and decision.

    A window counts once its slice entered P with cal open, so cal must be low
    at the rising edge before it. The slice compares at the next rising edge,
    when its own latch clock rises; the input is c2out - c1out just before that
    clock, and the decision is read at the rising edge after it."""
    edges = pulses(waves, vdd)
    found = []
    for number in range(1, len(edges) - 2):
        rise, fall = edges[number]
        sampling = [index for index in range(SLICES) if high(waves, f"s{index}", rise, vdd)]
        if len(sampling) > 1:
            raise MeasureError(f"slices {sampling} are all in s at pulse {number}")
        if not sampling or high(waves, "cal", edges[number - 1][0], vdd):
            continue
        index = sampling[0]
        if fall is None:
            raise MeasureError(f"pulse {number} has no falling edge")
        compare = edges[number + 1][0]
        clocks = [edge for edge in crossings(waves["time"], waves[f"xquad.xslice{index}.clk"], vdd / 2)
                  if fall < edge < compare + per / 4]
        if not clocks:
            raise MeasureError(f"slice {index} has no latch clock for pulse {number}")
        instant = clocks[0] - READ_AHEAD
        difference = (value_at(waves["time"], waves[f"xquad.xslice{index}.c2out"], instant)
                      - value_at(waves["time"], waves[f"xquad.xslice{index}.c1out"], instant))
        level = value_at(waves["time"], waves[f"cmp{index}"], edges[number + 2][0]) / vdd
        found.append({
            "pulse": number,
            "slice": index,
            "duty": (fall - rise) / per,
            "input": difference,
            "decided": None if UNDECIDED[0] < level < UNDECIDED[1] else int(level > 0.5),
        })
    return found


def threshold(points):
    """Threshold of one slice from (input, decision) pairs.

    It lies halfway between the highest input decided 0 and the lowest decided 1.
    Where the two cross, the decisions are out of order, and overlap says by how
    much. Decisions all alike leave the threshold outside the windows, which fails."""
    decided = [(value, decision) for value, decision in points if decision is not None]
    zeros = [value for value, decision in decided if decision == 0]
    ones = [value for value, decision in decided if decision == 1]
    if not zeros or not ones:
        values = ", ".join(f"{1e3 * value:+.3f}" for value, _ in sorted(decided))
        raise MeasureError(f"windows at {values or 'no input'} mV do not bracket the threshold")
    low, top = max(zeros), min(ones)
    return {
        "threshold": (low + top) / 2,
        "bracket": top - low,
        "overlap": max(0.0, low - top),
    }


def trim_code(waves, index, vdd):
    """Trim code of one slice at the end of the run, b5 the msb."""
    instant = waves["time"][-1]
    return sum(high(waves, f"trim{index}_{bit}", instant, vdd) << bit for bit in range(CODE_BITS))


def summary(waves, per, vdd):
    found = decisions(waves, per, vdd)
    slices = []
    for index in range(SLICES):
        points = [(entry["input"], entry["decided"]) for entry in found if entry["slice"] == index]
        if not points:
            raise MeasureError(f"slice {index} has no window after calibration")
        result = threshold(points)
        result.update({
            "slice": index,
            "code": trim_code(waves, index, vdd),
            "windows": len(points),
            "undecided": sum(decision is None for _, decision in points),
        })
        slices.append(result)
    return found, slices


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        params = read_params(folder / "calibration_params.txt")
        waves = read_waves(folder / "calibration_waves.txt", WAVE_NAMES)
        found, slices = summary(waves, params["per"], params["vdd"])
    except MeasureError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner:
        print(f"corner {corner}")
    for entry in found:
        decided = "-" if entry["decided"] is None else entry["decided"]
        print(f"pulse {entry['pulse']} slice {entry['slice']} duty {100 * entry['duty']:.3f}% input {1e3 * entry['input']:+.3f} mV decided {decided}")
    for result in slices:
        print(f"slice {result['slice']} code {result['code']} threshold {1e3 * result['threshold']:+.3f} mV"
              f" bracket {1e3 * result['bracket']:.3f} mV overlap {1e3 * result['overlap']:.3f} mV windows {result['windows']}")
    worst = max(slices, key=lambda result: abs(result["threshold"]))
    print(f"codes {' '.join(str(result['code']) for result in slices)}")
    print(f"undecided = {sum(result['undecided'] for result in slices)}")
    print(f"overlap_mv = {1e3 * max(result['overlap'] for result in slices):.3f}")
    print(f"offset_signed_mv = {1e3 * worst['threshold']:.3f}")
    print(f"offset_mv = {1e3 * abs(worst['threshold']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
