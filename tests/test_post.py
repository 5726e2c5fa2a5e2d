import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pigvolt import post
from conftest import damped_peak, damped_settle, parse_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
POST_CASES = CASES / "post"
SETTLE_US = 20 * math.log(100)


def run_post(monkeypatch, capsys, bench, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main([bench])
    captured = capsys.readouterr()
    return status, parse_figures(captured.out), captured.err


def test_psrr(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "psrr", POST_CASES / "psrr")
    assert status == 0
    expected = 20 * np.log10(0.05 / 1e-4)
    assert figures == {"psrr_db": pytest.approx(expected, abs=1e-3), "op_difference_mv": 0}


def test_noise(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "noise", POST_CASES / "noise")
    assert status == 0
    expected = np.sqrt(50e-9 ** 2 * 9990 + 1e-12 * np.log(1000)) * 1e6
    assert figures == {"noise_uvrms": pytest.approx(expected, rel=1e-3),
                       "op_difference_mv": pytest.approx(12.3, abs=1e-9)}


def test_loop(monkeypatch, capsys, tmp_path):
    result = subprocess.run(["ngspice", "-b", str(CASES / "tian_loop.cir")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "settled.txt").write_text("first = 0.577\nvref = 1.2\n")
    (tmp_path / "operating_point.txt").write_text("first = 0.579\nvref = 1.2\n")
    status, figures, _ = run_post(monkeypatch, capsys, "loop", tmp_path)
    assert status == 0
    gain_1hz = 1000 / abs((1 + 1j / 100) * (1 + 1j / 1e5))
    frequency = np.logspace(0, 7, 141)
    two_pole = 1000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5))
    three_pole = 1000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 2e4))
    assert figures == {"pm_deg": pytest.approx(51.9002, abs=0.02),
                       "gm_db": math.inf,
                       "least_return": pytest.approx(np.min(np.abs(1 + two_pole)), rel=1e-3),
                       "unity_khz": pytest.approx(78.61509, rel=1e-3),
                       "gain_1hz_db": pytest.approx(20 * np.log10(gain_1hz), abs=1e-3),
                       "stage_pm_deg": pytest.approx(27.845, abs=0.1),
                       "stage_gm_db": pytest.approx(10.33, abs=0.05),
                       "stage_least_return": pytest.approx(np.min(np.abs(1 + three_pole)), rel=1e-3),
                       "op_difference_mv": pytest.approx(2.0, abs=1e-9)}

    (tmp_path / "stage_voltage.txt").rename(tmp_path / "stage_held.txt")
    status, figures, error = run_post(monkeypatch, capsys, "loop", tmp_path)
    assert status != 0 and not figures and "stage_voltage.txt" in error
    (tmp_path / "stage_held.txt").rename(tmp_path / "stage_voltage.txt")

    for name in ("loop_voltage.txt", "loop_current.txt"):
        lines = (tmp_path / name).read_text().splitlines()
        (tmp_path / name).write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    status, figures, error = run_post(monkeypatch, capsys, "loop", tmp_path)
    assert status != 0 and not figures and "not 1 Hz" in error

    (tmp_path / "loop_current.txt").unlink()
    status, figures, error = run_post(monkeypatch, capsys, "loop", tmp_path)
    assert status != 0 and not figures and "loop_current.txt" in error


def test_startup_ok(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "startup", POST_CASES / "startup_ok")
    assert status == 0
    # core starts 13.33 us after the 2.2 V crossing, then settles with a 20 us time constant
    assert figures == {"settle_us": pytest.approx(80 - 200 / 3 + SETTLE_US, abs=0.1),
                       "end_state_ok": 1, "overshoot_pct": pytest.approx(0, abs=1e-4),
                       "reclosures": 0}


@pytest.mark.parametrize("case, reason", [
    ("startup_vref_switch_closed", "switch_vref"),
    ("startup_casc_switch_closed", "switch_casc"),
    ("startup_injector_on", "injector current reaches 20 nA"),
    ("startup_vref_moving", "VREF moves"),
    ("startup_vref_low", "VREF ends at 1.05"),
])
def test_startup_bad_end_state(monkeypatch, capsys, case, reason):
    status, figures, error = run_post(monkeypatch, capsys, "startup", POST_CASES / case)
    assert status == 0
    assert figures == {"settle_us": 1e6, "end_state_ok": 0, "overshoot_pct": 1e3,
                       "reclosures": 0}
    assert reason in error


