import re
import shutil
from pathlib import Path

import pytest

from pigvolt import stress
from conftest import parse_figures

CASES = Path(__file__).parent / "cases" / "stress"
DECK = CASES / "deck.sp"
NETLISTS = CASES / "netlists"
FIGURE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?[A-Za-z_]\w*\s*=")


def run(monkeypatch, capsys, folder, netlists=NETLISTS, deck=DECK):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = stress.main(["--deck", str(deck), "--netlists", str(netlists)])
    captured = capsys.readouterr()
    return status, parse_figures(captured.out), captured.err


def copy_case(tmp_path, name="ok"):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def copy_netlists(tmp_path, edits=()):
    folder = tmp_path / "netlists"
    shutil.copytree(NETLISTS, folder)
    for name, old, new in edits:
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return folder


# known answer

def test_known_answer(monkeypatch, capsys, tmp_path):
    folder = copy_case(tmp_path)
    status, figures, error = run(monkeypatch, capsys, folder)
    assert status == 0, error
    assert figures == {
        "vgs_max": pytest.approx(2.9, abs=1e-9),
        "vgd_max": pytest.approx(2.7, abs=1e-9),
        "vce_max": pytest.approx(1.0, abs=1e-9),
        "overshoot_pct": pytest.approx(9.6178, abs=1e-3),
    }


def test_worst_devices_and_times_are_reported(monkeypatch, capsys, tmp_path):
    folder = copy_case(tmp_path)
    status, _, error = run(monkeypatch, capsys, folder)
    assert status == 0
    lines = (folder / stress.WORST).read_text().splitlines()
    assert lines[0].startswith("vgs_max 2.9000 V in xdut.xsecond.xmp (sg13_hv_pmos) at 2.000 us")
    assert "gate xdut.bias at 0.2000 V, source out at 3.1000 V" in lines[0]
    assert lines[1].startswith("vgd_max 2.7000 V in xdut.xfirst.xmn (sg13_hv_nmos) at 1.000 us")
    assert lines[2].startswith("vce_max 1.0000 V in xdut.xq1 (npn13g2) at 3.000 us")
    assert "collector out at 1.9000 V" in lines[2] and "emitter xdut.tail at 0.9000 V" in lines[2]
    assert lines[3] == ("devices: 4 sg13_hv MOS, 2 npn13G2 carrying current, "
                        "2 npn13G2 dummies left out")
    for line in error.splitlines():
        assert not FIGURE_LINE.match(line), f"signoff would read {line!r} as a figure"


@pytest.mark.parametrize("netlists", ["netlists", "reversed"])
def test_worst_found_in_either_order(netlists):
    results, _, _ = stress.measure(CASES / "ok", DECK, CASES / netlists)
    found = {result.figure: (result.device.name, result.time, result.value) for result in results}
    assert found["vgs_max"] == ("xdut.xsecond.xmp", pytest.approx(2e-6), pytest.approx(2.9))
    assert found["vgd_max"] == ("xdut.xfirst.xmn", pytest.approx(1e-6), pytest.approx(2.7))
    assert found["vce_max"] == ("xdut.xq1", pytest.approx(3e-6), pytest.approx(1.0))


# netlist reading

def test_hierarchy_is_resolved():
    devices = {device.name: device for device in stress.flatten(DECK, NETLISTS)}
    assert sorted(devices) == ["xdut.xfirst.xmn", "xdut.xfirst.xmp", "xdut.xq1", "xdut.xq2",
                               "xdut.xqd1", "xdut.xqd2", "xdut.xsecond.xmn", "xdut.xsecond.xmp"]
    assert devices["xdut.xfirst.xmn"].terminals == {
        "drain": "xdut.mid", "gate": "vdd", "source": "xdut.xfirst.inner", "bulk": "0"}
    assert devices["xdut.xsecond.xmp"].terminals == {
        "drain": "xdut.xsecond.inner", "gate": "xdut.bias", "source": "out", "bulk": "out"}
    assert devices["xdut.xq1"].terminals == {
        "collector": "out", "base": "xdut.mid", "emitter": "xdut.tail", "substrate": "0"}
    assert [name for name, device in devices.items() if device.dummy] == ["xdut.xqd1", "xdut.xqd2"]


def test_needed_nets_leave_out_dummies_and_ground():
    nets = stress.needed_nets(stress.flatten(DECK, NETLISTS))
    assert sorted(nets) == ["out", "vdd", "xdut.bias", "xdut.mid", "xdut.tail",
                            "xdut.xfirst.inner", "xdut.xsecond.inner"]


def test_new_device_is_covered(monkeypatch, capsys, tmp_path):
    netlists = copy_netlists(tmp_path, [(
        "tiny.spice", ".ends tiny",
        "xmnew mid supply ground ground sg13_hv_nmos w=1u l=1u\n.ends tiny")])
    status, figures, error = run(monkeypatch, capsys, copy_case(tmp_path), netlists)
    assert status == 0, error
    assert figures["vgs_max"] == pytest.approx(3.3, abs=1e-9)
    assert "vgs_max 3.3000 V in xdut.xmnew" in error


# inputs that must fail

