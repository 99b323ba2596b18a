# core: ota, replica and cmfb drawn as one cell with IHP's PCells, written to build/gds/core.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, boxes, dummy, pcell, row, unit, via  # noqa: E402
import draw  # noqa: E402

# Device sizes: kind, finger width (um), length (um), fingers
SIZES = {
    # ota
    "head": ("pmos", 29.6, 0.5, 24),
    "input_p": ("pmos", 17.2, 0.43, 32),
    "input_n": ("nmos", 1.36, 1.0, 4),
    "diode": ("nmos", 1.36, 1.0, 4),
    "cross": ("nmos", 1.29, 1.0, 4),
    "output": ("nmos", 0.82, 0.6, 3),
    "pullup": ("pmos", 5.66, 0.71, 4),
    "cascode": ("pmos", 12.0, 0.3, 2),
    "sink": ("nmos", 12.0, 4.0, 4),
    # replica
    "replica_head": ("pmos", 29.6, 0.5, 3),
    "replica_p": ("pmos", 17.2, 0.43, 8),
    "replica_n": ("nmos", 1.36, 1.0, 1),
    "replica_diode": ("nmos", 1.36, 1.0, 1),
    "replica_cross": ("nmos", 1.29, 1.0, 1),
    # cmfb fast path
    "tail": ("pmos", 15.0, 0.5, 12),
    "pair_sense": ("pmos", 11.25, 0.5, 8),
    "pair_trip": ("pmos", 11.25, 0.5, 16),
    "load_diode": ("nmos", 3.0, 1.0, 1),
    "cmc_sink": ("nmos", 3.0, 1.0, 1),
    "cmc_diode": ("pmos", 5.66, 0.71, 1),
    # cmfb slow path
    "slow_tail": ("pmos", 3.0, 0.5, 2),
    "slow_pair": ("pmos", 4.0, 2.0, 4),
    "slow_mirror": ("nmos", 2.0, 4.0, 1),
}
SENSE = {"w": 0.5, "segment": 50.0, "segments": 27, "pitch": 1.4}
BYPASS = (10.0, 10.0)
CMN_CAP = (45.0, 45.0)

PORTS = "gp gn outp outn senp senn vbhead vbpc vbtail vdd vss".split()
SPINE_PITCH = 0.6

layout, top = draw.start("core", SIZES)
tracks = {}  # net: [(x of the end nearest the spine, y, metal)] in the top cell


RIGHT = 20.0
placed = []  # (y, built) of the stack beside the spine
metal5 = []  # levels of the Metal5 runs to the spine


def place(built, y, x=RIGHT):
    """A row in the stack beside the spine reaches it in Metal3. A row further right climbs to Metal5 at
    its left end instead, because its straps would cross those of the stack."""
    top.insert(pya.DCellInstArray(built["cell"].cell_index(), pya.DTrans(x, y)))
    if x == RIGHT:
        placed.append((y, built))
        for net, level in built["straps"]:
            tracks.setdefault(net, []).append((x, y + level, "m3"))
    else:
        # alternate the via columns so that the Metal4 pads of neighbouring straps keep their space
        for index, (net, level) in enumerate(sorted(built["straps"], key=lambda strap: strap[1])):
            spot = x - (0.6 if index % 2 == 0 else 1.3)
            box(top, "m3", spot, y + level - 0.15, x + 0.5, y + level + 0.15)
            via(top, spot, y + level, 3, 5)
            tracks.setdefault(net, []).append((spot, y + level, "m5"))
            metal5.append(y + level)
    return y + built["height"] - built["bottom"] + 2.0


def beside(low, high):
    """Width of the stack between two heights."""
    return max(built["width"] for level, built in placed if level - 2.0 < high and level + built["height"] > low)


# ota and replica

def inverter_pair(name, order):
    """Input PMOS, a quarter of each side's fingers in each unit, one row of the common-centroid pattern."""
    fingers = SIZES["input_p"][3] // 4
    side = {"A": ("gp", "xp"), "B": ("gn", "xn")}
    units = [dummy("input_p", "head", "left")]
    units += [unit("input_p", fingers, side[letter][0], side[letter][1], "head") for letter in order]
    return row(name, units + [dummy("input_p", "head", "right")], "head")


