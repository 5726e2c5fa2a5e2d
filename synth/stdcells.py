import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


def subcircuits(spice):
    text = Path(spice).read_text().replace("\n+", " ")
    return {name: ports.split() for name, ports in re.findall(r"(?mi)^\.subckt\s+(\S+)\s+(.*)$", text)}


def directions(liberty):
    found, cell, pin = {}, None, None
    for line in Path(liberty).read_text().splitlines():
        if match := re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line):
            cell = match[1]
            found[cell] = {}
        elif match := re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line):
            pin = match[1]
        elif cell and (match := re.match(r"\s*direction\s*:\s*\"?(\w+)\"?", line)):
            found[cell][pin] = match[1]
    return found


def main(spice, liberty, stubs, power):
    cells = subcircuits(spice)
    pins = directions(liberty)
    stub_lines, power_lines = [], []
    for name in sorted(set(cells) & set(pins)):
        ports = cells[name]
        if not all(port in SUPPLIES or port in pins[name] for port in ports):
            sys.exit(f"{name}: the SPICE ports {ports} differ from the Liberty pins {sorted(pins[name])}")
        declared = [f"    {'inout' if port in SUPPLIES else pins[name][port]} {port};" for port in ports]
        stub_lines += [f"(* blackbox *)\nmodule {name} ({', '.join(ports)});", *declared, "endmodule\n"]
        signals = [port for port in ports if port not in SUPPLIES]
        connections = [f".{port}({port})" for port in signals] + [".VDD(1'b1)", ".VSS(1'b0)"]
        power_lines += [
            f'(* techmap_celltype = "{name}" *)',
            f"module power_{name} ({', '.join(signals)});",
            *(line for line, port in zip(declared, ports) if port not in SUPPLIES),
            f"    {name} _TECHMAP_REPLACE_ ({', '.join(connections)});",
            "endmodule\n",
        ]
    Path(stubs).write_text("\n".join(stub_lines))
    Path(power).write_text("\n".join(power_lines))


if __name__ == "__main__":
    main(*sys.argv[1:])