@pytest.mark.parametrize("case, message", [
    ("missing_column", "no voltage saved for xdut.xsecond.xmn source on xdut.xsecond.inner"),
    ("nan", "non-finite"),
    ("garbled_data", "not a number"),
    ("truncated", "ends at 3 us"),
    ("backwards", "time is not increasing"),
    ("no_params", "stress_params.txt: no such file"),
    ("garbled_params", "expected 'name = value'"),
    ("no_waveforms", "stress.txt: no such file"),
])
def test_bad_run_folder_fails(monkeypatch, capsys, tmp_path, case, message):
    folder = copy_case(tmp_path, case)
    status, figures, error = run(monkeypatch, capsys, folder)
    assert status != 0
    assert not figures
    assert message in error
    assert not (folder / stress.WORST).exists()


def test_device_on_unsaved_net_fails(monkeypatch, capsys, tmp_path):
    netlists = copy_netlists(tmp_path, [(
        "leaf.spice", ".ends leaf",
        "xmextra a spare inner ground sg13_hv_nmos w=1u l=1u\n.ends leaf")])
    status, figures, error = run(monkeypatch, capsys, copy_case(tmp_path), netlists)
    assert status != 0 and not figures
    assert "xdut.xfirst.xmextra gate on xdut.xfirst.spare" in error


@pytest.mark.parametrize("edit, message", [
    (("leaf.spice", "rinner", "m1 b a inner ground nmos\nrinner"), "no stress rule for this line"),
    (("leaf.spice", "rinner", ".param width=1u\nrinner"), "no stress rule for this line"),
    (("leaf.spice", "sg13_hv_nmos", "sg13_lv_nmos"), "sg13_lv_nmos has no stress rule"),
    (("leaf.spice", "xmn b a inner ground", "xmn b a inner"), "sg13_hv_nmos takes 4 nodes"),
    (("leaf.spice", "xcap a b cap_cmim", "xcap a cap_cmim"), "cap_cmim takes 2 nodes"),
    (("leaf.spice", ".ends leaf", ""), "leaf has no .ends"),
    (("tiny.spice", "* tiny", "rstray a b 1k"), "statement outside a subcircuit"),
    (("tiny.spice", "xfirst supply mid bias ground", "xfirst supply mid bias"),
     "3 nodes, leaf has 4 ports"),
    (("tiny.spice", "leaf\n", "branch\n"), "branch has no stress rule and no netlist"),
    (("leaf.spice", ".ends leaf", ".ends tiny"), "unmatched .ends"),
    (("leaf.spice", "sg13_hv_pmos w=1u", "sg13_hv_pmos w=1u extra"), "parameters before the model"),
])
def test_bad_netlist_fails(monkeypatch, capsys, tmp_path, edit, message):
    netlists = copy_netlists(tmp_path, [edit])
    status, figures, error = run(monkeypatch, capsys, copy_case(tmp_path), netlists)
    assert status != 0 and not figures
    assert message in error


def test_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    netlists = copy_netlists(tmp_path)
    (netlists / "leaf.spice").unlink()
    status, figures, error = run(monkeypatch, capsys, copy_case(tmp_path), netlists)
    assert status != 0 and not figures
    assert "leaf has no stress rule and no netlist" in error


@pytest.mark.parametrize("text, message", [
    ("deck\nvsupply vdd 0 3.3\n.end\n", "0 instances named xdut"),
    ("deck\nxdut vdd out 0 tiny\nxdut vdd out 0 tiny\n.end\n", "2 instances named xdut"),
])
def test_bad_deck_fails(monkeypatch, capsys, tmp_path, text, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    status, figures, error = run(monkeypatch, capsys, copy_case(tmp_path), deck=deck)
    assert status != 0 and not figures
    assert message in error


def test_missing_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = stress.main(["--deck", str(DECK), "--netlists", str(NETLISTS)])
    captured = capsys.readouterr()
    assert status != 0 and not captured.out
    assert "SIGNOFF_DIR" in captured.err


# the project's own bench

def test_bench_saves_every_probed_net():
    needed = {f"v({net})" for net in stress.needed_nets(stress.flatten(stress.DECK, stress.NETLISTS))}
    statements = [text.split() for _, text in stress.logical_lines(stress.DECK, skip_title=True)]
    saved = {token for tokens in statements if tokens[0] == "save" for token in tokens[1:]}
    written = {token for tokens in statements if tokens[:2] == ["wrdata", stress.WAVEFORMS]
               for token in tokens[2:]}
    assert needed - saved == set()
    assert needed - written == set()


def test_bench_dummies_are_the_ring_on_vss():
    devices = stress.flatten(stress.DECK, stress.NETLISTS)
    dummies = [device for device in devices if device.dummy]
    assert dummies
    assert all(set(device.terminals.values()) == {"0"} for device in dummies)
    assert not any(device.dummy for device in devices if device.name.startswith("xdut.xcore.xq1"))


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / "stress_params.txt").write_text("ramp = 1e-06\ncode = 31\nsupply = 2.0\n"),
     "never reaches 2.2 V"),
    (lambda folder: (folder / "stress_params.txt").write_text("ramp = 1e-06\ncode = 31\n"),
     "no parameter 'supply'"),
    (lambda folder: (folder / "stress.txt").write_text(
        (folder / "stress.txt").read_text().replace("v(vref)", "v(other)", 1)),
     "v(vref)"),
])
def test_overshoot_inputs_that_must_fail(monkeypatch, capsys, tmp_path, edit, message):
    folder = copy_case(tmp_path)
    edit(folder)
    status, figures, error = run(monkeypatch, capsys, folder)
    assert status != 0 and not figures
    assert message in error
