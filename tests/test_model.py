import pytest

from discrim import model
from discrim.decode import MeasureError


def test_figures_reads_name_value_lines():
    text = "Circuit: x\nv1_mv = 437.126\nnot a figure\nlsb_mv = 0.88\n"
    assert model.figures(text) == {"v1_mv": 437.126, "lsb_mv": 0.88}


def test_an_empty_or_unreadable_value_is_no_figure():
    # ngspice echoes an empty value for a vector of another plot; run_block then reports it missing
    assert model.figures("noise_mv = \n") == {}
    with pytest.raises(MeasureError):
        model.figures("noise_mv = nan-ish\n")
    with pytest.raises(MeasureError):
        model.figures("noise_mv = nan\n")


def test_deck_param_reads_suffixes():
    assert model.deck_param(".param per=100n\n", "per") == pytest.approx(100e-9)
    assert model.deck_param(".param freq=10e6 high_level=0.7\n", "freq") == pytest.approx(10e6)
    with pytest.raises(MeasureError):
        model.deck_param(".param duty=0.5\n", "per")


def test_block_deck_sets_params_and_refuses_missing_ones(tmp_path):
    template = "title\n.param vcm=0.43\nvcm cm 0 {vcm}\n.end\n"
    deck = model.block_deck(template, tmp_path, "header.spice", "cells.spice", {"vcm": "0.44"})
    assert deck.splitlines()[:4] == ["title", ".include header.spice", ".include cells.spice", ".param vcm=0.44"]
    with pytest.raises(MeasureError):
        model.block_deck(template, tmp_path, "h", "n", {"freq": "1"})


def test_parameters_follow_the_bench_conventions():
    blocks = {
        "ratio": {"v1_mv": 430.0, "threshold_shift_signed_pct": 0.05},
        "schmitt": {"width_error_pct": 0.1},
        "offset": {"untrimmed_signed_mv": 2.0, "lsb_mv": 0.9},
        "noise": {"noise_mv": 0.25},
    }
    params = model.parameters(blocks, 100e-9, 100e-9)
    assert params["slope_v_per_us"] == pytest.approx(4.3)
    assert params["width_error_ns"] == pytest.approx(0.1)
    # a latch threshold at +2 mV of c2 - c1 is an offset that favours a 0
    assert params["offset_mv"] == pytest.approx(-2.0)


def test_params_file_round_trip(tmp_path):
    params = {"slope_v_per_us": 4.3, "offset_mv": -1.5, "seed": 1}
    model.write_params(tmp_path / "p.txt", params)
    assert model.read_params(tmp_path / "p.txt") == params
    (tmp_path / "bad.txt").write_text("slope 4.3\n")
    with pytest.raises(MeasureError):
        model.read_params(tmp_path / "bad.txt")
