import math
from pathlib import Path

import numpy as np
import pytest

from pigvolt import review
from conftest import parse_figures

CASES = Path(__file__).parent / "cases" / "review"
RETURN_US = 50 + 20 * math.log(100)
RELEASED_US = RETURN_US - 10


def run_review(monkeypatch, capsys, bench, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / name))
    status = review.main([bench])
    captured = capsys.readouterr()
    return status, parse_figures(captured.out), captured.err


# waveform measures

def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 11)
    mean, samples = review.window_mean(time, 2 * time, 2.5, 7.5)
    assert mean == pytest.approx(10.0)
    assert samples[0] == pytest.approx(5.0) and samples[-1] == pytest.approx(15.0)


@pytest.mark.parametrize("begin, end", [(-1, 5), (5, 11), (6, 4)])
def test_window_mean_outside_the_record(begin, end):
    time = np.linspace(0, 10, 11)
    with pytest.raises(ValueError):
        review.window_mean(time, time, begin, end)


def test_window_mean_refuses_broken_columns():
    time = np.linspace(0, 10, 11)
    with pytest.raises(ValueError, match="non-finite"):
        review.window_mean(time, np.where(time == 4, np.nan, time), 1, 9)
    with pytest.raises(ValueError, match="length"):
        review.window_mean(time, time[:-1], 1, 9)
    with pytest.raises(ValueError, match="increasing"):
        review.window_mean(time[::-1], time, 1, 9)


def test_settled_level():
    time = np.linspace(0, 1e-3, 1001)
    vref = 1.19 + 0.5 * np.exp(-time / 20e-6)
    assert review.settled_level(time, vref, 1e-3) == pytest.approx(1.19, abs=1e-6)


@pytest.mark.parametrize("vref, message", [(0.6, "not a running"), (2.4, "not a running")])
def test_settled_level_refuses_other_levels(vref, message):
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(ValueError, match=message):
        review.settled_level(time, np.full_like(time, vref), 1e-3)


def test_settled_level_refuses_a_moving_reference():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(ValueError, match="still moves"):
        review.settled_level(time, 1.2 + 20 * time, 1e-3)


@pytest.mark.parametrize("values", [{"a": 0.45, "b": 0.62}, {"a": 0.62, "b": 0.45}])
def test_extremes_in_either_order(values):
    (low_name, low), (high_name, high) = review.extremes(values)
    assert (low, high) == (0.45, 0.62)
    assert values[low_name] == 0.45 and values[high_name] == 0.62


def test_extremes_refuse_nothing_and_nan():
    with pytest.raises(ValueError):
        review.extremes({})
    with pytest.raises(ValueError, match="finite"):
        review.extremes({"a": 0.5, "b": float("nan")})


def falling_supply(knee, rising=False):
    time = np.linspace(0, 1, 1001)
    supply = 3.3 - 1.8 * time
    below = np.clip(knee - supply, 0, None)
    return time, (1.2 + below if rising else 1.2 - below), supply


@pytest.mark.parametrize("rising", [False, True])
def test_band_exit_on_either_edge(rising):
    time, vref, supply = falling_supply(2.0, rising)
    assert review.band_exit(time, vref, supply, 0.0, 1.2) == pytest.approx(1.988, abs=1e-6)


def test_band_exit_follows_the_band():
    time, vref, supply = falling_supply(2.0)
    assert review.band_exit(time, vref, supply, 0.0, 1.2, band=0.02) == pytest.approx(1.976, abs=1e-6)


def test_band_exit_needs_an_exit():
    time, vref, supply = falling_supply(1.0)
    with pytest.raises(ValueError, match="end of the sweep"):
        review.band_exit(time, vref, supply, 0.0, 1.2)


def test_band_exit_needs_a_start_in_the_band():
    time, vref, supply = falling_supply(2.0)
    with pytest.raises(ValueError, match="sweep start"):
        review.band_exit(time, vref, supply, 0.0, 1.3)
    with pytest.raises(ValueError, match="outside the record"):
        review.band_exit(time, vref, supply, 2.0, 1.2)


def test_return_time():
    time = np.linspace(0, 500e-6, 2501)
    vref = np.where(time > 50e-6, 1.2 + 1.2 * np.exp(-(time - 50e-6) / 20e-6), 2.4)
    assert review.return_time(time, vref, 1.2, 0.0) * 1e6 == pytest.approx(RETURN_US, abs=0.05)
    assert review.return_time(time, vref, 1.2, 10e-6) * 1e6 == pytest.approx(RELEASED_US, abs=0.05)


