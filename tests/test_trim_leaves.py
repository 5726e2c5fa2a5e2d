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
