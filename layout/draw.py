"""Drawing primitives shared by the layout scripts of pomflashdriver's cells.

Each script draws one cell: start() makes its top cell, and the functions below draw boxes, via
arrays, stacks, tracks and risers, pins on metal, and the kit's PCells (SG13_dev) into it.
finish() puts vias wherever a Metal4 riser crosses a Metal3 or Metal5 track of its own net, and
writes the GDS. While mirror_at is set, box, track, riser and place reflect x about that line.
"""

import os

import klayout.db as db

# LAYERS
ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
DUMMY_FINGERS = 2

ly = db.Layout()
ly.technology_name = "sg13g2"
top = None
tracks = []  # (net, level, box) of horizontal metal that risers may land on
risers = []  # (net, box) on Metal4
mirror_at = None


def start(name):
    global top
    top = ly.create_cell(name)
    return top


def grid(value):
    return round(value / 0.005) * 0.005


def reflected(x1, x2):
    if mirror_at is None:
        return x1, x2
    return 2 * mirror_at - x2, 2 * mirror_at - x1


def box(layer, x1, y1, x2, y2):
    x1, x2 = reflected(x1, x2)
    top.shapes(ly.layer(*layer)).insert(db.DBox(grid(x1), grid(y1), grid(x2), grid(y2)))


def um(value):
    return f"{value:g}u"


