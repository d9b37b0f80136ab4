import os

import klayout.db as db

# DEVICE SIZES
# Keep these equal to cells/pfd_core.sp. Widths are totals, fingers are gates per device,
# units split one side of a matched pair into pieces for the interdigitated rows.
PAIR_W, PAIR_L, PAIR_FINGERS, PAIR_UNITS = 300, 0.13, 60, 6
TAIL_W, TAIL_L, TAIL_FINGERS, TAIL_UNITS, TAIL_ROWS = 1500, 1.0, 300, 12, 4
INJ_W, INJ_L, INJ_FINGERS, INJ_UNITS = 160, 0.4, 32, 4
EA_W, EA_L, EA_FINGERS, EA_UNITS = 16, 0.5, 4, 2
EA_TAIL_W, EA_TAIL_L, EA_TAIL_FINGERS = 50, 1.0, 10
MIRROR_W, MIRROR_L, MIRROR_FINGERS, MIRROR_UNITS = 24, 1.0, 4, 2
LOAD_W, LOAD_L = 4, 4.4
CC_W, CC_L = 56, 56
UNIT_R_W, UNIT_R_L = 1, 9
UNIT_SW_W, UNIT_SW_L = 4, 0.13
UNIT_C_W, UNIT_C_L = 4.0, 4.0
GROUPS = [("vdd", 10), ("g0", 1), ("g1", 2), ("g2", 4), ("g3", 8), ("g4", 17)]  # switch gate, units

DUMMY_FINGERS = 2
OUTPUT = "build/layout/pfd_core.gds"

# LAYERS
ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

ly = db.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("pfd_core")
tracks = []  # (net, level, box) of horizontal metal that risers may land on
risers = []  # (net, box) on Metal4


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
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
    tracks.append((net, level, db.DBox(x1, y1, x2, y2)))


def riser(net, x, y1, y2, width=0.8):
    box(METAL[4], x - width / 2, y1, x + width / 2, y2)
    risers.append((net, db.DBox(x - width / 2, y1, x + width / 2, y2)))


