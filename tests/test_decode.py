import pytest

from discrim import decode
from discrim.decode import MeasureError

VDD = 1.8
PER = 100e-9
RAMP = 6.25e-9
BITS = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0, 1]
FIRST = 5


def make_waves(bits=BITS, first=FIRST, latency=decode.LATENCY, flip=(), drop=(), double=(), invert=False,
               release=330e-9, valid_from=None, stop_pulses=None, step=0.5e-9, widths=None, marked=()):
    """Piecewise-linear waveforms of a decoder that strobes pulse n's bit on pulse n + latency.

    widths, where given, replaces the pulse widths (shares of the period) of
    the whole sequence, and marked names the bits whose err is high."""
    total = first + len(bits) + latency + 2 if stop_pulses is None else stop_pulses
    sequence = [0] * first + list(bits) + [0] * (latency + 2)
    valid_from = first + latency - 1 if valid_from is None else valid_from
    events = {"src": [], "strobe": [], "data": [], "valid": [], "rst_n": []}
    for pulse in range(total):
        rise = (pulse + 0.5) * PER
        width = 0.54 * PER if sequence[pulse] else 0.46 * PER
        if widths is not None and pulse < len(widths):
            width = widths[pulse] * PER
        events["src"].append((rise, width))
        reported = pulse - latency
        if pulse >= valid_from and reported - first not in drop:
            events["strobe"].append((rise, width))
            if reported - first in double:
                events["strobe"].append((rise - 30e-9, 5e-9))
    time = [index * step for index in range(int(total * PER / step) + 1)]

    def pulses(spans, high):
        out = []
        for instant in time:
            level = 0.0
            for start, width in spans:
                if start - RAMP / 2 <= instant <= start + width + RAMP / 2:
                    up = min(1.0, (instant - start + RAMP / 2) / RAMP)
                    down = min(1.0, (start + width + RAMP / 2 - instant) / RAMP)
                    level = max(level, min(up, down))
            out.append(level * high)
        return out

    data = []
    err = []
    for instant in time:
        pulse = int(instant // PER)
        # data moves on the falling edge before its strobe
        reported = pulse - latency + 1 if instant % PER >= 0.5 * PER + 0.5 * PER else pulse - latency
        index = reported - first
        bit = bits[index] if 0 <= index < len(bits) else 0
        if index in flip:
            bit ^= 1
        if invert:
            bit ^= 1
        data.append(VDD * bit)
        err.append(VDD if index in marked else 0.0)
    return {
        "time": time,
        "src": pulses(events["src"], 0.7 * VDD),
        "strobe": pulses(events["strobe"], VDD),
        "data": data,
        "err": err,
        "valid": [VDD if instant >= (valid_from + 0.4) * PER else 0.0 for instant in time],
        "rst_n": [VDD if instant >= release else 0.0 for instant in time],
        "i(vdd)": [-100e-6 if instant % PER < PER / 2 else -50e-6 for instant in time],
    }


def test_clean_pattern_decodes():
    result = decode.bit_errors(make_waves(), VDD, PER, FIRST, BITS)
    assert result["errors"] == 0
    assert result["decoded"] == BITS


def test_one_flipped_bit_is_one_error():
    result = decode.bit_errors(make_waves(flip={7}), VDD, PER, FIRST, BITS)
    assert (result["wrong"], result["missing"], result["extra"]) == (1, 0, 0)


def test_missing_and_extra_strobes_count():
    result = decode.bit_errors(make_waves(drop={3}, double={20}), VDD, PER, FIRST, BITS)
    assert (result["wrong"], result["missing"], result["extra"]) == (0, 1, 1)
    assert result["errors"] == 2


def test_inverted_data_fails_every_bit():
    result = decode.bit_errors(make_waves(invert=True), VDD, PER, FIRST, BITS)
    assert result["wrong"] == len(BITS)


def test_wrong_latency_is_caught():
    result = decode.bit_errors(make_waves(latency=decode.LATENCY - 1), VDD, PER, FIRST, BITS)
    assert result["errors"] >= 10
    result = decode.bit_errors(make_waves(latency=decode.LATENCY + 1), VDD, PER, FIRST, BITS)
    assert result["errors"] >= 10


def test_late_valid_counts_missing_bits():
    result = decode.bit_errors(make_waves(valid_from=FIRST + decode.LATENCY + 4), VDD, PER, FIRST, BITS)
    assert result["missing"] == 4


def test_lost_bit_after_valid_shows_in_the_lead():
    lead = [1, 0, 1, 0, 1]
    waves = make_waves(bits=lead + BITS, flip={2})
    result = decode.bit_errors(waves, VDD, PER, FIRST + len(lead), BITS, before=lead)
    assert (result["wrong"], result["missing"], result["extra"]) == (1, 0, 0)
    assert result["checked"][:len(lead)] == lead
    unchecked = decode.bit_errors(waves, VDD, PER, FIRST + len(lead), BITS)
    assert unchecked["errors"] == 0


def test_valid_inside_the_lead_checks_from_the_first_strobe():
    lead = [0, 1, 0, 1, 0, 1]
    waves = make_waves(bits=lead + BITS, valid_from=FIRST + 4 + decode.LATENCY)
    result = decode.bit_errors(waves, VDD, PER, FIRST + len(lead), BITS, before=lead)
    assert result["errors"] == 0
    assert len(result["checked"]) == 2 + len(BITS)


def test_partial_run_checks_the_bits_it_reaches():
    waves = make_waves(stop_pulses=FIRST + 20)
    result = decode.bit_errors(waves, VDD, PER, FIRST, BITS, partial=True)
    assert result["errors"] == 0
    assert 12 <= len(result["checked"]) <= 18
    flipped = make_waves(stop_pulses=FIRST + 20, flip={9})
    assert decode.bit_errors(flipped, VDD, PER, FIRST, BITS, partial=True)["wrong"] == 1
    with pytest.raises(MeasureError):
        decode.bit_errors(make_waves(stop_pulses=FIRST + 6), VDD, PER, FIRST, BITS, partial=True)


def test_truncated_waveform_fails():
    with pytest.raises(MeasureError):
        decode.bit_errors(make_waves(stop_pulses=FIRST + 20), VDD, PER, FIRST, BITS)


def six_digits(waves):
    """The waveform as wrdata writes it, with times and values to six significant digits."""
    return {name: [float(f"{value:.5e}") for value in values] for name, values in waves.items()}


@pytest.mark.parametrize("period", [PER, 1 / 15e6, 1 / 9e6])
def test_run_that_stops_at_the_last_slot_end_is_whole(period):
    stop = FIRST + len(BITS) + decode.LATENCY
    waves = make_waves(stop_pulses=stop)
    scaled = dict(waves, time=[instant * period / PER for instant in waves["time"]])
    written = six_digits(scaled)
    written["time"][-1] = float(f"{stop * period * (1 - 5e-6):.5e}")
    per = float(f"{period:.5e}")
    assert decode.bit_errors(written, VDD, per, FIRST, BITS)["errors"] == 0
    partial = decode.bit_errors(written, VDD, per, FIRST, BITS, partial=True)
    assert partial["checked"] == BITS


def test_run_short_of_the_last_slot_end_fails():
    waves = make_waves(stop_pulses=FIRST + len(BITS) + decode.LATENCY)
    cut = len(waves["time"]) - 1 - int(0.01 * PER / 0.5e-9)
    short = {name: values[:cut + 1] for name, values in waves.items()}
    with pytest.raises(MeasureError, match="before the last bit"):
        decode.bit_errors(short, VDD, PER, FIRST, BITS)
    partial = decode.bit_errors(short, VDD, PER, FIRST, BITS, partial=True)
    assert partial["checked"] == BITS[:-1]


def test_first_bit_delay_known_answer():
    waves = make_waves(release=330e-9)
    first_strobe = (FIRST + decode.LATENCY - 1 + 0.5) * PER
    assert decode.first_bit_delay(waves, VDD) == pytest.approx(first_strobe - 330e-9, abs=1e-9)
    later = make_waves(release=130e-9)
    assert decode.first_bit_delay(later, VDD) == pytest.approx(first_strobe - 130e-9, abs=1e-9)


def test_first_bit_needs_release_and_valid():
    waves = make_waves()
    waves["rst_n"] = [0.0] * len(waves["time"])
    with pytest.raises(MeasureError):
        decode.first_bit_delay(waves, VDD)
    waves = make_waves()
    waves["valid"] = [0.0] * len(waves["time"])
    with pytest.raises(MeasureError):
        decode.first_bit_delay(waves, VDD)


def test_crossings_tell_rising_from_falling():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert decode.crossings(time, values, 0.5) == [0.5]
    assert decode.crossings(time, values, 0.5, rising=False) == [2.5]


ALL_NAMES = decode.WAVE_NAMES + decode.SUPPLY_NAMES + decode.CAPACITOR_NAMES


def test_supply_power_known_answer():
    waves = make_waves()
    start = 10 * PER
    assert decode.supply_power(waves, VDD, start, start + 4 * PER) == pytest.approx(VDD * 75e-6, rel=0.01)
    assert decode.supply_power(waves, VDD, start, start + PER / 2) == pytest.approx(VDD * 100e-6, rel=0.01)
    with pytest.raises(MeasureError):
        decode.supply_power(waves, VDD, start, 1.0)


def write_waves(path, waves, names):
    header = " time " + " ".join(name if name.startswith("i(") else f"v({name})" for name in names)
    rows = [" ".join(f"{waves[name][index]:.9e}" for name in ("time", *names)) for index in range(len(waves["time"]))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    waves = make_waves(first=0, bits=sequence(), step=1e-9)
    for index, name in enumerate(decode.CAPACITOR_NAMES):
        waves[name] = [0.1 + 0.01 * index] * len(waves["time"])
    # before release, where every slice is held in R, a spike is not a headroom figure
    waves[decode.CAPACITOR_NAMES[3]][200] = 0.9
    waves[decode.CAPACITOR_NAMES[3]][1000] = 0.587
    write_waves(tmp_path / "decode_waves.txt", waves, ALL_NAMES)
    (tmp_path / "decode_params.txt").write_text(f"per {PER} vdd {VDD} alpha 4\n")
    assert decode.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out
    assert "analog_power_uw = 135.00" in out
    assert decode.main([str(tmp_path), "--whole"]) == 0
    whole = capsys.readouterr().out
    assert "power_uw = 135.00" in whole and "analog_power_uw" not in whole
    assert "vcap_max_mv = 587.00" in out


def test_main_catches_a_bit_lost_as_valid_rises(tmp_path, capsys):
    lead = decode_first()
    waves = make_waves(first=0, bits=sequence(), step=1e-9, valid_from=lead - 2, flip={lead - 4})
    for name in decode.CAPACITOR_NAMES:
        waves[name] = [0.3] * len(waves["time"])
    write_waves(tmp_path / "decode_waves.txt", waves, ALL_NAMES)
    (tmp_path / "decode_params.txt").write_text(f"per {PER} vdd {VDD} alpha 4\n")
    assert decode.main([str(tmp_path)]) == 0
    assert "bit_errors = 1" in capsys.readouterr().out


def test_worst_capacitor_in_either_order(tmp_path, capsys):
    for order in (1, -1):
        waves = make_waves(first=0, bits=sequence(), step=1e-9)
        names = decode.CAPACITOR_NAMES[::order]
        for index, name in enumerate(names):
            waves[name] = [0.2 + 0.05 * index] * len(waves["time"])
        write_waves(tmp_path / "decode_waves.txt", waves, ALL_NAMES)
        (tmp_path / "decode_params.txt").write_text(f"per {PER} vdd {VDD} alpha 4\n")
        assert decode.main([str(tmp_path)]) == 0
        assert "vcap_max_mv = 550.00" in capsys.readouterr().out


def test_garbled_waveform_prints_no_figure(tmp_path, capsys):
    source = decode_case("garbled_waves.txt")
    (tmp_path / "decode_waves.txt").write_text(source.read_text())
    (tmp_path / "decode_params.txt").write_text(f"per {PER} vdd {VDD} alpha 4\n")
    assert decode.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "decode:" in captured.err


def test_truncated_params_fail(tmp_path, capsys):
    (tmp_path / "decode_params.txt").write_text(decode_case("truncated_params.txt").read_text())
    assert decode.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_missing_files_fail(tmp_path, capsys):
    assert decode.main([str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def decode_case(name):
    from pathlib import Path

    return Path(__file__).parent / "cases" / "decode" / name


def decode_first():
    from discrim import stimulus

    return stimulus.DEFAULT_LEAD


def sequence():
    from discrim import stimulus

    return stimulus.bit_sequence(stimulus.DEFAULT_LEAD, 2)


def test_probe_forms_before_and_after_extraction():
    forms = decode.probe_forms("xquad.xslice2.c1")
    assert {"xquad.xslice2.c1", "v(xquad.xslice2.c1)", "xquad.xslice2_c1", "v(xquad.xslice2_c1)"} == forms
    assert decode.probe_forms("src") == {"src", "v(src)"}
    assert decode.probe_forms("xquad.cmp0") == {"xquad.cmp0", "v(xquad.cmp0)"}


def test_extracted_capacitor_names_are_read(tmp_path):
    names = ["time", "v(src)", "v(xquad.xslice0_c1)"]
    rows = ["0 0 0", "1e-9 0.5 0.1", "2e-9 1.0 0.2"]
    (tmp_path / "waves.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    waves = decode.read_waves(tmp_path / "waves.txt", ("src", "xquad.xslice0.c1"))
    assert waves["xquad.xslice0.c1"] == [0.0, 0.1, 0.2]


def test_error_marks_are_read_on_the_strobe():
    result = decode.bit_errors(make_waves(marked={4, 9}), VDD, PER, FIRST, BITS)
    assert result["errors"] == 0
    assert [index for index, mark in enumerate(result["marks"]) if mark] == [4, 9]


def tail_waves(flip=(), marked=None, stop_pulses=None):
    from discrim import stimulus

    tail = stimulus.tail_sequence(stimulus.PATTERN_BITS)
    lead = stimulus.bit_sequence(stimulus.DEFAULT_LEAD, 0)
    bits = lead + [int(entry > 0.5) if isinstance(entry, stimulus.Width) else entry for entry in tail]
    widths = [(0.54 if bit else 0.46) for bit in lead]
    widths += [float(entry) if isinstance(entry, stimulus.Width) else (0.54 if entry else 0.46) for entry in tail]
    if marked is None:
        marked = {len(lead) + index for index, entry in enumerate(tail) if isinstance(entry, stimulus.Width)}
    return make_waves(first=0, bits=bits, step=1e-9, widths=widths, marked=marked, flip=flip,
                      stop_pulses=stop_pulses), len(lead)


def test_tail_marks_exactly_the_out_of_range_pulses():
    waves, start = tail_waves()
    result = decode.tail_errors(waves, {"per": PER, "vdd": VDD})
    assert (result["errors"], result["mark_errors"], result["marked"]) == (0, 0, 4)


@pytest.mark.parametrize("shift", [1, -1])
def test_tail_mark_one_pulse_off_is_caught(shift):
    waves, start = tail_waves()
    from discrim import stimulus

    tail = stimulus.tail_sequence(stimulus.PATTERN_BITS)
    marked = {start + index + shift for index, entry in enumerate(tail) if isinstance(entry, stimulus.Width)}
    waves, start = tail_waves(marked=marked)
    result = decode.tail_errors(waves, {"per": PER, "vdd": VDD})
    assert result["mark_errors"] == 8


def test_tail_bit_after_a_pulse_decoded_wrong_is_caught():
    waves, start = tail_waves(flip={start_index + 1 for start_index in [36 + 32]})
    result = decode.tail_errors(waves, {"per": PER, "vdd": VDD})
    assert result["errors"] == 1 and result["mark_errors"] == 0


def test_run_that_stops_before_the_tail_has_no_tail_figure():
    waves, start = tail_waves(stop_pulses=71)
    assert decode.tail_errors(waves, {"per": PER, "vdd": VDD}) is None
