import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pigvolt_core.gds")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "metal1": (8, 0), "metal1_pin": (8, 2), "metal1_text": (8, 25),
    "via1": (19, 0), "metal2": (10, 0),
}

WIRE = 0.3
TRACK = 0.7
MARGIN = 0.5
STRIP = 2.0
NPN_X = 7.11
NPN_Y = 6.7
FINGER = 13.5
CASCODE = 4.0

# npn array, top row first: d dummy, 1 Q1, 2 Q2
ARRAY = [
    "dddddddd",
    "d222222d",
    "d222222d",
    "d221122d",
    "d221122d",
    "d222222d",
    "d222222d",
    "dddddddd",
]
NPN_NETS = {"1": ("c1", "vbase", "emitter"), "2": ("c2", "vbase", "emitter2")}

# strip rows: d dummy, 1 R1, 2 R2, a Ra in series, p Ra in parallel, b Rb
TRIM_ROW = "d" + "2222" + "1" + "22222" + "1" + "22222" + "1" + "22222" + "1" + "22222" + "1" + "2222" + "d"
DIVIDER_ROW = "d" + "bbb" + "a" + "bbbbb" + "a" + "bbbbb" + "a" + "bbbbbb" + "a" + "bbbbb" + "p" \
    + "bbbbb" + "a" + "bbbbbb" + "a" + "bbbbb" + "a" + "bbbbb" + "a" + "bbb" + "d"

# mirror fingers left to right, (left, gate, right)
MIRROR = [
    ("vdd", "vdd", "vdd"),
    ("vdd", "pgate", "pgate"),
    ("vdd", "pgate", "out1"),
    ("out1", "pgate", "vdd"),
    ("pgate", "pgate", "vdd"),
    ("vdd", "vdd", "vdd"),
]
CASCODES = [("c1", "casc", "pgate"), ("c2", "casc", "out1")]

PORTS = ["vdd", "vss", "vref", "vbase", "casc", "out1", "pgate", "emitter", "t3", "t2", "t1", "t0", "r2top"]
SPINE = PORTS + ["emitter2", "c1", "c2"]


def series(prefix, count, last):
    return [(1, f"{prefix}{index}") for index in range(1, count)] + [(1, last)]


# chains as in the schematic: (strips in parallel, node reached)
R1 = series("r1n", 5, "emitter")
R2 = [(1, "t4a"), (1, "t4b"), (1, "t4c"), (1, "t3"), (1, "t3a"), (1, "t2"), (1, "t1"), (2, "t0"), (4, "r2top")] \
    + series("r2n", 15, "vss")
RA = [(1, f"ran{index}") for index in range(1, 17)] + [(2, "vbase")]
RB = series("rbn", 96, "vss")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pigvolt_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, left, bottom, right, top_edge):
    top.shapes(layer[name]).insert(db.DBox(left, bottom, right, top_edge))


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


