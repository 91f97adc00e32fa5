"""Input stimulus for the whole-decoder benches.

The source is a PWL whose times and levels are brace expressions of the deck's
parameters per (period in s), alpha (deviation in percent) and vdd, so one
generated file serves every frequency, deviation and corner.
"""

import argparse
import ast
import operator
import re
import shlex
import sys
from pathlib import Path

PATTERN_BITS = 32
DEFAULT_LEAD = 36
DEFAULT_TRAIL = 4
HIGH_FRACTION = 0.7
RAMP_S = 6.25e-9
POINTS_PER_LINE = 4


def prbs7(count, state=0x7F):
    # x^7 + x^6 + 1: the feedback bit is stage 7 xor stage 6, and it is also the output
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits


def pattern():
    return prbs7(PATTERN_BITS)


def bit_sequence(lead, trail):
    """Lead bits, the 32-bit pattern, then trail bits.

    The lead alternates and ends in a 1, so that the pattern, which starts
    with six 0s from the all-ones seed, is preceded by bits that differ and a
    bit lost just after valid rises shows. The trail bits are the LFSR output
    that follows the pattern. The pattern sits at index lead of the sequence.
    """
    lead = _count(lead, "lead")
    trail = _count(trail, "trail")
    bits = prbs7(PATTERN_BITS + trail)
    return [(lead - index) % 2 for index in range(lead)] + bits


class Width(float):
    """A pulse of fixed width, as a share of the period, in place of a bit at the deviation."""

    def __new__(cls, share):
        if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 < share < 1:
            raise ValueError(f"a pulse width must lie between 0 and 1 of the period, got {share!r}")
        return super().__new__(cls, share)


# out-of-range pulses after the pattern, each between valid bits
TAIL_WIDTHS = (0.15, 0.85, 0.22, 0.78)


def tail_sequence(after):
    """Out-of-range pulses with a valid bit before each and two after the last.

    The valid bits continue the LFSR output past `after` bits, so the tail reads
    as more of the same data with four pulses that no symbol can have."""
    stream = prbs7(after + len(TAIL_WIDTHS) + 2)[after:]
    sequence = []
    for bit, width in zip(stream, TAIL_WIDTHS):
        sequence += [bit, Width(width)]
    return sequence + stream[len(TAIL_WIDTHS):]


def after_tail(after, count):
    """LFSR bits that follow the tail, whose strobes come after its last bit and are not judged."""
    used = after + len(TAIL_WIDTHS) + 2
    return prbs7(used + count)[used:]


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number of bits, got {value!r}")
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value}")
    return value


def _time(period_multiple, deviation_sign, ramp_sign):
    # 50% crossing at period_multiple*per (+/- alpha percent of per), ramp half-width either side
    edge = {-1: f"-{RAMP_S / 2:g}", 1: f"+{RAMP_S / 2:g}"}[ramp_sign]
    if deviation_sign == 0:
        return f"{{{period_multiple:g}*per{edge}}}"
    deviation = "+alpha/100" if deviation_sign > 0 else "-alpha/100"
    return f"{{({period_multiple:g}{deviation})*per{edge}}}"


def pwl_points(bits):
    """(time, level) pairs as brace expressions, starting with (0, 0).

    Each entry is a bit at the deviation alpha or a Width of its own."""
    if not bits:
        raise ValueError("the bit sequence is empty")
    if any(not isinstance(bit, Width) and bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    high = f"{{{HIGH_FRACTION:g}*vdd}}"
    points = [("0", "0")]
    for index, bit in enumerate(bits):
        rise = index + 0.5
        points.append((_time(rise, 0, -1), "0"))
        points.append((_time(rise, 0, 1), high))
        if isinstance(bit, Width):
            points.append((_time(rise + bit, 0, -1), high))
            points.append((_time(rise + bit, 0, 1), "0"))
            continue
        sign = 1 if bit else -1
        points.append((_time(index + 1.0, sign, -1), high))
        points.append((_time(index + 1.0, sign, 1), "0"))
    return points


def source_lines(name, plus, minus, bits):
    if not re.fullmatch(r"[vV]\w+", name):
        raise ValueError(f"source name must start with v and hold only letters, digits and _, got {name!r}")
    points = pwl_points(bits)
    lines = [f"{name} {plus} {minus} pwl("]
    for start in range(0, len(points), POINTS_PER_LINE):
        chunk = points[start:start + POINTS_PER_LINE]
        lines.append("+ " + "  ".join(f"{time} {level}" for time, level in chunk))
    lines.append("+ )")
    return lines


_OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
}


