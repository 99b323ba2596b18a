# bias: mirrors, Widlar head leg and PMOS diodes drawn with IHP's PCells, written to build/gds/bias.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, dummy, pcell, row, unit, via  # noqa: E402
import draw  # noqa: E402

# Device sizes: kind, finger width (um), length (um), fingers
SIZES = {
    "floor": ("nmos", 2.0, 4.0, 1),
    "cascode": ("nmos", 4.0, 0.5, 1),
    "widlar_a": ("nmos", 5.5, 1.0, 1),
    "widlar_b": ("nmos", 10.0, 1.0, 22),
    "tail": ("pmos", 15.0, 0.5, 4),
    "leg": ("pmos", 15.0, 0.5, 1),
    "head": ("pmos", 29.6, 0.5, 1),
    "cascode_gate": ("pmos", 3.0, 2.0, 1),
}
LEG = {"rppd": (0.5, 12.0), "rhigh": (0.5, 3.0), "pitch": 2.0}

PORTS = "iref vbhead vbpc vbtail vdd vss".split()
RIGHT = 8.0
SPINE_PITCH = 0.6

layout, top = draw.start("bias", SIZES)
tracks = {}  # net: [(x of the end nearest the spine, y)] of its Metal3 straps in the top cell


def place(built, y):
    top.insert(pya.DCellInstArray(built["cell"].cell_index(), pya.DTrans(RIGHT, y)))
    for net, level in built["straps"]:
        tracks.setdefault(net, []).append((RIGHT, y + level))
    return y + built["height"] - built["bottom"] + 2.0


# reference stack between its two copies, each stack floor then cascode. The end dummies take the
# size that a unit's neighbour has inside the row, so the left one is a cascode and the right one a floor
mirror = row("mirror", [
    dummy("cascode", "vss", "left"),
    unit("floor", 1, "iref", "s2", "vss"), unit("cascode", 1, "iref", "vbtail", "s2"),
    unit("floor", 1, "iref", "sr", "vss"), unit("cascode", 1, "iref", "iref", "sr"),
    unit("floor", 1, "iref", "s3", "vss"), unit("cascode", 1, "iref", "vbpc", "s3"),
    dummy("floor", "vss", "right"),
], "vss")

# Widlar pair: xmwa between the two halves of xmwb
widlar_half = SIZES["widlar_b"][3] // 2
widlar = row("widlar", [
    dummy("widlar_b", "vss", "left"),
    unit("widlar_b", widlar_half, "va", "vbhead", "sw"), unit("widlar_a", 1, "va", "va", "vss"),
    unit("widlar_b", widlar_half, "va", "vbhead", "sw"),
    dummy("widlar_b", "vss", "right"),
], "vss")

# PMOS diodes, xpw between the halves of xpt, then xph and xpc. Taps above and below, because the
# 29.6 um finger needs a well tie at each end (LU.a)
tail_half = SIZES["tail"][3] // 2
diodes = row("diodes", [
    dummy("tail", "vdd", "left"),
    unit("tail", tail_half, "vbtail", "vbtail", "vdd"), unit("leg", 1, "vbtail", "va", "vdd"),
    unit("tail", tail_half, "vbtail", "vbtail", "vdd"),
    dummy("tail", "vdd", "right"), 1.0,
    unit("head", 1, "vbhead", "vbhead", "vdd"), 1.0,
    unit("cascode_gate", 1, "vbpc", "vbpc", "vdd"),
], "vdd", taps=("below", "above"))

y_widlar = place(mirror, 0.0)
place(diodes, place(widlar, y_widlar))


# Widlar resistors beside their row, rppd from sw down to sw2 and rhigh from sw2 down to vss
x_leg = RIGHT + widlar["width"] + 2.0
rhigh_x, rppd_x = x_leg, x_leg + LEG["pitch"]
y_leg = y_widlar + 0.4
pcell(top, "rhigh", rhigh_x, y_leg, w=f"{LEG['rhigh'][0]:g}u", l=f"{LEG['rhigh'][1]:g}u", b="0")
pcell(top, "rppd", rppd_x, y_leg, w=f"{LEG['rppd'][0]:g}u", l=f"{LEG['rppd'][1]:g}u", b="0")
tap = y_widlar - 1.6
pcell(top, "ptap1", x_leg - 1.0, tap, w="4.5u", l="1u")
box(top, "m1", x_leg - 1.0, tap + 0.08, x_leg + 3.5, tap + 0.92)

# sw2 between the bodies, vss end to the tap
low, high = y_leg - 0.43, y_leg + LEG["rhigh"][1] + 0.41
box(top, "m1", rppd_x + 0.02, low, rppd_x + 0.48, low + 0.3)
box(top, "m1", x_leg + 1.1, low, rppd_x + 0.48, low + 0.3)
box(top, "m1", x_leg + 1.1, low, x_leg + 1.4, high)
box(top, "m1", rhigh_x + 0.02, high - 0.26, x_leg + 1.4, high)
box(top, "m1", rhigh_x + 0.02, tap + 0.5, rhigh_x + 0.48, y_leg - 0.15)

# sw and vss straps of the row run on to the resistors
sw_level = y_widlar + dict(widlar["straps"])["sw"]
rail_level = y_widlar + dict(widlar["straps"])["vss"]
head_end = y_leg + LEG["rppd"][1] + 0.28
via(top, rppd_x + 0.25, head_end, 1, 3)
box(top, "m3", RIGHT + widlar["width"] - 0.5, sw_level - 0.15, rppd_x + 0.4, sw_level + 0.15)
box(top, "m3", rppd_x + 0.1, min(head_end, sw_level) - 0.15, rppd_x + 0.4, max(head_end, sw_level) + 0.15)
box(top, "m3", RIGHT + widlar["width"] - 0.5, rail_level - 0.25, x_leg + 3.0, rail_level + 0.25)
via(top, x_leg + 3.0, tap + 0.5, 1, 3)


# spine of one Metal4 line per net, joining its straps. Nets that never overlap in height share a line
spans = {net: (min(level for _, level in pieces), max(level for _, level in pieces))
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
    for near, level in tracks[net]:
        box(top, "m3", x - 0.145, level - 0.15, near, level + 0.15)
        via(top, x, level, 3, 4)
    box(top, "m4", x - 0.15, low - 0.145, x + 0.15, high + 0.5)
    if net in PORTS:
        top.shapes(draw.LAYER["m4_label"]).insert(pya.DText(net, pya.DTrans(x, low)))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/bias.gds")
print(f"bias: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, spine {len(lines)} lines")