def vias(level, x1, y1, x2, y2):
    """Fill a box with cuts of one via level; the box must already hold the enclosures."""
    size, space = (0.42, 0.42) if level == 5 else (0.19, 0.22)
    pitch_x, pitch_y = size + space, size + (space if level == 5 else 0.29)
    nx = max(1, int((x2 - x1 - size) / pitch_x + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch_y + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch_x - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch_y - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = grid(x0 + i * pitch_x), grid(y0 + j * pitch_y)
            box(VIA[level], x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    for level in range(low, high + 1):
        box(METAL[level], x1, y1, x2, y2)
    for level in range(low, high):
        inset = 0.42 if level == 5 else 0.05
        vias(level, x1 + inset, y1 + inset, x2 - inset, y2 - inset)


def track(net, level, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    box(METAL[level], x1, y1, x2, y2)
    x1, x2 = reflected(x1, x2)
    tracks.append((net, level, db.DBox(x1, y1, x2, y2)))


def riser(net, x, y1, y2, width=0.8):
    box(METAL[4], x - width / 2, y1, x + width / 2, y2)
    x1, x2 = reflected(x - width / 2, x + width / 2)
    risers.append((net, db.DBox(x1, y1, x2, y2)))


def pin(net, level, x1, y1, x2, y2):
    layer = METAL[level][0]
    x1, x2 = reflected(x1, x2)
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    top.shapes(ly.layer(layer, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(ly.layer(layer, 25)).insert(db.DText(net, grid((x1 + x2) / 2), grid((y1 + y2) / 2)))


def place(name, params, x, y, rotation=0):
    cell = ly.create_cell(name, "SG13_dev", params)
    trans = db.DCplxTrans(1, rotation, False, x, y)
    if mirror_at is not None:
        trans = db.DCplxTrans(1, 180, True, 2 * mirror_at, 0) * trans
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell


def shapes_of(cell, layer, x=0, y=0):
    region = db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()
    moved = db.DTrans(x, y)
    found = [moved * polygon.bbox().to_dtype(ly.dbu) for polygon in region.each()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def tap(kind, x1, x2, y, height, net, track_x1=None):
    """A tap strip, Metal2 over its Metal1 and a Metal3 track over both; returns its Metal1."""
    cell = place(kind, {"w": um(grid(x2 - x1)), "l": um(height)}, x1, y)
    metal = shapes_of(cell, METAL[1], x1, y)[0]
    box(METAL[2], metal.left, metal.bottom, metal.right, metal.top)
    step = 2.0
    n = int((metal.width() - 0.4) / step)
    for i in range(n + 1):
        c = metal.left + 0.2 + i * step
        vias(1, c - 0.095, metal.bottom + 0.035, c + 0.095, metal.top - 0.035)
        vias(2, c - 0.095, metal.bottom + 0.035, c + 0.095, metal.top - 0.035)
    track(net, 3, x1 if track_x1 is None else track_x1, metal.bottom - 0.1, x2, metal.top + 0.1)
    return metal


# TRANSISTOR ROWS
# Metal3 tracks run over the fingers, one per source or drain net, and every strip reaches
# its own track through Metal2. The tracks split the finger evenly unless rails gives their
# edges. The gates are joined by a poly bar below the active area,
# with the gate tracks and the tap under it.

def mos_row(kind, length, finger, units, x0, y0, over, under, tap_net, span, spans=None, rails=None):
    pmos = kind == "pmos"
    spans = spans or {}
    pitch = finger / len(over)
    rails = rails or [(k * pitch + 0.15, (k + 1) * pitch - 0.15) for k in range(len(over))]
    over_y = [(y0 + y1, y0 + y2) for y1, y2 in rails]
    under_y = [y0 - 0.95 - 0.9 * k for k in range(len(under))]
    tap_y = y0 - 0.95 - 0.9 * (len(under) - 1) - 0.25 - 0.45 - (1.0 if pmos else 0.6)
    x = x0
    for fingers, source, drain, gate in units:
        cell = place(kind, {"w": um(fingers * finger), "l": um(length), "ng": str(fingers)}, x, y0)
        strips = [s for s in shapes_of(cell, METAL[1], x, y0) if s.height() > finger / 2]
        gates = shapes_of(cell, POLY, x, y0)
        active = shapes_of(cell, ACTIV, x, y0)[0]
        centres = [g.center().x for g in gates]

        # gate bar
        for g in gates:
            box(POLY, g.left, y0 - 0.61, g.right, y0)
        box(POLY, centres[0] - 0.15, y0 - 0.61, centres[-1] + 0.15, y0 - 0.25)
        for c in centres:
            box(CONT, c - 0.08, y0 - 0.51, c + 0.08, y0 - 0.35)
        left, right = centres[0] - 0.15, centres[-1] + 0.15
        if len(gates) == 1:  # a lone gate's bar spans its poly, for the least Metal1 area
            left, right = min(left, gates[0].left), max(right, gates[0].right)
        if source is None:
            left, right = strips[0].left, strips[-1].right
        wide = 0.2 if len(gates) == 1 else 0  # a lone short gate's Metal1 bar 0.4 um, for Metal1's least area
        box(METAL[1], min(left, centres[0] - wide), y0 - 0.56, max(right, centres[0] + wide), y0 - 0.30)

        if source is None:
            # dummy: gate, source and drain joined and taken to the tap
            for s in strips:
                box(METAL[1], s.left, y0 - 0.30, s.right, y0)
            box(METAL[1], strips[0].left, tap_y + 0.2, strips[0].left + 0.3, y0 - 0.30)
            x = active.right + 0.6
            continue

        box(METAL[2], left, y0 - 0.56, right, y0 - 0.30)
        for c in centres:
            vias(1, c - 0.095, y0 - 0.525, c + 0.095, y0 - 0.335)
        k = under.index(gate)
        for c in centres[::2]:
            box(METAL[2], c - 0.15, under_y[k] - 0.25, c + 0.15, y0 - 0.30)
            vias(2, c - 0.095, under_y[k] - 0.095, c + 0.095, under_y[k] + 0.095)

        # Metal2 only under the strip's own track, to keep the drains light
        for i, s in enumerate(strips):
            net = source if i % 2 == 0 else drain
            c = s.center().x
            y1, y2 = over_y[over.index(net)]
            box(METAL[1], c - 0.105, y1, c + 0.105, y2)
            box(METAL[2], c - 0.105, y1, c + 0.105, y2)
            vias(1, c - 0.095, y1 + 0.05, c + 0.095, y2 - 0.05)
            vias(2, c - 0.095, y1 + 0.05, c + 0.095, y2 - 0.05)
        x = active.right + 0.6

    for k, net in enumerate(over):
        x1, x2 = spans.get(net, span)
        track(net, 3, x1, over_y[k][0], x2, over_y[k][1])
    for k, net in enumerate(under):
        x1, x2 = spans.get(net, span)
        track(net, 3, x1, under_y[k] - 0.25, x2, under_y[k] + 0.25)

    tap("ntap1" if pmos else "ptap1", span[0], span[1], tap_y, 1.0 if pmos else 0.6, tap_net)
    if pmos:
        box(PSD, x0 - 0.18, y0 - 0.3, x - 0.6 + 0.18, y0 + finger + 0.3)
        box(NWELL, min(x0, span[0]) - 0.31, tap_y - 0.31, max(x, span[1]) + 0.31, y0 + finger + 0.31)
    return {"right": x - 0.6, "bottom": tap_y - (0.31 if pmos else 0.03), "top": y0 + finger + (0.31 if pmos else 0)}


def interdigitated(per_side, fingers, a, b, swap=False):
    """ABBA order for per_side units on each side, with a dummy at both ends."""
    order = []
    for i in range(2 * per_side):
        first = (i % 4) in (0, 3)
        order.append(a if first != swap else b)
    dummy = (DUMMY_FINGERS, None, None, None)
    return [dummy] + [(fingers,) + unit for unit in order] + [dummy]


def row_width(kind, length, finger, units):
    width = 0
    for fingers, *_ in units:
        cell = ly.create_cell(kind, "SG13_dev", {"w": um(fingers * finger), "l": um(length), "ng": str(fingers)})
        width += shapes_of(cell, ACTIV)[0].width() + 0.6
    return width - 0.6



def turned(cell, layer, x, y):
    """Shapes of a cell placed turned by 90 degrees at (x, y), as placed without the mirror."""
    trans = db.DCplxTrans(1, 90, False, x, y)
    # rounded, so that shapes level in the cell stay level after the turn and sort by x
    return sorted((trans * b for b in shapes_of(cell, layer)), key=lambda b: (round(b.bottom, 3), b.left))



def finish(path):
    """Vias wherever a riser crosses a Metal3 or Metal5 track of its own net, then the GDS."""
    for net, rbox in risers:
        for other, level, tbox in tracks:
            if other != net or level not in (3, 5):
                continue
            both = rbox & tbox
            if both.empty() or both.width() < 0.3 or both.height() < 0.3:
                continue
            vias(3 if level == 3 else 4, both.left + 0.05, both.bottom + 0.05, both.right - 0.05, both.top - 0.05)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path)
