# Drawing helpers shared by the leaf scripts: PCell placement, stacked vias and strapped rows of fingers
import pya

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
          "m1_label": (8, 25), "m3_label": (30, 25), "m4_label": (50, 25), "m5_label": (67, 25),
          "tm1_label": (126, 25), "tm2_label": (134, 25)}
layout = None
LAYER = {}
SIZES = {}
pcells = {}


def start(name, sizes=None):
    """A new layout with its top cell; `sizes` maps a size name to (kind, finger width, length, fingers)."""
    global layout
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    LAYER.update({key: layout.layer(*number) for key, number in LAYERS.items()})
    SIZES.update(sizes or {})
    return layout, layout.create_cell(name)


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(cell, x, y, lower, upper):
    """Stacked vias from metal `lower` to metal `upper`, TopMetal1 counted as metal 6. Inner pads of a
    stack stand alone, so they are drawn at 0.4 um to meet the minimum metal area."""
    for metal in range(lower, min(upper, 5) + 1):
        half = 0.2 if lower < metal < upper else 0.145
        if metal == 5 and upper == 6:
            half = 0.31
        box(cell, f"m{metal}", x - half, y - half, x + half, y + half)
    for metal in range(lower, min(upper, 5)):
        box(cell, f"via{metal}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if upper == 6:
        box(cell, "topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box(cell, "tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def pcell(cell, name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    device = pcells[key]
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(float(x), float(y))))
    return device


def boxes(device, layer, x=0.0, y=0.0):
    found = (s.dbbox().moved(x, y) for s in device.each_shape(layout.layer(*LAYERS[layer])))
    return sorted(found, key=lambda b: b.left)


def unit(size, fingers, gate, drain, source, tie=None):
    return {"size": size, "ng": fingers, "g": gate, "d": drain, "s": source, "tie": tie}


def dummy(size, rail, side):
    return unit(size, 1, rail, rail, rail, side)


# strapped row of fingers over its tap row

def row(name, units, rail, taps=("below",), gap=0.9, order=()):
    """Each unit is one PCell. Sources and drains on the rail drop to it in Metal1; the other
    terminals rise in Metal2 to one Metal3 strap per net above the row, the nets in `order` lowest.
    A float is extra space."""
    cell = layout.create_cell(name)
    kind = next(SIZES[one["size"]][0] for one in units if isinstance(one, dict))
    x, rises, tops, places = 1.5, [], [], []
    for one in units:
        if not isinstance(one, dict):
            x += one
            continue
        _, finger, length, _ = SIZES[one["size"]]
        places.append(x)
        device = pcell(cell, kind, x, 0.0, model=f"sg13_lv_{kind}", w=f"{round(finger * one['ng'], 4):g}u",
                       l=f"{length:g}u", ng=one["ng"])
        active = max(boxes(device, "activ"), key=lambda b: b.area())
        metal = [b for b in boxes(device, "m1") if b.height() > 0.5 * active.height()]
        # the PCell draws some stripes twice
        stripes = sorted({round(b.center().x, 3) + x for b in metal})
        gates = boxes(device, "poly")
        # a finger under 0.3 um keeps 0.3 um of diffusion under its contacts
        width = max(active.height(), max(b.top for b in metal))
        tops.append(width)

        # gate bar, wider than a short gate where it holds the contact
        left = min(gates[0].left, gates[0].center().x - 0.15) + x
        right = max(gates[-1].right, gates[-1].center().x + 0.15) + x
        box(cell, "poly", left, min(width + 0.14, min(g.top for g in gates) - 0.04), right, width + 0.54)
        for g in gates:
            centre = g.center().x + x
            box(cell, "cont", centre - 0.08, width + 0.26, centre + 0.08, width + 0.42)
        if one["tie"]:
            edge = x - 0.6 if one["tie"] == "left" else x + active.right + 0.6
            box(cell, "m1", min(left, edge), width + 0.195, max(right, edge), width + 0.485)
            box(cell, "m1", edge, -0.75, edge + (0.3 if one["tie"] == "left" else -0.3), width + 0.485)
        else:
            # gate via over a source on the rail, where no Metal2 rises, else just left of the unit
            spot = stripes[2] if one["s"] == rail and len(stripes) > 2 else x - 0.45
            box(cell, "m1", min(left, spot - 0.145), width + 0.195, max(right, spot + 0.145), width + 0.485)
            via(cell, spot, width + 0.34, 1, 2)
            rises.append((spot, width + 0.34, one["g"]))

        # source and drain straps
        for index, stripe in enumerate(stripes):
            net = one["s"] if index % 2 == 0 else one["d"]
            if net == rail:
                box(cell, "m1", stripe - 0.08, -0.75, stripe + 0.08, 0.1)
            else:
                via(cell, stripe, width - 0.25, 1, 2)
                rises.append((stripe, width - 0.25, net))
        x += active.right + gap
    end = x - gap + 1.5

    # tap rows, rail straps on Metal1 and Metal3
    tap = "ntap1" if kind == "pmos" else "ptap1"
    levels = [-1.6]
    if "above" in taps:
        levels.append(max(tops) + 1.1)
    for level in levels:
        pcell(cell, tap, 0.0, level, w=f"{end:g}u", l="1u")
        box(cell, "m1", 0.0, level + 0.08, end, level + 0.92)
        box(cell, "m3", 0.0, level + 0.25, end, level + 0.75)
        for spot in (0.5, end - 0.5):
            via(cell, spot, level + 0.5, 1, 3)
    if kind == "pmos":
        box(cell, "nwell", -0.31, -1.91, end + 0.31, levels[-1] + 1.31 if len(levels) > 1 else max(tops) + 0.31)

    # one strap per net
    straps = {}
    base = (levels[-1] + 1.0 if len(levels) > 1 else max(tops) + 0.54) + 0.8
    for net in list(order) + [net for _, _, net in rises]:
        if net not in straps:
            straps[net] = base + 0.6 * len(straps)
    for spot, y, net in rises:
        box(cell, "m2", spot - 0.1, y, spot + 0.1, straps[net])
        via(cell, spot, straps[net], 2, 3)
    for net, y in straps.items():
        box(cell, "m3", 0.0, y - 0.15, end, y + 0.15)
    height = max(straps.values(), default=base) + 0.5
    return {"cell": cell, "width": end, "height": height, "top": height, "bottom": -2.0, "rail": rail, "x": places,
            "straps": list(straps.items()) + [(rail, level + 0.5) for level in levels]}
