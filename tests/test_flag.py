import pytest

from discrim import flag, flagstim
from discrim.decode import MeasureError

VDD = 1.8
PER = 1 / 11e6
STEP = 0.5e-9
RAMP = 5e-9
V1 = 0.43
LOW = 0.25
HIGH = 0.75
FIRE_DELAY = 24e-9


def trapezoid(instant, start, stop, ramp, high):
    up = (instant - start + ramp / 2) / ramp
    down = (stop + ramp / 2 - instant) / ramp
    return high * max(0.0, min(1.0, up, down))


def make_waves(shares=None, flip=(), no_fire=False, low=LOW, high=HIGH):
    """Waveforms of a quad with flag thresholds at low and high, on the flag bench's schedule.

    flip names (pulse, output) pairs whose value is inverted, output being main, fw or fl."""
    shares = shares or flagstim.widths()
    rises = [(number + 0.5) * PER for number in range(len(shares))]
    falls = [(number + 0.5 + share) * PER for number, share in enumerate(shares)]
    changes = [fall + flagstim.ROLE_DELAY_S for fall in falls]

    def role(instant, index):
        number = sum(change <= instant for change in changes) - 1
        return "r" if number < index else "pscr"[(number - index) % 4]

    # each output changes once per pulse of its slice: main at the next rise, flags at the fire in r
    events = {f"{name}{index}": [] for name in ("cmp", "fw", "fl") for index in range(flag.SLICES)}
    units = {index: [] for index in range(flag.SLICES)}
    # each slice's latch clock: high from the compare edge to the next fall, and from its fire in r
    # to the end of r
    clocks = {index: [] for index in range(flag.SLICES)}
    for number, share in enumerate(shares[:-2]):
        sampler = (number - flagstim.LEAD) % flag.SLICES
        if role(rises[number], sampler) != "s":
            continue
        main = int(share > 0.5) ^ ((number, "main") in flip)
        low_ok = int(share > low) ^ ((number, "fw") in flip)
        high_ok = int(share < high) ^ ((number, "fl") in flip)
        fire = falls[number + 1] + FIRE_DELAY
        events[f"cmp{sampler}"].append((rises[number + 1] + 2e-9, main))
        events[f"fw{sampler}"].append((fire + 1e-9, low_ok))
        events[f"fl{sampler}"].append((fire + 1e-9, high_ok))
        units[sampler].append((falls[number + 1], fire, V1 * share / low, V1 * (1 - share) / (1 - high)))
        clocks[sampler].append((rises[number + 1], falls[number + 1]))
        if not no_fire:
            clocks[sampler].append((fire, changes[number + 2]))

    stop = (len(shares) + 0.2) * PER
    waves = {name: [] for name in ("time",) + flag.WAVE_NAMES}
    for step in range(int(stop / STEP) + 1):
        instant = step * STEP
        waves["time"].append(instant)
        waves["src"].append(max(trapezoid(instant, rise, fall, RAMP, 0.7 * VDD) for rise, fall in zip(rises, falls)))
        for index in range(flag.SLICES):
            now = role(instant, index)
            for name in "scr":
                waves[f"{name}{index}"].append(VDD * (now == name))
            for name in ("cmp", "fw", "fl"):
                done = [level for change, level in events[f"{name}{index}"] if change <= instant]
                waves[f"{name}{index}"].append(VDD * done[-1] if done else 0.0)
            window = [(vw, vl) for start, fire, vw, vl in units[index] if start <= instant <= fire + 3e-9]
            vw, vl = window[-1] if window else (0.0, 0.0)
            prefix = f"xquad.xslice{index}."
            waves[prefix + "clk"].append(max([trapezoid(instant, start, stop, 0.2e-9, VDD) for start, stop in clocks[index]] or [0.0]))
            waves[prefix + "c1"].append(V1)
            waves[prefix + "wunit"].append(vw)
            waves[prefix + "lunit"].append(vl)
    return waves


