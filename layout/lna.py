# lna: the four drawn leaves placed and strapped into one macro, written to build/gds/lna.gds and build/lef/lna.lef
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, via  # noqa: E402
import draw  # noqa: E402

PORTS = "inp inn outp outn blank iref vdd vss gp gn vbhead vbpc vbtail vddblank".split()
# trunk order in the channel under the leaves, bottom up
TRUNKS = "inp inn vss blank gp gn outp outn vdd vbhead vbpc vbtail iref vddblank".split()
TRUNK_BASE, TRUNK_PITCH = 66.0, 4.5
DROP_PITCH = 3.8
FANOUT = 1.2  # depth step of the fbnet ports' jogs under the leaf
PIN = 4.0  # length of a pin at the trunk's end
JOG = 1.8  # Metal4 step down from a port's stub to its stack
CORE_NETS = {"senp": "outp", "senn": "outn"}
FBNET_NETS = {"vdd": "vddblank"}  # the blank buffer's supply, which power-down cuts

layout, top = draw.start("lna")
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell


def leaf(name, x, y):
    """Reads a leaf's GDS, places it at (x, y) and returns its box and its port labels in the macro."""
    before = {cell.cell_index() for cell in layout.each_cell()}
    layout.read(f"build/gds/{name}.gds", options)
    cell = next(c for c in layout.each_cell() if c.name == name and c.cell_index() not in before)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    ports = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                spot = shape.dtext.trans.disp
                ports[shape.text_string] = (spot.x + x, spot.y + y, info.layer)
    return cell, cell.dbbox().moved(x, y), ports


def metal_at(cell, x, y, at):
    """Which of Metal3 and Metal5 carries the leaf's own track at a port label."""
    probe = pya.Region(pya.DBox(x - at[0] - 0.01, y - at[1] - 0.01, x - at[0] + 0.01, y - at[1] + 0.01).to_itype(layout.dbu))
    for metal, number in ((3, 30), (5, 67)):
        shapes = pya.Region(cell.begin_shapes_rec(layout.find_layer(number, 0)))
        if not shapes.interacting(probe).is_empty():
            return metal
    raise AssertionError(f"no Metal3 or Metal5 track at ({x:.2f}, {y:.2f})")


# placement: pin bias at the bottom, the trunk channel over it, then the feedback network, core and bias in a row
inbias, inbias_box, inbias_ports = leaf("inbias", 0.0, 0.0)
row_bottom = TRUNK_BASE + TRUNK_PITCH * len(TRUNKS) + 16.0
fbnet, fbnet_box, fbnet_ports = leaf("fbnet", 0.0, row_bottom - 0.98)
core_gap = 6.0 + DROP_PITCH * 11  # one column for each of the core's eleven ports
core, core_box, core_ports = leaf("core", fbnet_box.right + core_gap - 10.65, row_bottom + 1.63)
bias_gap = 6.0 + DROP_PITCH * 6
bias, bias_box, bias_ports = leaf("bias", core_box.right + bias_gap - 2.85, row_bottom + 1.63)
trunk_y = {net: TRUNK_BASE + TRUNK_PITCH * index for index, net in enumerate(TRUNKS)}
drops = {}  # net: [x of each drop onto its trunk]


def drop(net, x, y):
    """TopMetal1 from (x, y) down to the net's trunk, with a TopVia2 onto it."""
    low = trunk_y[net]
    box(top, "tm1", x - 0.95, low - 0.95, x + 0.95, y + 0.82)
    box(top, "topvia2", x - 0.45, low - 0.45, x + 0.45, low + 0.45)
    box(top, "tm2", x - 1.0, low - 1.0, x + 1.0, low + 1.0)
    drops.setdefault(net, []).append(x)


# feedback network: each port's spine line down under the leaf, a Metal5 jog out to its own column, up to TopMetal1
order = sorted((p for p in fbnet_ports if FBNET_NETS.get(p, p) in TRUNKS), key=lambda p: fbnet_ports[p][0])
for index, net in enumerate(order):
    x, y, _ = fbnet_ports[net]
    depth = fbnet_box.bottom - 3.0 - FANOUT * index
    column = fbnet_box.right - 60.0 + DROP_PITCH * index
    box(top, "m4", x - 0.15, depth - 0.145, x + 0.15, y)
    via(top, x, depth, 4, 5)
    box(top, "m5", min(x, column) - 0.145, depth - 0.15, max(x, column) + 0.145, depth + 0.15)
    via(top, column, depth, 5, 6)
    drop(FBNET_NETS.get(net, net), column, depth)

