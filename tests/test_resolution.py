import random

import pytest

from discrim import resolution
from discrim.decode import MeasureError


def fake_run(boundary, rounds=None, glitch=()):
    """Errors below the boundary and at the glitch points, none elsewhere."""

    def run(alphas):
        if rounds is not None:
            rounds.append(list(alphas))
        return {alpha: (3 if alpha < boundary - 1e-9 or alpha in glitch else 0) for alpha in alphas}

    return run


def runs(rounds):
    return sum(len(batch) for batch in rounds)


def test_boundary_at_a_fifth_takes_one_round():
    rounds = []
    found = resolution.search(fake_run(0.2, rounds))
    assert found.closed
    assert (found.clean, found.failing) == (0.2, 0.1)
    assert rounds == [[0.1, 0.2, 0.3, 2.0]]


def test_boundary_at_the_third_point_takes_one_round():
    rounds = []
    found = resolution.search(fake_run(0.3, rounds))
    assert (found.clean, found.failing) == (0.3, 0.2)
    assert runs(rounds) == 4


def test_boundary_at_a_tenth_closes_at_zero():
    rounds = []
    found = resolution.search(fake_run(0.1, rounds))
    assert (found.clean, found.failing) == (0.1, 0.0)
    assert rounds == [[0.1, 0.2, 0.3, 2.0], [0.0]]


def test_clean_at_zero_is_refused():
    with pytest.raises(MeasureError):
        resolution.search(fake_run(0.0))


@pytest.mark.parametrize("boundary", [round(0.4 + 0.1 * step, 1) for step in range(17)])
def test_boundary_inside_the_first_bracket_found_to_a_tenth(boundary):
    rounds = []
    found = resolution.search(fake_run(boundary, rounds))
    assert found.closed
    assert found.clean == pytest.approx(boundary)
    assert found.failing == pytest.approx(boundary - 0.1)
    assert len(rounds) <= 3
    assert all(len(batch) <= resolution.WORKERS for batch in rounds)


def test_bracket_from_a_third_to_two_percent_is_cut_in_five():
    rounds = []
    resolution.search(fake_run(0.95, rounds))
    assert rounds[1] == [0.6, 1.0, 1.3, 1.7]
    assert rounds[2] == [0.7, 0.8, 0.9]
    assert runs(rounds) == 11


@pytest.mark.parametrize("boundary", [2.2, 2.9, 3.0, 3.2, 3.5, 3.9, 4.5])
def test_boundary_above_two_percent_takes_the_upper_round(boundary):
    rounds = []
    found = resolution.search(fake_run(boundary, rounds))
    assert rounds[1] == list(resolution.UPPER)
    assert found.closed
    assert found.clean == pytest.approx(boundary)
    assert len(rounds) <= resolution.ROUNDS


def test_every_boundary_on_the_grid_is_found_within_the_rounds():
    for step in range(1, 46):
        boundary = round(0.1 * step, 1)
        rounds = []
        found = resolution.search(fake_run(boundary, rounds))
        assert (found.clean, found.failing) == (boundary, round(boundary - 0.1, 1))
        assert len(rounds) <= resolution.ROUNDS
        assert runs(rounds) <= 13


def test_scattered_errors_close_within_the_rounds():
    generator = random.Random(1)
    grid = [round(0.1 * step, 1) for step in range(46)]
    for _ in range(500):
        failing = {alpha for alpha in grid if alpha == 0.0 or generator.random() < 0.4}
        rounds = []
        try:
            found = resolution.search(fake_run(0.0, rounds, glitch=failing))
        except MeasureError:
            assert {2.0, 4.5} <= failing
            continue
        assert found.closed
        assert found.errors[found.failing] > 0
        assert all(count == 0 for alpha, count in found.errors.items() if alpha >= found.clean)
        assert len(rounds) <= resolution.ROUNDS


def test_no_clean_point_fails():
    with pytest.raises(MeasureError):
        resolution.search(fake_run(9.0))


def test_errors_between_clean_points_count_against_the_lower():
    rounds = []
    found = resolution.search(fake_run(0.1, rounds, glitch={0.2}))
    assert (found.clean, found.failing) == (0.3, 0.2)
    assert runs(rounds) == 4


def test_errors_inside_the_bracket_move_it_up():
    rounds = []
    found = resolution.search(fake_run(0.5, rounds, glitch={1.0}))
    assert (found.clean, found.failing) == (1.1, 1.0)
    assert rounds[2] == [1.1, 1.2]


def test_errors_at_two_percent_hide_the_clean_points_below():
    found = resolution.search(fake_run(0.2, glitch={2.0}))
    assert (found.clean, found.failing) == (2.1, 2.0)
    assert found.errors[0.3] == 0


def test_a_bracket_left_open_prints_no_boundary(monkeypatch):
    monkeypatch.setattr(resolution, "ROUNDS", 2)
    found = resolution.search(fake_run(0.95))
    assert not found.closed
    assert (found.clean, found.failing) == (1.0, 0.6)
    lines = found.lines()
    assert not any(line.startswith(("min_deviation_pct", "boundary_fail_pct")) for line in lines)
    assert "0.6% has errors and 1.0% is clean after 2 rounds" in found.unclosed()


def test_lines_give_the_bracket():
    found = resolution.search(fake_run(0.2))
    assert found.lines(" in the model")[-2:] == ["min_deviation_pct = 0.2", "boundary_fail_pct = 0.1"]
    assert "deviation 0.1% gives 3 bit errors in the model" in found.lines(" in the model")


@pytest.mark.parametrize("count", [-1, 1.5, float("nan"), float("inf"), None, "0", True])
def test_garbled_counts_fail(count):
    def run(alphas):
        return {alpha: (count if alpha == 0.3 else 0) for alpha in alphas}

    with pytest.raises(MeasureError):
        resolution.search(run)


def test_a_round_with_points_missing_or_added_fails():
    with pytest.raises(MeasureError):
        resolution.search(lambda alphas: {alpha: 0 for alpha in alphas[:-1]})
    with pytest.raises(MeasureError):
        resolution.search(lambda alphas: {**{alpha: 0 for alpha in alphas}, 5.0: 0})
    with pytest.raises(MeasureError):
        resolution.search(lambda alphas: [0] * len(alphas))


def test_parallel_runs_every_point_of_a_round():
    run = resolution.parallel(lambda alpha: int(alpha < 0.25))
    assert run([0.1, 0.2, 0.3, 2.0]) == {0.1: 1, 0.2: 1, 0.3: 0, 2.0: 0}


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
