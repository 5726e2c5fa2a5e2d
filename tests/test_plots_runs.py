import numpy as np
import pytest

from pigvolt.trim import TEMPERATURES
from plots.runs import RunError, mismatch_samples, settings, trim_corners, trim_curve


def vref_lines(temperatures, value="1.2"):
    return "".join(f"vref_{'m' if temperature < 0 else 'p'}{abs(temperature)} = {value}\n"
                   f"swing_{'m' if temperature < 0 else 'p'}{abs(temperature)} = 1e-6\n"
                   for temperature in temperatures)


def trim_folder(folder, code=16, temperatures=TEMPERATURES, value="1.2"):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"vref_untrimmed = 1.21\ncode = {code}\nvref_trimmed = 1.2\n")
    (folder / f"trim_code{code}.log").write_text("Circuit: pigvolt trim\n" + vref_lines(temperatures, value))
    return folder


def finished(run, samples=0):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    rows = "".join(f"vref_trimmed_mismatch,typical sample {number},1.2,V,extracted\n"
                   for number in range(1, samples + 1))
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    return run


def sample(run, number, untrimmed=1.21, trimmed=1.2):
    folder = run / "spec" / "trim" / f"typical_sample_{number}"
    folder.mkdir(parents=True)
    text = f"vref_untrimmed = {untrimmed}\ncode = 16\nvref_trimmed = {trimmed}\n" if trimmed else ""
    (folder / "command.log").write_text(text)


def test_trim_curve(tmp_path):
    code, temperatures, vref = trim_curve(trim_folder(tmp_path / "typical"))
    assert code == 16
    assert list(temperatures) == TEMPERATURES
    assert np.allclose(vref, 1.2)


def test_trim_curve_missing_temperature(tmp_path):
    trim_folder(tmp_path / "typical", temperatures=TEMPERATURES[1:])
    with pytest.raises(RunError, match="expected -40 to 85 C"):
        trim_curve(tmp_path / "typical")


def test_trim_curve_garbled_value(tmp_path):
    trim_folder(tmp_path / "typical", value="1.2x")
    with pytest.raises(RunError, match="not a number"):
        trim_curve(tmp_path / "typical")


def test_trim_curve_missing_log(tmp_path):
    folder = trim_folder(tmp_path / "typical")
    (folder / "trim_code16.log").unlink()
    with pytest.raises(RunError, match="trim_code16.log: no such file"):
        trim_curve(folder)


def test_trim_corners_needs_finished_run(tmp_path):
    with pytest.raises(RunError, match="no such run folder"):
        trim_corners([tmp_path / "absent"])
    trim_folder(tmp_path / "run" / "spec" / "trim" / "slow")
    with pytest.raises(RunError, match="not finished"):
        trim_corners([tmp_path / "run"])
    finished(tmp_path / "run")
    assert list(trim_corners([tmp_path / "run"])) == ["slow"]


def test_mismatch_finished(tmp_path):
    run = finished(tmp_path / "run", samples=3)
    for number in (1, 2, 3):
        sample(run, number, untrimmed=1.2 + number / 100)
    untrimmed, trimmed = mismatch_samples(run)
    assert np.allclose(untrimmed, [1.21, 1.22, 1.23])
    assert np.allclose(trimmed, 1.2)

    finished(run, samples=4)
    with pytest.raises(RunError, match="lists 4 samples, the run has 3"):
        mismatch_samples(run)


def test_mismatch_unfinished(tmp_path):
    run = tmp_path / "run"
    sample(run, 1)
    sample(run, 2)
    sample(run, 3, trimmed=None)
    with pytest.raises(RunError, match="not finished"):
        mismatch_samples(run)
    assert len(mismatch_samples(run, expected=2)[0]) == 2
    with pytest.raises(RunError, match="sample 3 is not done"):
        mismatch_samples(run, expected=3)
    (run / "spec" / "trim" / "typical_sample_3" / "command.log").unlink()
    with pytest.raises(RunError, match="sample 3 is not done"):
        mismatch_samples(run, expected=3)


def test_mismatch_sample_without_figure(tmp_path):
    run = finished(tmp_path / "run", samples=1)
    sample(run, 1)
    (run / "spec" / "trim" / "typical_sample_1" / "command.log").write_text("code = 16\n")
    with pytest.raises(ValueError, match="vref_untrimmed"):
        mismatch_samples(run)


def test_settings(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 3.3 V, -40 C\n.temp -40\n.param vdd=3.3\n"
                                     ".param ramp=1e-06\n.param crossing='ramp*2.2/vdd'\n"
                                     ".param ramp=0.01\n")
    assert settings(tmp_path) == {"temp": -40, "vdd": 3.3, "ramp": 0.01}
