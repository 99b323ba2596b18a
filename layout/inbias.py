# inbias: pin resistors and pin capacitors drawn with IHP's PCells, written to build/gds/inbias.gds
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, pcell, via  # noqa: E402
import draw  # noqa: E402

CAP = 57.74
CAP_GAP = 3.0
CENTRE_GAP = 16.0
RESISTOR = (2.0, 15.4)
RESISTOR_PITCH = 3.2
CAPS = ["inp", "inn", "inn", "inp"]

layout, top = draw.start("inbias")


# capacitors in ABBA, the resistors in the centre gap
lefts = []
x = 0.0
for index in range(len(CAPS)):
    pcell(top, "cmim", x, 0.0, w=f"{CAP:g}u", l=f"{CAP:g}u")
    lefts.append(x)
    x += CAP + (CENTRE_GAP if index == 1 else CAP_GAP)
centre = lefts[1] + CAP + CENTRE_GAP / 2
plates = {net: [left for left, name in zip(lefts, CAPS) if name == net] for net in ("inp", "inn")}

# bottom plates joined on Metal5
box(top, "m5", lefts[0] + CAP, 0.0, lefts[1], CAP)
box(top, "m5", lefts[2] + CAP, 0.0, lefts[3], CAP)

# resistors with their pin ends up, xrp left of the centre and xrn right of it, a dummy at each side
bottom = CAP / 2 - RESISTOR[1] / 2
head = bottom + RESISTOR[1] + 0.28
bodies = [centre + RESISTOR_PITCH * (index - 1.5) for index in range(4)]
for spot in bodies:
    pcell(top, "rppd", spot - RESISTOR[0] / 2, bottom, w=f"{RESISTOR[0]:g}u", l=f"{RESISTOR[1]:g}u", b="0")

# substrate tap under the resistors, to the bottom plates through the centre band
tap = bottom - 3.0
tap_left, tap_right = centre - 7.0, centre + 7.0
pcell(top, "ptap1", tap_left, tap, w=f"{tap_right - tap_left:g}u", l="1u")
box(top, "m1", tap_left, tap + 0.08, tap_right, tap + 0.92)
box(top, "m5", lefts[1] + CAP, tap - 5.0, lefts[2], tap + 1.5)
for spot in (tap_left + 0.5, tap_right - 0.5):
    via(top, spot, tap + 0.5, 1, 5)
for spot in bodies:
    box(top, "m1", spot - 0.98, tap + 0.5, spot + 0.98, bottom - 0.13)

# dummy top ends down to the tap
for spot, out in ((bodies[0], bodies[0] - 1.9), (bodies[-1], bodies[-1] + 1.6)):
    box(top, "m1", min(spot, out), head - 0.15, max(spot, out + 0.3), head + 0.15)
    box(top, "m1", out, tap + 0.5, out + 0.3, head + 0.15)

# inn, xrn up to a TopMetal1 bridge between the middle plates
via(top, bodies[2], head, 1, 6)
box(top, "tm1", plates["inn"][0] + CAP - 1.0, head - 1.0, plates["inn"][1] + 1.0, head + 1.0)

# inp, xrp down in Metal4 to a TopMetal1 strap below the row, with a tab up to each outer plate
strap = -4.0
via(top, bodies[1], head, 1, 4)
box(top, "m4", bodies[1] - 0.15, strap, bodies[1] + 0.15, head)
via(top, bodies[1], strap, 4, 6)
box(top, "tm1", plates["inp"][0] + CAP / 2 - 2.0, strap - 1.0, plates["inp"][1] + CAP / 2 + 2.0, strap + 1.0)
for left in plates["inp"]:
    box(top, "tm1", left + CAP / 2 - 2.0, strap, left + CAP / 2 + 2.0, 1.0)

# ports
top.shapes(draw.LAYER["tm1_label"]).insert(pya.DText("inp", pya.DTrans(lefts[0] + CAP / 2, strap)))
top.shapes(draw.LAYER["tm1_label"]).insert(pya.DText("inn", pya.DTrans(centre, head)))
top.shapes(draw.LAYER["m1_label"]).insert(pya.DText("vss", pya.DTrans(centre, tap + 0.5)))

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/inbias.gds")
print(f"inbias: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