def test_return_time_needs_a_high_start():
    time = np.linspace(0, 500e-6, 2501)
    with pytest.raises(ValueError, match="not above"):
        review.return_time(time, np.full_like(time, 1.2), 1.2, 0.0)
    with pytest.raises(ValueError, match="outside"):
        review.return_time(time, np.full_like(time, 2.4), 1.2, 0.0)
    with pytest.raises(ValueError, match="outside the record"):
        review.return_time(time, np.full_like(time, 2.4), 1.2, 600e-6)


# benches

@pytest.mark.parametrize("case, q1, q2", [("headroom_ok", 0.62, 0.45),
                                          ("headroom_swapped", 0.45, 0.62)])
def test_headroom(monkeypatch, capsys, case, q1, q2):
    status, figures, _ = run_review(monkeypatch, capsys, "headroom", case)
    assert status == 0
    assert figures == {"vce_q1": pytest.approx(q1, abs=1e-6), "vce_q2": pytest.approx(q2, abs=1e-6),
                       "vce_min": pytest.approx(0.45, abs=1e-6),
                       "vce_max": pytest.approx(0.62, abs=1e-6)}


@pytest.mark.parametrize("case, message", [("headroom_dead", "not a running"),
                                           ("headroom_short", "before"),
                                           ("headroom_garbled", "not a number")])
def test_headroom_refuses(monkeypatch, capsys, case, message):
    status, figures, error = run_review(monkeypatch, capsys, "headroom", case)
    assert status == 1 and not figures and message in error


def test_comparator(monkeypatch, capsys):
    status, figures, _ = run_review(monkeypatch, capsys, "comparator", "comparator_ok")
    assert status == 0
    assert figures == {"copy_na": pytest.approx(300, rel=1e-5), "sink_na": pytest.approx(30, rel=1e-5),
                       "copy_over_sink": pytest.approx(10, rel=1e-5)}


@pytest.mark.parametrize("case, message", [("comparator_no_sink", "i_sink"),
                                           ("comparator_dead_sink", "no current")])
def test_comparator_refuses(monkeypatch, capsys, case, message):
    status, figures, error = run_review(monkeypatch, capsys, "comparator", case)
    assert status == 1 and not figures and message in error


@pytest.mark.parametrize("case", ["dropout_ok", "dropout_rising"])
def test_dropout(monkeypatch, capsys, case):
    status, figures, _ = run_review(monkeypatch, capsys, "dropout", case)
    assert status == 0
    assert figures == {"vref_start": pytest.approx(1.2, abs=1e-6),
                       "dropout_v": pytest.approx(1.988, abs=1e-4),
                       "dropout_margin_v": pytest.approx(0.212, abs=1e-4)}


@pytest.mark.parametrize("case, message", [("dropout_holds", "end of the sweep"),
                                           ("dropout_unsettled", "still moves"),
                                           ("dropout_short", "before"),
                                           ("dropout_garbled_params", "name = value")])
def test_dropout_refuses(monkeypatch, capsys, case, message):
    status, figures, error = run_review(monkeypatch, capsys, "dropout", case)
    assert status == 1 and not figures and message in error


def test_second(monkeypatch, capsys):
    status, figures, _ = run_review(monkeypatch, capsys, "second", "second_ok")
    assert status == 0
    assert figures == {"held_vref": pytest.approx(2.4), "held_ua": pytest.approx(12),
                       "vref_final": pytest.approx(1.2, abs=1e-6),
                       "return_us": pytest.approx(RELEASED_US, abs=0.05)}


@pytest.mark.parametrize("case, message", [("second_running_op", "not a held point"),
                                           ("second_started_low", "not above"),
                                           ("second_stuck", "not a running")])
def test_second_refuses(monkeypatch, capsys, case, message):
    status, figures, error = run_review(monkeypatch, capsys, "second", case)
    assert status == 1 and not figures and message in error


def test_missing_folder_and_usage(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert review.main(["headroom"]) == 1
    assert "no such file" in capsys.readouterr().err
    assert review.main(["nobench"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR")
    assert review.main(["second"]) == 1

