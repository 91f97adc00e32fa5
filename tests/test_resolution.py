import pytest

from discrim import resolution
from discrim.decode import MeasureError


def fake_run(threshold, record=None, glitch=()):
    def run(alphas):
        if record is not None:
            record.append(list(alphas))
        return {alpha: (0 if alpha >= threshold and alpha not in glitch else 3) for alpha in alphas}

    return run


def test_clean_circuit_takes_one_round():
    rounds = []
    best, errors = resolution.search(fake_run(0.2, rounds))
    assert best == pytest.approx(0.3)
    assert rounds == [list(resolution.COARSE)]
    assert 1.0 in errors and 2.0 in errors


def test_failure_at_the_lowest_point_needs_no_second_round():
    rounds = []
    best, _ = resolution.search(fake_run(0.45, rounds))
    assert best == pytest.approx(0.5)
    assert len(rounds) == 1


def test_threshold_below_one_percent_found_to_a_tenth():
    rounds = []
    best, _ = resolution.search(fake_run(0.7, rounds))
    assert best == pytest.approx(0.7)
    assert len(rounds) == 2
    assert rounds[1] == [0.6, 0.7, 0.8, 0.9]


def test_threshold_between_the_limits_found_to_a_fifth():
    rounds = []
    best, _ = resolution.search(fake_run(1.3, rounds))
    assert best == pytest.approx(1.4)
    assert len(rounds) == 2
    assert rounds[1] == [1.2, 1.4, 1.6, 1.8]
    assert all(len(batch) <= 4 for batch in rounds)


def test_threshold_at_a_coarse_point():
    best, _ = resolution.search(fake_run(2.0))
    assert best == pytest.approx(2.0)


def test_high_threshold_takes_the_upper_coarse_round():
    rounds = []
    best, _ = resolution.search(fake_run(3.2, rounds))
    assert best == pytest.approx(3.2)
    assert len(rounds) == 3
    assert all(len(batch) <= 4 for batch in rounds)


def test_no_clean_point_fails():
    with pytest.raises(MeasureError):
        resolution.search(fake_run(9.0))


def test_error_above_a_clean_point_is_not_skipped():
    best, errors = resolution.search(fake_run(0.3, glitch={0.5}))
    assert errors[0.3] == 0
    assert best == pytest.approx(0.6)


def test_error_at_the_stretch_limit_is_not_skipped():
    best, _ = resolution.search(fake_run(0.3, glitch={1.0}))
    assert best == pytest.approx(1.2)


def test_smallest_clean_in_either_order():
    assert resolution.smallest_clean({1.0: 1, 2.0: 0, 1.5: 0}) == 1.5
    assert resolution.smallest_clean({1.5: 0, 2.0: 0, 1.0: 1}) == 1.5
    assert resolution.smallest_clean({2.0: 2, 1.5: 0}) is None


def test_deck_text_sets_deviation_and_frequency(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "slice.sp").write_text(".subckt slice a\nacosim x y m\n.model m d_cosim sim_args=[\"$ROOT/lib.vvp\"]\n.ends\n")
    template = "title\n.param freq=10e6\n.param alpha=4\n.include $ROOT/circuits/slice.sp\n"
    text = resolution.deck_text(template, tmp_path, "/h.spice", "/n.spice", 1.7, 10e6)
    lines = text.splitlines()
    assert lines[0] == "title"
    assert ".param alpha=1.7" in lines
    assert ".param freq=10000000.0" in lines
    assert ".subckt slice a" in lines
    assert f'.model m d_cosim sim_args=["{tmp_path}/lib.vvp"]' in lines
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(MeasureError):
        resolution.deck_text("t\n.param freq=1\n.param alpha=4\n.include $ROOT/none.sp\n", tmp_path, "/h", "/n", 1.0, 10e6)


def test_deck_without_deviation_fails():
    with pytest.raises(MeasureError):
        resolution.deck_text("title\n.param freq=10e6\n", "/p", "/h", "/n", 1.0, 10e6)


def test_probes_follow_a_flat_extracted_cell():
    deck = "save v(src) v(xquad.xslice0.c1) v(xquad.xslice3.c2)"
    extracted = ".subckt quad c1 vss\nX75 xslice0_c1 vss sky130_fd_pr__cap_mim_m3_1 l=15.4 w=15.4\n.ends"
    schematic = ".subckt quad c1 vss\nxslice0 c1 vss slice\n.ends"
    assert resolution.flat_probes(deck, extracted) == "save v(src) v(xquad.xslice0_c1) v(xquad.xslice3.c2)"
    assert resolution.flat_probes(deck, schematic) == deck