def test_rearm_ok(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "rearm", POST_CASES / "rearm_ok")
    assert status == 0
    # the core restarts at 166 us and the supply passes 2.2 V at 156.07 us on its way back
    crossing = 150 + 10 * 1.7 / 2.8
    assert figures == {"settle_us": pytest.approx(166 - crossing + SETTLE_US, abs=0.1),
                       "end_state_ok": 1, "collapse_seen": 1,
                       "core_min_na": pytest.approx(0.2, rel=1e-6),
                       "overshoot_pct": pytest.approx(0, abs=1e-4), "firings": 1}


def test_rearm_without_collapse(monkeypatch, capsys):
    status, figures, error = run_post(monkeypatch, capsys, "rearm", POST_CASES / "rearm_no_collapse")
    assert status == 0
    assert figures == {"settle_us": 1e6, "end_state_ok": 1, "collapse_seen": 0,
                       "core_min_na": pytest.approx(5000, rel=1e-6),
                       "overshoot_pct": pytest.approx(0, abs=1e-4), "firings": 0}
    assert "core current" in error


def test_startup_case_without_dip_fails_rearm(monkeypatch, capsys):
    status, figures, error = run_post(monkeypatch, capsys, "rearm", POST_CASES / "startup_ok")
    assert status != 0 and not figures and "dip_start" in error


def test_dead_ok(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "dead", POST_CASES / "dead_ok")
    assert status == 0
    # the core restarts 10 us after the first release and 30 us after the second
    assert figures == {"start_settle_us": pytest.approx(10 + SETTLE_US, abs=0.1),
                       "rearm_settle_us": pytest.approx(30 + SETTLE_US, abs=0.1),
                       "overshoot_pct": pytest.approx(0, abs=1e-2), "reclosures": 0}


def test_dead_without_rearm(monkeypatch, capsys):
    status, figures, error = run_post(monkeypatch, capsys, "dead", POST_CASES / "dead_no_rearm")
    assert status == 0
    assert figures == {"start_settle_us": pytest.approx(10 + SETTLE_US, abs=0.1),
                       "rearm_settle_us": 1e6, "overshoot_pct": 1e3, "reclosures": 0}
    assert "after release_second, switch_vref" in error
    assert "after release_first" not in error


@pytest.mark.parametrize("case, bench, message", [
    ("dead_vref_not_dead", "dead", "VREF is 0.6 V at release_first, not a dead start"),
    ("dead_core_not_dead", "dead", "core current is 50 nA at release_second, not a dead start"),
    ("dead_no_core_column", "dead", "i_core"),
    ("dead_garbled_params", "dead", "not a number"),
    ("startup_ok", "dead", "release_first"),
    ("startup_no_inject_column", "startup", "i_inject"),
    ("startup_garbled_params", "startup", "not a number"),
    ("psrr_complex", "psrr", "column v(vref) is complex"),
    ("psrr", "noise", "noise.txt: no such file"),
    ("noise_point_dead", "noise", "not a running reference"),
    ("noise_nodes_differ", "noise", "name different nodes"),
    ("noise", "psrr", "psrr.txt: no such file"),
    ("psrr_dead", "psrr", "not a running reference"),
    ("startup_ok", "noise", "settled.txt: no such file"),
])
def test_broken_inputs_fail(monkeypatch, capsys, case, bench, message):
    status, figures, error = run_post(monkeypatch, capsys, bench, POST_CASES / case)
    assert status != 0 and not figures and message in error


def test_crossing_outside_record_fails(monkeypatch, capsys, tmp_path):
    shutil.copy(POST_CASES / "startup_ok" / "settle.txt", tmp_path)
    (tmp_path / "settle_params.txt").write_text("crossing = 1e-3\n")
    status, figures, error = run_post(monkeypatch, capsys, "startup", tmp_path)
    assert status != 0 and not figures and "outside the record" in error


