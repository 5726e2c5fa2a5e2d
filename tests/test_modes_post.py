import numpy as np
import pytest

from pigvolt import modes_post
from conftest import run_post

SLEEP_AT = 2.5e-3
EVENT_AT = 4e-3
TIMEOUT = 32 * 30.517578125e-6


def write_record(folder, event, stop=6e-3, pin_after=None, dip_close=5e-3, wake=5e-3, running=False,
                 ready_end=0.0, params=None, safe=True):
    """Continuous mode at 1.2 V, the switch open from 2.6 ms and the header off from 2.63 ms, and
    after the event the pin given by `pin_after`, a function of the time since the event."""
    time = np.unique(np.concatenate([np.linspace(0, stop, 6001), EVENT_AT + np.array([-1e-6, 0, 1e-9])]))
    pin = np.full_like(time, 1.2)
    opened = np.where(time > 2.6e-3, 1.2, 0.0)
    header = np.where(time > 2.63e-3, 1.2, 0.0)
    ready = np.full_like(time, 1.2)
    run = np.zeros_like(time)
    if pin_after is not None:
        after = time >= EVENT_AT
        pin[after] = pin_after(time[after] - EVENT_AT)
    if event in (1, 2, 4):
        opened[time > EVENT_AT + 0.5e-3] = 0.0
        header[time > EVENT_AT] = 0.0
    if event == 3:
        opened[time > dip_close] = 0.0
        header[time > dip_close - 0.3e-3] = 0.0
    if event == 6:
        header[time > wake] = 0.0
        ready[time > wake + TIMEOUT] = ready_end
        if running:
            run[(time > wake + 0.1e-3)] = 1.2
    gate = np.where((opened > 0.6) | ((event == 2) & (time > EVENT_AT) & (not safe)), 2.5, 0.0)
    rail = np.where((header > 0.6) | ((event == 2) & (time > EVENT_AT) & (not safe)), 0.7, 3.3)
    columns = {"v(vref)": pin, "v(xsh.smp_open)": opened, "v(xsh.hdr_off)": header, "v(ready)": ready,
               "v(xsh.running_d)": run, "v(xsh.smp_g)": gate, "v(xsh.vddr)": rail,
               "v(vdd)": np.full_like(time, 3.3)}
    lines = ["time " + " ".join(columns)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    (folder / "modes.txt").write_text("\n".join(lines) + "\n")
    values = {"sleep_at": SLEEP_AT, "event_at": EVENT_AT, "event": event, "timeout": TIMEOUT, "vddd": 1.2}
    values.update(params or {})
    (folder / "modes_params.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def run(monkeypatch, capsys, folder):
    return run_post(modes_post.main, monkeypatch, capsys, folder, ["modes"])


def collapse(delay):
    """The pin falls to 0.6 V at the event and returns to 1.2 V linearly over `delay`."""
    return lambda since: 1.2 - 0.6 * np.clip(1 - since / delay, 0, 1)


@pytest.mark.parametrize("event", [1, 2])
def test_recovery_after_reset_and_lost_logic_supply(monkeypatch, capsys, tmp_path, event):
    write_record(tmp_path, event, pin_after=collapse(150e-6))
    status, figures, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 0
    # 1% of 1.2 V is reached when the remaining 0.6 V step has shrunk to 12 mV
    assert figures["recovery_us"] == pytest.approx(150 * (1 - 0.012 / 0.6), abs=1.5)
    assert figures["continuous_v"] == pytest.approx(1.2)
    assert figures.get("safe_state", 1) == 1
    assert "running_rose" not in figures and "ready_dropped" not in figures


def test_lost_logic_supply_without_the_safe_state(monkeypatch, capsys, tmp_path):
    write_record(tmp_path, 2, safe=False)
    status, figures, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["recovery_us"] == 0
    assert figures["safe_state"] == 0


def test_recovery_after_a_dip_counts_from_the_next_close(monkeypatch, capsys, tmp_path):
    def pin(since):
        value = np.where(since < 0.1e-3, 1.2, 0.9)
        back = since > 1.0e-3
        return np.where(back, 1.2 - 0.3 * np.clip(1 - (since - 1.0e-3) / 50e-6, 0, 1), value)
    write_record(tmp_path, 3, pin_after=pin, dip_close=5e-3)
    status, figures, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["recovery_us"] == pytest.approx(50 * (1 - 0.012 / 0.3), abs=1.5)


def test_release_moves_the_pin(monkeypatch, capsys, tmp_path):
    write_record(tmp_path, 4, pin_after=lambda since: 1.2 + 0.4e-3 * (since > 0.5e-3))
    status, figures, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["pin_move_mv"] == pytest.approx(0.4)


@pytest.mark.parametrize("running, ready_end, rose, dropped", [(False, 0.0, 0, 1), (True, 1.2, 1, 0)])
def test_wake_that_never_starts(monkeypatch, capsys, tmp_path, running, ready_end, rose, dropped):
    write_record(tmp_path, 6, stop=7e-3, running=running, ready_end=ready_end)
    status, figures, _ = run(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["running_rose"] == rose
    assert figures["ready_dropped"] == dropped


@pytest.mark.parametrize("change", [
    {"event": 5},
    {"event": 1.5},
    {"event_at": 7e-3},
    {"sleep_at": 5e-3},
])
def test_garbled_parameters_fail(monkeypatch, capsys, tmp_path, change):
    write_record(tmp_path, 1, pin_after=collapse(100e-6), params=change)
    status, figures, error = run(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert figures == {}
    assert error


def test_records_that_cannot_be_judged_fail(monkeypatch, capsys, tmp_path):
    # still outside the band at the end
    write_record(tmp_path, 1, pin_after=lambda since: np.full_like(since, 1.1))
    assert run(monkeypatch, capsys, tmp_path)[0] == 1
    # no close after the dip
    write_record(tmp_path, 3, pin_after=collapse(100e-6), dip_close=7e-3)
    assert run(monkeypatch, capsys, tmp_path)[0] == 1
    # the record ends before the wake's timeout
    write_record(tmp_path, 6, wake=5.5e-3)
    assert run(monkeypatch, capsys, tmp_path)[0] == 1
    # a missing column
    write_record(tmp_path, 4, pin_after=collapse(100e-6))
    text = (tmp_path / "modes.txt").read_text()
    (tmp_path / "modes.txt").write_text(text.replace("v(ready)", "v(readyb)"))
    assert run(monkeypatch, capsys, tmp_path)[0] == 1


FALL_AT = 10.79e-3


def write_running(folder, closed_at=10.775e-3, reopen_at=10.85e-3, move=0.3e-3, running_low=True):
    """Sleep mode with one hold, the switch closing for a sample at closed_at, running_d low for two
    clocks from FALL_AT, and the switch opening again at reopen_at; the pin moves by `move` 20 us
    after the reopening."""
    clock = 1 / 32768
    time = np.unique(np.concatenate([np.linspace(0, 12.3e-3, 12301),
                                     FALL_AT + np.array([-1e-6, 0, 1e-9])]))
    opened = np.where((time > 2.6e-3) & ((time < closed_at) | (time > reopen_at)), 1.2, 0.0)
    header = np.where((time > 2.63e-3) & (time < 10.4e-3), 1.2, 0.0)
    seen = np.where((time >= FALL_AT) & (time < FALL_AT + 2 * clock) & running_low, 0.0, 1.2)
    pin = np.where(time > reopen_at + 20e-6, 1.2 + move, 1.2)
    columns = {"v(vref)": pin, "v(smp_open)": opened, "v(hdr_off)": header, "v(running_seen)": seen}
    lines = ["time " + " ".join(columns)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    (folder / "running.txt").write_text("\n".join(lines) + "\n")
    values = {"sleep_at": SLEEP_AT, "fall_at": FALL_AT, "fall_end": FALL_AT + 2 * clock, "vddd": 1.2}
    (folder / "running_params.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def run_running(monkeypatch, capsys, folder):
    return run_post(modes_post.main, monkeypatch, capsys, folder, ["running"])


def test_running_fall_moves_the_pin(monkeypatch, capsys, tmp_path):
    write_running(tmp_path)
    status, figures, _ = run_running(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["pin_move_mv"] == pytest.approx(0.3)
    assert figures["reopen_us"] == pytest.approx(60, abs=1.5)


@pytest.mark.parametrize("change", [
    {"closed_at": 10.8e-3},
    {"reopen_at": 11.2e-3},
    {"running_low": False},
])
def test_running_fall_out_of_its_case_fails(monkeypatch, capsys, tmp_path, change):
    write_running(tmp_path, **change)
    status, figures, error = run_running(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert figures == {}
    assert error
