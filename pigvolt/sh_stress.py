import argparse
import sys
from pathlib import Path

import numpy as np

from pigvolt.ngspice_data import read_params
from pigvolt.post import format_figure, signoff_dir
from pigvolt.stress import NETLISTS, ROOT, WAVEFORMS, StressError, flatten, needed_nets, waveforms, worst

DECK = ROOT / "benches" / "sh_stress.sp"
INSTANCES = ("xheader", "xsample")
PARAMS = "sh_stress_params.txt"
WORST = "sh_stress_worst.txt"
DEAD_CORE = 0.1


def devices_of(deck, netlists):
    devices = [device for name in INSTANCES for device in flatten(deck, netlists, name)]
    if not any(device.kind == "mos" for device in devices):
        raise StressError(f"{deck}: no sg13_hv MOS device under {', '.join(INSTANCES)}")
    return devices


def measure(folder, deck=DECK, netlists=NETLISTS):
    folder = Path(folder)
    devices = devices_of(deck, netlists)
    params = read_params(folder / PARAMS, ("stop", "hold_begin", "hold_end"))
    time, voltage = waveforms(folder, devices)
    if time[-1] < params["stop"] * (1 - 1e-6):
        raise StressError(f"{folder / WAVEFORMS}: ends at {time[-1] * 1e3:g} ms, before {params['stop'] * 1e3:g} ms")
    inside = (time > params["hold_begin"]) & (time < params["hold_end"])
    lowest = float(np.min(np.abs(voltage("vcore")[inside]))) if np.any(inside) else np.inf
    if not lowest < DEAD_CORE:
        raise StressError(f"vcore stays at {lowest:.3g} V or more in the hold, header not off")
    mos = [device for device in devices if device.kind == "mos"]
    return [worst("vgs_max", mos, time, voltage, "gate", "source", magnitude=True),
            worst("vgd_max", mos, time, voltage, "gate", "drain", magnitude=True)], mos


def describe(result, count):
    device = result.device
    terminals = ", ".join(f"{terminal} {device.terminals[terminal]} at {value:.4f} V"
                          for terminal, value in result.voltages.items())
    return (f"{result.figure} {result.value:.4f} V in {device.name} at {result.time * 1e3:.4f} ms "
            f"of {count} devices: {terminals}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pigvolt.sh_stress")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--nets", action="store_true", help="print the nets the deck must save, and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.nets:
            print(" ".join(f"v({net})" for net in needed_nets(devices_of(arguments.deck, arguments.netlists))))
            return 0
        folder = signoff_dir()
        results, mos = measure(folder, arguments.deck, arguments.netlists)
        lines = [describe(result, len(mos)) for result in results]
        (folder / WORST).write_text("\n".join(lines) + "\n")
    except (OSError, ValueError) as error:
        print(f"sh_stress: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"sh_stress: {line}", file=sys.stderr)
    for result in results:
        print(f"{result.figure} = {format_figure(result.value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
