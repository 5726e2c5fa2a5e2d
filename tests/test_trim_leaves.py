import argparse

import pytest

from pigvolt import trim


@pytest.fixture
def signoff_paths(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/netlist.spice")


def includes(text):
    return [line.split(" ", 1)[1] for line in text.splitlines() if line.startswith(".include")]


def test_deck_without_leaves_keeps_its_includes(signoff_paths):
    assert includes(trim.deck(16, [27])) == ["/run/header.spice", "/run/netlist.spice", str(trim.TOP)]


def test_leaves_come_between_the_netlist_and_the_top(signoff_paths):
    leaves = trim.leaf_names("pigvolt_trim,pigvolt_amp,pigvolt_startup")
    found = includes(trim.deck(16, [27], leaves))
    assert found == ["/run/header.spice", "/run/netlist.spice",
                     str(trim.SPICE / "pigvolt_trim.spice"), str(trim.SPICE / "pigvolt_amp.spice"),
                     str(trim.SPICE / "pigvolt_startup.spice"), str(trim.TOP)]


def test_unknown_leaf_is_refused():
    with pytest.raises(argparse.ArgumentTypeError):
        trim.leaf_names("pigvolt_amp,pigvolt_missing")


def test_unknown_leaf_stops_the_command(capsys):
    with pytest.raises(SystemExit) as stop:
        trim.main(["--leaves", "pigvolt_missing"])
    assert stop.value.code != 0


# ports of the leaves and every instance of them

def subcircuit_ports(path, name):
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", name]:
            return tokens[2:]
    raise AssertionError(f"{path} does not define {name}")


def instances(name):
    found = []
    for path in sorted((trim.SPICE.parent / "benches").glob("*.sp")) + sorted(trim.SPICE.glob("*.spice")):
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            tokens = line.split()
            if tokens and tokens[0].lower().startswith("x") and name in tokens:
                found.append((f"{path.name}:{number}", tokens[1:tokens.index(name)]))
    return found


def test_startup_brings_out_first_and_bias():
    ports = subcircuit_ports(trim.SPICE / "pigvolt_startup.spice", "pigvolt_startup")
    assert ports == ["vdd", "vss", "pgate", "vref", "casc", "low", "mirror", "out1", "first", "bias"]


@pytest.mark.parametrize("name, file", [("pigvolt_trim", "pigvolt_trim.spice"),
                                        ("pigvolt_startup", "pigvolt_startup.spice")])
def test_every_instance_matches_the_ports(name, file):
    ports = subcircuit_ports(trim.SPICE / file, name)
    found = instances(name)
    assert found
    for where, nodes in found:
        assert len(nodes) == len(ports), where
