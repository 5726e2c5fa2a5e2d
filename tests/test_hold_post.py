import numpy as np
import pytest

from pigvolt import hold_post, sh_stress
from conftest import run_post

EDGES = {"open1": 1e-3, "close1": 32e-3, "open2": 33e-3, "close2": 64e-3, "open3": 65e-3}
COLUMNS = hold_post.COLUMNS
CLOCK = 1 / 32768


def hold_record(folder, core_dies=True, hold_clocks=1024):
    """A pin at 1.2 V that jumps up 0.1 mV at each opening, droops 0.2 mV over each hold and
    returns to 1.2 V at each closing, with a 0.5 mV spike lasting 1 us after the first opening."""
    time = np.unique(np.concatenate([np.linspace(0, 66e-3, 6601)]
                                    + [edge + np.array([-2e-6, -1e-6, -1e-9, 0, 1e-9, 0.5e-6, 1e-6, 2e-6]) for edge in EDGES.values()]))
    pin = np.full_like(time, 1.2)
    core = np.full_like(time, 1.2)
    for begin, end in ((EDGES["open1"], EDGES["close1"]), (EDGES["open2"], EDGES["close2"]),
                       (EDGES["open3"], time[-1] + 1)):
        inside = (time > begin) & (time < end)
        pin[inside] = 1.2 + 0.1e-3 - 0.2e-3 * (time[inside] - begin) / (EDGES["close1"] - EDGES["open1"])
        if core_dies:
            core[inside & (time > begin + 100e-6)] = 0.0
    pin[(time > EDGES["open1"]) & (time < EDGES["open1"] + 1e-6)] = 1.2 + 0.5e-3
    # the header turns off a clock after each of the first two openings, for hold_clocks
    header = np.zeros_like(time)
    for opening in (EDGES["open1"], EDGES["open2"]):
        header[(time > opening + CLOCK) & (time < opening + CLOCK + hold_clocks * CLOCK)] = 1.2
    names = " ".join(f"{name:<20}" for name in COLUMNS)
    rows = [" ".join(f"{value:<20.12e}" for value in row)
            for row in zip(time, pin, core, core * 2.75, pin, header)]
    (folder / "hold.txt").write_text(names + "\n" + "\n".join(rows) + "\n")
    (folder / "hold_params.txt").write_text("".join(f"{name} = {value}\n" for name, value in EDGES.items()))


def run(monkeypatch, capsys, folder):
    return run_post(hold_post.main, monkeypatch, capsys, folder)


def test_known_answer(monkeypatch, capsys, tmp_path):
    hold_record(tmp_path)
    status, figures, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["held_error_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["open_step_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["close_step_mv"] == pytest.approx(0.1, abs=0.01)
    assert figures["refresh_step_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["droop_mv"] == pytest.approx(0.2, abs=0.01)
    assert figures["continuous_v"] == pytest.approx(1.2, abs=1e-9)


def test_core_that_never_dies_fails(monkeypatch, capsys, tmp_path):
    hold_record(tmp_path, core_dies=False)
    status, figures, error = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert figures == {}
    assert "header not off" in error


def test_miscounted_hold_fails(monkeypatch, capsys, tmp_path):
    hold_record(tmp_path, hold_clocks=1000)
    status, figures, error = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert figures == {}
    assert "not 1024" in error


def test_missing_edge_fails(monkeypatch, capsys, tmp_path):
    hold_record(tmp_path)
    text = (tmp_path / "hold_params.txt").read_text()
    (tmp_path / "hold_params.txt").write_text(text.replace("open3", "opened3"))
    status, figures, error = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert figures == {}
    assert "open3" in error


def test_stress_covers_both_blocks():
    devices = sh_stress.devices_of(sh_stress.DECK, sh_stress.NETLISTS)
    names = {device.name.split(".")[0] for device in devices}
    assert names == {"xheader", "xsample"}
    assert all(device.kind == "mos" for device in devices)
    assert "vcore" in sh_stress.needed_nets(devices)
