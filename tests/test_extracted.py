import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "extracted.py"
spec = importlib.util.spec_from_file_location("extracted", SCRIPT)
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)

SCHEMATIC = """.subckt core c1 vbase emitter vss
xq1a c1 vbase emitter vss npn13G2 selft=0
xq1b c1 vbase emitter vss npn13G2 selft=0
xqd01 vss vss vss vss npn13G2 selft=0
.ends core
"""

EXTRACTED = """* core, extracted by Magic
.subckt core c1 vbase emitter vss
X7 vss vss vss vss npn13g2 nx=1
X8 c1 vbase emitter vss npn13g2 nx=1
X9 c1 vbase emitter vss npn13g2 nx=1
X1 c1 emitter vss rhigh l=17.5u w=1u b=0
Rfloat0 body 0 1e15
Cw0 body vss 3e-15
Cw1 body c1 1e-15
Cw2 c1 vss 2e-15
.ends core
"""

AMPLIFIER_SCHEMATIC = """.subckt amp out1 nulling vref vss
xrz1 out1 nulling vss rhigh w=1u l=26.25u
xcm nulling vref cap_cmim w=44.7u l=44.7u
.ends amp
"""

AMPLIFIER_EXTRACTED = """* amp, extracted by Magic
.subckt amp out1 nulling vref vss
X0 out1 nulling vss rhigh l=26.25u w=1u b=0
X1 nulling vref cap_cmim l=44.7u w=44.7u
Rfloat0 body 0 1e15
Cw0 body vss 4e-15
Cw1 body out1 1e-15
Cw2 out1 vss 5e-15
Cw3 nulling vref 3e-15
.ends amp
"""


def capacitors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            name, a, b, value = line.split()
            found[tuple(sorted((a, b)))] = found.get(tuple(sorted((a, b))), 0.0) + float(value)
    return found


def test_units_take_schematic_names_and_selft():
    text = extracted.convert(EXTRACTED, SCHEMATIC)
    units = [line for line in text.splitlines() if "npn13G2" in line]
    assert units == ["xqd01 vss vss vss vss npn13G2 nx=1 selft=0",
                     "xq1a c1 vbase emitter vss npn13G2 nx=1 selft=0",
                     "xq1b c1 vbase emitter vss npn13G2 nx=1 selft=0"]


def test_floating_body_folds_into_series_capacitance():
    text = extracted.convert(EXTRACTED, SCHEMATIC)
    assert "body" not in text
    assert capacitors(text) == {("c1", "vss"): pytest.approx(2e-15 + 3e-15 * 1e-15 / 4e-15, rel=1e-5, abs=0)}


def test_missing_unit_is_refused():
    with pytest.raises(ValueError):
        extracted.convert(EXTRACTED.replace("X9 c1 vbase emitter vss npn13g2 nx=1\n", ""), SCHEMATIC)


def test_body_reaching_a_device_is_refused():
    with pytest.raises(ValueError):
        extracted.convert(EXTRACTED.replace("X1 c1 emitter", "X1 c1 body"), SCHEMATIC)


def test_cell_without_units_keeps_its_devices():
    text = extracted.convert(AMPLIFIER_EXTRACTED, AMPLIFIER_SCHEMATIC)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices == ["X0 out1 nulling vss rhigh l=26.25u w=1u b=0", "X1 nulling vref cap_cmim l=44.7u w=44.7u"]


def test_cell_without_units_folds_its_strip_bodies():
    text = extracted.convert(AMPLIFIER_EXTRACTED, AMPLIFIER_SCHEMATIC)
    assert "body" not in text
    assert capacitors(text) == {("out1", "vss"): pytest.approx(5e-15 + 4e-15 * 1e-15 / 5e-15, rel=1e-5, abs=0),
                                ("nulling", "vref"): pytest.approx(3e-15, rel=1e-5, abs=0)}
