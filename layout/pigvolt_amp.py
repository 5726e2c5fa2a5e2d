import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pigvolt_amp.gds")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "metal1": (8, 0), "metal1_pin": (8, 2), "metal1_text": (8, 25),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}

WIRE = 0.3
TRACK = 0.7
MARGIN = 0.5
STRIP = 2.0
LENGTH = 26.25
FINGER = 13.5

# strip row: d dummy, z an Rz strip, out1 at the bottom of the first and nulling at the bottom of the last
ROW = "d" + "z" * 10 + "d"

# pmos, (name, width, length, left, right, gate, x from LEFT)
STAGE = ("xmo", 5.0, 3.0, "vdd", "vref", "gate", FINGER)
COPY = ("xmpb", 8.0, 12.0, "vdd", "casc", "pgate", 0.0)
FOLLOWER = ("xmpf", 1.0, 8.0, "casc", "vss", "vbase", 21.7)

# vss last, so that the substrate tie reaches it on Metal1 without crossing another spine line
SPINE = ["vdd", "out1", "gate", "vref", "vbase", "pgate", "casc", "vss"]
# upper channel, bottom track first
TRACKS = ["vref", "gate", "pgate", "casc", "vbase", "vdd"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pigvolt_amp")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, left, bottom, right, top_edge):
    top.shapes(layer[name]).insert(db.DBox(left, bottom, right, top_edge))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, False, x, y)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


def via(x, y):
    square("via1", x, y, 0.095)
    square("metal1", x, y, WIRE / 2)
    square("metal2", x, y, WIRE / 2)


def stack(x, y):
    """Metal2 up to Metal5 at one point; the pads meet the minimum metal area."""
    for cut, metal in (("via2", "metal3"), ("via3", "metal4"), ("via4", "metal5")):
        square(cut, x, y, 0.095)
        square(metal, x, y, 0.2)
    square("metal2", x, y, WIRE / 2)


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


def tie(left, bottom, right, top_edge, substrate=False):
    box("activ", left, bottom, right, top_edge)
    if substrate:
        box("psd", left - 0.03, bottom - 0.03, right + 0.03, top_edge + 0.03)
    horizontal = right - left > top_edge - bottom
    inset = (0.2, 0.0) if horizontal else (0.0, 0.2)
    contacts(left + inset[0], bottom + inset[1], right - inset[0], top_edge - inset[1])
    box("metal1", left + 0.1, bottom + 0.1, right - 0.1, top_edge - 0.1)


spine = {net: 0.15 + index * TRACK for index, net in enumerate(SPINE)}
reach = {net: [] for net in SPINE}
LEFT = spine[SPINE[-1]] + 2.0