# core and bias: each port's track out to the left of the leaf on its own metal, up to TopMetal1
for cell, cell_box, ports, origin in ((core, core_box, core_ports, (core_box.left - 10.65, core_box.bottom + 1.63)),
                                      (bias, bias_box, bias_ports, (bias_box.left - 2.85, bias_box.bottom + 1.63))):
    named = sorted(ports, key=lambda p: ports[p][1])
    for index, name in enumerate(named):
        x, y, _ = ports[name]
        metal = metal_at(cell, x, y, origin)
        column = cell_box.left - 3.0 - DROP_PITCH * (len(named) - 1 - index)
        box(top, f"m{metal}", column - 0.145, y - 0.15, x, y + 0.15)
        # down in Metal4 before climbing, so the stack's wide pads clear the next track's stub
        via(top, column, y, min(metal, 4), max(metal, 4))
        box(top, "m4", column - 0.15, y - JOG - 0.145, column + 0.15, y + 0.145)
        via(top, column, y - JOG, 4, 6)
        drop(CORE_NETS.get(name, name), column, y - JOG)

# pin bias: TopVia2 on its TopMetal1 ports (vss from its Metal5 band), TopMetal2 up over the leaf, TopMetal1 on
inbias_spots = {"inp": inbias_ports["inp"][:2], "inn": inbias_ports["inn"][:2],
                "vss": (inbias_ports["vss"][0] + 4.5, inbias_ports["vss"][1] - 3.5)}
for net, (x, y) in inbias_spots.items():
    if net == "vss":
        box(top, "topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box(top, "tm1", x - 0.95, y - 0.95, x + 0.95, y + 0.95)
    box(top, "topvia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    climb = inbias_box.top + 3.0
    box(top, "tm2", x - 1.0, y - 1.0, x + 1.0, climb + 1.0)
    box(top, "topvia2", x - 0.45, climb - 0.45, x + 0.45, climb + 0.45)
    low = trunk_y[net]
    box(top, "tm1", x - 0.95, climb - 0.95, x + 0.95, low + 0.95)
    box(top, "topvia2", x - 0.45, low - 0.45, x + 0.45, low + 0.45)
    box(top, "tm2", x - 1.0, low - 1.0, x + 1.0, low + 1.0)
    drops.setdefault(net, []).append(x)

# trunks, the ports' out to the macro's left edge
edge = min(inbias_box.left, fbnet_box.left) - 1.0
pins, covered = {}, []
for net, xs in drops.items():
    y = trunk_y[net]
    left = edge if net in PORTS else min(xs) - 1.0
    box(top, "tm2", left, y - 1.0, max(xs) + 1.0, y + 1.0)
    if net in PORTS:
        pins[net] = pya.DBox(left, y - 1.0, left + PIN, y + 1.0)
        top.shapes(draw.LAYER["tm2_label"]).insert(pya.DText(net, pya.DTrans(left + PIN / 2, y)))
assert set(pins) == set(PORTS), f"ports without a trunk: {set(PORTS) - set(pins)}"

# origin at the lower left corner
frame = top.dbbox()
top.transform(pya.DTrans(-frame.left, -frame.bottom))
for net in pins:
    pins[net] = pins[net].moved(-frame.left, -frame.bottom)
width, height = frame.width(), frame.height()

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/lna.gds")

# LEF abstract: the pins on TopMetal2, everything else under obstructions
tm2 = pya.Region(top.begin_shapes_rec(draw.LAYER["tm2"])).merged()
blocked = tm2 - pya.Region([pin.to_itype(layout.dbu) for pin in pins.values()])
lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "", "MACRO lna",
         "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;"]
for net in PORTS:
    pin = pins[net]
    use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "SIGNAL")
    direction = "OUTPUT" if net in ("outp", "outn") else "INOUT" if net in ("vdd", "vss") else "INPUT"
    lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
              "      LAYER TopMetal2 ;",
              f"        RECT {pin.left:.3f} {pin.bottom:.3f} {pin.right:.3f} {pin.top:.3f} ;",
              "    END", f"  END {net}"]
lines += ["  OBS"]
for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
    lines += [f"    LAYER {name} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
lines += ["    LAYER TopMetal2 ;"]
for part in blocked.decompose_trapezoids_to_region().each():
    piece = part.bbox().to_dtype(layout.dbu)
    lines += [f"      RECT {piece.left:.3f} {piece.bottom:.3f} {piece.right:.3f} {piece.top:.3f} ;"]
lines += ["  END", "END lna", "", "END LIBRARY", ""]
os.makedirs("build/lef", exist_ok=True)
with open("build/lef/lna.lef", "w") as lef:
    lef.write("\n".join(lines))
print(f"lna: {width:.1f} x {height:.1f} um, {len(drops)} trunks")
