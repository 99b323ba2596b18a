# fbnet: Cin, Cf and Rf of both sides, the gate clamp and the blank switches, written to build/gds/fbnet.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, boxes, pcell, row, unit, via  # noqa: E402
import draw  # noqa: E402

# Device sizes: kind, finger width (um), length (um), fingers
SIZES = {
    "clamp": ("nmos", 12.0, 0.13, 1),
    "switch": ("nmos", 5.0, 0.13, 1),
    "buffer_n1": ("nmos", 0.3, 0.13, 1),
    "buffer_p1": ("pmos", 0.6, 0.13, 1),
    "buffer_n2": ("nmos", 1.0, 0.13, 1),
    "buffer_p2": ("pmos", 2.0, 0.13, 1),
    "bleed": ("nmos", 0.15, 20.0, 1),
}
UNIT, TRIM = 25.82, 17.5
GAP, CHANNEL = 2.0, 6.2  # MIM to MIM, across a gap and across a wiring channel
RF = {"w": 0.5, "segment": 68.0, "segments": 10, "pitch": 1.4}
SUPPLY_R = (0.5, 19.0)
SUPPLY_CAP = (8.0, 8.0)

# Cin and Cf array, top row first: A and B are the Cin units of gp and gn, C and D their Cf units, a and b
# their trim units. Every letter is point-symmetric about the centre, which a check below asserts. Units of
# one gate sit in pairs of columns and the rows across each narrow gap agree, so few top plates of gp
# face one of gn
PATTERN = [
    "BBAABBAA",
    "BBAABBAA",
    "BBaCDbAA",
    "AAbDCaBB",
    "AABBAABB",
    "AABBAABB",
]
KINDS = {"A": ("gp", "inp", UNIT), "B": ("gn", "inn", UNIT), "C": ("gp", "outp", UNIT), "D": ("gn", "outn", UNIT),
         "a": ("gp", "inp", TRIM), "b": ("gn", "inn", TRIM)}
# Metal4 tracks of a channel, bottom up. The gates sit in the middle, the only height that the top-plate
# tabs of both rows reach with TopMetal1 spacing to the other row's plates, with one track left empty
# between them
TRACKS = ["outn", "inn", "gn", None, "gp", "inp", "outp"]

PORTS = "inp inn gp gn outp outn blank vdd vss".split()
# blank apart from blankb: their neighbouring lines kicked blankb over vdd at blank's rising edge
SPINE = "outp inp gp vss gn inn outn rst blankb vddb vdd blank".split()
SPINE_PITCH = 0.6

layout, top = draw.start("fbnet", SIZES)
tracks = {}  # net: [(x of the end nearest the spine, y, metal)] in the top cell


# MIM capacitor: top plate to a Metal5 landing on its right, bottom plate through a tab on its left,
# both down to Metal3 straps
def mim(cell, x, y, size, plate_level, bottom_level):
    width, height = size
    pcell(cell, "cmim", x, y, w=f"{width:g}u", l=f"{height:g}u")
    landing = x + width + 2.2
    box(cell, "tm1", x + width - 1.0, y + 1.0, landing + 0.82, y + 2.64)
    box(cell, "m5", landing - 0.31, y + 1.51, landing + 0.31, y + 2.13)
    box(cell, "topvia1", landing - 0.21, y + 1.61, landing + 0.21, y + 2.03)
    via(cell, landing, y + 1.82, 4, 5)
    box(cell, "m4", landing - 0.15, plate_level, landing + 0.15, y + 1.82)
    via(cell, landing, plate_level, 3, 4)
    box(cell, "m5", x - 2.0, y - 0.6, x - 0.59, y + 0.6)
    via(cell, x - 1.3, y, 4, 5)
    box(cell, "m4", x - 1.45, bottom_level, x - 1.15, y)
    via(cell, x - 1.3, bottom_level, 3, 4)
    return landing


# Cin and Cf array with its ring of dummies

rows = PATTERN[::-1]
columns = len(rows[0])
pitch = UNIT + GAP
lower_rows = range(0, len(rows), 2)  # each reaches up into a channel shared with the row above


def slot_x(column):
    return 4.0 + (column + 1) * pitch


slot_y = {-1: 4.0}
for r in range(-1, len(rows)):
    slot_y[r + 1] = slot_y[r] + UNIT + (CHANNEL if r in lower_rows and r + 1 < len(rows) else GAP)


def track_y(r, net):
    channel = r if r in lower_rows else r - 1
    return slot_y[channel] + UNIT + 1.0 + 0.7 * TRACKS.index(net)