def nmos_pair(name, order, sink):
    side = {"A": ("gp", "xp"), "B": ("gn", "xn")}
    units = [dummy("input_n", "vss", "left")]
    units += [unit("input_n", SIZES["input_n"][3] // 4, side[letter][0], side[letter][1], "vss") for letter in order]
    return row(name, units + [dummy("input_n", "vss", "right"), 2.0, sink], "vss")


# md, mcc and output of both sides in one row, mirrored about its centre with the sides swapped
swap = {"p": "n", "n": "p"}
half, side, left = [], "p", {kind: SIZES[kind][3] for kind in ("diode", "cross", "output")}
while any(left.values()):
    for kind in left:
        if left[kind]:
            half.append(f"{kind}_{side}")
            left[kind] -= 1
            side = swap[side]
node_x = half + [kind[:-1] + swap[kind[-1]] for kind in reversed(half)]
finger = {"diode_p": ("diode", "xp", "xp"), "diode_n": ("diode", "xn", "xn"),
          "cross_p": ("cross", "xn", "xp"), "cross_n": ("cross", "xp", "xn"),
          "output_p": ("output", "xn", "outp"), "output_n": ("output", "xp", "outn")}
units = [dummy("diode", "vss", "left")] + [unit(finger[k][0], 1, finger[k][1], finger[k][2], "vss") for k in node_x]
units += [dummy("diode", "vss", "right"), 2.0]
units += [unit(size, SIZES[size][3], "vtrip", "vtrip", "vss") for size in ("replica_n", "replica_diode", "replica_cross")]
stack = [row("node_x", units, "vss")]

stack.append(nmos_pair("input_n_a", "ABBA", unit("sink", SIZES["sink"][3], "cmn", "outp", "vss")))
stack.append(nmos_pair("input_n_b", "BAAB", unit("sink", SIZES["sink"][3], "cmn", "outn", "vss")))
stack.append(inverter_pair("input_p_a", "ABBA"))
stack.append(inverter_pair("input_p_b", "BAAB"))
stack.append(row("replica_p", [unit("replica_p", SIZES["replica_p"][3], "vtrip", "vtrip", "headr")], "headr"))

# head with the replica head's fingers among its own
groups = SIZES["replica_head"][3] + 1
units = []
for index in range(groups):
    units.append(unit("head", SIZES["head"][3] // groups, "vbhead", "head", "vdd"))
    if index < groups - 1:
        units.append(unit("replica_head", 1, "vbhead", "headr", "vdd"))
stack.append(row("head", units, "vdd", taps=("below", "above")))

# pull-ups on either side of their cmc diode, then the cmfb tails
stack.append(row("pullup", [
    unit("pullup", SIZES["pullup"][3], "cmc", "pcp", "vdd"), unit("cmc_diode", SIZES["cmc_diode"][3], "cmc", "cmc", "vdd"),
    unit("pullup", SIZES["pullup"][3], "cmc", "pcn", "vdd"),
    2.0, unit("tail", SIZES["tail"][3], "vbtail", "tail", "vdd"),
    unit("slow_tail", SIZES["slow_tail"][3], "vbtail", "tails", "vdd"),
], "vdd"))

# each cascode in its own n-well tied to its source, so an output pulled under vss never reaches vdd across it
stack.append(row("cascode_p", [unit("cascode", SIZES["cascode"][3], "vbpc", "outp", "pcp")], "pcp"))
stack.append(row("cascode_n", [unit("cascode", SIZES["cascode"][3], "vbpc", "outn", "pcn")], "pcn"))

y = 0.0
for built in stack:
    y = place(built, y)
y_stack = y


# MIM capacitor: top plate to a Metal5 landing on its right, bottom plate through a tab on its left.
# Both end on Metal3 straps, or on Metal5 ones with metal=5
def mim(x, y, size, plate_level, bottom_level, metal=3):
    width, height = size
    pcell(top, "cmim", x, y, w=f"{width:g}u", l=f"{height:g}u")
    landing = x + width + 2.2
    box(top, "tm1", x + width - 1.0, y + 1.0, landing + 0.82, y + 2.64)
    box(top, "m5", landing - 0.31, y + 1.51, landing + 0.31, y + 2.13)
    box(top, "topvia1", landing - 0.21, y + 1.61, landing + 0.21, y + 2.03)
    via(top, landing, y + 1.82, 4, 5)
    box(top, "m4", landing - 0.15, min(y + 1.82, plate_level), landing + 0.15, max(y + 1.82, plate_level))
    via(top, landing, plate_level, min(metal, 4), max(metal, 4))
    box(top, "m5", x - 2.0, y - 0.6, x - 0.59, y + 0.6)
    via(top, x - 1.3, y, 4, 5)
    box(top, "m4", x - 1.45, min(y, bottom_level), x - 1.15, max(y, bottom_level))
    via(top, x - 1.3, bottom_level, min(metal, 4), max(metal, 4))
    return landing, x - 1.3


# slow-path capacitor on cmn, beside the narrow rows above node x; its straps run in the gap over node x
base, first = placed[0]
band = base + first["height"]
y1 = band + 3.0
x1 = RIGHT + 4.0 + beside(y1 - 1.0, y1 + CMN_CAP[1] + 1.0)
for net, level in (("cmn", band + 0.6), ("vss", band + 1.2)):
    tracks.setdefault(net, []).append((RIGHT, level, "m3"))
    box(top, "m3", RIGHT, level - 0.15, x1 + CMN_CAP[0] + 4.0, level + 0.15)
mim(x1, y1, CMN_CAP, band + 0.6, band + 1.2)


# sense resistors: series segments, rsp and rsn interleaved, a dummy at each edge. They are drawn
# upright in their own cell with Metal4 collectors below and above, then turned on their side
sense = layout.create_cell("sense")
count = 2 * SENSE["segments"] + 2
length, pitch = SENSE["segment"], SENSE["pitch"]
x0, x_end = 1.5, 1.5 + pitch * count + 0.5
collector = {"vss": -2.5, "senp": -3.6, "senn": -4.2, "sense": length + 2.0}
pcell(sense, "ptap1", 0.0, -3.0, w=f"{x_end + 0.5:g}u", l="1u")
box(sense, "m1", 0.0, -2.92, x_end, -2.08)
for spot in (0.5, x_end - 0.5):
    via(sense, spot, -2.5, 1, 4)
for level in collector.values():
    box(sense, "m4", 0.0, level - 0.15, x_end, level + 0.15)
for index in range(count):
    x = x0 + pitch * index
    pcell(sense, "rhigh", x, 0.0, w=f"{SENSE['w']:g}u", l=f"{length:g}u", b="0")
    ends = {"top": length + 0.28, "bottom": -0.28}
    if index in (0, count - 1):
        out = x - 0.9 if index == 0 else x + 1.1
        box(sense, "m1", x + 0.02, -2.1, x + 0.48, -0.15)
        box(sense, "m1", x + 0.02, ends["top"], x + 0.48, length + 1.05)
        box(sense, "m1", min(x + 0.02, out), length + 0.75, max(x + 0.48, out + 0.3), length + 1.05)
        box(sense, "m1", out, -2.1, out + 0.3, length + 1.05)
        continue
    side, step = ("p", (index - 1) // 2) if index % 2 else ("n", (index - 2) // 2)
    if step < SENSE["segments"] - 1:
        end = "top" if step % 2 == 0 else "bottom"
        far = x + 2 * pitch
        if side == "p":
            outer = length + 0.75 if end == "top" else -1.05
            box(sense, "m1", x + 0.02, ends[end], x + 0.48, outer + (0.3 if end == "top" else 0))
            box(sense, "m1", far + 0.02, ends[end], far + 0.48, outer + (0.3 if end == "top" else 0))
            box(sense, "m1", x + 0.02, outer, far + 0.48, outer + 0.3)
        else:
            via(sense, x + 0.25, ends[end], 1, 2)
            via(sense, far + 0.25, ends[end], 1, 2)
            box(sense, "m2", x + 0.25, ends[end] - 0.145, far + 0.25, ends[end] + 0.145)
    if step == 0:
        level = collector["senp" if side == "p" else "senn"]
        via(sense, x + 0.25, ends["bottom"], 1, 2)
        box(sense, "m2", x + 0.15, level, x + 0.35, ends["bottom"])
        via(sense, x + 0.25, level, 2, 4)
    if step == SENSE["segments"] - 1:
        via(sense, x + 0.25, ends["top"], 1, 2)
        box(sense, "m2", x + 0.15, ends["top"], x + 0.35, collector["sense"])
        via(sense, x + 0.25, collector["sense"], 2, 4)


# the array beside the stack above the cmn cap, the bypass caps over it, and Metal5 straps over those
y_array = y1 + CMN_CAP[1] + 3.6
y_caps = y_array + x_end + 3.0
straps = {net: y_caps + BYPASS[1] + 2.0 + 0.6 * index for index, net in enumerate(("senp", "senn", "sense", "vss"))}
x_array = RIGHT + beside(y_array - 2.0, straps["vss"]) + 3.0 + collector["sense"] + 0.2
top.insert(pya.DCellInstArray(sense.cell_index(), pya.DTrans(1, False, x_array, y_array)))
ends = {}
for net, level in collector.items():
    x = x_array - level
    box(top, "m4", x - 0.15, y_array + x_end - 0.5, x + 0.15, straps[net])
    via(top, x, straps[net], 4, 5)
    ends[net] = [x]

# bypass caps over the sense resistors
for x, net in ((x_array - 48.0, "senp"), (x_array - 30.0, "senn")):
    landing, tab = mim(x, y_caps, BYPASS, straps[net], straps["sense"], metal=5)
    ends[net].append(landing)
    ends["sense"].append(tab)
for net, level in straps.items():
    box(top, "m5", min(ends[net]) - 0.145, level - 0.15, max(ends[net]) + 0.145, level + 0.15)
    tracks.setdefault(net, []).append((min(ends[net]), level, "m5"))
    metal5.append(level)


# cmfb rows over the straps, the pair beside the slow pair and cmfb_n. Each row is lifted until its
# Metal5 runs keep their pitch to all others, as they all reach the spine side by side
def lift(built, y):
    while any(abs(y + level - other) < 0.6 for _, level in built["straps"] for other in metal5):
        y += 0.1
    return y


cmfb_n = row("cmfb_n", [unit("load_diode", SIZES["load_diode"][3], "a1", "a1", "vss"),
                   unit("cmc_sink", SIZES["cmc_sink"][3], "a1", "cmc", "vss"), 2.0,
                   dummy("slow_mirror", "vss", "left"),
                   unit("slow_mirror", SIZES["slow_mirror"][3], "b3", "b3", "vss"),
                   unit("slow_mirror", SIZES["slow_mirror"][3], "b3", "cmn", "vss"),
                   dummy("slow_mirror", "vss", "right")], "vss")
pair = row("cmfb_pair", [unit("pair_trip", SIZES["pair_trip"][3] // 2, "vtrip", "vss", "tail"),
                         unit("pair_sense", SIZES["pair_sense"][3], "sense", "a1", "tail"),
                         unit("pair_trip", SIZES["pair_trip"][3] // 2, "vtrip", "vss", "tail")], "tail")
slow = row("slow_pair", [dummy("slow_pair", "tails", "left"),
                         unit("slow_pair", SIZES["slow_pair"][3], "sense", "b3", "tails"),
                         unit("slow_pair", SIZES["slow_pair"][3], "vtrip", "cmn", "tails"),
                         dummy("slow_pair", "tails", "right")], "tails")
y_pair = straps["vss"] + 2.1
x = RIGHT + beside(y_pair - 2.0, y_pair + pair["height"]) + 4.5
place(pair, lift(pair, y_pair), x)
x += pair["width"] + 3.0
y = place(slow, lift(slow, y_pair), x)
place(cmfb_n, lift(cmfb_n, y), x)


# spine: one Metal4 line per net, joining its straps; nets that never overlap in height share a line
spans = {net: (min(level for _, level, _ in pieces), max(level for _, level, _ in pieces))
         for net, pieces in tracks.items() if len(pieces) > 1 or net in PORTS}
lines, column = [], {}
for net in sorted(spans, key=lambda net: spans[net][0]):
    free = [index for index, high in enumerate(lines) if high + 1.5 < spans[net][0]]
    column[net] = free[0] if free else len(lines)
    if not free:
        lines.append(0.0)
    lines[column[net]] = spans[net][1]
for net, (low, high) in spans.items():
    x = RIGHT - 2.0 - SPINE_PITCH * (column[net] + 1)
    for near, level, metal in tracks[net]:
        box(top, metal, x - 0.145, level - 0.15, near, level + 0.15)
        via(top, x, level, *((3, 4) if metal == "m3" else (4, 5)))
    box(top, "m4", x - 0.15, low - 0.145, x + 0.15, high + 0.5)
    if net in PORTS:
        top.shapes(draw.LAYER["m4_label"]).insert(pya.DText(net, pya.DTrans(x, low)))

levels = sorted(metal5)
assert all(upper - lower > 0.59 for lower, upper in zip(levels, levels[1:])), "Metal5 runs too close"

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/core.gds")
print(f"core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, stack {y_stack:.1f} um, spine {len(lines)} lines")
