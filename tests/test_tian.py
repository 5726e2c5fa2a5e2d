import subprocess
from pathlib import Path

import numpy as np
import pytest

from pigvolt.measure import loop_margins, tian_loop_gain
from pigvolt.ngspice_data import read_wrdata

DECK = Path(__file__).parent / "cases" / "tian_loop.cir"


def analytic_loop(frequency):
    return 1000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tian")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def probe_runs(folder, stem, node, source):
    names = ("frequency", node, source)
    voltage = read_wrdata(folder / f"{stem}_voltage.txt", names)
    current = read_wrdata(folder / f"{stem}_current.txt", names)
    np.testing.assert_array_equal(voltage["frequency"], current["frequency"])
    return (voltage["frequency"], (voltage[node], voltage[source]),
            (current[node], current[source]))


@pytest.mark.parametrize("stem, node, source", [
    ("loop", "v(x)", "i(vprobe)"),
    ("reversed", "v(xr)", "i(vprober)"),
])
def test_tian_matches_analytic_loop(bench, stem, node, source):
    frequency, voltage_run, current_run = probe_runs(bench, stem, node, source)
    loop = tian_loop_gain(voltage_run, current_run)
    for at in (10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7):
        index = np.argmin(np.abs(frequency / at - 1))
        assert frequency[index] == pytest.approx(at, rel=1e-6)
        assert loop[index] == pytest.approx(analytic_loop(at), rel=1e-4)


def test_tian_margin_and_unity(bench):
    frequency, voltage_run, current_run = probe_runs(bench, "loop", "v(x)", "i(vprobe)")
    loop = tian_loop_gain(voltage_run, current_run)
    margins = loop_margins(frequency, loop)
    assert margins.phase_deg == pytest.approx(51.9002, abs=0.02)
    assert margins.unity_hz == pytest.approx(78615.09, rel=1e-3)


def test_tian_rejects_garbled_runs():
    good = (np.ones(3, dtype=complex), np.full(3, 1e-6 + 0j))
    with pytest.raises(ValueError):
        tian_loop_gain(good, (np.ones(3), np.array([1e-3, np.nan, 1e-3])))
    with pytest.raises(ValueError):
        tian_loop_gain(good, (np.ones(2), np.ones(2)))
    with pytest.raises(ValueError):
        tian_loop_gain(good, (np.ones(3), np.ones(3), np.ones(3)))
    with pytest.raises(ValueError):
        tian_loop_gain((np.ones(3), np.zeros(3)), (np.zeros(3), np.zeros(3)))