def via(x, y):
    half = 0.095
    box("via1", x - half, y - half, x + half, y + half)
    box("metal1", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
    box("metal2", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)


def contacts(left, bottom, right, top_edge):
    """A row or column of contacts centred in the box, along its longer side."""
    size, space = 0.16, 0.2
    horizontal = right - left > top_edge - bottom
    length = (right - left) if horizontal else (top_edge - bottom)
    count = int((length - 0.14 + space) // (size + space))
    start = (length - count * size - (count - 1) * space) / 2
    for index in range(count):
        offset = start + index * (size + space)
        if horizontal:
            centre = (bottom + top_edge) / 2
            box("cont", left + offset, centre - size / 2, left + offset + size, centre + size / 2)
        else:
            centre = (left + right) / 2
            box("cont", centre - size / 2, bottom + offset, centre + size / 2, bottom + offset + size)


class Channel:
    """Horizontal metal2 tracks fed by vertical metal1 stubs from the pins above and below."""

    def __init__(self):
        self.pins = []

    def add(self, net, x, y, width=WIRE):
        self.pins.append((net, x, y, width))

    def assign(self):
        spans = {}
        for net, x, _, _ in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        spans = {net: (spine[net] if net in spine else low, high) for net, (low, high) in spans.items()}
        ends = []
        self.track = {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: (item[0] not in spine, item[1][0])):
            row = next((index for index, end in enumerate(ends) if end + 2 * WIRE < low), len(ends))
            if row == len(ends):
                ends.append(high)
            ends[row] = high
            self.track[net] = (row, low, high)
        return len(ends)

    def height(self):
        return 2 * MARGIN + (self.assign() - 1) * TRACK

    def draw(self, bottom):
        for net, (row, low, high) in self.track.items():
            y = bottom + MARGIN + row * TRACK
            box("metal2", low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)
            if net in spine:
                via(spine[net], y)
                reach[net] = (min(reach[net][0], y), max(reach[net][1], y))
        for net, x, y, width in self.pins:
            level = bottom + MARGIN + self.track[net][0] * TRACK
            box("metal1", x - width / 2, min(y, level - WIRE / 2), x + width / 2, max(y, level + WIRE / 2))
            via(x, level)


spine = {net: 0.15 + index * TRACK for index, net in enumerate(SPINE)}
reach = {net: (float("inf"), float("-inf")) for net in SPINE}
LEFT = spine[SPINE[-1]] + 2.0

# strip rows, bottom to top: two divider rows, then R1 and R2
strip = layout.create_cell("rhigh", "SG13_dev", {"w": "1u", "l": "17.5u"})
rows = [DIVIDER_ROW, DIVIDER_ROW, TRIM_ROW]
channels = [Channel() for _ in range(len(rows) + 1)]
pins = [[{} for _ in row] for row in rows]


def walk(chain, start, entry, slots):
    """Give each strip of a chain its two nets, strip after strip, in the order of slots."""
    node, channel = start, entry
    for count, reached in chain:
        group, slots = slots[:count], slots[count:]
        if len(group) < count:
            raise ValueError(f"no strip left for {reached}")
        for row, column in group:
            below, above = row, row + 1
            if channel == below:
                pins[row][column] = {"bottom": node, "top": reached}
            elif channel == above:
                pins[row][column] = {"top": node, "bottom": reached}
            else:
                raise ValueError(f"{reached}: strip {row},{column} does not touch channel {channel}")
        sides = {row + (pins[row][column]["top"] == reached) for row, column in group}
        node, channel = reached, sides.pop() if len(sides) == 1 else None
    if slots:
        raise ValueError(f"{len(slots)} strips left over after {node}")


def slots(row, letter, reverse=False):
    found = [(row, column) for column, kind in enumerate(rows[row]) if kind == letter]
    return found[::-1] if reverse else found


walk(RA, "vref", 1, slots(1, "a") + slots(0, "a", True) + slots(0, "p") + slots(1, "p"))
walk(RB, "vbase", 1, slots(1, "b") + slots(0, "b", True))
walk(R1, "emitter2", 2, slots(2, "1"))
walk(R2, "emitter", 3, slots(2, "2"))
for row, kinds in enumerate(rows):
    for column, kind in enumerate(kinds):
        if kind == "d":
            pins[row][column] = {"bottom": "vss", "top": "vss"}


def connect(row_bottoms, array_bottom, mirror_bottom):
    """Every pin with the point where its stub leaves the device."""
    for channel in channels + gaps + [mirror_channel]:
        channel.pins = []

    # the bottom stub sits left of a strip's centre and the top stub right of it, so facing rows never meet
    for row, kinds in enumerate(rows):
        for column in range(len(kinds)):
            x = LEFT + column * STRIP
            channels[row].add(pins[row][column]["bottom"], x + 0.25, row_bottoms[row] - 0.28)
            channels[row + 1].add(pins[row][column]["top"], x + 0.75, row_bottoms[row] + 17.78)

    for row, kinds in enumerate(reversed(ARRAY)):
        centre_y = array_bottom + row * NPN_Y + 3.35
        for column, kind in enumerate(kinds):
            centre_x = LEFT + column * NPN_X + 3.78
            if kind in NPN_NETS:
                collector, base, emitter = NPN_NETS[kind]
                gaps[row].add(collector, centre_x - 1.13, centre_y - 0.9, 0.24)
                gaps[row].add(emitter, centre_x, centre_y - 0.3)
                gaps[row].add(base, centre_x + 1.14, centre_y - 0.9, 0.24)
        gaps[row].bottom = centre_y - NPN_Y + 1.35 - MARGIN
    gaps[1].add("vss", LEFT + 3.78, array_bottom + NPN_Y + 3.35)

    for index, (left, gate, right) in enumerate(MIRROR):
        x = LEFT + index * FINGER
        for net, offset in ((left, 0.15), (right, 12.53)):
            if net != "vdd":
                mirror_channel.add(net, x + offset, mirror_bottom + 9.9)
        if gate != "vdd":
            mirror_channel.add(gate, x + 6.34, mirror_bottom + 10.41)
    mirror_channel.add("vdd", LEFT + 0.15, mirror_bottom + 9.9)
    for index, (left, gate, right) in enumerate(CASCODES):
        x = LEFT + CASCODE_LEFT + index * CASCODE
        mirror_channel.add(left, x + 0.15, mirror_bottom + 3.9)
        mirror_channel.add(gate, x + 1.34, mirror_bottom + 4.41)
        mirror_channel.add(right, x + 2.53, mirror_bottom + 3.9)
    mirror_channel.add("vss", LEFT + TIE_LEFT + 0.39, mirror_bottom + 3.8)


npn = layout.create_cell("npn13G2", "SG13_dev", {})
pmos = layout.create_cell("pmosHV", "SG13_dev", {"w": "10u", "l": "12u", "ng": 1})
nmos = layout.create_cell("nmosHV", "SG13_dev", {"w": "4u", "l": "2u", "ng": 1})
array_width, array_height = len(ARRAY[0]) * NPN_X, len(ARRAY) * NPN_Y
gaps = [Channel() for _ in ARRAY]
mirror_channel = Channel()
MIRROR_WIDTH = (len(MIRROR) - 1) * FINGER + 12.68
CASCODE_LEFT = MIRROR_WIDTH + 2.5
TIE_LEFT = CASCODE_LEFT + len(CASCODES) * CASCODE + 1.0

# stack the blocks from the bottom; track counts do not depend on height
connect([0.0] * len(rows), 0.0, 0.0)
y = 0.0
row_bottoms = []
for row in range(len(rows)):
    channels[row].bottom = y
    y += channels[row].height() + 0.41
    row_bottoms.append(y)
    y += 17.91
channels[-1].bottom = y
array_bottom = y + channels[-1].height() + 0.5
mirror_bottom = array_bottom + array_height + 3.8
mirror_channel.bottom = mirror_bottom + 11.0
connect(row_bottoms, array_bottom, mirror_bottom)

# strips
for row, kinds in enumerate(rows):
    for column in range(len(kinds)):
        place(strip, LEFT + column * STRIP, row_bottoms[row])

# npn array, cells turned a quarter so that collector, emitter and base face the gap below each row
for row, kinds in enumerate(reversed(ARRAY)):
    centre_y = array_bottom + row * NPN_Y + 3.35
    for column, kind in enumerate(kinds):
        centre_x = LEFT + column * NPN_X + 3.78
        place(npn, centre_x, centre_y, 90)
        if kind == "d":
            box("metal1", centre_x - 1.25, centre_y - 0.12, centre_x + 1.26, centre_y + 0.12)
first, last = LEFT + 3.78, LEFT + array_width - 3.33
for centre_y in (array_bottom + 3.35, array_bottom + array_height - 3.35):
    box("metal1", first - 1.25, centre_y - 0.12, last + 1.26, centre_y + 0.12)
for centre_x in (first, last):
    box("metal1", centre_x - 0.15, array_bottom + 3.35, centre_x + 0.15, array_bottom + array_height - 3.35)

# mirror fingers in one n-well, tied along the bottom; the vdd sides reach the tie directly
tie_bottom, tie_top = mirror_bottom - 1.5, mirror_bottom - 0.9
for index, (left, gate, right) in enumerate(MIRROR):
    x = LEFT + index * FINGER
    place(pmos, x, mirror_bottom)
    box("gatpoly", x + 0.34, mirror_bottom + 10.18, x + 12.34, mirror_bottom + 10.64)
    contacts(x + 0.55, mirror_bottom + 10.33, x + 12.1, mirror_bottom + 10.49)
    box("metal1", x + 0.55, mirror_bottom + 10.28, x + 12.1, mirror_bottom + 10.54)
    if gate == "vdd":
        box("metal1", x + 0.07, mirror_bottom + 9.9, x + 0.23, mirror_bottom + 10.54)
        box("metal1", x + 0.07, mirror_bottom + 10.28, x + 0.55, mirror_bottom + 10.54)
    for net, offset in ((left, 0.07), (right, 12.45)):
        if net == "vdd":
            box("metal1", x + offset, tie_top - 0.2, x + offset + 0.16, mirror_bottom + 0.1)
box("activ", LEFT, tie_bottom, LEFT + MIRROR_WIDTH, tie_top)
contacts(LEFT + 0.2, tie_bottom, LEFT + MIRROR_WIDTH - 0.2, tie_top)
box("metal1", LEFT, tie_bottom + 0.1, LEFT + MIRROR_WIDTH, tie_top - 0.1)
box("nwell", LEFT - 0.62, tie_bottom - 0.4, LEFT + MIRROR_WIDTH + 0.62, mirror_bottom + 11.0)
box("tgo", LEFT - 0.62, mirror_bottom - 0.62, LEFT + MIRROR_WIDTH + 0.62, mirror_bottom + 11.0)

# cascodes, with the substrate tie beside them
for index in range(len(CASCODES)):
    x = LEFT + CASCODE_LEFT + index * CASCODE
    place(nmos, x, mirror_bottom)
    box("gatpoly", x + 0.34, mirror_bottom + 4.18, x + 2.34, mirror_bottom + 4.64)
    contacts(x + 0.55, mirror_bottom + 4.33, x + 2.1, mirror_bottom + 4.49)
    box("metal1", x + 0.55, mirror_bottom + 4.28, x + 2.1, mirror_bottom + 4.54)
box("tgo", LEFT + CASCODE_LEFT - 0.27, mirror_bottom - 0.52, LEFT + TIE_LEFT - 0.5, mirror_bottom + 5.0)
tie = LEFT + TIE_LEFT
box("activ", tie, mirror_bottom, tie + 0.78, mirror_bottom + 4.0)
box("psd", tie - 0.03, mirror_bottom - 0.03, tie + 0.81, mirror_bottom + 4.03)
contacts(tie, mirror_bottom + 0.2, tie + 0.78, mirror_bottom + 3.8)
box("metal1", tie + 0.19, mirror_bottom + 0.1, tie + 0.59, mirror_bottom + 3.9)

# wires
for channel in channels + gaps + [mirror_channel]:
    channel.assign()
    channel.draw(channel.bottom)
for net, x in spine.items():
    low, high = reach[net]
    box("metal1", x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
    if net in PORTS:
        box("metal1_pin", x - WIRE / 2, high - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
        top.shapes(layer["metal1_text"]).insert(db.DText(net, db.DTrans(x, high)))

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"{OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
