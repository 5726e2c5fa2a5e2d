import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pigvolt.measure import window_mean
from pigvolt.ngspice_data import read_params, read_wrdata
from pigvolt.post import END_WINDOW, SUPPLY_UP, format_figure, overshoot_pct, signoff_dir

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stress.sp"
NETLISTS = ROOT / "spice"
WAVEFORMS = "stress.txt"
PARAMS = "stress_params.txt"
WORST = "stress_worst.txt"
SETTLE = 600e-6

GROUND = {"0", "gnd"}
MOS_TERMINALS = ("drain", "gate", "source", "bulk")
BIPOLAR_TERMINALS = ("collector", "base", "emitter", "substrate")
MODELS = {
    "sg13_hv_nmos": ("mos", MOS_TERMINALS),
    "sg13_hv_pmos": ("mos", MOS_TERMINALS),
    "npn13g2": ("bipolar", BIPOLAR_TERMINALS),
}
PROBED = {"mos": ("gate", "source", "drain"), "bipolar": ("collector", "base", "emitter")}
PASSIVE = {"rhigh": 3, "rsil": 3, "rppd": 3, "cap_cmim": 2, "ddnwpsub": 2}


class StressError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list
    where: str


@dataclass
class Device:
    name: str
    model: str
    kind: str
    terminals: dict
    where: str

    @property
    def dummy(self):
        """A bipolar device with collector, base and emitter on one net carries no current."""
        nets = self.terminals
        return self.kind == "bipolar" and nets["collector"] == nets["base"] == nets["emitter"]

    def probed(self):
        return [] if self.dummy else [(terminal, self.terminals[terminal]) for terminal in PROBED[self.kind]]


@dataclass
class Worst:
    figure: str
    value: float
    device: Device
    time: float
    voltages: dict


# netlist reading

def logical_lines(path, skip_title=False):
    """(line number, lower-case text) of each statement, continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no such file")
    statements = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        if skip_title and number == 1:
            continue
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise StressError(f"{path}:{number}: continuation with nothing to continue")
            statements[-1][1] += " " + text[1:].strip()
            continue
        statements.append([number, text])
    return [(number, text.lower()) for number, text in statements]


def split_instance(path, number, text):
    tokens = text.split()
    positional = [token for token in tokens[1:] if "=" not in token]
    first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if len(positional) != first_parameter - 1:
        raise StressError(f"{path}:{number}: parameters before the model: {text!r}")
    if len(positional) < 2:
        raise StressError(f"{path}:{number}: instance without nodes or model: {text!r}")
    return Element(tokens[0], positional[:-1], positional[-1], f"{path}:{number}")


def read_subcircuits(path):
    definitions = {}
    current = None
    for number, text in logical_lines(path):
        tokens = text.split()
        where = f"{path}:{number}"
        if tokens[0] == ".subckt":
            if current:
                raise StressError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise StressError(f"{where}: unsupported .subckt line: {text!r}")
            current = Subcircuit(tokens[1], tokens[2:], [], where)
        elif tokens[0] == ".ends":
            if not current or len(tokens) > 2 or tokens[1:] not in ([], [current.name]):
                raise StressError(f"{where}: unmatched .ends: {text!r}")
            if current.name in definitions:
                raise StressError(f"{where}: {current.name} defined twice")
            definitions[current.name] = current
            current = None
        elif not current:
            raise StressError(f"{where}: statement outside a subcircuit: {text!r}")
        elif tokens[0][0] == "x":
            current.elements.append(split_instance(path, number, text))
        elif tokens[0][0] in "rc" and len(tokens) >= 4:
            continue
        else:
            raise StressError(f"{where}: no stress rule for this line: {text!r}")
    if current:
        raise StressError(f"{path}: {current.name} has no .ends")
    return definitions


class Library:
    """Subcircuits read on demand from FOLDER/NAME.spice."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.definitions = {}

    def get(self, name, where):
        if name not in self.definitions:
            path = self.folder / f"{name}.spice"
            if not path.is_file():
                raise StressError(f"{where}: {name} has no stress rule and no netlist at {path}")
            for found, definition in read_subcircuits(path).items():
                if found in self.definitions:
                    raise StressError(f"{definition.where}: {found} defined twice")
                self.definitions[found] = definition
            if name not in self.definitions:
                raise StressError(f"{path}: does not define {name}")
        return self.definitions[name]


def top_instance(deck, name="xdut"):
    found = [(number, text) for number, text in logical_lines(deck, skip_title=True)
             if text.split()[0] == name]
    if len(found) != 1:
        raise StressError(f"{deck}: {len(found)} instances named {name}, expected one")
    return split_instance(deck, *found[0])


def flatten(deck, netlists, name="xdut"):
    """Every MOS and bipolar device under the deck's instance `name`, with its terminals' full net names."""
    library = Library(netlists)
    devices = []

    def expand(element, path, net_of, stack):
        nodes = [net_of(node) for node in element.nodes]
        if element.model in MODELS:
            kind, order = MODELS[element.model]
            if len(nodes) != len(order):
                raise StressError(f"{element.where}: {element.model} takes {len(order)} nodes")
            devices.append(Device(path, element.model, kind, dict(zip(order, nodes)), element.where))
            return
        if element.model in PASSIVE:
            if len(nodes) != PASSIVE[element.model]:
                raise StressError(f"{element.where}: {element.model} takes {PASSIVE[element.model]} nodes")
            return
        if element.model in stack:
            raise StressError(f"{element.where}: {element.model} instantiates itself")
        definition = library.get(element.model, element.where)
        if len(nodes) != len(definition.ports):
            raise StressError(f"{element.where}: {len(nodes)} nodes, {definition.name} has "
                              f"{len(definition.ports)} ports")
        connection = dict(zip(definition.ports, nodes))

        def inner(node):
            if node in GROUND:
                return "0"
            return connection.get(node, f"{path}.{node}")

        for child in definition.elements:
            expand(child, f"{path}.{child.name}", inner, stack | {element.model})

    top = top_instance(deck, name)
    expand(top, top.name, lambda node: "0" if node in GROUND else node, frozenset())
    return devices