# each letter's centroid at the centre of the array, so a linear gradient of cap density cancels
# between the sides and between Cin and Cf of a side
centre = (slot_x(columns / 2 - 0.5), (slot_y[0] + slot_y[len(rows) - 1]) / 2)
for letter in KINDS:
    spots = [(slot_x(c), slot_y[r]) for r, line in enumerate(rows) for c, other in enumerate(line) if other == letter]
    for axis in (0, 1):
        assert abs(sum(spot[axis] for spot in spots) / len(spots) - centre[axis]) < 1e-6, f"{letter} off centre"

units = []
for r, line in enumerate(rows):
    for c, letter in enumerate(line):
        gate, plate, size = KINDS[letter]
        inset = (UNIT - size) / 2
        x, y = slot_x(c) + inset, slot_y[r] + inset
        device = pcell(top, "cmim", x, y, w=f"{size:g}u", l=f"{size:g}u")
        units.append({"column": c, "row": r, "gate": gate, "plate": plate, "up": r in lower_rows,
                      "tm1": boxes(device, "tm1", x, y)[0], "m5": boxes(device, "m5", x, y)[0]})
used = {}  # (channel track y, net): x of every tab on it

# top plates to the gate tracks, a TopMetal1 tab down to a TopVia1 on each
for one in units:
    x = slot_x(one["column"]) + (6.0 if one["up"] else 16.0)
    y = track_y(one["row"], one["gate"])
    plate = one["tm1"]
    if one["up"]:
        box(top, "tm1", x - 0.82, plate.top - 1.0, x + 0.82, y + 0.82)
    else:
        box(top, "tm1", x - 0.82, y - 0.82, x + 0.82, plate.bottom + 1.0)
    box(top, "topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(top, "m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    via(top, x, y, 4, 5)
    used.setdefault((y, one["gate"]), []).append(x)

# bottom plates to their tracks, a Metal5 tab each
for one in units:
    x = slot_x(one["column"]) + (11.0 if one["up"] else 21.0)
    y = track_y(one["row"], one["plate"])
    plate = one["m5"]
    if one["up"]:
        box(top, "m5", x - 0.25, plate.top - 0.1, x + 0.25, y + 0.15)
    else:
        box(top, "m5", x - 0.25, y - 0.15, x + 0.25, plate.bottom + 0.1)
    via(top, x, y, 4, 5)
    used.setdefault((y, one["plate"]), []).append(x)

# channel tracks out to the right, where they climb to Metal5 for the spine
x_out = slot_x(columns) + UNIT + 2.0
for (y, net), spots in used.items():
    box(top, "m4", min(spots) - 0.3, y - 0.15, x_out, y + 0.15)
    via(top, x_out, y, 4, 5)
    tracks.setdefault(net, []).append((x_out, y, "m5"))


def stitch(x, y, dx, dy):
    """Top plate to bottom plate of a dummy through a TopVia1 beyond the middle of its outer edge."""
    edge_x, edge_y = x + UNIT / 2 * (1 + dx), y + UNIT / 2 * (1 + dy)
    land_x, land_y = edge_x + 2.2 * dx, edge_y + 2.2 * dy
    across_x, across_y = abs(dy), abs(dx)
    box(top, "tm1", edge_x - dx - 0.82 * across_x, edge_y - dy - 0.82 * across_y,
        land_x + 0.82 * (dx + across_x), land_y + 0.82 * (dy + across_y))
    box(top, "m5", edge_x - 0.31 * across_x, edge_y - 0.31 * across_y,
        land_x + 0.31 * (dx + across_x), land_y + 0.31 * (dy + across_y))
    box(top, "topvia1", land_x - 0.21, land_y - 0.21, land_x + 0.21, land_y + 0.21)
    return land_x, land_y


# dummy ring, plates shorted and on vss, so LVS drops every dummy. The ring's bottom plates are joined
# in Metal5 across the gaps, and the channel tracks pass under the joints in Metal4
for r in range(-1, len(rows) + 1):
    for c in range(-1, columns + 1):
        if 0 <= r < len(rows) and 0 <= c < columns:
            continue
        pcell(top, "cmim", slot_x(c), slot_y[r], w=f"{UNIT:g}u", l=f"{UNIT:g}u")
        if r in (-1, len(rows)):
            end = stitch(slot_x(c), slot_y[r], 0, -1 if r < 0 else 1)
        else:
            end = stitch(slot_x(c), slot_y[r], -1 if c < 0 else 1, 0)
        if (c, r) == (columns, 0):
            tracks.setdefault("vss", []).append((*end, "m5"))
for c in range(-1, columns):
    for r in (-1, len(rows)):
        middle = slot_y[r] + UNIT / 2
        box(top, "m5", slot_x(c) + UNIT + 0.5, middle - 0.5, slot_x(c + 1) - 0.5, middle + 0.5)
for r in range(-1, len(rows)):
    for c in (-1, columns):
        middle = slot_x(c) + UNIT / 2
        box(top, "m5", middle - 0.5, slot_y[r] + UNIT + 0.5, middle + 0.5, slot_y[r + 1] - 0.5)


# column right of the spine: the device rows, vddb's resistor and cap, then Rf

column = layout.create_cell("column")
arrivals = []  # (net, y, metal) at the column's left edge

# switches and clamps of both sides around the buffer's NMOS, then the bleed. Both clamps and the switch of
# gn are drawn with source and drain swapped (LVS permutes them), so that no stripe of a gate faces the
# other side's output. The straps put each gate at an end beside its own output and the nets that follow vdd
# in the middle, so the supply reaches both gates alike.
devices = row("devices_n", [
    unit("switch", 1, "rst", "gp", "outp"), unit("clamp", 1, "gp", "gn", "gp"),
    unit("buffer_n2", 1, "blankb", "rst", "vss"), unit("buffer_n1", 1, "blank", "blankb", "vss"),
    unit("clamp", 1, "gn", "gp", "gn"), unit("switch", 1, "rst", "outn", "gn"),
    unit("bleed", 1, "vddb", "vddb", "vss"),
], "vss", order=["gp", "outp", "rst", "blankb", "vddb", "blank", "outn", "gn"])
buffer = row("devices_p", [devices["x"][2] - 1.5, unit("buffer_p2", 1, "blankb", "rst", "vddb"),
                           unit("buffer_p1", 1, "blank", "blankb", "vddb")], "vddb")

# vddb: rppd from vdd and the cap to vss, straps below
supply = layout.create_cell("supply")
supply_levels = {"vss": 0.0, "vddb": 0.6, "vdd": 1.2}
y_parts = 3.5
x_cap, x_resistor = 4.0, 16.0
landing = mim(supply, x_cap, y_parts, SUPPLY_CAP, supply_levels["vddb"], supply_levels["vss"])
pcell(supply, "rppd", x_resistor, y_parts, w=f"{SUPPLY_R[0]:g}u", l=f"{SUPPLY_R[1]:g}u", b="0")
middle = x_resistor + SUPPLY_R[0] / 2
box(supply, "m1", x_resistor + 0.02, supply_levels["vdd"] - 0.145, x_resistor + 0.48, y_parts - 0.13)
via(supply, middle, supply_levels["vdd"], 1, 3)
y_end = y_parts + SUPPLY_R[1] + 0.28
via(supply, middle, y_end, 1, 3)
box(supply, "m3", 0.0, y_end - 0.15, middle + 0.145, y_end + 0.15)
for net, level in supply_levels.items():
    reach = {"vss": x_cap - 1.3, "vddb": landing, "vdd": middle}[net]
    box(supply, "m3", 0.0, level - 0.15, reach + 0.145, level + 0.15)
supply_straps = list(supply_levels.items()) + [("vddb", y_end)]

# Rf: series segments, rfp and rfn interleaved, a dummy at each edge. rfp is chained in Metal1 and
# rfn in Metal2. Both ends of each chain come down to Metal3 collectors below the segments, and each signal
# collector ends at its own drop, so the long ones of the gates run beside no output's
rf = layout.create_cell("rf")
count = 2 * RF["segments"] + 2
length, step_x = RF["segment"], RF["pitch"]
x0, x_end = 1.5, 1.5 + step_x * count + 0.5
collector = {"vss": -2.5, "gp": -3.6, "outp": -4.2, "outn": -4.8, "gn": -5.4}
first = {"p": "outp", "n": "outn"}
last = {"p": "gp", "n": "gn"}
pcell(rf, "ptap1", 0.0, -3.0, w=f"{x_end + 0.5:g}u", l="1u")
box(rf, "m1", 0.0, -2.92, x_end, -2.08)
for spot in (0.5, x_end - 0.5):
    via(rf, spot, -2.5, 1, 3)
box(rf, "m3", 0.0, collector["vss"] - 0.15, x_end, collector["vss"] + 0.15)
ends = {"top": length + 0.28, "bottom": -0.28}
for index in range(count):
    x = x0 + step_x * index
    pcell(rf, "rhigh", x, 0.0, w=f"{RF['w']:g}u", l=f"{length:g}u", b="0")
    if index in (0, count - 1):
        out = x - 0.9 if index == 0 else x + 1.1
        box(rf, "m1", x + 0.02, -2.1, x + 0.48, -0.15)
        box(rf, "m1", x + 0.02, ends["top"], x + 0.48, length + 1.05)
        box(rf, "m1", min(x + 0.02, out), length + 0.75, max(x + 0.48, out + 0.3), length + 1.05)
        box(rf, "m1", out, -2.1, out + 0.3, length + 1.05)
        continue
    side, step = ("p", (index - 1) // 2) if index % 2 else ("n", (index - 2) // 2)
    if step < RF["segments"] - 1:
        end = "top" if step % 2 == 0 else "bottom"
        far = x + 2 * step_x
        if side == "p":
            outer = length + 0.75 if end == "top" else -1.05
            box(rf, "m1", x + 0.02, ends[end], x + 0.48, outer + (0.3 if end == "top" else 0))
            box(rf, "m1", far + 0.02, ends[end], far + 0.48, outer + (0.3 if end == "top" else 0))
            box(rf, "m1", x + 0.02, outer, far + 0.48, outer + 0.3)
        else:
            via(rf, x + 0.25, ends[end], 1, 2)
            via(rf, far + 0.25, ends[end], 1, 2)
            box(rf, "m2", x + 0.25, ends[end] - 0.145, far + 0.25, ends[end] + 0.145)
    # an even count brings both ends of a chain to the bottom
    if step in (0, RF["segments"] - 1):
        level = collector[first[side] if step == 0 else last[side]]
        via(rf, x + 0.25, ends["bottom"], 1, 2)
        box(rf, "m2", x + 0.15, level, x + 0.35, ends["bottom"])
        via(rf, x + 0.25, level, 2, 3)
        box(rf, "m3", 0.0, level - 0.15, x + 0.395, level + 0.15)

# stack the column from the bottom up
y = 2.0
for built in (devices, buffer):
    y -= built["bottom"]
    column.insert(pya.DCellInstArray(built["cell"].cell_index(), pya.DTrans(0.0, y)))
    arrivals += [(net, y + level, "m3") for net, level in built["straps"]]
    y += built["top"] + 2.0
y += 1.0
column.insert(pya.DCellInstArray(supply.cell_index(), pya.DTrans(0.0, y)))
arrivals += [(net, y + level, "m3") for net, level in supply_straps]
y += y_end + 4.0 - min(collector.values())
column.insert(pya.DCellInstArray(rf.cell_index(), pya.DTrans(0.0, y)))
arrivals += [(net, y + level, "m3") for net, level in collector.items()]


# spine: one Metal4 line per net between the array and the column, the gates apart and each beside its own
# pin. The array's tracks arrive in Metal5 from the left, the column's straps in Metal3
everything = {net: [level for _, level, _ in pieces] for net, pieces in tracks.items()}
for net, level, _ in arrivals:
    everything.setdefault(net, []).append(level)
spans = {net: (min(levels), max(levels)) for net, levels in everything.items()}
assert set(spans) == set(SPINE), "spine order and nets differ"
x_spine = x_out + 1.5
x_column = x_spine + SPINE_PITCH * len(SPINE) + 1.5
top.insert(pya.DCellInstArray(column.cell_index(), pya.DTrans(x_column, 0.0)))
for net, level, metal in arrivals:
    tracks.setdefault(net, []).append((x_column, level, metal))

for net, (low, high) in spans.items():
    x = x_spine + SPINE_PITCH * SPINE.index(net)
    for near, level, metal in tracks[net]:
        box(top, metal, x - 0.145, level - 0.15, near, level + 0.15)
        via(top, x, level, *((3, 4) if metal == "m3" else (4, 5)))
    box(top, "m4", x - 0.15, low - 0.145, x + 0.15, high + 0.5)
    if net in PORTS:
        top.shapes(draw.LAYER["m4_label"]).insert(pya.DText(net, pya.DTrans(x, low)))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/fbnet.gds")
size = top.dbbox()
array = (slot_x(columns) - slot_x(-1) + UNIT, slot_y[len(rows)] - slot_y[-1] + UNIT)
print(f"fbnet: {size.width():.1f} x {size.height():.1f} um, MIM array {array[0]:.1f} x {array[1]:.1f} um")
