import numpy as np
import pytest

from pigvolt import shift_stress, stress


def test_every_shifter_device_is_found():
    found, connection = shift_stress.devices()
    models = {device.model for device in found}
    assert models == {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
    assert connection["vddd"] == "vddd" and connection["vss"] == "0"
    header = {device.name: device for device in found}["xdut.xmhu"]
    assert header.terminals == {"drain": "hdr_g", "gate": "xdut.hdrq", "source": "vdd", "bulk": "vdd"}


def test_bench_saves_and_writes_every_needed_net():
    needed = {f"v({net})" for net in shift_stress.needed_nets(*shift_stress.devices())}
    statements = [text.split() for _, text in stress.logical_lines(shift_stress.DECK, skip_title=True)]
    saved = {token for tokens in statements if tokens[0] == "save" for token in tokens[1:]}
    written = {token for tokens in statements if tokens[:2] == ["wrdata", shift_stress.WAVEFORMS]
               for token in tokens[2:]}
    assert needed - saved == set()
    assert needed - written == set()


def write_run(folder, nets, overshoot=0.0, stop=2e-6):
    time = np.array([0.0, 1e-6, 2e-6])
    columns = {"time": time}
    for net in nets:
        columns[f"v({net})"] = np.array([0.0, 1.0, 1.0])
    columns["v(vdd)"] = np.array([0.0, 3.6, 3.6])
    columns["v(xdut.hdrq)"] = np.array([0.0, 3.6 - 3.0 - overshoot, 3.6])
    names = list(columns)
    rows = [" ".join(f"{columns[name][index]:.6e}" for name in names) for index in range(len(time))]
    (folder / shift_stress.WAVEFORMS).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    (folder / shift_stress.PARAMS).write_text(f"stop = {stop}\n")


def test_known_gate_stress(tmp_path):
    nets = shift_stress.needed_nets(*shift_stress.devices())
    write_run(tmp_path, nets, overshoot=0.5)
    results, _ = shift_stress.measure(tmp_path)
    value, device, when, _ = results["vgs_max"]
    assert value == pytest.approx(3.5)
    assert when == pytest.approx(1e-6)
    assert device.terminals["gate"] == "xdut.hdrq" and device.terminals["source"] == "vdd"


def test_short_run_fails(tmp_path):
    write_run(tmp_path, shift_stress.needed_nets(*shift_stress.devices()), stop=5e-6)
    with pytest.raises(stress.StressError, match="ends at"):
        shift_stress.measure(tmp_path)


def test_unknown_model_fails(tmp_path):
    netlist = tmp_path / "pigvolt_shift.spice"
    text = shift_stress.NETLIST.read_text()
    netlist.write_text(text.replace("sg13_lv_nmos w=0.3u", "nmos_other w=0.3u", 1))
    with pytest.raises(stress.StressError, match="has no stress rule"):
        shift_stress.devices(netlist=netlist)


def test_missing_waveforms_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert shift_stress.main([]) != 0
    assert "no such file" in capsys.readouterr().err