def needed_nets(devices):
    nets = []
    for device in devices:
        for _, net in device.probed():
            if net != "0" and net not in nets:
                nets.append(net)
    return nets


# waveforms

def waveforms(folder, devices):
    data = read_wrdata(Path(folder) / WAVEFORMS, ("time",))
    missing = [f"{device.name} {terminal} on {net}"
               for device in devices for terminal, net in device.probed()
               if net != "0" and f"v({net})" not in data]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise StressError(f"{data.path}: no voltage saved for {shown}")
    for name, values in data.items():
        if np.iscomplexobj(values):
            raise StressError(f"{data.path}: column {name} is complex, expected a transient")
    time = data["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise StressError(f"{data.path}: time is not increasing")

    def voltage(net):
        return np.zeros_like(time) if net == "0" else data[f"v({net})"]

    return time, voltage


def worst(figure, devices, time, voltage, high, low, magnitude):
    """The device and time of the largest v(high) - v(low), or of its magnitude."""
    found = None
    for device in devices:
        stress = voltage(device.terminals[high]) - voltage(device.terminals[low])
        if magnitude:
            stress = np.abs(stress)
        index = int(np.argmax(stress))
        if found is None or stress[index] > found.value:
            voltages = {terminal: float(voltage(net)[index]) for terminal, net in device.probed()}
            found = Worst(figure, float(stress[index]), device, float(time[index]), voltages)
    return found


def measure(folder, deck=DECK, netlists=NETLISTS):
    folder = Path(folder)
    devices = flatten(deck, netlists)
    mos = [device for device in devices if device.kind == "mos"]
    bipolar = [device for device in devices if device.kind == "bipolar" and not device.dummy]
    if not mos:
        raise StressError(f"{deck}: no sg13_hv MOS device under xdut")
    if not bipolar:
        raise StressError(f"{deck}: no current-carrying npn13G2 device under xdut")

    params = read_params(folder / PARAMS, ("ramp", "code", "supply"))
    time, voltage = waveforms(folder, devices)
    stop = params["ramp"] + SETTLE
    if time[-1] < stop * (1 - 1e-6):
        raise StressError(f"{folder / WAVEFORMS}: ends at {time[-1] * 1e6:g} us, before the ramp "
                          f"and {SETTLE * 1e6:g} us of settling ({stop * 1e6:g} us)")

    results = [
        worst("vgs_max", mos, time, voltage, "gate", "source", magnitude=True),
        worst("vgd_max", mos, time, voltage, "gate", "drain", magnitude=True),
        worst("vce_max", bipolar, time, voltage, "collector", "emitter", magnitude=False),
    ]
    return results, params, devices


def power_up_overshoot(folder, params):
    """VREF overshoot in percent from the 2.2 V crossing of the ramp, over its last 100 us."""
    data = read_wrdata(Path(folder) / WAVEFORMS, ("time", "v(vref)"))
    time, vref = data["time"], data["v(vref)"]
    supply = params["supply"]
    if not supply >= SUPPLY_UP:
        raise StressError(f"supply {supply:g} V never reaches {SUPPLY_UP} V")
    crossing = params["ramp"] * SUPPLY_UP / supply
    begin = time[-1] - END_WINDOW
    if begin < crossing:
        raise StressError(f"{data.path}: no settled {END_WINDOW * 1e6:g} us after the crossing")
    final, _ = window_mean(time, vref, begin, time[-1])
    return overshoot_pct(time, vref, crossing, final)


# report

def describe(result, params, devices):
    device = result.device
    same = sum(1 for other in devices if other is not device and other.model == device.model
               and other.probed() == device.probed())
    twins = f" and {same} more on the same nets" if same else ""
    terminals = ", ".join(f"{terminal} {device.terminals[terminal]} at {value:.4f} V"
                          for terminal, value in result.voltages.items())
    return (f"{result.figure} {result.value:.4f} V in {device.name} ({device.model}){twins} "
            f"at {result.time * 1e6:.3f} us (ramp {params['ramp'] * 1e6:g} us, "
            f"code {params['code']:g}): {terminals}")


def summary(devices):
    mos = sum(device.kind == "mos" for device in devices)
    dummies = sum(device.dummy for device in devices)
    bipolar = sum(device.kind == "bipolar" for device in devices) - dummies
    return (f"devices: {mos} sg13_hv MOS, {bipolar} npn13G2 carrying current, "
            f"{dummies} npn13G2 dummies left out")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pigvolt.stress")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--nets", action="store_true",
                        help="print the nets the deck must save, and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.nets:
            nets = needed_nets(flatten(arguments.deck, arguments.netlists))
            print(" ".join(f"v({net})" for net in nets))
            return 0
        folder = signoff_dir()
        results, params, devices = measure(folder, arguments.deck, arguments.netlists)
        overshoot = power_up_overshoot(folder, params)
        lines = [describe(result, params, devices) for result in results] + [summary(devices)]
        (folder / WORST).write_text("\n".join(lines) + "\n")
    except (OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"stress: {line}", file=sys.stderr)
    for result in results:
        print(f"{result.figure} = {format_figure(result.value)}")
    print(f"overshoot_pct = {format_figure(overshoot)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
