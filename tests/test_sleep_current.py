import os
import stat

import numpy as np
import pytest

from pigvolt import sleep_current as bench
from pigvolt.sleep_current import PERIOD, BenchError

VDDD = 1.2


def netlist(drop=None, extra="", jumpers=True):
    """A netlist of the synthesised form: buses as NUMBER.BIT, the state's top bits through jumpers."""
    flops = [("2.0", "sleep"), ("2.1", "2.0"), ("3.0", "running_d"), ("3.1", "3.0"),
             ("19.0", "40"), ("19.1", "41"), ("hdr_off", "42"), ("smp_open", "43"), ("ready", "44"),
             ("66.0", "45"), ("66.1", "46"), *((f"62.{bit}", str(50 + bit)) for bit in range(14))]
    lines = [".SUBCKT pigvolt_seq vddd vss clk rst_n sleep hold0 hold1 running_d hdr_off smp_open ready"]
    for index, (output, data) in enumerate(flops):
        if output != drop:
            lines.append(f"X{100 + index} {output} clk {data} rst_n vddd vss sg13g2_dfrbpq_1")
    lines.append("X1 40 19.0 vddd vss sg13g2_inv_1")
    if jumpers:
        lines += ["V0 smp_open 19.2 DC 0", "V1 hdr_off 19.3 DC 0"]
    lines += [extra, ".ENDS pigvolt_seq"]
    return "\n".join(lines) + "\n"


def test_registers_name_every_bit():
    register = bench.registers(netlist())
    assert len(register.flops) == 25
    assert register.flops["sleep_sync[0]"] == "X100"
    assert register.flops["running_sync[1]"] == "X103"
    assert register.outputs["state[0]"] == "19.0"
    assert register.flops["state[3]"] == "X106"
    assert register.outputs["count[13]"] == "62.13"
    assert register.outputs["hold_code[1]"] == "66.1"


@pytest.mark.parametrize("text", [
    netlist(drop="62.5"),
    netlist(drop="ready"),
    netlist(jumpers=False),
    netlist(extra="X999 70.0 clk 71 rst_n vddd vss sg13g2_dfrbpq_1").replace("X124 62.13", "X124 63.0"),
    netlist().replace("clk sleep rst_n", "clk 80 rst_n"),
    netlist().replace("62.13 clk", "62.14 clk"),
])
def test_garbled_netlists_fail(text):
    with pytest.raises(BenchError):
        bench.registers(text)


def test_register_values_and_initial_conditions():
    register = bench.registers(netlist())
    values = bench.register_values("holding", 8)
    assert [values[f"state[{bit}]"] for bit in (3, 2, 1, 0)] == [1, 1, 0, 0]
    assert sum(values[f"count[{bit}]"] << bit for bit in range(14)) == 8
    assert values["hold_code[0]"] == 1 and values["hold_code[1]"] == 0
    lines = bench.initial_conditions(register, values, VDDD)
    assert len(lines) == 25
    assert ".ic v(xseq.x106.net5)=1.2 v(xseq.x106.net2)=0 v(xseq.x106.net1)=0" in lines
    assert ".ic v(xseq.x104.net5)=0 v(xseq.x104.net2)=1.2 v(xseq.x104.net1)=1.2" in lines


@pytest.mark.parametrize("call", [
    lambda: bench.register_values("dozing", 0),
    lambda: bench.register_values("holding", 2 ** 14),
    lambda: bench.register_values("holding", 0, hold_code=4),
    lambda: bench.initial_conditions(bench.registers(netlist()), {"ready": 1}, VDDD),
    lambda: bench.windows(bench.registers(netlist()), PERIOD / 4),
])
def test_garbled_values_fail(call):
    with pytest.raises(ValueError):
        call()


def test_clock_and_level_points():
    points = bench.clock_points(2)
    assert points[0] == (0.0, 0)
    assert points[1:5] == [(PERIOD / 2, 0), (PERIOD / 2 + bench.EDGE, 1), (PERIOD, 1), (PERIOD + bench.EDGE, 0)]
    assert len(points) == 9
    assert bench.level_changes([0, 1e-6, 5e-6]) == [(0.0, 0), (1e-6, 0), (1e-6 + bench.EDGE, 1),
                                                   (5e-6, 1), (5e-6 + bench.EDGE, 0)]


