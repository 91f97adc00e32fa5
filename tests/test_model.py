import subprocess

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
    assert params["flag_shift_pct"] == 0.0


def test_params_file_round_trip(tmp_path):
    params = {"slope_v_per_us": 4.3, "offset_mv": -1.5, "seed": 1}
    model.write_params(tmp_path / "p.txt", params)
    assert model.read_params(tmp_path / "p.txt") == params
    (tmp_path / "bad.txt").write_text("slope 4.3\n")
    with pytest.raises(MeasureError):
        model.read_params(tmp_path / "bad.txt")


RUN_TEXT = "bit_errors = 0\nbits_checked = 35\nerr_bits = 0\nfirst_bit_us = 3.3200\n"


def fake_vvp(monkeypatch, text, status=0):
    def run(command, **options):
        return subprocess.CompletedProcess(command, status, stdout=text, stderr="")

    monkeypatch.setattr(model.subprocess, "run", run)


def test_model_run_reads_its_figures(tmp_path, monkeypatch):
    fake_vvp(monkeypatch, RUN_TEXT)
    found = model.run_model(tmp_path / "model.vvp", tmp_path / "run", {"seed": 1}, 4, 10e6)
    assert (found["bit_errors"], found["bits_checked"], found["err_bits"]) == (0, 35, 0)


@pytest.mark.parametrize("text, message", [
    (RUN_TEXT.replace("err_bits = 0", "err_bits = 2"), "flagged 2 bits"),
    (RUN_TEXT.replace("err_bits = 0\n", ""), "err_bits"),
    (RUN_TEXT.replace("err_bits = 0", "err_bits = x"), "no number"),
    (RUN_TEXT.replace("bits_checked = 35", "bits_checked = 0"), "checked no bits"),
])
def test_model_run_refuses_flags_and_garbled_figures(tmp_path, monkeypatch, text, message):
    fake_vvp(monkeypatch, text)
    with pytest.raises(MeasureError, match=message):
        model.run_model(tmp_path / "model.vvp", tmp_path / "run", {"seed": 1}, 4, 10e6)


def test_failed_model_run_is_refused(tmp_path, monkeypatch):
    fake_vvp(monkeypatch, RUN_TEXT, status=1)
    with pytest.raises(MeasureError, match="failed"):
        model.run_model(tmp_path / "model.vvp", tmp_path / "run", {"seed": 1}, 4, 10e6)
