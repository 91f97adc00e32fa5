import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from discrim import stimulus  # noqa: E402


def reference_lfsr(count):
    # stages 1..7 as a list, taps at 7 and 6, shifted by hand
    stages = [1, 1, 1, 1, 1, 1, 1]
    out = []
    for _ in range(count):
        bit = stages[6] ^ stages[5]
        stages = [bit] + stages[:6]
        out.append(bit)
    return out


def high_times(bits, per, alpha, vdd):
    lines = stimulus.source_lines("vdin", "src", "0", bits)
    points = stimulus.evaluate(lines, per=per, alpha=alpha, vdd=vdd)
    return [width for width, rising in stimulus.widths(points, 0.35 * vdd) if rising]


# pattern

def test_pattern_against_hand_stepped_lfsr():
    assert stimulus.pattern() == reference_lfsr(32)


def test_pattern_first_bits_by_hand():
    # from 1111111 the taps stay equal for six shifts, then the first one appears
    assert stimulus.pattern()[:8] == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs7_is_maximal_length():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_sequence_places_pattern_after_lead():
    lead, trail = 5, 3
    bits = stimulus.bit_sequence(lead, trail)
    stream = reference_lfsr(32 + trail)
    assert len(bits) == lead + 32 + trail
    assert bits[lead:lead + 32] == stream[:32]
    assert bits[:lead] == [1, 0, 1, 0, 1]
    assert bits[lead + 32:] == stream[32:]


def test_lead_alternates_into_the_pattern():
    for lead in (4, 7, 36):
        bits = stimulus.bit_sequence(lead, 0)
        assert bits[lead - 1] == 1 and bits[lead] == 0
        assert all(bits[index] != bits[index + 1] for index in range(lead - 1))


def test_sequence_without_lead_or_trail_is_the_pattern():
    assert stimulus.bit_sequence(0, 0) == stimulus.pattern()


# waveform

@pytest.mark.parametrize("per, alpha", [(100e-9, 4.0), (1 / 9e6, 10.0)])
def test_one_and_zero_widths_at_midpoint(per, alpha):
    one, zero = high_times([1, 0], per, alpha, 1.8)
    assert one == pytest.approx((0.5 + alpha / 100) * per, abs=1e-13)
    assert zero == pytest.approx((0.5 - alpha / 100) * per, abs=1e-13)


def test_zero_deviation_gives_half_period():
    assert high_times([1, 0, 1], 100e-9, 0.0, 1.62) == pytest.approx([50e-9] * 3, abs=1e-13)


def test_rising_edges_one_period_apart_from_half_period():
    lines = stimulus.source_lines("vdin", "src", "0", [0, 1, 1])
    points = stimulus.evaluate(lines, per=80e-9, alpha=4, vdd=1.8)
    rises = [time for time, rising in stimulus.crossings(points, 0.63) if rising]
    assert rises == pytest.approx([40e-9, 120e-9, 200e-9], abs=1e-13)


def test_ramp_and_level():
    vdd = 1.98
    lines = stimulus.source_lines("vdin", "src", "0", [1])
    points = stimulus.evaluate(lines, per=100e-9, alpha=4, vdd=vdd)
    assert max(level for _, level in points) == pytest.approx(0.7 * vdd)
    assert points[1][0] > 0
    low = stimulus.crossings(points, 0.1 * 0.7 * vdd)[0][0]
    high = stimulus.crossings(points, 0.9 * 0.7 * vdd)[0][0]
    assert high - low == pytest.approx(5e-9, abs=1e-13)


def test_source_line_format():
    lines = stimulus.source_lines("vin", "a", "b", [1, 0])
    assert lines[0] == "vin a b pwl("
    assert all(line.startswith("+ ") for line in lines[1:])
    assert "alpha" in lines[1] and "per" in lines[1] and "vdd" in lines[1]


# timing check picks the narrowest interval in either order

@pytest.mark.parametrize("bits", [[1, 0, 0], [0, 0, 1]])
def test_overlapping_ramps_fail_in_either_order(bits):
    lines = stimulus.source_lines("vdin", "src", "0", bits)
    with pytest.raises(ValueError, match="shorter than"):
        stimulus.evaluate(lines, per=100e-9, alpha=48, vdd=1.8)