def test_wake_window_runs_to_the_first_hold_clock():
    register = bench.registers(netlist())
    wake = {window.name: window for window in bench.windows(register, 100e-6)}["wake"]
    # running_d rises 84.7 us into the window, is first seen at the edge at 106.8 us (index 3)
    assert wake.clocks == 3 + 2 + bench.WAKE_SETTLING
    assert wake.running[1] == pytest.approx(100e-6 - PERIOD / 2)


def synthetic(states, logic_charge, leakage, clock_charge=0.0, points=400):
    """A record of `states` after each edge, each edge drawing `logic_charge` from vddd over 20 ns
    and `clock_charge` from the clock driver, on top of `leakage`."""
    clocks = len(states)
    edges = PERIOD / 2 + PERIOD * np.arange(clocks)
    time = np.linspace(0, (clocks + 0.3) * PERIOD, points * clocks + 1)
    time = np.unique(np.concatenate([time, edges, edges + 20e-9]))
    current = np.full_like(time, leakage)
    clock = np.zeros_like(time)
    for edge in edges:
        pulse = (time > edge) & (time < edge + 20e-9)
        current[pulse] += logic_charge / 20e-9
        clock[pulse] += clock_charge / 20e-9
    bits = {name: np.zeros_like(time) for name in ("v(hdr_off)", "v(smp_open)", "v(xseq.19.1)", "v(xseq.19.0)")}
    for edge, state in zip(edges, states):
        after = time >= edge + 1e-9
        for name, bit in zip(bits, bench.STATES[state]):
            bits[name][after] = bit * VDDD
    return {"time": time, "i(vddd)": -current, "i(vclk)": -clock, **bits}


def test_record_and_state_charge():
    register = bench.registers(netlist())
    states = ["waking"] * 3 + ["settling"] * 8 + ["sampling"] * 4 + ["opened", "holding"]
    data = synthetic(states, 100e-15, 2e-9, clock_charge=60e-15)
    record = bench.record(data, register, VDDD)
    assert record.states == states
    assert bench.leakage(record) == pytest.approx(2e-9, rel=1e-9)
    clocks, logic, clock = bench.state_charge(record, "settling", 2e-9)
    assert clocks == 8
    assert logic == pytest.approx(100e-15, rel=0.05)
    assert clock == pytest.approx(60e-15, rel=0.05)
    assert bench.runs(states, "sampling") == [(11, 4)]


def test_records_out_of_their_states_fail():
    register = bench.registers(netlist())
    data = synthetic(["holding"] * 4, 100e-15, 2e-9)
    data["v(xseq.19.0)"] = np.full_like(data["time"], 0.6)
    with pytest.raises(BenchError):
        bench.record(data, register, VDDD)
    data = synthetic(["holding"] * 4, 100e-15, 2e-9)
    data["v(hdr_off)"] = np.full_like(data["time"], VDDD)
    data["v(smp_open)"] = np.zeros_like(data["time"])
    with pytest.raises(BenchError):
        bench.record(data, register, VDDD)
    record = bench.record(synthetic(["waking", "settling", "waking"], 100e-15, 2e-9), register, VDDD)
    with pytest.raises(BenchError):
        bench.state_charge(record, "waking", 2e-9)