def test_unset_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["psrr"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unknown_bench_fails(capsys):
    assert post.main(["dcop"]) != 0
    assert "usage" in capsys.readouterr().err


def test_command_line():
    environment = dict(os.environ, SIGNOFF_DIR=str(POST_CASES / "startup_ok"))
    result = subprocess.run([sys.executable, "-m", "pigvolt.post", "startup"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1] == "end_state_ok = 1"

    environment["SIGNOFF_DIR"] = str(POST_CASES / "startup_garbled_params")
    result = subprocess.run([sys.executable, "-m", "pigvolt.post", "startup"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == "" and "post:" in result.stderr


# load step

LOAD_BAND = 0.1e-3
LOAD_EDGE_US = 0.05


def damped_figures(amplitude, tau, frequency):
    """Excursion in mV, settling time in us and ring of a damped sine that starts 50 ns late."""
    settle = damped_settle(amplitude, tau, frequency, LOAD_BAND) * 1e6 + LOAD_EDGE_US
    return (pytest.approx(damped_peak(amplitude, tau, frequency) * 1e3, rel=1e-4),
            pytest.approx(settle, abs=0.01),
            pytest.approx(math.exp(-1 / (frequency * tau)), rel=1e-3))


def first_order_figures(amplitude, tau):
    settle = tau * math.log(abs(amplitude) / LOAD_BAND) * 1e6 + LOAD_EDGE_US
    return (pytest.approx(amplitude * 1e3, rel=1e-5), pytest.approx(settle, abs=0.01),
            pytest.approx(0, abs=1e-6))


def load_step_expected(on, off):
    figures = {}
    for edge, (excursion, settle, ring) in (("on", on), ("off", off)):
        figures |= {f"{edge}_excursion_mv": excursion, f"{edge}_settle_us": settle,
                    f"{edge}_ring": ring}
    return figures


def test_load_step_ok(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "load_step", POST_CASES / "load_step_ok")
    assert status == 0
    on = damped_figures(-4e-3, 8e-6, 50e3)
    assert figures == {**load_step_expected(on, first_order_figures(2.5e-3, 6e-6)), "ring": on[2]}


def test_load_step_ring_after_release(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "load_step",
                                  POST_CASES / "load_step_off_rings")
    assert status == 0
    off = damped_figures(2e-3, 12e-6, 40e3)
    assert figures == {**load_step_expected(first_order_figures(-3e-3, 5e-6), off), "ring": off[2]}


def test_load_step_ring_at_1mhz(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "load_step",
                                  POST_CASES / "load_step_ring_1mhz")
    assert status == 0
    # a 100 ns grid misses the first peak by 21 ns, and the later peaks alike
    excursion, settle, ring = damped_figures(-8e-3, 1.2e-6, 1e6)
    assert figures["on_excursion_mv"] == pytest.approx(excursion.expected, rel=0.01)
    assert figures["on_excursion_mv"] > excursion.expected
    assert figures["on_settle_us"] == pytest.approx(settle.expected, abs=0.02)
    assert figures["on_ring"] == ring
    assert figures["ring"] == figures["on_ring"]


@pytest.mark.xfail(strict=True, reason="a change of the final value larger than the band leaves "
                   "a lobe at the edge, which is taken as the first excursion")
def test_load_step_large_shift(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "load_step",
                                  POST_CASES / "load_step_large_shift")
    assert status == 0
    excursion, _, ring = damped_figures(-4e-3, 8e-6, 50e3)
    assert figures["on_excursion_mv"] == pytest.approx(excursion.expected, rel=1e-3)
    assert figures["on_ring"] == ring
    assert figures["off_excursion_mv"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("load_step_dead", "VREF is 0.3 V before the step, not a running reference"),
    ("load_step_nan", "non-finite value"),
    ("load_step_garbled_params", "not a number"),
    ("load_step_edges_reversed", "in that order"),
    ("load_step_rising_before", "before step_on: signal moves"),
    ("load_step_off_unsettled", "off edge: signal moves"),
    ("load_step_no_step", "on edge: VREF stays within 0.1 mV"),
    ("startup_ok", "load_step.txt: no such file"),
])
def test_load_step_broken_inputs_fail(monkeypatch, capsys, case, message):
    status, figures, error = run_post(monkeypatch, capsys, "load_step", POST_CASES / case)
    assert status != 0 and not figures and message in error


def test_load_step_record_too_short_fails(monkeypatch, capsys, tmp_path):
    lines = (POST_CASES / "load_step_ok" / "load_step.txt").read_text().splitlines()
    (tmp_path / "load_step.txt").write_text("\n".join(lines[:-1]) + "\n")
    (tmp_path / "load_step_params.txt").write_text("step_on = 1.0e-4\nstep_off = 5.0e-4\n")
    status, figures, error = run_post(monkeypatch, capsys, "load_step", tmp_path)
    assert status != 0 and not figures and "in that order" in error


# overshoot and switch closures

def test_rearm_firing_again_is_counted(monkeypatch, capsys):
    status, figures, _ = run_post(monkeypatch, capsys, "rearm", POST_CASES / "rearm_refires")
    assert status == 0
    assert figures["firings"] == 2


def test_overshoot_known_answer():
    time = np.linspace(0, 100e-6, 1001)
    vref = np.where(time < 20e-6, 0.0, 1.2 + 0.18 * np.exp(-(time - 20e-6) / 5e-6))
    vref[time < 20e-6] = 0.0
    assert post.overshoot_pct(time, vref, 10e-6, 1.2) == pytest.approx(15.0, abs=1e-9)
    assert post.overshoot_pct(time, vref, 60e-6, 1.2) == pytest.approx(
        100 * 0.18 * np.exp(-8) / 1.2, rel=1e-2)


def test_overshoot_is_zero_for_a_rise_from_below():
    time = np.linspace(0, 100e-6, 101)
    assert post.overshoot_pct(time, 1.2 * (1 - np.exp(-time / 10e-6)), 0.0, 1.2) == 0.0


@pytest.mark.parametrize("begin, final", [(-1e-6, 1.2), (200e-6, 1.2), (0.0, 0.0), (0.0, -1.2)])
def test_overshoot_bad_inputs_fail(begin, final):
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(ValueError):
        post.overshoot_pct(time, np.full_like(time, 1.2), begin, final)


def gate_record(events, supply_level=3.3):
    """Time, supply and switch gate with the gate low (closed) inside each (begin, end)."""
    time = np.arange(0, 1000e-6, 1e-6)
    supply = np.full_like(time, supply_level)
    gate = supply.copy()
    for begin, end in events:
        gate[(time >= begin) & (time < end)] = 0.6
    return time, supply, gate


def test_closures_count_each_closing_after_the_first_opening():
    time, supply, gate = gate_record([(0, 50e-6), (200e-6, 250e-6), (400e-6, 420e-6)])
    assert post.closures(time, supply, gate, 0.0, time[-1]) == 2
    assert post.closures(time, supply, gate, 300e-6, time[-1]) == 1


def test_closures_ignore_a_gate_between_thresholds():
    time, supply, gate = gate_record([(0, 50e-6)])
    gate[(time > 300e-6) & (time < 350e-6)] = 3.3 - 0.5
    assert post.closures(time, supply, gate, 0.0, time[-1]) == 0


def test_closures_below_the_range_are_ignored():
    time, supply, gate = gate_record([(0, 50e-6), (100e-6, 110e-6), (120e-6, 130e-6)])
    supply[(time >= 90e-6) & (time < 160e-6)] = 1.8
    gate[(time >= 90e-6) & (time < 160e-6)] = np.where(
        gate[(time >= 90e-6) & (time < 160e-6)] < 1, 0.6, 1.8)
    assert post.closures(time, supply, gate, 0.0, time[-1]) == 0
    gate[(time >= 300e-6) & (time < 310e-6)] = 0.6
    assert post.closures(time, supply, gate, 0.0, time[-1]) == 1


def test_closures_window_outside_the_record_fails():
    time, supply, gate = gate_record([])
    with pytest.raises(ValueError):
        post.closures(time, supply, gate, 0.0, 2e-3)