def pin(net, level, x1, y1, x2, y2):
    layer = METAL[level][0]
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    top.shapes(ly.layer(layer, 2)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(ly.layer(layer, 25)).insert(db.DText(net, grid((x1 + x2) / 2), grid((y1 + y2) / 2)))


def place(name, params, x, y, rotation=0):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
    return cell


def shapes_of(cell, layer, x=0, y=0):
    region = db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()
    moved = db.DTrans(x, y)
    found = [moved * polygon.bbox().to_dtype(ly.dbu) for polygon in region.each()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


# TRANSISTOR ROWS
# Metal3 tracks run over the fingers, one per source or drain net, and every strip reaches
# its own track through Metal2. The tracks split the finger evenly unless rails gives their
# edges. The gates are joined by a poly bar below the active area,
# with the gate tracks and the tap under it.

def mos_row(kind, length, finger, units, x0, y0, over, under, tap, span, spans=None, rails=None):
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
        if source is None:
            left, right = strips[0].left, strips[-1].right
        box(METAL[1], left, y0 - 0.56, right, y0 - 0.30)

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
        track(net, 3, span[0], under_y[k] - 0.25, span[1], under_y[k] + 0.25)

    # tap strip
    height = 1.0 if pmos else 0.6
    cell = place("ntap1" if pmos else "ptap1", {"w": um(grid(span[1] - span[0])), "l": um(height)}, span[0], tap_y)
    metal = shapes_of(cell, METAL[1], span[0], tap_y)[0]
    box(METAL[2], metal.left, metal.bottom, metal.right, metal.top)
    step = 2.0
    n = int((metal.width() - 0.4) / step)
    for i in range(n + 1):
        c = metal.left + 0.2 + i * step
        vias(1, c - 0.095, metal.bottom + 0.035, c + 0.095, metal.top - 0.035)
        vias(2, c - 0.095, metal.bottom + 0.035, c + 0.095, metal.top - 0.035)
    track(tap, 3, span[0], metal.bottom - 0.1, span[1], metal.top + 0.1)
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


# DEGENERATION ARRAY
# One column per unit: the s2 cap strip at the bottom, rppd b, the switch and its gate tracks,
# rppd a, and the s1 cap strip at the top, mirrored about the switch row. The Metal5 strips
# are the bottom plates of every cap and carry s1 and s2.

def degeneration(x0, y0):
    left, middle = [], []
    for k, (_, n) in enumerate(GROUPS):
        left += [k] * (n // 2)
        middle += [k] * (n % 2)
    order = [None] + left + middle + left[::-1] + [None]

    pitch = grid(max(UNIT_C_W + 1.8, UNIT_SW_W + 1.0, UNIT_R_W + 4.0))  # TopMetal1 space between cap plates
    mim_x = grid((pitch - UNIT_C_W) / 2)
    strip = UNIT_C_L + 1.2
    line_x = grid(mim_x + UNIT_C_W + 0.5)         # rppd Metal2 lines, in the gap between caps
    rppd_x = grid(line_x - UNIT_R_W / 2)
    s_x, d_x = 0.8 + 0.45 * UNIT_SW_W, 0.8 + 0.65 * UNIT_SW_W  # switch source and drain lines
    island_x = 1.75                               # cap Metal4 line
    body = strip + 1.2                            # rppd b body starts here
    lanes = len(GROUPS)
    tap_y = body + UNIT_R_L + 1.0
    switch_top = tap_y + 0.6 + 0.5 + 0.81
    middle_y = switch_top - 0.405
    height = 2 * middle_y
    width = len(order) * pitch

    def lane(k, upper):
        y = y0 + body + 0.8 + 0.9 * k
        return y0 + height - (y - y0) if upper else y

    def gate_lane(k):
        return y0 + middle_y + (k - (lanes - 1) / 2) * 0.9

    # strips and tracks
    for upper, net in ((False, "s2"), (True, "s1")):
        y1, y2 = (y0 + height - strip, y0 + height) if upper else (y0, y0 + strip)
        box(METAL[5], x0 - 5, y1, x0 + width + 5, y2)
        tracks.append((net, 5, db.DBox(x0 - 5, y1, x0 + width + 5, y2)))
    for k, (gate, n) in enumerate(GROUPS):
        columns = [i for i, g in enumerate(order) if g == k]
        x1, x2 = x0 + columns[0] * pitch + 0.2, x0 + (columns[-1] + 1) * pitch + 0.3
        for upper in (False, True):
            track(f"d{k}{'a' if upper else 'b'}", 3, x1, lane(k, upper) - 0.25, x2, lane(k, upper) + 0.25)
        y = gate_lane(k)
        track(gate, 3, x0 - 8, y - 0.25, x0 + width + 8, y + 0.25)
        if gate != "vdd":
            pin(gate, 3, x0 - 8, y - 0.25, x0 - 7, y + 0.25)

    # substrate tap under the switches, taken to vss risers beyond the lanes
    tap = place("ptap1", {"w": um(width + 22), "l": "0.6u"}, x0 - 11, y0 + tap_y)
    tap_metal = shapes_of(tap, METAL[1], x0 - 11, y0 + tap_y)[0]
    for end in (x0 - 10, x0 + width + 9):
        stack(end, tap_metal.bottom, end + 1, tap_metal.top, 1, 4)

    for i, k in enumerate(order):
        cx = x0 + i * pitch
        for upper in (False, True):
            def at(y):
                return y0 + height - y if upper else y0 + y

            def span(a, b):
                return min(at(a), at(b)), max(at(a), at(b))

            lane_y = lane(k, upper) if k is not None else None

            # cap, its top plate taken out to a Metal5 island
            mim_y = at(0.6) if not upper else at(0.6 + UNIT_C_L)
            place("cmim", {"w": um(UNIT_C_W), "l": um(UNIT_C_L)}, cx + mim_x, mim_y)
            tm_x1, tm_x2 = cx + mim_x + 0.49, cx + mim_x + UNIT_C_W - 0.49
            island = span(strip + 0.3, strip + 1.6)
            tab = span(1.09, strip + 1.58)
            box(METAL[6], tm_x1, tab[0], tm_x2, tab[1])
            centre = (island[0] + island[1]) / 2
            vias(5, cx + mim_x + UNIT_C_W / 2 - 0.21, centre - 0.21, cx + mim_x + UNIT_C_W / 2 + 0.21, centre + 0.21)
            if k is None:
                joined = span(strip - 0.1, strip + 1.6)
                box(METAL[5], cx + mim_x - 0.6, joined[0], cx + mim_x + UNIT_C_W + 0.6, joined[1])
            else:
                box(METAL[5], cx + 1.3, island[0], cx + pitch - 1.3, island[1])
                box(METAL[4], cx + island_x - 0.2, min(centre, lane_y) - 0.25, cx + island_x + 0.2, max(centre, lane_y) + 0.25)
                vias(4, cx + island_x - 0.095, centre - 0.095, cx + island_x + 0.095, centre + 0.095)
                vias(3, cx + island_x - 0.095, lane_y - 0.095, cx + island_x + 0.095, lane_y + 0.095)

            # resistor half, strip end and lane end
            r_y = at(body) if not upper else at(body + UNIT_R_L)
            place("rppd", {"w": um(UNIT_R_W), "l": um(UNIT_R_L)}, cx + rppd_x, r_y)
            outer = span(body - 0.43, body - 0.13)
            inner = span(body + UNIT_R_L + 0.13, body + UNIT_R_L + 0.43)
            strip_y = at(strip / 2)
            low, high = min(strip_y - 0.3, outer[0]), max(strip_y + 0.3, outer[1])
            box(METAL[2], cx + line_x - 0.2, low, cx + line_x + 0.2, high)
            vias(1, cx + line_x - 0.095, outer[0] + 0.055, cx + line_x + 0.095, outer[1] - 0.055)
            stack(cx + line_x - 0.2, strip_y - 0.3, cx + line_x + 0.2, strip_y + 0.3, 2, 5)
            if k is None:
                low, high = min(outer[0], inner[0]), max(outer[1], inner[1])
                box(METAL[2], cx + line_x - 0.2, low, cx + line_x + 0.2, high)
            else:
                low, high = min(lane_y - 0.25, inner[0]), max(lane_y + 0.25, inner[1])
                box(METAL[2], cx + line_x - 0.2, low, cx + line_x + 0.2, high)
                vias(2, cx + line_x - 0.095, lane_y - 0.095, cx + line_x + 0.095, lane_y + 0.095)
            vias(1, cx + line_x - 0.095, inner[0] + 0.055, cx + line_x + 0.095, inner[1] - 0.055)

        # switch, turned so that the drain (dXb) faces down and the source (dXa) up
        sx = cx + 0.8
        sy = y0 + switch_top
        place("nmos", {"w": um(UNIT_SW_W), "l": um(UNIT_SW_L), "ng": "1"}, sx, sy, 270)
        gate_y = sy - 0.405
        box(POLY, sx - 0.54, gate_y - UNIT_SW_L / 2, sx, gate_y + UNIT_SW_L / 2)
        box(POLY, sx - 0.54, gate_y - 0.18, sx - 0.18, gate_y + 0.18)
        box(CONT, sx - 0.44, gate_y - 0.08, sx - 0.28, gate_y + 0.08)
        box(METAL[1], sx - 0.49, gate_y - 0.18, sx - 0.23, gate_y + 0.18)
        src_y, drn_y = sy - 0.15, sy - 0.66
        if k is None:
            box(METAL[1], sx + UNIT_SW_W - 0.23, drn_y - 0.08, sx + UNIT_SW_W - 0.07, src_y + 0.08)
            box(METAL[1], sx + UNIT_SW_W - 0.23, y0 + tap_y + 0.2, sx + UNIT_SW_W - 0.07, drn_y)
            box(METAL[1], sx - 0.49, y0 + tap_y + 0.2, sx - 0.23, gate_y)
            continue
        gy = gate_lane(k)
        box(METAL[2], sx - 0.51, min(gy, gate_y) - 0.25, sx - 0.21, max(gy, gate_y) + 0.25)
        vias(1, sx - 0.455, gate_y - 0.095, sx - 0.265, gate_y + 0.095)
        vias(2, sx - 0.455, gy - 0.095, sx - 0.265, gy + 0.095)
        for line, y, upper in ((s_x, src_y, True), (d_x, drn_y, False)):
            lx, to = cx + line, lane(k, upper)
            box(METAL[1], lx - 0.145, y - 0.105, lx + 0.145, y + 0.105)
            box(METAL[2], lx - 0.15, min(y, to) - 0.25, lx + 0.15, max(y, to) + 0.25)
            vias(1, lx - 0.095, y - 0.095, lx + 0.095, y + 0.095)
            vias(2, lx - 0.095, to - 0.095, lx + 0.095, to + 0.095)
    return width, height


# FLOORPLAN
# Risers on Metal4 join the Metal3 tracks of one net wherever they cross them. The outer
# channels carry s1, s2, vdd, vbn and vss past the array. The pair has its own s1 and s2
# risers at both ends with a vss riser between them, mirrored so that s1 and s2 see the
# same wiring.

def build():
    for fingers, units in ((PAIR_FINGERS, PAIR_UNITS), (TAIL_FINGERS, TAIL_UNITS), (INJ_FINGERS, INJ_UNITS),
                           (EA_FINGERS, EA_UNITS), (MIRROR_FINGERS, MIRROR_UNITS)):
        assert fingers % units == 0, "fingers must split evenly into units"
    assert TAIL_UNITS * 2 % TAIL_ROWS == 0

    array_w, array_h = degeneration(0, 0)
    xl, xr = -14, array_w + 14
    middle = array_w / 2

    # tails
    per_row = TAIL_UNITS * 2 // TAIL_ROWS
    rows = [interdigitated(per_row // 2, TAIL_FINGERS // TAIL_UNITS, ("vss", "s1", "vbn"), ("vss", "s2", "vbn"),
                           swap=r % 2 == 1) for r in range(TAIL_ROWS)]
    finger = TAIL_W / TAIL_FINGERS
    width = row_width("nmos", TAIL_L, finger, rows[0])
    y = array_h + 3
    tail_bottom = y
    # The vss track shields s1 from s2, and the two swap places on every other row so that
    # both see the same neighbours. The 0.24 um gaps to vss are kept on purpose, because the
    # code-31 bandwidth at ss_cold leans on this source capacitance (under 1.7 GHz with 0.3 um).
    rails = [(0.15, finger / 3 - 0.12), (finger / 3 + 0.12, 2 * finger / 3 - 0.12), (2 * finger / 3 + 0.12, finger - 0.15)]
    for r, units in enumerate(rows):
        y += 3.2
        over = ["s1", "vss", "s2"] if r % 2 == 0 else ["s2", "vss", "s1"]
        row = mos_row("nmos", TAIL_L, finger, units, middle - width / 2, y, over, ["vbn"], "vss", (xl, xr),
                      {"s1": (xl + 9, xr - 9), "s2": (xl + 9, xr - 9)}, rails)
        if r == 0:
            pin("vbn", 3, xl, y - 1.2, xl + 1, y - 0.7)
            pin("vss", 3, xl, y + rails[1][0], xl + 1, y + rails[1][1])
        y = row["top"] + 0.4
    tail_top = y

    # input pair and the error amplifier's tail beside it
    units = interdigitated(PAIR_UNITS, PAIR_FINGERS // PAIR_UNITS, ("s1", "outn", "gp"), ("s2", "outp", "gn"))
    finger = PAIR_W / PAIR_FINGERS
    width = row_width("nmos", PAIR_L, finger, units)
    left, right = middle - width / 2, middle + width / 2
    y_pair = y + 4.2
    # outn kept clear of the gate tracks below, to match outp
    rails = [(0.45, 1.25), (1.55, 2.3), (finger - 2.3, finger - 1.55), (finger - 1.25, finger - 0.45)]
    mos_row("nmos", PAIR_L, finger, units, left, y_pair, ["outn", "s1", "s2", "outp"], ["gp", "gn"], "vss",
            (left - 4.5, right + 4.5), None, rails)
    for k in (0, 3):
        pin(("outn", "outp")[k // 3], 3, left - 4.5, y_pair + rails[k][0], left - 3.5, y_pair + rails[k][1])
    pin("gp", 3, left - 4.5, y_pair - 1.2, left - 3.5, y_pair - 0.7)
    pin("gn", 3, left - 4.5, y_pair - 2.1, left - 3.5, y_pair - 1.6)
    for x, net in ((left - 1.2, "s1"), (left - 3.6, "s2"), (right + 1.2, "s2"), (right + 3.6, "s1")):
        riser(net, x, tail_bottom, y_pair + finger)
    for x in (left - 2.4, right + 2.4):
        riser("vss", x, tail_bottom, y_pair)

    ea_left = right + 12
    units = [(DUMMY_FINGERS, None, None, None), (EA_TAIL_FINGERS, "vss", "ea", "vbn"), (DUMMY_FINGERS, None, None, None)]
    mos_row("nmos", EA_TAIL_L, EA_TAIL_W / EA_TAIL_FINGERS, units, ea_left, y_pair, ["ea", "vss"], ["vbn"], "vss",
            (ea_left - 2, xr))

    # loads, side by side over the pair
    y_load = y_pair + PAIR_W / PAIR_FINGERS + 2.0
    for x, net in ((middle - 3.5, "outn"), (middle + 3.5, "outp")):
        place("rppd", {"w": um(LOAD_W), "l": um(LOAD_L)}, x - LOAD_W / 2, y_load)
        stack(x - 0.4, y_load - 0.43, x + 0.4, y_load - 0.13, 1, 4)
        stack(x - LOAD_W / 2 + 0.02, y_load + LOAD_L + 0.13, x + LOAD_W / 2 - 0.02, y_load + LOAD_L + 0.43, 1, 3)
    track("vdd", 3, middle - 8, y_load + LOAD_L + 0.13, middle + 8, y_load + LOAD_L + 0.83)

    # error amplifier pair beside the loads
    y_ea = y_pair + EA_TAIL_W / EA_TAIL_FINGERS + 4.0
    units = interdigitated(EA_UNITS, EA_FINGERS // EA_UNITS, ("ea", "na", "cms"), ("ea", "vcmfb", "vcmref"))
    finger = EA_W / EA_FINGERS
    mos_row("nmos", EA_L, finger, units, ea_left, y_ea, ["na", "vcmfb", "ea"], ["cms", "vcmref"], "vss", (ea_left - 2, xr))
    pin("cms", 3, ea_left - 2, y_ea - 1.2, ea_left - 1, y_ea - 0.7)
    pin("vcmref", 3, ea_left - 2, y_ea - 2.1, ea_left - 1, y_ea - 1.6)

    # injection devices over the loads, their tracks across the whole width
    units = interdigitated(INJ_UNITS, INJ_FINGERS // INJ_UNITS, ("vdd", "outn", "vcmfb"), ("vdd", "outp", "vcmfb"))
    finger = INJ_W / INJ_FINGERS
    width = row_width("pmos", INJ_L, finger, units)
    y_inj = max(y_load + LOAD_L + 4.5, y_ea + EA_W / EA_FINGERS + 4.0)
    near = (middle - width / 2 - 1, middle + width / 2 + 1)
    # outputs held off the vcmfb gate track and the row edge alike
    rails = [(0.6, 1.6), (finger / 2 - 0.6, finger / 2 + 0.6), (finger - 1.6, finger - 0.6)]
    inj = mos_row("pmos", INJ_L, finger, units, middle - width / 2, y_inj, ["outn", "vdd", "outp"], ["vcmfb"], "vdd", (xl, xr),
                  {"outn": near, "outp": near}, rails)
    pin("vdd", 3, xl, y_inj + rails[1][0], xl + 1, y_inj + rails[1][1])
    for x, net in ((middle - 3.5, "outn"), (middle + 3.5, "outp")):
        riser(net, x, y_pair, y_inj + finger)
    for x in (middle - 7.5, middle + 7.5):
        riser("vdd", x, y_load + LOAD_L, y_inj + finger)

    # current mirror of the error amplifier
    y_mirror = inj["top"] + 4.0
    units = interdigitated(MIRROR_UNITS, MIRROR_FINGERS // MIRROR_UNITS, ("vdd", "na", "na"), ("vdd", "vcmfb", "na"))
    finger = MIRROR_W / MIRROR_FINGERS
    mirror = mos_row("pmos", MIRROR_L, finger, units, ea_left, y_mirror, ["na", "vcmfb", "vdd"], ["na"], "vdd", (ea_left - 2, xr))
    riser("ea", array_w, y_pair, y_ea + EA_W / EA_FINGERS)
    riser("na", array_w + 1.5, y_ea, y_mirror + finger)
    riser("vcmfb", array_w + 3.0, y_ea, y_mirror + finger)

    # compensation cap on the left, top plate out to the right
    x_cc, y_cc = 1.0, y_pair - 2.0
    cc = place("cmim", {"w": um(CC_W), "l": um(CC_L)}, x_cc, y_cc)
    plate = shapes_of(cc, METAL[6], x_cc, y_cc)[0]
    island = (x_cc + CC_W + 0.9, y_cc + CC_L / 2 - 1.0, x_cc + CC_W + 3.1, y_cc + CC_L / 2 + 1.0)
    box(METAL[5], *island)
    cx, cy = (island[0] + island[2]) / 2, (island[1] + island[3]) / 2
    vias(5, cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
    box(METAL[6], plate.right - 1.0, cy - 1.0, cx + 0.63, cy + 1.0)
    tracks.append(("vcmfb", 5, db.DBox(*island)))
    riser("vcmfb", cx, y_inj - 1.5, cy + 0.5)
    box(METAL[5], xl, y_cc + 2, x_cc, y_cc + 6)
    tracks.append(("vdd", 5, db.DBox(xl, y_cc + 2, x_cc, y_cc + 6)))

    # outer channels
    top_y = mirror["top"]
    for side in (-1, 1):
        edge = 0 if side < 0 else array_w
        riser("s1" if side < 0 else "s2", edge + side * 1.5, 0, tail_top)
        riser("s2" if side < 0 else "s1", edge + side * 4.0, 0, tail_top)
        riser("vdd", edge + side * 6.0, array_h / 2 - 3, top_y if side > 0 else y_cc + 6)
        riser("vbn", edge + side * 7.5, tail_bottom, top_y if side > 0 else tail_top)
        riser("vss", edge + side * 9.5, array_h / 2 - 3, top_y if side > 0 else tail_top)


build()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)

# RISER VIAS
for net, rbox in risers:
    for other, level, tbox in tracks:
        if other != net or level not in (3, 5):
            continue
        both = rbox & tbox
        if both.empty() or both.width() < 0.3 or both.height() < 0.3:
            continue
        vias(3 if level == 3 else 4, both.left + 0.05, both.bottom + 0.05, both.right - 0.05, both.top - 0.05)

ly.write(OUTPUT)