def track(net, y, x):
    """A Metal2 track from the spine line of net out to x."""
    box("metal2", spine[net] - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
    via(spine[net], y)
    reach[net].append(y)


def stub(x, low, high, width=WIRE):
    box("metal1", x - width / 2, low, x + width / 2, high)


# heights from the bottom: lower channel, strip row, substrate tie, pmos row, upper channel
# The lower channel is level with the TopMetal1 pad that takes nulling to the top plate, and
# that pad must lie within the plate's height, which starts 0.3 um above the capacitor.
CAP_BOTTOM = 0.6
LOWER = CAP_BOTTOM + 1.22
ROW_BOTTOM = LOWER + 1.48
TIE_BOTTOM = ROW_BOTTOM + LENGTH + 1.61
PMOS_BOTTOM = TIE_BOTTOM + 0.6 + 1.0 + 1.9
UPPER = PMOS_BOTTOM + COPY[1] + 1.3
CAP_LEFT = LEFT + FOLLOWER[6] + 8.68 + 0.62 + 1.6

# strips, joined alternately at the top and the bottom
strip = layout.create_cell("rhigh", "SG13_dev", {"w": "1u", "l": f"{LENGTH}u"})
head_low, head_high = ROW_BOTTOM - 0.41, ROW_BOTTOM - 0.15
head_top_low, head_top_high = ROW_BOTTOM + LENGTH + 0.15, ROW_BOTTOM + LENGTH + 0.41
units = [column for column, kind in enumerate(ROW) if kind == "z"]
for column in range(len(ROW)):
    place(strip, LEFT + column * STRIP, ROW_BOTTOM)
for first, second in zip(units, units[1:]):
    low, high = (head_top_low, head_top_high) if units.index(first) % 2 == 0 else (head_low, head_high)
    box("metal1", LEFT + first * STRIP + 0.02, low, LEFT + second * STRIP + 0.98, high)

# dummies, ends strapped together over the body and taken up to the substrate tie
for column in (0, len(ROW) - 1):
    stub(LEFT + column * STRIP + 0.5, head_low, TIE_BOTTOM + 0.3)

# out1 and nulling leave the row at the bottom
out1_x, nulling_x = LEFT + units[0] * STRIP + 0.5, LEFT + units[-1] * STRIP + 0.5
landing_x = CAP_LEFT - 0.6 - 1.0 - 0.82
stub(out1_x, LOWER - WIRE / 2, head_high)
stub(nulling_x, LOWER - WIRE / 2, head_high)
via(out1_x, LOWER)
via(nulling_x, LOWER)
track("out1", LOWER, out1_x)
box("metal2", nulling_x, LOWER - WIRE / 2, landing_x, LOWER + WIRE / 2)

# miller capacitor, top plate to nulling through TopMetal1, bottom plate to vref
cap = layout.create_cell("cmim", "SG13_dev", {"w": "44.7u", "l": "44.7u"})
place(cap, CAP_LEFT, CAP_BOTTOM)
stack(landing_x, LOWER)
square("metal5", landing_x, LOWER, 0.4)
square("topvia1", landing_x, LOWER, 0.21)
box("topmetal1", landing_x - 0.82, LOWER - 0.82, CAP_LEFT + 1.0, LOWER + 0.82)
vref_y = UPPER + TRACKS.index("vref") * TRACK
stack(CAP_LEFT - 0.3, vref_y)

# substrate tie across the row, on vss
tie(LEFT - 0.2, TIE_BOTTOM, LEFT + FOLLOWER[6] + 8.71, TIE_BOTTOM + 0.6, substrate=True)
box("metal1", spine["vss"] - WIRE / 2, TIE_BOTTOM + 0.1, LEFT, TIE_BOTTOM + 0.5)
reach["vss"].append(TIE_BOTTOM + 0.3)

# pmos devices, each gate contacted along a poly strip above its channel
pins = {net: [] for net in TRACKS}
for name, width, length, left, right, gate, offset in (COPY, STAGE, FOLLOWER):
    x = LEFT + offset
    device = layout.create_cell("pmosHV", "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": 1})
    place(device, x, PMOS_BOTTOM)
    pad = PMOS_BOTTOM + width
    box("gatpoly", x + 0.34, pad + 0.18, x + length + 0.34, pad + 0.64)
    contacts(x + 0.55, pad + 0.33, x + length + 0.1, pad + 0.49)
    box("metal1", x + 0.55, pad + 0.28, x + length + 0.1, pad + 0.54)
    pins[gate].append((x + 0.34 + length / 2, pad + 0.41))
    for net, side in ((left, 0.15), (right, length + 0.53)):
        if net in pins:
            pins[net].append((x + side, pad - 0.1))
    box("tgo", x - 0.62, PMOS_BOTTOM - 0.62, x + length + 1.3, pad + 1.0)

# stage and copy share a well on vdd, tied along the bottom
well_right = LEFT + STAGE[6] + STAGE[2] + 0.68
tie_bottom, tie_top = PMOS_BOTTOM - 1.5, PMOS_BOTTOM - 0.9
tie(LEFT, tie_bottom, well_right, tie_top)
for offset in (COPY[6], STAGE[6]):
    box("metal1", LEFT + offset + 0.07, tie_top - 0.2, LEFT + offset + 0.23, PMOS_BOTTOM + 0.1)
box("nwell", LEFT - 0.62, tie_bottom - 0.4, well_right + 0.62, PMOS_BOTTOM + COPY[1] + 1.0)

# follower in its own well on casc, tied at its source side; its drain drops to the substrate tie
follower = LEFT + FOLLOWER[6]
tie(follower - 1.5, PMOS_BOTTOM - 0.5, follower - 0.9, PMOS_BOTTOM + 1.5)
box("metal1", follower - 1.4, PMOS_BOTTOM + 0.35, follower + 0.23, PMOS_BOTTOM + 0.65)
box("metal1", follower + 8.45, TIE_BOTTOM + 0.4, follower + 8.61, PMOS_BOTTOM + 0.1)
box("nwell", follower - 1.9, PMOS_BOTTOM - 0.9, follower + 9.3, PMOS_BOTTOM + FOLLOWER[1] + 1.0)

# upper channel
for index, net in enumerate(TRACKS):
    y = UPPER + index * TRACK
    ends = [x for x, _ in pins[net]] + ([CAP_LEFT - 0.3] if net == "vref" else [])
    track(net, y, max(ends))
    for x, low in pins[net]:
        stub(x, low, y)
        via(x, y)

# spine, each port labelled at the top end of its line
spine_top = UPPER + (len(TRACKS) - 1) * TRACK
for net, x in spine.items():
    box("metal1", x - WIRE / 2, min(reach[net]) - WIRE / 2, x + WIRE / 2, spine_top + WIRE / 2)
    box("metal1_pin", x - WIRE / 2, spine_top - WIRE / 2, x + WIRE / 2, spine_top + WIRE / 2)
    top.shapes(layer["metal1_text"]).insert(db.DText(net, db.DTrans(x, spine_top)))

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"{OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