def write_run(folder, waves, drop=()):
    columns = [name for name in waves if name not in drop]
    header = " ".join(name if name == "time" else f"v({name})" for name in columns)
    rows = [" ".join(f"{waves[name][row]:.9e}" for name in columns) for row in range(len(waves["time"]))]
    (folder / "flag_waves.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    (folder / "flag_params.txt").write_text(f"per {PER} vdd {VDD}\n")


@pytest.fixture(scope="module")
def clean():
    return make_waves()


def test_every_slice_meets_every_window_once():
    shares = flagstim.widths()
    seen = {index: [] for index in range(flag.SLICES)}
    for number, share in enumerate(shares):
        if flagstim.LEAD <= number < len(shares) - flagstim.TRAIL:
            seen[(number - flagstim.LEAD) % flag.SLICES].append(share)
    for found in seen.values():
        assert found == sorted(flagstim.WINDOWS)


def test_one_slice_in_each_role_after_the_first_pulses():
    shares = flagstim.widths()
    lines = {(index, role): flagstim.role_points(shares, index, role) for index in range(flag.SLICES) for role in "pscr"}
    # the last level of each line after pulse 4 falls: p, s, c and r each held by one slice
    finals = {}
    for (index, role), points in lines.items():
        finals[(index, role)] = points[-1][1] == "{vdd}"
    for role in "pscr":
        assert sum(finals[(index, role)] for index in range(flag.SLICES)) == 1


def test_stimulus_file_names_its_generator(tmp_path):
    out = tmp_path / "flag_input.sp"
    assert flagstim.main(["--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* generated by python3 -m discrim.flagstim")
    assert "vsrc src 0 pwl(" in text
    assert text.count(" pwl(") == 1 + 4 * flag.SLICES


def test_clean_run(clean):
    found = flag.decisions(clean, PER, VDD)
    counts = flag.tally(found)
    assert counts == {"main_errors": 0, "flag_errors": 0, "judged": 64}
    assert len(found) == 8 * flag.SLICES
    assert {decision["fires"] for decision in found} == {1}


def test_threshold_estimates_read_the_units(clean):
    estimates = {"low": [], "high": []}
    for decision in flag.decisions(clean, PER, VDD):
        side_value = flag.threshold_estimate(decision)
        if side_value:
            estimates[side_value[0]].append(side_value[1])
    assert len(estimates["low"]) == len(estimates["high"]) == 16
    assert all(abs(value - LOW) < 0.002 for value in estimates["low"])
    assert all(abs(value - HIGH) < 0.002 for value in estimates["high"])


def test_shifted_thresholds_give_wrong_flags():
    waves = make_waves(low=0.285, high=0.715)
    counts = flag.tally(flag.decisions(waves, PER, VDD))
    # 27% now raises fw and 73% raises fl, four slices each
    assert counts["flag_errors"] == 8
    assert counts["main_errors"] == 0


def test_each_wrong_output_counts_once():
    waves = make_waves(flip={(6, "fw"), (20, "fl"), (12, "main")})
    counts = flag.tally(flag.decisions(waves, PER, VDD))
    assert counts["flag_errors"] == 2
    assert counts["main_errors"] == 1


def test_no_fire_gives_no_estimate():
    waves = make_waves(no_fire=True)
    found = flag.decisions(waves, PER, VDD)
    assert all(decision["fires"] == 0 for decision in found)
    assert all(flag.threshold_estimate(decision) is None for decision in found)


def test_widths_at_a_threshold_are_not_judged():
    assert flag.expected(0.25) == (0, None, 1)
    assert flag.expected(0.755) == (1, 1, None)
    assert flag.expected(0.5) == (None, 1, 1)


def test_run_prints_the_figures(tmp_path, clean, capsys):
    write_run(tmp_path, clean)
    assert flag.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "flag_errors = 0" in out
    assert "main_errors = 0" in out
    assert "low_threshold_min_pct = " in out
    assert "high_threshold_max_pct = " in out


def test_missing_unit_column_fails(tmp_path, clean):
    write_run(tmp_path, clean, drop=("xquad.xslice2.lunit",))
    assert flag.main([str(tmp_path)]) == 1


def test_missing_waves_fail(tmp_path):
    (tmp_path / "flag_params.txt").write_text(f"per {PER} vdd {VDD}\n")
    assert flag.main([str(tmp_path)]) == 1


def test_a_slice_without_both_sides_fails(clean):
    found = [decision for decision in flag.decisions(clean, PER, VDD) if not (decision["slice"] == 1 and decision["width"] > 0.5)]
    with pytest.raises(MeasureError):
        flag.tally(found)