def write_hold_record(path, periods=2, rows=None, running=True):
    """Periods of 1040 clocks: 1024 with the header off drawing 1 nA from vdd, 16 awake drawing
    20 nA, with running_d up from 40 us after the header turns on; the shifters draw 0.5 nA from
    vddd and the trim pins 2 nA from their own source."""
    period = 1040 * PERIOD
    time = np.linspace(0, (periods + 0.5) * period, 20001)
    phase = (time - 0.2 * period) % period
    header = np.where((time > 0.2 * period) & (phase < 1024 * PERIOD), 1.2, 0.0)
    awake = (time > 0.2 * period) & (phase > 1024 * PERIOD + 40e-6)
    current = np.where(header > 0.6, 1e-9, 20e-9)
    columns = {"i(vsupply)": -current, "i(vtrimhigh)": np.full_like(time, -2e-9),
               "i(vlogic)": np.full_like(time, -0.5e-9), "v(xsh.hdr_off)": header,
               "v(xsh.running_d)": np.where(awake & running, 1.2, 0.0)}
    lines = ["time " + " ".join(columns)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    if rows:
        lines += rows
    path.write_text("\n".join(lines) + "\n")
    return (1024 * 1e-9 + 16 * 20e-9) / 1040 + 2e-9


def test_hold_record_over_whole_periods(tmp_path):
    expected = write_hold_record(tmp_path / "hold.txt")
    supplies = bench.hold_figures(tmp_path / "hold.txt")
    assert supplies.vdd == pytest.approx(expected, rel=2e-3)
    assert supplies.vddd == pytest.approx(0.5e-9)
    assert supplies.periods == 2
    assert supplies.running_delay == pytest.approx(40e-6, abs=2 * 1040 * PERIOD * 2.5 / 20000)


def test_garbled_hold_records_fail(tmp_path):
    write_hold_record(tmp_path / "short.txt", periods=0.6)
    with pytest.raises(BenchError):
        bench.hold_figures(tmp_path / "short.txt")
    write_hold_record(tmp_path / "dead.txt", running=False)
    with pytest.raises(BenchError):
        bench.hold_figures(tmp_path / "dead.txt")
    write_hold_record(tmp_path / "nan.txt", rows=["1 nan 0 0 0 0"])
    with pytest.raises(ValueError):
        bench.hold_figures(tmp_path / "nan.txt")
    (tmp_path / "columns.txt").write_text("time i(vddd)\n0 1\n1 1\n")
    with pytest.raises(ValueError):
        bench.hold_figures(tmp_path / "columns.txt")


def test_hold_deck_takes_the_header_and_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = bench.hold_deck("benches/hold.sp")
    lines = text.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".subckt pigvolt_sh vdd vddd vss vref trim0 trim1 trim2 trim3 trim4 clk rst_n sleep hold0 hold1 ready" in lines
    assert f'sim_args=["{bench.ROOT}/build/seq/pigvolt_seq.vvp"]' in text
    assert "$ROOT" not in text
    assert f".param stop='sleep_at+{bench.ONE_PERIOD_CLOCKS}*clock'" in lines
    assert not [line for line in lines if line.startswith(("meas ", "echo "))]
    assert any(line.startswith("wrdata hold.txt") for line in lines)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(BenchError):
        bench.hold_deck("benches/hold.sp")


def fake_ngspice(folder, text):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{text}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("text", [
    'echo "doAnalyses: TRAN:  Timestep too small; time = 1e-5"',
    "exit 3",
    "echo done",
])
def test_failed_simulations_fail(tmp_path, monkeypatch, text):
    fake_ngspice(tmp_path, text)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ValueError if text == "echo done" else BenchError):
        bench.run_deck(tmp_path, "window", "title\n.end\n")


def test_missing_settings_fail_without_figures(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["--out", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_HEADER" in err


def write_raw(path, names, table, points=None, flags="real"):
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}",
              "Variables:", *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)), "Binary:"]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_raw_files_whole_and_cut_short(tmp_path):
    table = [[0.0, 1.0], [1e-6, 2.0], [2e-6, 3.0]]
    write_raw(tmp_path / "whole.raw", ["time", "v(a)"], table)
    data = bench.read_raw(tmp_path / "whole.raw")
    assert list(data["v(a)"]) == [1.0, 2.0, 3.0]
    # a run cut short leaves the header's count as written at the start, and part of a point
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(a)"], table, points=400)
    path.write_bytes(path.read_bytes() + np.float64(3e-6).tobytes())
    assert list(bench.read_raw(path, partial=True)["time"]) == [0.0, 1e-6, 2e-6]
    with pytest.raises(BenchError):
        bench.read_raw(path)


@pytest.mark.parametrize("names, table, flags", [
    (["v(a)", "time"], [[1.0, 0.0], [2.0, 1e-6]], "real"),
    (["time", "v(a)"], [[0.0, 1.0], [1e-6, np.nan]], "real"),
    (["time", "v(a)"], [[0.0, 1.0]], "real"),
    (["time", "v(a)"], [[0.0, 1.0], [1e-6, 2.0]], "complex"),
])
def test_garbled_raw_files_fail(tmp_path, names, table, flags):
    write_raw(tmp_path / "bad.raw", names, table, flags=flags)
    with pytest.raises(BenchError):
        bench.read_raw(tmp_path / "bad.raw", partial=True)
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(BenchError):
        bench.read_raw(tmp_path / "text.raw")


def test_whole_period_sequence():
    window, expected, opened, reopened = bench.full_window(bench.registers(netlist()), 100e-6)
    assert expected[opened] == "opened" and expected[reopened] == "opened"
    assert expected.count("holding") == bench.HOLD_CLOCKS
    assert reopened - opened == 1 + bench.HOLD_CLOCKS + 6 + bench.SETTLE + bench.SAMPLE
    assert window.clocks == len(expected) and window.raw
