"""Turns signoff's extraction of a drawn cell into the netlist that the benches simulate.

Three changes, none of which touches a device's connections or size:

- every npn13G2 unit gets selft=0, which the extraction drops, so that it simulates as the schematic does
  (a cell without npn13G2 units, such as the amplifier, passes through this step unchanged);
- every unit takes the name of a schematic unit on the same four nets, so that probes such as
  @q.xdut.xcore.xq1a.qnpn13g2[ic] work on the extracted core as on the schematic;
- the body of each rhigh strip, which the extraction gives as a net of its own with capacitors only and
  a 1e15 ohm resistor to ground, is eliminated exactly: with no current into it, its capacitors are
  folded into capacitors between the nets they couple. Those nets made every time step about twenty
  times slower, which pushed the trim sweep at the slow corner past its time limit.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy

NPN = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\b(.*)$", re.IGNORECASE)
FLOAT = re.compile(r"^Rfloat\S*\s+(\S+)\s+0\s+\S+$")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$")
SMALLEST = 1e-21


def schematic_units(text):
    units = defaultdict(list)
    for line in text.splitlines():
        match = NPN.match(line.strip())
        if match:
            units[match.group(2, 3, 4, 5)].append(match.group(1))
    return units


def name_units(lines, schematic):
    names = schematic_units(schematic)
    taken = defaultdict(int)
    out = []
    for line in lines:
        match = NPN.match(line.strip())
        if match:
            nets = match.group(2, 3, 4, 5)
            index = taken[nets]
            if index >= len(names.get(nets, [])):
                raise ValueError(f"extracted npn13G2 on {' '.join(nets)} has no schematic unit left")
            taken[nets] += 1
            parameters = re.sub(r"\s*\bselft=\S+", "", match.group(6))
            line = f"{names[nets][index]} {' '.join(nets)} npn13G2{parameters} selft=0"
        out.append(line)
    missing = {nets: len(units) - taken[nets] for nets, units in names.items() if taken[nets] != len(units)}
    if missing:
        raise ValueError(f"schematic npn13G2 units not found in the extraction: {missing}")
    return out


def fold_floating(lines):
    """Eliminates the nets held only by capacitors and a resistor to ground, by the Schur complement."""
    floating = {match.group(1) for match in map(FLOAT.match, lines) if match}
    used = defaultdict(int)
    for line in lines:
        if not line.startswith(("C", "Rfloat", "*", ".", "+")):
            for net in line.split()[1:]:
                used[net] += 1
    held = {net for net in floating if used[net]}
    if held:
        raise ValueError(f"nets tied to ground by the extraction also reach devices: {sorted(held)[:5]}")

    capacitors, kept = [], []
    for line in lines:
        match = CAPACITOR.match(line)
        if FLOAT.match(line):
            continue
        if match and (match.group(1) in floating or match.group(2) in floating):
            capacitors.append((match.group(1), match.group(2), float(match.group(3))))
        else:
            kept.append(line)
    if not floating:
        return kept, 0.0, 0.0

    inner = sorted(floating)
    outer = sorted({net for a, b, _ in capacitors for net in (a, b)} - floating)
    index = {net: k for k, net in enumerate(inner + outer)}
    size = len(index)
    maxwell = numpy.zeros((size, size))
    for a, b, value in capacitors:
        i, j = index[a], index[b]
        maxwell[i, i] += value
        maxwell[j, j] += value
        maxwell[i, j] -= value
        maxwell[j, i] -= value
    count = len(inner)
    reduced = maxwell[count:, count:] - maxwell[count:, :count] @ numpy.linalg.solve(
        maxwell[:count, :count], maxwell[:count, count:])

    folded = []
    for i in range(len(outer)):
        for j in range(i + 1, len(outer)):
            value = -reduced[i, j]
            if value > SMALLEST:
                folded.append((outer[i], outer[j], value))
    end = next(k for k in range(len(kept) - 1, -1, -1) if kept[k].lower().startswith(".ends"))
    added = [f"Cf{k} {a} {b} {value:.6g}" for k, (a, b, value) in enumerate(folded)]
    return kept[:end] + added + kept[end:], sum(value for *_, value in capacitors), sum(v for *_, v in folded)


def convert(extracted, schematic):
    lines = name_units(extracted.splitlines(), schematic)
    lines, before, after = fold_floating(lines)
    note = f"* strip bodies folded: {before * 1e15:.1f} fF on their nets became {after * 1e15:.1f} fF between the rest"
    return "\n".join([lines[0], note] + lines[1:]) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: extracted.py EXTRACTED.spice SCHEMATIC.spice OUTPUT.spice", file=sys.stderr)
        return 2
    extracted, schematic, output = (Path(name) for name in argv)
    try:
        text = convert(extracted.read_text(), schematic.read_text())
    except (OSError, ValueError, numpy.linalg.LinAlgError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"{output}: {text.splitlines()[1][2:]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
