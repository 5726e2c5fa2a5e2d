import re
import subprocess
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "model" / "pigvolt.va"
PARAMETERS = dict(vref0=1.2, tc1=12e-6, tc2=-40e-9, supply=-0.5e-3, vnominal=3.3, rout=200, threshold=1.4,
                  width=0.25, tau=8e-6, current=1.5e-6, vbe=0.6, ptc=3500e-6, k=1.171875)
PTAT = PARAMETERS["vref0"] - PARAMETERS["k"] * PARAMETERS["vbe"]
POINT = re.compile(r"^(\w+) = (\S+)$")


def expected(code=15, temperature=27.0, supply=3.3):
    dt = temperature - 27
    ratio = (15 + 0.25 * (31 - code)) / 19
    return (PARAMETERS["vref0"] + PARAMETERS["tc1"] * dt + PARAMETERS["tc2"] * dt ** 2
            + (ratio - 1) * PTAT * (1 + PARAMETERS["ptc"] * dt) + PARAMETERS["supply"] * (supply - 3.3))


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "pigvolt.osdi")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


def simulate(folder, body, control):
    card = " ".join(f"{key}={value!r}" for key, value in PARAMETERS.items())
    deck = "\n".join(["pigvolt model test", f".model fitted pigvolt {card}", *body, ".control",
                      f"pre_osdi {folder / 'pigvolt.osdi'}", "set numdgt=10", *control, ".endc", ".end"]) + "\n"
    (folder / "test.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = POINT.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def instance(name, supply, code, load=None):
    pins = " ".join(f"s{name}" if (code >> bit) & 1 else "0" for bit in range(5))
    lines = [f"v{name} s{name} 0 {supply}", f"n{name} s{name} 0 r{name} {pins} fitted"]
    if load:
        lines.append(f"rl{name} r{name} 0 {load}")
    return lines


def test_static_equations(compiled):
    cases = {"centre": (3.3, 15), "top": (3.3, 31), "bottom": (3.3, 0), "low": (2.5, 15), "off": (1.15, 15)}
    body = [line for name, (supply, code) in cases.items() for line in instance(name, supply, code)]
    control = []
    for temperature in (27, 85, -40):
        control += [f"option temp={temperature}", "op"]
        control += [f"let {name}_{temperature + 40} = v(r{name})" for name in cases]
        control += [f"let current_{temperature + 40} = -i(vcentre)"]
        control += [f"print {name}_{temperature + 40}" for name in (*cases, "current")]
    figures = simulate(compiled, body, control)

    for temperature in (27, 85, -40):
        tag = temperature + 40
        assert figures[f"centre_{tag}"] == pytest.approx(expected(15, temperature), abs=1e-7)
        assert figures[f"top_{tag}"] == pytest.approx(expected(31, temperature), abs=1e-7)
        assert figures[f"bottom_{tag}"] == pytest.approx(expected(0, temperature), abs=1e-7)
        assert figures[f"low_{tag}"] == pytest.approx(expected(15, temperature, 2.5), abs=1e-7)
        assert figures[f"off_{tag}"] == pytest.approx(0, abs=1e-9)
        assert figures[f"current_{tag}"] == pytest.approx(1.5e-6, rel=1e-6)
    assert figures["top_67"] - figures["centre_67"] == pytest.approx(-4 / 19 * PTAT, abs=1e-7)


def test_output_resistance(compiled):
    body = instance("loaded", 3.3, 15, load="1.2meg")
    figures = simulate(compiled, body, ["op", "let loaded = v(rloaded)", "print loaded"])
    assert figures["loaded"] == pytest.approx(1.2 * 1.2e6 / (1.2e6 + 200), abs=1e-8)


def test_start_up_is_first_order(compiled):
    body = ["vsupply s 0 pwl(0 0 1n 3.3)", "nstart s 0 out s s s s 0 fitted"]
    control = ["tran 10n 60u", "meas tran at_tau find v(out) at=8.001u", "meas tran at_end find v(out) at=60u",
               "print at_tau at_end"]
    figures = simulate(compiled, body, control)
    assert figures["at_tau"] / figures["at_end"] == pytest.approx(1 - 1 / 2.718281828, abs=2e-3)
