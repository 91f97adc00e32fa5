"""Bit errors and first valid bit of a whole-decoder transient."""

import argparse
import math
import os
import sys
from pathlib import Path

# data and err leave the controller one period after the decision, once the flags are in
LATENCY = 3
WAVE_NAMES = ("src", "rst_n", "strobe", "data", "valid", "err")
SUPPLY_NAMES = ("i(vdd)",)
POWER_PERIODS = 12
PARTIAL_MINIMUM = 8
# wrdata and echo write six digits, so a run that stops exactly at a slot's end can read
# up to about 4e-4 of a period short after 80 periods
SLOT_END_TOLERANCE = 1e-3
CAPACITOR_NAMES = tuple(f"xquad.xslice{slice_index}.{node}" for slice_index in range(4) for node in ("c1", "c2"))
INPUT_LEVEL = 0.35


class MeasureError(Exception):
    pass


def flat_name(name):
    """A probe's name once its top-level cell is extracted, or None where nothing changes.

    The extracted netlist is flat, so xquad.xslice0.c1 becomes xquad.xslice0_c1."""
    top, _, inner = name.partition(".")
    return f"{top}.{inner.replace('.', '_')}" if "." in inner else None


def probe_forms(name):
    """Header names that a probe can take, before and after its top-level cell is extracted."""
    forms = [name]
    if flat_name(name):
        forms.append(flat_name(name))
    return {form for plain in forms for form in (plain, f"v({plain})")}


