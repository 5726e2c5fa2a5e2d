import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pigvolt.ngspice_data import read_params, read_wrdata
from pigvolt.post import format_figure, signoff_dir
from pigvolt.stress import GROUND, StressError, read_subcircuits, top_instance

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "shift_stress.sp"
NETLIST = ROOT / "spice" / "pigvolt_shift.spice"
CELL = "pigvolt_shift"
WAVEFORMS = "shift_stress.txt"
PARAMS = "shift_stress_params.txt"
WORST = "shift_stress_worst.txt"

HV = ("sg13_hv_nmos", "sg13_hv_pmos")
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE = {"cap_cmim": 2}
TERMINALS = ("drain", "gate", "source", "bulk")


@dataclass
class Device:
    name: str
    model: str
    terminals: dict

    def nets(self):
        return [self.terminals[terminal] for terminal in ("drain", "gate", "source")]


def devices(deck=DECK, netlist=NETLIST):
    """Every MOS device of the shifter under the deck's xdut, with full net names."""
    definitions = read_subcircuits(netlist)
    if CELL not in definitions:
        raise StressError(f"{netlist}: does not define {CELL}")
    cell = definitions[CELL]
    top = top_instance(deck)
    if top.model != CELL:
        raise StressError(f"{deck}: xdut is {top.model}, expected {CELL}")
    if len(top.nodes) != len(cell.ports):
        raise StressError(f"{top.where}: {len(top.nodes)} nodes, {CELL} has {len(cell.ports)} ports")
    connection = {port: ("0" if node in GROUND else node) for port, node in zip(cell.ports, top.nodes)}

    def net(node):
        if node in GROUND:
            return "0"
        return connection.get(node, f"xdut.{node}")

    found = []
    for element in cell.elements:
        if element.model in PASSIVE:
            if len(element.nodes) != PASSIVE[element.model]:
                raise StressError(f"{element.where}: {element.model} takes 2 nodes")
            continue
        if element.model not in HV + LV:
            raise StressError(f"{element.where}: {element.model} has no stress rule")
        if len(element.nodes) != 4:
            raise StressError(f"{element.where}: {element.model} takes 4 nodes")
        terminals = dict(zip(TERMINALS, (net(node) for node in element.nodes)))
        found.append(Device(f"xdut.{element.name}", element.model, terminals))
    if not any(device.model in HV for device in found):
        raise StressError(f"{netlist}: no sg13_hv device in {CELL}")
    return found, connection


def needed_nets(found, connection):
    nets = []
    for net in [net for device in found for net in device.nets()] + [connection["vddd"]]:
        if net != "0" and net not in nets:
            nets.append(net)
    return nets


def measure(folder, deck=DECK, netlist=NETLIST):
    folder = Path(folder)
    found, connection = devices(deck, netlist)
    data = read_wrdata(folder / WAVEFORMS, ("time",))
    missing = [net for net in needed_nets(found, connection) if f"v({net})" not in data]
    if missing:
        raise StressError(f"{data.path}: no voltage saved for {', '.join(missing[:5])}")
    time = data["time"]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise StressError(f"{data.path}: time is not increasing")
    params = read_params(folder / PARAMS, ("stop",))
    if time[-1] < params["stop"] * (1 - 1e-6):
        raise StressError(f"{data.path}: ends at {time[-1] * 1e6:g} us, before {params['stop'] * 1e6:g} us")

    def voltage(net):
        return np.zeros_like(time) if net == "0" else data[f"v({net})"]

    logic = voltage(connection["vddd"])
    results = {}

    def keep(figure, value, device, index, detail):
        if figure not in results or value > results[figure][0]:
            results[figure] = (value, device, float(time[index]), detail)

    for device in found:
        gate = voltage(device.terminals["gate"])
        if device.model in HV:
            for figure, terminal in (("vgs_max", "source"), ("vgd_max", "drain")):
                stress = np.abs(gate - voltage(device.terminals[terminal]))
                index = int(np.argmax(stress))
                keep(figure, float(stress[index]), device, index,
                     f"gate {device.terminals['gate']}, {terminal} {device.terminals[terminal]}")
        else:
            for terminal in ("drain", "gate", "source"):
                over = voltage(device.terminals[terminal]) - logic
                index = int(np.argmax(over))
                keep("lv_over_vddd", float(over[index]), device, index,
                     f"{terminal} {device.terminals[terminal]} above vddd")
    for figure in ("vgs_max", "vgd_max"):
        if figure not in results:
            raise StressError(f"{netlist}: no sg13_hv device measured for {figure}")
    if "lv_over_vddd" not in results:
        results["lv_over_vddd"] = (0.0, None, 0.0, "no sg13_lv device")
    return results, found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pigvolt.shift_stress")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--nets", action="store_true", help="print the nets the deck must save, and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.nets:
            print(" ".join(f"v({net})" for net in needed_nets(*devices(arguments.deck, arguments.netlist))))
            return 0
        folder = signoff_dir()
        results, found = measure(folder, arguments.deck, arguments.netlist)
        lines = []
        for figure, (value, device, when, detail) in results.items():
            where = f"{device.name} ({device.model})" if device else "none"
            lines.append(f"{figure} {value:.4f} V in {where} at {when * 1e6:.3f} us: {detail}")
        hv = sum(device.model in HV for device in found)
        lines.append(f"devices: {hv} sg13_hv MOS, {len(found) - hv} sg13_lv MOS")
        (folder / WORST).write_text("\n".join(lines) + "\n")
    except (OSError, ValueError) as error:
        print(f"shift_stress: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"shift_stress: {line}", file=sys.stderr)
    for figure, (value, _, _, _) in results.items():
        print(f"{figure} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
