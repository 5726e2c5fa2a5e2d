import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from pigvolt.design import TRIM_LAW
from pigvolt.measure import box_tc_ppm, trim_code

SPICE = Path(__file__).resolve().parent.parent / "spice"
TOP = SPICE / "pigvolt.spice"
TEMPERATURES = sorted(set(range(-40, 90, 5)) | {27})
VALUE = re.compile(r"^vref_(\w+) = (\S+)$")
RUNNING = (0.96, 1.44)
STILL = 1e-3
SETTLE = 500e-6
WINDOW = 100e-6
LOADED = 300e-6
# Without a load the reference has settled well inside 200 us at every corner, and the shorter
# run gave VREF within 2 uV of the longer one at -40, 25 and 85 C at the slow and fast corners.
SETTLE_UNLOADED = 250e-6
WINDOW_UNLOADED = 50e-6
SWING = re.compile(r"^swing_(\w+) = (\S+)$")
FAILURE = re.compile(r"error|timestep too small|aborted|interrupted", re.IGNORECASE)


def code_pins(code, high):
    return [f"rtrim{index} {high if (code >> index) & 1 else '0'} trim{index} 10k" for index in range(5)]


def deck(code, temperatures, leaves=(), supply="{vdd}", load=0.0, probes=()):
    lines = [
        f"pigvolt trim code {code}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *(f".include {SPICE / (leaf + '.spice')}" for leaf in leaves),
        f".include {TOP}",
        f"vsupply source 0 pwl(0 0 1u {supply})",
        "rsupply source vdd 10",
    ]
    # The load is switched in after the reference has started, because it does not start into one.
    if load:
        lines += [f"vload loadend 0 pwl(0 1.2 {LOADED:g} 1.2 {LOADED + 10e-6:g} 0)", f"rload vref loadend {load:g}"]
    lines += code_pins(code, "vdd")
    lines += [
        "xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 pigvolt",
        "cload vref 0 2p",
        ".control",
    ]
    settle, window = (SETTLE, WINDOW) if load else (SETTLE_UNLOADED, WINDOW_UNLOADED)
    for temperature in temperatures:
        name = f"m{-temperature}" if temperature < 0 else f"p{temperature}"
        lines += [f"option temp={temperature}", f"tran 1u {settle:g}"]
        for figure, function, signal in [("vref", "avg", "v(vref)"), ("swing", "pp", "v(vref)"), *probes]:
            lines += [
                f"meas tran {figure}_{name} {function} {signal} from={settle - window:g} to={settle:g}",
                f'echo "{figure}_{name} = $&{figure}_{name}"',
            ]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_figures(pattern, text):
    figures = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            tag = match.group(1)
            temperature = -int(tag[1:]) if tag[0] == "m" else int(tag[1:])
            figures[temperature] = float(match.group(2))
    return figures


def run_deck(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failures = [line for line in result.stdout.splitlines() if FAILURE.search(line) and "OSDI(debug)" not in line]
    failures += [line for line in result.stderr.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        raise RuntimeError(f"ngspice failed in {name}: {failures[:3]}")
    return result.stdout


def simulate(code, temperatures, leaves=(), supply="{vdd}", load=0.0, name=None, probes=()):
    output = run_deck(name or f"trim_code{code}", deck(code, temperatures, leaves, supply, load, probes))
    values = read_figures(VALUE, output)
    swings = read_figures(SWING, output)
    for name, figures in (("VREF", values), ("swing", swings)):
        if sorted(figures) != sorted(temperatures):
            raise RuntimeError(f"code {code}: expected {name} at {temperatures}, read {sorted(figures)}")
    for temperature, swing in swings.items():
        if not swing < STILL:
            raise RuntimeError(f"code {code} at {temperature} C: VREF still moves by {swing} V")
    for temperature, vref in values.items():
        if not RUNNING[0] < vref < RUNNING[1]:
            raise RuntimeError(f"code {code} at {temperature} C: VREF {vref} V is not a running reference")
    return values


def leaf_names(text):
    names = [name for name in text.split(",") if name]
    for name in names:
        if not (SPICE / f"{name}.spice").is_file():
            raise argparse.ArgumentTypeError(f"no schematic spice/{name}.spice")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pigvolt.trim")
    parser.add_argument("--leaves", type=leaf_names, default=[],
                        help="comma-separated leaf cells to include as schematic, for a configuration that lists fewer")
    leaves = parser.parse_args(argv).leaves
    centre = simulate(TRIM_LAW.centre, [27], leaves)[27]
    code = trim_code(centre, TRIM_LAW)
    sweep = simulate(code, TEMPERATURES, leaves)
    lowest = simulate(0, [27], leaves)[27]
    highest = simulate(31, [27], leaves)[27]
    span = min(abs(lowest - centre), abs(highest - centre)) / centre * 100
    curve = numpy.array([sweep[temperature] for temperature in TEMPERATURES])
    print(f"vref_untrimmed = {centre:.6f}")
    print(f"code = {code}")
    print(f"vref_trimmed = {sweep[27]:.6f}")
    print(f"vref_code0 = {lowest:.6f}")
    print(f"vref_code31 = {highest:.6f}")
    print(f"span_pct = {span:.3f}")
    print(f"tc_ppm = {box_tc_ppm(TEMPERATURES, curve):.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
