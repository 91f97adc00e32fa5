import pytest

from discrim import calibration
from discrim.decode import MeasureError

VDD = 1.8
PER = 100e-9
RAMP = 6.25e-9
STEP = 0.25e-9
V1 = 0.43
PULSES = 32
CAL_PERIODS = 3.2
THRESHOLDS = (0.0012, -0.0025, 0.0004, 0.0031)
CODES = (15, 31, 0, 44)


def trapezoid(instant, start, stop, ramp, high):
    up = (instant - start + ramp / 2) / ramp
    down = (stop + ramp / 2 - instant) / ramp
    return high * max(0.0, min(1.0, up, down))


def sampler(number):
    """Slice in s at the rising edge of pulse number; the rotation starts at pulse 1."""
    return None if number < 1 else (number - 1) % calibration.SLICES


def inputs(number):
    """c2out - c1out at the compare of pulse number, -5 to +5.2 mV in 1.7 mV steps for each slice."""
    return -0.005 + 0.0017 * ((number // 4) % 7)


def make_waves(thresholds=THRESHOLDS, codes=CODES, inputs=inputs, flip=(), undecided=()):
    rises = [(number + 0.5) * PER for number in range(PULSES)]
    falls = [rise + PER / 2 for rise in rises]
    time = [index * STEP for index in range(int((PULSES + 0.2) * PER / STEP) + 1)]
    waves = {name: [] for name in ("time",) + calibration.WAVE_NAMES}
    compares = {index: [] for index in range(calibration.SLICES)}
    for number in range(1, PULSES - 1):
        index = sampler(number)
        value = inputs(number)
        decided = 0.5 if number in undecided else int(value > thresholds[index]) ^ (number in flip)
        compares[index].append((rises[number + 1], value, decided))
    for instant in time:
        waves["time"].append(instant)
        waves["src"].append(max(trapezoid(instant, rise, fall, RAMP, 0.7 * VDD) for rise, fall in zip(rises, falls)))
        waves["cal"].append(VDD * (instant < CAL_PERIODS * PER))
        number = int(instant / PER - 0.25)
        for index in range(calibration.SLICES):
            waves[f"s{index}"].append(VDD * (sampler(number) == index))
            done = [(value, decided) for compare, value, decided in compares[index] if compare <= instant]
            upcoming = [(compare, value) for compare, value, _ in compares[index] if compare > instant]
            waves[f"cmp{index}"].append(VDD * done[-1][1] if done else 0.0)
            clock = any(compare <= instant < compare + PER / 4 for compare, _, _ in compares[index])
            waves[f"xquad.xslice{index}.clk"].append(VDD * clock)
            level = upcoming[0][1] if upcoming else 0.0
            waves[f"xquad.xslice{index}.c1out"].append(V1)
            waves[f"xquad.xslice{index}.c2out"].append(V1 + level)
            for bit in range(calibration.CODE_BITS):
                waves[f"trim{index}_{bit}"].append(VDD * ((codes[index] >> bit) & 1))
    return waves


@pytest.fixture(scope="module")
def clean():
    return make_waves()


def test_windows_after_calibration_only(clean):
    found = calibration.decisions(clean, PER, VDD)
    # cal falls before the rising edge of pulse 3, so the first clean window is pulse 4
    assert [entry["pulse"] for entry in found] == list(range(4, PULSES - 2))
    assert [entry["slice"] for entry in found] == [sampler(number) for number in range(4, PULSES - 2)]
    for entry in found:
        assert entry["input"] == pytest.approx(inputs(entry["pulse"]), abs=1e-9)


def test_thresholds_and_codes(clean):
    _, slices = calibration.summary(clean, PER, VDD)
    for result, expected, code in zip(slices, THRESHOLDS, CODES):
        assert result["code"] == code
        low = max(value for value, decided in windows(clean, result["slice"]) if decided == 0)
        top = min(value for value, decided in windows(clean, result["slice"]) if decided == 1)
        assert low < expected < top
        assert result["threshold"] == pytest.approx((low + top) / 2)
        assert result["overlap"] == 0


def windows(waves, index):
    return [(entry["input"], entry["decided"]) for entry in calibration.decisions(waves, PER, VDD) if entry["slice"] == index]


def test_threshold_halfway_between_the_nearest_decisions():
    points = [(-0.004, 0), (0.001, 0), (0.003, 1), (0.006, 1)]
    assert calibration.threshold(points)["threshold"] == pytest.approx(0.002)
    assert calibration.threshold(list(reversed(points)))["threshold"] == pytest.approx(0.002)
    assert calibration.threshold(points)["bracket"] == pytest.approx(0.002)


def test_out_of_order_decisions_show_as_overlap():
    result = calibration.threshold([(-0.001, 1), (0.002, 0), (0.004, 1)])
    assert result["overlap"] == pytest.approx(0.003)
    assert result["threshold"] == pytest.approx(0.0005)


def test_decisions_all_alike_fail():
    with pytest.raises(MeasureError, match=r"\+1.000, \+5.000 mV do not bracket"):
        calibration.threshold([(0.005, 1), (0.001, 1)])
    with pytest.raises(MeasureError, match="do not bracket"):
        calibration.threshold([(-0.005, 0), (0.002, 0)])


def test_undecided_windows_are_left_out_and_counted():
    waves = make_waves(undecided=(26,))
    _, slices = calibration.summary(waves, PER, VDD)
    assert slices[sampler(26)]["undecided"] == 1
    with pytest.raises(MeasureError, match="no input mV do not bracket"):
        calibration.threshold([(0.001, None)])


def test_wrong_decision_moves_the_threshold():
    # pulse 13 of slice 0 is the window just above its threshold; read as 0 it moves the bracket up
    waves = make_waves(flip=(13,))
    _, slices = calibration.summary(waves, PER, VDD)
    _, clean_slices = calibration.summary(make_waves(), PER, VDD)
    assert slices[0]["threshold"] != pytest.approx(clean_slices[0]["threshold"])


def test_worst_slice_is_the_largest_magnitude_in_either_order(capsys, tmp_path):
    for thresholds in (THRESHOLDS, tuple(reversed(THRESHOLDS))):
        write_run(tmp_path, make_waves(thresholds=thresholds))
        assert calibration.main([str(tmp_path)]) == 0
        printed = capsys.readouterr().out
        figure = float(printed.split("offset_mv = ")[1].split()[0])
        _, slices = calibration.summary(make_waves(thresholds=thresholds), PER, VDD)
        worst = max(slices, key=lambda result: abs(result["threshold"]))
        assert worst["slice"] == thresholds.index(max(thresholds, key=abs))
        assert figure == pytest.approx(1e3 * abs(worst["threshold"]), abs=1e-3)


def test_cal_that_never_opens_fails():
    waves = make_waves()
    waves["cal"] = [VDD] * len(waves["time"])
    with pytest.raises(MeasureError, match="no window after calibration"):
        calibration.summary(waves, PER, VDD)


def test_two_slices_in_s_fail():
    waves = make_waves()
    waves["s1"] = list(waves["s0"])
    with pytest.raises(MeasureError, match="all in s"):
        calibration.decisions(waves, PER, VDD)


def test_missing_latch_clock_fails():
    waves = make_waves()
    waves["xquad.xslice2.clk"] = [0.0] * len(waves["time"])
    with pytest.raises(MeasureError, match="slice 2 has no latch clock"):
        calibration.decisions(waves, PER, VDD)


def write_run(folder, waves):
    columns = list(waves)
    header = " ".join(name if name == "time" else f"v({name})" for name in columns)
    rows = [" ".join(f"{waves[name][row]:.9e}" for name in columns) for row in range(len(waves["time"]))]
    (folder / "calibration_waves.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    (folder / "calibration_params.txt").write_text(f"per {PER} vdd {VDD}\n")


def test_missing_column_fails(tmp_path, capsys):
    waves = make_waves()
    del waves["cmp3"]
    write_run(tmp_path, waves)
    assert calibration.main([str(tmp_path)]) == 1
    assert "cmp3" in capsys.readouterr().err


def test_garbled_waves_fail(tmp_path, capsys):
    write_run(tmp_path, make_waves())
    path = tmp_path / "calibration_waves.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert calibration.main([str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err
