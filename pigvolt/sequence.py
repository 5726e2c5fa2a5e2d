import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/pigvolt_seq.sv"]
CELL_MODELS = ["verilog/sg13g2_udp.v", "verilog/sg13g2_stdcell.v"]
TESTS = {
    "failures": ("pigvolt_seq_tb", "tb/pigvolt_seq_tb.sv"),
    "unknown_outputs": ("pigvolt_seq_reset_tb", "tb/pigvolt_seq_reset_tb.sv"),
}
MINUTES = 5


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed once as 'name = N' on a line of its own."""
    found = re.findall(rf"(?m)^{name} = (.*)$", text)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"unparsed line '{name} = {found[0]}'")
    return int(found[0])


def run(command, log, root):
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=60 * MINUTES)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not on the PATH") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{' '.join(command)} ran past {MINUTES} minutes") from error
    log.write_text(f"$ {' '.join(map(str, command))}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited {done.returncode}; see {log}")
    return done.stdout


def bench(root, folder, netlist=None):
    folder.mkdir(parents=True, exist_ok=True)
    sources, options = SOURCES, []
    if netlist:
        if "PDK_ROOT" not in os.environ:
            raise BenchError("PDK_ROOT is not set, so the kit's cell models can't be found")
        cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
        sources = [str(cells / model) for model in CELL_MODELS] + [str(netlist)]
        options = ["-DFUNCTIONAL", "-DGATE_LEVEL"]
    results = {}
    for name, (top, test) in TESTS.items():
        image = folder / f"{top}.vvp"
        run(["iverilog", "-g2012", *options, "-o", str(image), "-s", top, *sources, test],
            folder / f"{top}.compile.log", root)
        output = run(["vvp", "-n", str(image)], folder / f"{top}.log", root)
        results[name] = figure(output, name)
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", help="gate-level Verilog to test in place of the RTL, on the kit's cell models")
    parser.add_argument("--out", help="folder for the images and logs")
    arguments = parser.parse_args()
    root = Path(os.environ.get("ROOT", os.getcwd()))
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or root / "build" / "sequence")
    try:
        results = bench(root, folder, arguments.netlist)
    except BenchError as error:
        print(f"sequence bench: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