@pytest.mark.parametrize("bits", [[1, 0, 0], [0, 0, 1]])
def test_wide_deviation_still_valid_in_either_order(bits):
    lines = stimulus.source_lines("vdin", "src", "0", bits)
    stimulus.evaluate(lines, per=100e-9, alpha=40, vdd=1.8)


def test_check_timing_reports_narrowest_step():
    with pytest.raises(ValueError, match="after point 1"):
        stimulus.check_timing([(0, 0), (3e-9, 1), (1e-9, 1), (5e-9, 0)])
    with pytest.raises(ValueError, match="after point 2"):
        stimulus.check_timing([(0, 0), (3e-9, 1), (8e-9, 1), (5e-9, 0)])


# garbled input

@pytest.mark.parametrize("lead, trail", [(-1, 4), (4, -2), ("8", 4), (2.5, 4), (True, 0)])
def test_bad_counts(lead, trail):
    with pytest.raises(ValueError):
        stimulus.bit_sequence(lead, trail)


@pytest.mark.parametrize("alpha", [-0.5, 50.5, 100, "4"])
def test_alpha_out_of_range(alpha):
    lines = stimulus.source_lines("vdin", "src", "0", [1, 0])
    with pytest.raises(ValueError, match="alpha"):
        stimulus.evaluate(lines, per=100e-9, alpha=alpha, vdd=1.8)


@pytest.mark.parametrize("name", ["rdin", "v din", ""])
def test_bad_source_name(name):
    with pytest.raises(ValueError, match="source name"):
        stimulus.source_lines(name, "src", "0", [1])


def test_bad_bits():
    with pytest.raises(ValueError):
        stimulus.source_lines("vdin", "src", "0", [])
    with pytest.raises(ValueError):
        stimulus.source_lines("vdin", "src", "0", [1, 2])


def test_unknown_name_in_expression():
    lines = ["vdin src 0 pwl(", "+ 0 0 {freq*2} 1", "+ )"]
    with pytest.raises(ValueError, match="cannot evaluate"):
        stimulus.evaluate(lines, per=100e-9, alpha=4, vdd=1.8)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--lead", "-3"], "must not be negative"),
        (["--lead", "ten"], "expected a whole number"),
        (["--trail", "1.5"], "expected a whole number"),
        (["--name", "rdin"], "source name"),
    ],
)
def test_command_line_refuses_garbled_input(tmp_path, capsys, arguments, message):
    out = tmp_path / "stim" / "decode_input.sp"
    with pytest.raises(SystemExit) as stop:
        stimulus.main([*arguments, "--out", str(out)])
    assert stop.value.code != 0
    assert message in capsys.readouterr().err
    assert not out.exists()


# command line

def test_command_line_writes_file(tmp_path):
    out = tmp_path / "stim" / "decode_input.sp"
    arguments = ["--lead", "4", "--trail", "1", "--out", str(out)]
    result = subprocess.run(
        [sys.executable, "-m", "discrim.stimulus", *arguments], cwd=ROOT, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "* generated by python3 -m discrim.stimulus " + " ".join(arguments)
    source = [line for line in lines if not line.startswith("*")]
    points = stimulus.evaluate(source, per=100e-9, alpha=4, vdd=1.8)
    bits = stimulus.bit_sequence(4, 1)
    widths = [width for width, rising in stimulus.widths(points, 0.63) if rising]
    assert widths == pytest.approx([54e-9 if bit else 46e-9 for bit in bits], abs=1e-13)


def test_tail_leaves_room_for_the_latency(tmp_path):
    out = tmp_path / "decode_input.sp"
    assert stimulus.main(["--tail", "--out", str(out)]) == 0
    header = out.read_text().splitlines()[1]
    entries = header.split(" bits ")[1].split(",")[0].split()
    tail = stimulus.tail_sequence(stimulus.PATTERN_BITS)
    assert len(entries) == stimulus.DEFAULT_LEAD + stimulus.PATTERN_BITS + len(tail) + stimulus.DEFAULT_TRAIL
    # the strobe of the last tail bit comes three pulses after it, inside the run
    assert stimulus.DEFAULT_TRAIL >= 3
    assert stimulus.after_tail(stimulus.PATTERN_BITS, 2) == stimulus.prbs7(stimulus.PATTERN_BITS + 8)[-2:]