def _evaluate(expression, names):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        raise ValueError(f"cannot evaluate {expression!r}")

    return walk(ast.parse(expression, mode="eval"))


def evaluate(lines, per, alpha, vdd):
    """Numeric (time, level) pairs of an emitted source, for checks."""
    for label, value in (("per", per), ("alpha", alpha), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{label} must be a number, got {value!r}")
    if per <= 0 or vdd <= 0:
        raise ValueError("per and vdd must be positive")
    if not 0 <= alpha <= 50:
        raise ValueError(f"alpha must be within 0 to 50 percent, got {alpha}")
    text = " ".join(line.lstrip("+") for line in lines[1:])
    tokens = re.findall(r"\{[^}]*\}|[^\s()]+", text)
    if len(tokens) % 2:
        raise ValueError("the PWL has an odd number of entries")
    names = {"per": float(per), "alpha": float(alpha), "vdd": float(vdd)}
    values = [_evaluate(token.strip("{}"), names) if token.startswith("{") else float(token) for token in tokens]
    points = list(zip(values[0::2], values[1::2]))
    check_timing(points)
    return points


def check_timing(points):
    """Raise if the PWL goes back in time, naming the narrowest interval."""
    steps = [(later[0] - earlier[0], index) for index, (earlier, later) in enumerate(zip(points, points[1:]))]
    if not steps:
        return
    narrowest, index = min(steps)
    if narrowest < 0:
        raise ValueError(
            f"PWL time goes backwards by {-narrowest:.4g} s after point {index}: "
            f"a high or low time is shorter than the {RAMP_S:g} s ramp"
        )


def crossings(points, level):
    """Times where the PWL crosses level, as (time, rising)."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), v1 > v0))
    return found


def widths(points, level):
    """High and low times between crossings of level, in order."""
    edges = crossings(points, level)
    return [(edges[i + 1][0] - edges[i][0], edges[i][1]) for i in range(len(edges) - 1)]


def _non_negative(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected a whole number, got {text!r}") from None
    if value < 0:
        raise argparse.ArgumentTypeError(f"must not be negative, got {value}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m discrim.stimulus", description="write the decoder input PWL")
    parser.add_argument("--lead", type=_non_negative, default=DEFAULT_LEAD, help="LFSR bits before the pattern")
    parser.add_argument("--trail", type=_non_negative, default=DEFAULT_TRAIL, help="LFSR bits after the pattern")
    parser.add_argument("--tail", action="store_true", help="out-of-range pulses and valid bits between the pattern and the trail")
    parser.add_argument("--name", default="vdin", help="source name")
    parser.add_argument("--plus", default="src", help="positive node")
    parser.add_argument("--minus", default="0", help="negative node")
    parser.add_argument("--out", required=True, help="file to write")
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)

    try:
        if args.tail:
            bits = bit_sequence(args.lead, 0) + tail_sequence(PATTERN_BITS) + after_tail(PATTERN_BITS, args.trail)
        else:
            bits = bit_sequence(args.lead, args.trail)
        lines = source_lines(args.name, args.plus, args.minus, bits)
    except ValueError as error:
        parser.error(str(error))

    command = shlex.join(["python3", "-m", "discrim.stimulus", *argv])
    header = [
        f"* generated by {command}",
        f"* bits {' '.join(f'{100 * bit:g}%' if isinstance(bit, Width) else str(bit) for bit in bits)}, pattern from bit {args.lead}",
    ]
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
