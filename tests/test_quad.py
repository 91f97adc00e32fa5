from pathlib import Path

import pytest

from discrim import quad
from discrim.decode import MeasureError

VDD = 1.8
PER = 100e-9
RAMP = 6.25e-9
SHIFT = 0.12
STEP = 0.25e-9
V1 = 0.43
# pulses 2 to 9 at 4% either way, pulse 10 at 50%, as in the quad bench
DEVIATIONS = [-0.04, 0.04, 0.04, -0.04, 0.04, -0.04, -0.04, 0.04, -0.04, 0.04, 0.0, 0.04]
CASES = Path(__file__).parent / "cases" / "quad"


def trapezoid(instant, start, stop, ramp, high):
    up = (instant - start + ramp / 2) / ramp
    down = (stop + ramp / 2 - instant) / ramp
    return high * max(0.0, min(1.0, up, down))


def role(instant, slice_index):
    number = int((instant - SHIFT * PER) // PER) - 1 - slice_index
    return "r" if number < 0 else "pscr"[number % 4]


def make_waves(deviations=DEVIATIONS, flip=(), undecided=(), shift=0.0, ef_late=0.0, sampler=None, stop=11.6):
    """Waveforms of a quad that decides every window right, with the bench's rotation.

    flip and undecided name pulses whose decision is wrong or left at vdd/2.
    shift is the boundary shift of every slice, and ef_late delays ef."""
    rises = [(number + 0.5) * PER for number in range(len(deviations))]
    falls = [(number + 1 + deviation) * PER for number, deviation in enumerate(deviations)]
    sampler = sampler or role
    time = [index * STEP for index in range(int(stop * PER / STEP) + 1)]
    waves = {name: [] for name in ("time",) + quad.WAVE_NAMES}
    compares = {index: [] for index in range(quad.SLICES)}
    for number, rise in enumerate(rises[:-1]):
        for index in range(quad.SLICES):
            if sampler(rise, index) == "s":
                level = int(deviations[number] > 0) ^ (number in flip)
                compares[index].append((rises[number + 1], 0.5 if number in undecided else level))
    for instant in time:
        waves["time"].append(instant)
        waves["src"].append(max(trapezoid(instant, rise, fall, RAMP, 0.7 * VDD) for rise, fall in zip(rises, falls)))
        waves["er"].append(max(trapezoid(instant, rise + 1e-9, rise + 3e-9, 0.2e-9, VDD) for rise in rises))
        waves["ef"].append(max(trapezoid(instant, fall + 1e-9 + ef_late, fall + 3e-9 + ef_late, 0.2e-9, VDD) for fall in falls))
        for index in range(quad.SLICES):
            now = sampler(instant, index)
            waves[f"s{index}"].append(VDD * (now == "s"))
            waves[f"c{index}"].append(VDD * (now == "c"))
            done = [level for compare, level in compares[index] if compare + 2e-9 <= instant]
            waves[f"cmp{index}"].append(VDD * done[-1] if done else 0.0)
            waves[f"xquad.xslice{index}.c1"].append(V1)
            waves[f"xquad.xslice{index}.c2"].append(V1 * (1 - 2 * shift))
    return waves


def write_run(folder, waves, names=None):
    names = names or {name: name for name in waves}
    columns = list(waves)
    header = " ".join(names[name] if name == "time" else f"v({names[name]})" for name in columns)
    rows = [" ".join(f"{waves[name][row]:.9e}" for name in columns) for row in range(len(waves["time"]))]
    (folder / "quad_waves.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    (folder / "quad_params.txt").write_text(f"per {PER} vdd {VDD}\n")


@pytest.fixture(scope="module")
def clean():
    return make_waves()


def test_clean_run_has_no_errors(clean):
    found = quad.decisions(clean, PER, VDD)
    assert quad.bit_errors(found) == 0
    checked = [decision for decision in found if decision["read"] and abs(decision["deviation"]) > 0.02]
    assert [decision["pulse"] for decision in checked] == list(range(2, 10))
    assert [decision["slice"] for decision in checked] == [(number - 2) % 4 for number in range(2, 10)]


def test_boundary_window_is_compared_but_not_counted(clean):
    found = quad.decisions(clean, PER, VDD)
    window = [decision for decision in found if decision["pulse"] == 10]
    assert window and window[0]["slice"] == 0 and not window[0]["read"]


@pytest.mark.parametrize("flip, undecided, errors", [((5,), (), 1), ((2, 9), (), 2), ((), (8,), 1), ((10,), (), 0)])
def test_wrong_and_undecided_decisions_count(flip, undecided, errors):
    found = quad.decisions(make_waves(flip=flip, undecided=undecided), PER, VDD)
    assert quad.bit_errors(found) == errors


def test_boundary_shift_from_c1_and_c2():
    waves = make_waves(shift=0.0012)
    boundary = quad.boundary_shift(waves, quad.decisions(waves, PER, VDD), PER, VDD)
    assert boundary["slice"] == 0
    assert boundary["duty"] == pytest.approx(0.5, abs=1e-5)
    assert boundary["shift"] == pytest.approx(0.0012, abs=1e-5)


def test_boundary_shift_refers_to_the_edge_pulses():
    # ef 0.5 ns late makes the window 0.5% long, and c2 reading 0.5% high leaves the slice's own boundary at 50%
    waves = make_waves(shift=-0.005, ef_late=0.5e-9)
    boundary = quad.boundary_shift(waves, quad.decisions(waves, PER, VDD), PER, VDD)
    assert boundary["duty"] - 0.5 == pytest.approx(0.005, abs=1e-5)
    assert boundary["shift"] == pytest.approx(0.0, abs=1e-5)


def test_a_slice_with_one_sign_fails():
    deviations = list(DEVIATIONS)
    for number in (3, 7):
        deviations[number] = 0.04
    with pytest.raises(MeasureError, match=r"slices \[1\]"):
        quad.bit_errors(quad.decisions(make_waves(deviations), PER, VDD))


def test_two_slices_sampling_fails():
    def overlapping(instant, index):
        return "s" if index in (0, 1) and role(instant, 0) == "s" else role(instant, index)

    with pytest.raises(MeasureError, match="all in s"):
        quad.decisions(make_waves(sampler=overlapping), PER, VDD)


def test_a_pulse_between_decision_and_boundary_fails():
    deviations = list(DEVIATIONS)
    deviations[6] = -0.01
    with pytest.raises(MeasureError, match="neither"):
        quad.bit_errors(quad.decisions(make_waves(deviations), PER, VDD))


def test_missing_boundary_window_fails():
    deviations = list(DEVIATIONS)
    deviations[10] = 0.04
    waves = make_waves(deviations)
    with pytest.raises(MeasureError, match="0 windows at 50%"):
        quad.boundary_shift(waves, quad.decisions(waves, PER, VDD), PER, VDD)


def test_main_prints_the_figures(tmp_path, clean, capsys):
    write_run(tmp_path, clean)
    assert quad.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "decisions = 8" in out
    assert "bit_errors = 0" in out
    assert "boundary_shift_pct = 0.0000" in out


def test_main_reads_the_extracted_probe_names(tmp_path, clean, capsys):
    names = {name: name.replace("xslice0.", "xslice0_") for name in clean}
    write_run(tmp_path, clean, names)
    assert quad.main([str(tmp_path)]) == 0
    assert "bit_errors = 0" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("missing_column", "column xquad.xslice3.c2 not found"),
    ("one_pulse", "the input has 1 pulses"),
])
def test_cases_fail_with_a_message(case, message, capsys):
    assert quad.main([str(CASES / case)]) == 1
    assert message in capsys.readouterr().err
