import math

import numpy as np


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected line {line!r}"
        figures[name] = float(value)
    return figures


def run_post(main, monkeypatch, capsys, folder, *argv):
    """Runs a post script's main on `folder` as SIGNOFF_DIR: its status, figures and messages."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = main(*argv)
    captured = capsys.readouterr()
    return status, parse_figures(captured.out), captured.err


def damped_peak(amplitude, tau, frequency):
    """First extreme of amplitude*exp(-t/tau)*sin(2*pi*frequency*t)."""
    omega = 2 * math.pi * frequency
    time = math.atan(omega * tau) / omega
    return amplitude * math.exp(-time / tau) * math.sin(omega * time)


def damped_settle(amplitude, tau, frequency, band, step=1e-10):
    """Last time at which amplitude*exp(-t/tau)*sin(2*pi*frequency*t) is outside +-band."""
    time = np.arange(0, 20 * tau, step)
    deviation = amplitude * np.exp(-time / tau) * np.sin(2 * np.pi * frequency * time)
    return float(time[np.flatnonzero(np.abs(deviation) > band)[-1]])
