import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "crossings" / "crossings.toml").read_text())


def write_run(folder, verdict="FAIL", statuses=None, values=None):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "inputs": {}}))
    statuses = statuses or {spec["about"]: "met on the schematic" for spec in CONFIG["spec"]}
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    table += [f"| {about} | x | 1 | V | slow_cold | 1 | 1 | {status} |" for about, status in statuses.items()]
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    values = values or ["startup_time,slow_cold ramp=1e-06 temp=-40,250.5,us,schematic",
                        "startup_time,fast_hot_low ramp=1e-06 temp=-40,40.4,us,schematic",
                        "supply_current,slow_cold,0.849,uA,schematic"]
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values) + "\n")


def run_table(folder):
    output = folder / "table.rst"
    result = subprocess.run([sys.executable, "crossings/table.py", str(folder), str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    return result, output


def test_rows_and_missing_values(tmp_path):
    statuses = {spec["about"]: "met on the schematic" for spec in CONFIG["spec"]}
    startup = next(spec["about"] for spec in CONFIG["spec"] if spec["name"] == "startup_time")
    statuses[startup] = "missed on the schematic"
    write_run(tmp_path, statuses=statuses)
    result, output = run_table(tmp_path)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert "with the verdict SIGNOFF FAIL" in text
    assert "   * - startup_time, 1 us ramp, -40 C\n     - at most 200\n     - 250.5\n     - 40.4\n" \
           "     - no value\n     - no value\n     - us\n     - missed on the schematic\n" in text
    assert "   * - psrr_100hz\n     - at least 45\n     - no value\n" in text
    assert "   * - vref_trimmed\n     - 1.194 to 1.206\n" in text
    assert "Rows not met:\n\n- startup_time is 1 us at slow_cold against at most 200 (missed on the schematic)\n" in text
    assert text.count("\n- ") == 1


def test_all_met(tmp_path):
    write_run(tmp_path, verdict="PASS")
    result, output = run_table(tmp_path)
    assert result.returncode == 0, result.stderr
    assert output.read_text().endswith("\nEvery row is met at every crossing corner.\n")


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "table.md").write_text("Row, Status\nvref, met\n")
    result, output = run_table(tmp_path)
    assert result.returncode == 1
    assert not output.exists()


def test_row_missing_from_table_fails(tmp_path):
    statuses = {spec["about"]: "met on the schematic" for spec in CONFIG["spec"][1:]}
    write_run(tmp_path, statuses=statuses)
    result, output = run_table(tmp_path)
    assert result.returncode == 1
    assert "missing from spec/table.md" in result.stderr
    assert not output.exists()


def test_unknown_condition_fails(tmp_path):
    write_run(tmp_path, values=["phase_margin,slow_cold speed=3,60,deg,schematic"])
    result, output = run_table(tmp_path)
    assert result.returncode == 1
    assert not output.exists()


def test_missing_report_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "report.json").unlink()
    result, output = run_table(tmp_path)
    assert result.returncode == 1
    assert not output.exists()
