import pytest

from discrim import logic
from discrim.logic import LogicError

NAMES = ("checks", "failures")


def test_summary_read():
    text = "FAIL at 3405.0 ns: valid 1 after edge 31\nchecks = 2600\nfailures = 1\n"
    assert logic.parse_summary(text, NAMES) == {"checks": 2600, "failures": 1}


@pytest.mark.parametrize("text", [
    "checks = 2600\n",
    "checks = 2600\nfailures = 0.0\n",
    "checks = 2600\nfailures = -1\n",
    "checks = 2600\nfailures = x\n",
    "checks = 2600\nfailures = 0 of 12\n",
    "checks = 2600\nfailures =\n",
    "checks = 2600\nfailures = 0\nfailures = 0\n",
    "",
])
def test_summary_refused(text):
    with pytest.raises(LogicError):
        logic.parse_summary(text, NAMES)


def test_reset_summary_needs_unknown_outputs():
    with pytest.raises(LogicError, match="unknown_outputs"):
        logic.parse_summary("releases = 7\nreset_samples = 772\n", logic.RESET_FIGURES)


def test_logic_summary_needs_flagged_bits():
    text = "bits_checked = 97\nchecks = 2822\nfailures = 0\n"
    with pytest.raises(LogicError, match="flagged_bits"):
        logic.parse_summary(text, logic.LOGIC_FIGURES)
    found = logic.parse_summary("flagged_bits = 8\n" + text, logic.LOGIC_FIGURES)
    assert found == {"bits_checked": 97, "flagged_bits": 8, "checks": 2822, "failures": 0}


def test_committed_cases_load():
    cases = logic.load_cases()
    assert cases["frequencies_hz"] == [9e6, 11e6]
    assert cases["model"]["noise_mv"] == 0
    assert cases["model"]["flag_shift_pct"] == 0


@pytest.mark.parametrize("change", [
    lambda text: text.replace("seed = 1\n", ""),
    lambda text: text.replace("flag_shift_pct = 0\n", ""),
    lambda text: text.replace('mv = [0, 0, 0, 0]', 'mv = [0, 0, 0]'),
    lambda text: text.replace('reset_offsets = "mixed_signs"', 'reset_offsets = "none"'),
    lambda text: text + "\nextra = 1\n",
])
def test_broken_cases_refused(tmp_path, change):
    path = tmp_path / "logic.toml"
    path.write_text(change(logic.CASES.read_text()))
    with pytest.raises(LogicError):
        logic.load_cases(path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main([str(tmp_path / "run")]) == 1
