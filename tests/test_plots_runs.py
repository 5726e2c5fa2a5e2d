import numpy as np
import pytest

from pigvolt.trim import TEMPERATURES
from plots.runs import RunError, settings, trim_corners, trim_curve


def vref_lines(temperatures, value="1.2"):
    return "".join(f"vref_{'m' if temperature < 0 else 'p'}{abs(temperature)} = {value}\n"
                   f"swing_{'m' if temperature < 0 else 'p'}{abs(temperature)} = 1e-6\n"
                   for temperature in temperatures)


def trim_folder(folder, code=16, temperatures=TEMPERATURES, value="1.2"):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"vref_untrimmed = 1.21\ncode = {code}\nvref_trimmed = 1.2\n")
    (folder / f"trim_code{code}.log").write_text("Circuit: pigvolt trim\n" + vref_lines(temperatures, value))
    return folder


def finished(run):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    return run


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


def test_settings(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 3.3 V, -40 C\n.temp -40\n.param vdd=3.3\n"
                                     ".param ramp=1e-06\n.param crossing='ramp*2.2/vdd'\n"
                                     ".param ramp=0.01\n")
    assert settings(tmp_path) == {"temp": -40, "vdd": 3.3, "ramp": 0.01}