def read_waves(path, names=WAVE_NAMES):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines for a waveform")
    header = [name.lower() for name in lines[0].split()]
    wanted = {}
    for name in ("time", *names):
        forms = probe_forms(name)
        matches = [index for index, field in enumerate(header) if field in forms]
        if len(matches) != 1:
            raise MeasureError(f"{path}: column {name} not found once in header {lines[0]!r}")
        wanted[name] = matches[0]
    columns = {name: [] for name in wanted}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        for name, index in wanted.items():
            columns[name].append(values[index])
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def read_params(path):
    """Numbers written by the deck as name value pairs."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no parameter file")
    fields = path.read_text().split()
    if len(fields) % 2:
        raise MeasureError(f"{path}: odd number of fields")
    params = {}
    for name, text in zip(fields[::2], fields[1::2]):
        try:
            params[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number ({text!r})") from None
    for name in ("per", "vdd"):
        if name not in params or params[name] <= 0:
            raise MeasureError(f"{path}: needs a positive {name}")
    return params


def crossings(time, values, level, rising=True):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:.4g} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (instant - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def reaches_slot_end(waves, rise, per):
    """Whether the run goes on to the end of the strobe slot of the pulse that rises at rise."""
    return waves["time"][-1] >= rise + per / 2 - SLOT_END_TOLERANCE * per


def bit_errors(waves, vdd, per, first_pulse, bits, before=(), partial=False):
    """Errors over the pattern: wrong, missing and extra strobed bits.

    The bit of input pulse n is strobed on the rising edge of pulse n + LATENCY.
    before holds the bits sent just ahead of the pattern; those from the first
    strobe on are checked too, so a bit lost as valid rises counts. With
    partial, the run may end inside the pattern and every bit whose strobe
    slot it reaches is checked."""
    rises = crossings(waves["time"], waves["src"], INPUT_LEVEL * vdd)
    strobes = crossings(waves["time"], waves["strobe"], vdd / 2)
    last = first_pulse + len(bits) - 1
    if partial:
        reached = [index for index, rise in enumerate(rises) if reaches_slot_end(waves, rise, per)]
        last = min(last, (reached[-1] if reached else 0) - LATENCY)
        if last < first_pulse - len(before) + PARTIAL_MINIMUM:
            raise MeasureError(f"the run reaches too few bits to check (last pulse {last})")
    elif len(rises) <= last + LATENCY:
        raise MeasureError(f"input has {len(rises)} rising edges, the pattern needs {last + LATENCY + 1}")
    if not reaches_slot_end(waves, rises[last + LATENCY], per):
        raise MeasureError("waveform ends before the last bit's strobe slot")

    start = first_pulse
    if strobes:
        slot = min(range(len(rises)), key=lambda index: abs(rises[index] - strobes[0]))
        start = max(first_pulse - len(before), min(first_pulse, slot - LATENCY))
    sent = list(before) + list(bits)
    offset = first_pulse - len(before)

    wrong = missing = extra = 0
    decoded = []
    marks = []
    for pulse in range(start, last + 1):
        bit = sent[pulse - offset]
        centre = rises[pulse + LATENCY]
        inside = [edge for edge in strobes if centre - per / 2 <= edge < centre + per / 2]
        if not inside:
            missing += 1
            decoded.append(None)
            marks.append(None)
            continue
        extra += len(inside) - 1
        value = int(value_at(waves["time"], waves["data"], inside[0]) > vdd / 2)
        decoded.append(value)
        if "err" in waves:
            marks.append(int(value_at(waves["time"], waves["err"], inside[0]) > vdd / 2))
        wrong += value != bit
    return {
        "wrong": wrong,
        "missing": missing,
        "extra": extra,
        "errors": wrong + missing + extra,
        "decoded": decoded,
        "marks": marks,
        "checked": sent[start - offset:last + 1 - offset],
        "end": rises[last + LATENCY],
    }


def pattern_errors(waves, params, partial=False):
    """bit_errors against the stimulus that the decoder benches use."""
    from discrim import stimulus

    sequence = stimulus.bit_sequence(stimulus.DEFAULT_LEAD, 0)
    lead, bits = sequence[:stimulus.DEFAULT_LEAD], sequence[stimulus.DEFAULT_LEAD:]
    return bit_errors(waves, params["vdd"], params["per"], stimulus.DEFAULT_LEAD, bits, lead, partial)


def tail_errors(waves, params):
    """Bits and error marks over the out-of-range tail, or None where the run stops before its last strobe.

    An out-of-range pulse must be marked and keep its main decision in data, and
    every valid bit around it must decode unmarked."""
    from discrim import stimulus

    tail = stimulus.tail_sequence(stimulus.PATTERN_BITS)
    first = stimulus.DEFAULT_LEAD + stimulus.PATTERN_BITS
    rises = crossings(waves["time"], waves["src"], INPUT_LEVEL * params["vdd"])
    last = first + len(tail) - 1
    if len(rises) <= last + LATENCY or not reaches_slot_end(waves, rises[last + LATENCY], params["per"]):
        return None
    bits = [int(entry > 0.5) if isinstance(entry, stimulus.Width) else entry for entry in tail]
    result = bit_errors(waves, params["vdd"], params["per"], first, bits)
    wanted = [int(isinstance(entry, stimulus.Width)) for entry in tail]
    result["mark_errors"] = sum(mark != want for mark, want in zip(result["marks"], wanted))
    result["marked"] = sum(mark == 1 for mark in result["marks"])
    return result


def first_bit_delay(waves, vdd):
    """Time from reset release to the first strobe with valid high."""
    releases = crossings(waves["time"], waves["rst_n"], vdd / 2)
    if not releases:
        raise MeasureError("reset is never released")
    release = releases[-1]
    for edge in crossings(waves["time"], waves["strobe"], vdd / 2):
        if edge > release and value_at(waves["time"], waves["valid"], edge) > vdd / 2:
            return edge - release
    raise MeasureError("no strobe with valid high after reset release")


def peak(waves, names, start, stop):
    """Highest value of any named waveform between two instants."""
    inside = [index for index, instant in enumerate(waves["time"]) if start <= instant <= stop]
    if not inside:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return max(waves[name][index] for name in names for index in inside)


def supply_power(waves, vdd, start, stop):
    """Mean power drawn from the supply source between two instants (trapezoids)."""
    time, current = waves["time"], waves["i(vdd)"]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"power window {start:.4g} to {stop:.4g} s lies outside the waveform")
    energy = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        middle = (left + right) / 2
        energy += -value_at(time, current, middle) * (right - left)
    return vdd * energy / (stop - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--whole", action="store_true", help="the run holds the controller as kit cells, so the power is the whole decoder's")
    parser.add_argument("--partial", action="store_true", help="the run ends inside the pattern; check the bits it reaches")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        params = read_params(folder / "decode_params.txt")
        waves = read_waves(folder / "decode_waves.txt", WAVE_NAMES + SUPPLY_NAMES + CAPACITOR_NAMES)
        result = pattern_errors(waves, params, args.partial)
        tail = tail_errors(waves, params)
        delay = first_bit_delay(waves, params["vdd"])
        release = crossings(waves["time"], waves["rst_n"], params["vdd"] / 2)[-1]
        start = release + delay
        power = supply_power(waves, params["vdd"], start, start + POWER_PERIODS * params["per"])
        # from reset release: calibration and the hand-over count as well; the input stops
        # after the pattern, so the slice left in P integrates on past the end
        highest = peak(waves, CAPACITOR_NAMES, release, result["end"])
    except MeasureError as error:
        print(f"decode: {error}", file=sys.stderr)
        return 1
    decoded = "".join("-" if value is None else str(value) for value in result["decoded"])
    print(f"sent    {''.join(map(str, result['checked']))}")
    print(f"decoded {decoded}")
    print(f"wrong_bits = {result['wrong']}")
    print(f"missing_bits = {result['missing']}")
    print(f"extra_bits = {result['extra']}")
    print(f"bit_errors = {result['errors']}")
    if result["marks"]:
        print(f"err_bits = {sum(mark == 1 for mark in result['marks'])}")
    if tail is not None:
        marks = "".join("-" if mark is None else str(mark) for mark in tail["marks"])
        print(f"tail decoded {''.join('-' if value is None else str(value) for value in tail['decoded'])} err {marks}")
        print(f"tail_bit_errors = {tail['errors']}")
        print(f"tail_err_errors = {tail['mark_errors']}")
        print(f"tail_err_marks = {tail['marked']}")
    print(f"first_bit_us = {delay * 1e6:.4f}")
    print(f"{'power_uw' if args.whole else 'analog_power_uw'} = {power * 1e6:.2f}")
    print(f"vcap_max_mv = {1e3 * highest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
