import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pigvolt import sequence

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "seq_sample_one_clock_early.patch"


def copy_project(destination):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, destination / folder)
    return destination


@pytest.mark.parametrize("text, value", [
    ("covered sleep entry  3\nfailures = 0\n", 0),
    ("check failed at 10: a\nfailures = 12\n$finish called at 20\n", 12),
    ("unknown_outputs = 3\n", None),
])
def test_failures_read(text, value):
    if value is None:
        with pytest.raises(sequence.BenchError):
            sequence.figure(text, "failures")
    else:
        assert sequence.figure(text, "failures") == value


@pytest.mark.parametrize("text", [
    "",
    "failures = \n",
    "failures = none\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures = 2x\n",
    "failures=0\n",
    " failures = 0\n",
    "failures = 0\nfailures = 0\n",
    "failures = 0\nfailures = 4\n",
])
def test_garbled_output_refused(text):
    with pytest.raises(sequence.BenchError):
        sequence.figure(text, "failures")


def test_reset_count_read():
    assert sequence.figure("unknown_outputs = 2\n", "unknown_outputs") == 2


def test_bench_passes_on_the_rtl(tmp_path):
    assert sequence.bench(ROOT, tmp_path) == {"failures": 0, "unknown_outputs": 0}


def test_planted_fault_fails(tmp_path):
    copy = copy_project(tmp_path / "copy")
    subprocess.run(["git", "apply", str(FAULT)], cwd=copy, check=True)
    results = sequence.bench(copy, tmp_path / "out")
    assert results["failures"] > 0
    assert results["unknown_outputs"] == 0


def test_compile_error_fails(tmp_path):
    copy = copy_project(tmp_path / "copy")
    source = copy / "rtl" / "pigvolt_seq.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(sequence.BenchError, match="exited"):
        sequence.bench(copy, tmp_path / "out")


def test_silent_testbench_fails(tmp_path):
    copy = copy_project(tmp_path / "copy")
    testbench = copy / "tb" / "pigvolt_seq_reset_tb.sv"
    testbench.write_text(re.sub(r"(?m)^.*\$display.*\n", "", testbench.read_text()))
    with pytest.raises(sequence.BenchError, match="unknown_outputs"):
        sequence.bench(copy, tmp_path / "out")


def test_command_prints_both_lines(tmp_path):
    done = subprocess.run([sys.executable, "-m", "pigvolt.sequence", "--out", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
