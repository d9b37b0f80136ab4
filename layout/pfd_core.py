import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import (ACTIV, CONT, DUMMY_FINGERS, METAL, NWELL, POLY, PSD, box, grid, interdigitated, ly, mos_row,  # noqa: E402
                  pin, place, riser, row_width, shapes_of, stack, tap, track, tracks, turned, um, vias)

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
UNIT_C_W, UNIT_C_L = 4.0, 13.8
FIXED_C_W, FIXED_C_L = 2.7, 2.4  # the group on vdd; TopMetal1 needs 1.64 um across its tab
GROUPS = [("vdd", 16), ("g0", 1), ("g1", 2), ("g2", 4), ("g3", 8), ("g4", 16)]  # switch gate, units
ATT_C_W, ATT_C_L = 9, 9
# 1.64 um of TopMetal1 between plates along a row, and room for the lanes between rows
ATT_PITCH_X, ATT_PITCH_Y = grid(ATT_C_W + 1.8), grid(ATT_C_L + 3.6)
ATT_SW_W, ATT_SW_L = 2.5, 0.13
# Code bit of each attenuator unit, row by row from the pair's level up, outer end first. Bit k
# has 2^k units on each gate, spread over the rows and along each row.
ATT_ROWS = ["434243", "341434", "4240424", "341434", "434243"]
VR_R_W, VR_R_L = 0.5, 29
VR_C_W, VR_C_L = 26, 26
PD_W, PD_L = 2, 0.13
RETURN_W, RETURN_L = 0.3, 19.2
RETURN_X, RETURN_PITCH = -20.0, 1.3  # left channel above the vss bus, first device and pitch
# vr lane of each attenuator row, from the row's base: 0.28 um over the n-well tap's 1.14 um vdd
# track, since Metal3 keeps 0.24 um from a line wider than 0.39 um over more than 1 um (Mn.e)
VR_LANE = 2.15

OUTPUT = "build/layout/pfd_core.gds"

# OUTER CHANNELS
# Past each end of the degeneration row: s1 and s2 at 1.5 and 4 um, vdd at 6, vbn at 7.5 and the
# code risers g0 to g4 from CODE_X on. The gate and code lanes reach LANE_END, and the vss bus lies
# beyond them on the left; the core ends EDGE_RIGHT past the row on the right.
CODE_X, CODE_PITCH, CODE_W = 9.0, 0.9, 0.5
LANE_END = 13.6
BUS_X, BUS_W = 14.5, 6.5
EDGE_RIGHT = 21.5  # room for the gn array's power-down returns, the mirror of the left channel

draw.start("pfd_core")


# DEGENERATION ARRAY
# One column per unit: the s2 cap strip at the bottom, rppd b, the switch and its gate tracks,
# rppd a, and the s1 cap strip at the top, mirrored about the switch row. The Metal5 strips
# are the bottom plates of every cap and carry s1 and s2. Each cap sits at its strip's inner end,
# next to its island, and the dummies take the size of their fixed neighbours.

def degeneration(x0, y0):
    left, middle = [], []
    for k, (_, n) in enumerate(GROUPS):
        left += [k] * (n // 2)
        middle += [k] * (n % 2)
    order = [None] + left + middle + left[::-1] + [None]

    pitch = grid(max(UNIT_C_W + 1.8, UNIT_SW_W + 1.0, UNIT_R_W + 4.0))  # TopMetal1 space between cap plates
    mim_x = grid((pitch - UNIT_C_W) / 2)
    strip = max(UNIT_C_L, FIXED_C_L) + 1.2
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
        track(gate, 3, x0 - LANE_END, y - 0.25, x0 + width + LANE_END, y + 0.25)
        if gate != "vdd":
            pin(gate, 3, x0 - LANE_END, y - 0.25, x0 - LANE_END + 1, y + 0.25)

    # substrate tap under the switches, taken to the vss bus on the left and a riser on the right
    left = x0 - BUS_X - BUS_W
    tap = place("ptap1", {"w": um(width + BUS_X + BUS_W + EDGE_RIGHT), "l": "0.6u"}, left, y0 + tap_y)
    tap_metal = shapes_of(tap, METAL[1], left, y0 + tap_y)[0]
    stack(left, tap_metal.bottom, x0 - BUS_X, tap_metal.top, 1, 4)
    stack(x0 + width + EDGE_RIGHT - 1.5, tap_metal.bottom, x0 + width + EDGE_RIGHT - 0.5, tap_metal.top, 1, 4)

    for i, k in enumerate(order):
        cx = x0 + i * pitch
        for upper in (False, True):
            def at(y):
                return y0 + height - y if upper else y0 + y

            def span(a, b):
                return min(at(a), at(b)), max(at(a), at(b))

            lane_y = lane(k, upper) if k is not None else None

            # cap, its top plate taken out to a Metal5 island
            fixed = k is None or GROUPS[k][0] == "vdd"
            cap_w, length = (FIXED_C_W, FIXED_C_L) if fixed else (UNIT_C_W, UNIT_C_L)
            cap_x = cx + mim_x + (UNIT_C_W - cap_w) / 2
            mim_y = at(strip - 0.6 - length) if not upper else at(strip - 0.6)
            place("cmim", {"w": um(cap_w), "l": um(length)}, cap_x, mim_y)
            tm_x1, tm_x2 = cap_x + 0.49, cap_x + cap_w - 0.49
            island = span(strip + 0.3, strip + 1.6)
            tab = span(strip - 0.11 - length, strip + 1.58)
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


# INPUT ATTENUATOR
# Two arrays of ATT_ROWS, gp's left of the core's centre line and gn's its mirror image, so that
# both gates see the same wiring. Each unit keeps its switch and a piece of the row's n-well tap
# under its own MIM. The bottom plates of one bit, with their switches' drains, form that bit's
# node (a0p and the rest), joined by a lane along each row and a riser past the array's outer
# end: the wiring's parasitics belong there, not on the gate. Each row has a code lane and a node
# lane for each of its bits, partly beyond the plates. The top plates of the working units are
# joined on TopMetal1 and reach the gate through one stack at the array's inner corner, below the
# first row. A dummy ends each row, its plates and its switch on vdd, and takes both plates
# together through a tab beyond the row. The working switches' sources reach a vr lane along
# each row, just above the n-well tap, which stays on vdd.

def attenuator(gate_y, x0, y0, stack_x, lanes_x, vdd_x, nodes_x, suffix):
    """One array, drawn as gp's left of the centre line; with mirror_at set it is gn's."""
    pitch_x, pitch_y = ATT_PITCH_X, ATT_PITCH_Y
    columns = max(len(row) for row in ATT_ROWS) + 2
    params = {"w": um(ATT_SW_W), "l": um(ATT_SW_L), "ng": "1"}
    switch = ly.create_cell("pmos", "SG13_dev", params)
    source, drain = shapes_of(switch, METAL[1])
    gate_x = shapes_of(switch, POLY)[0].center().x
    working, node_rows = set(), {}
    for r, row in enumerate(ATT_ROWS):
        yr = y0 + r * pitch_y
        first = columns - 2 - len(row)
        bits = [None] + [int(bit) for bit in row] + [None]
        x1, x2 = x0 + first * pitch_x, x0 + columns * pitch_x
        tap("ntap1", x1 + 0.5, x2 - 0.5, yr + 0.8, 1.0, "vdd", vdd_x)
        box(NWELL, x1 + 0.2, yr + 0.5, x2 - 0.2, yr + 6.0)
        track("vr", 3, x1 + 0.5, yr + VR_LANE, x2, yr + VR_LANE + 0.5)
        present = sorted(set(bits) - {None})
        code_y = {bit: yr + 6.6 + 0.9 * j for j, bit in enumerate(present)}
        node_y = {bit: yr + 6.6 + 0.9 * (j + len(present)) for j, bit in enumerate(present)}
        for bit in present:
            track(f"g{bit}", 3, lanes_x, code_y[bit] - 0.25, x2 - pitch_x, code_y[bit] + 0.25)
            track(f"a{bit}{suffix}", 3, nodes_x[bit] - 0.25, node_y[bit] - 0.25, x2 - pitch_x, node_y[bit] + 0.25)
            node_rows.setdefault(bit, []).append(node_y[bit])

        for i, bit in enumerate(bits):
            cx = x1 + i * pitch_x
            place("cmim", {"w": um(ATT_C_W), "l": um(ATT_C_L)}, cx + 0.9, yr + 0.9)

            # switch and the gate contact above it
            sx, sy = cx + 2.0, yr + 2.6
            place("pmos", params, sx, sy)
            g, top_y = sx + gate_x, sy + ATT_SW_W
            box(POLY, g - 0.065, top_y, g + 0.065, top_y + 0.61)
            box(POLY, g - 0.18, top_y + 0.25, g + 0.18, top_y + 0.61)
            box(CONT, g - 0.08, top_y + 0.35, g + 0.08, top_y + 0.51)
            box(METAL[1], g - 0.13, top_y + 0.25, g + 0.13, top_y + 0.61)
            if bit is None:
                box(METAL[1], sx + source.left, yr + 1.7, sx + source.right, sy + 0.1)
                box(METAL[1], sx + drain.left, yr + 1.7, sx + drain.right, sy + 0.1)
                box(METAL[1], sx + source.left, top_y - 0.1, sx + source.right, top_y + 0.61)
                box(METAL[1], sx + source.left, top_y + 0.25, g + 0.13, top_y + 0.61)
                stack(cx + 7.0, yr + 0.73, cx + 8.0, yr + 1.87, 3, 5)
                if i == 0:
                    m5, tm, cut = (cx - 1.7, cx + 0.8), (cx - 1.7, cx + 1.5), cx - 1.1
                else:
                    end = cx + pitch_x
                    m5, tm, cut = (end - 0.8, end + 1.7), (end - 1.5, end + 1.7), end + 0.68
                box(METAL[5], m5[0], yr + 4.1, m5[1], yr + 6.7)
                box(METAL[6], tm[0], yr + 4.1, tm[1], yr + 6.7)
                vias(5, cut, yr + 5.19, cut + 0.42, yr + 5.61)
                continue
            working.add((r, first + i))
            box(METAL[1], sx + source.left, yr + VR_LANE, sx + source.right, sy + 0.1)
            stack(sx + source.center().x - 0.15, yr + VR_LANE, sx + source.center().x + 0.15, yr + VR_LANE + 0.5, 1, 3)
            box(METAL[1], sx + drain.left, sy + 0.5, cx + 3.6, sy + 1.0)
            stack(cx + 3.1, sy + 0.5, cx + 3.6, sy + 1.0, 1, 5)
            y = node_y[bit]
            box(METAL[2], cx + 3.2, sy + 0.5, cx + 3.5, y + 0.25)
            vias(2, cx + 3.255, y - 0.095, cx + 3.445, y + 0.095)
            y = code_y[bit]
            box(METAL[2], g - 0.15, top_y + 0.25, g + 0.15, y + 0.25)
            vias(1, g - 0.095, top_y + 0.335, g + 0.095, top_y + 0.525)
            vias(2, g - 0.095, y - 0.095, g + 0.095, y + 0.095)

    for bit, ys in node_rows.items():
        if len(ys) > 1:
            riser(f"a{bit}{suffix}", nodes_x[bit], min(ys) - 0.25, max(ys) + 0.25, 0.5)

    # Top plates joined along each row and, in the last working column, between rows, with
    # TopMetal1 of its least width: what lies beyond the bottom plates loads the gate.
    last = columns - 2
    for r, c in working:
        cx, yr = x0 + c * pitch_x, y0 + r * pitch_y
        if (r, c + 1) in working:
            box(METAL[6], cx + 9.5, yr + 4.58, cx + pitch_x + 1.3, yr + 6.22)
        if c == last and (r + 1, c) in working:
            box(METAL[6], cx + 4.58, yr + 9.5, cx + 6.22, yr + pitch_y + 1.3)

    # the gate: a stack at the inner corner, then TopMetal1 below the first row's inner dummy
    # into its last working unit
    xc = (stack_x[0] + stack_x[1]) / 2
    stack(stack_x[0], gate_y - 0.5, stack_x[1], gate_y + 0.5, 3, 5)
    vias(5, xc - 0.21, gate_y - 0.21, xc + 0.21, gate_y + 0.21)
    cx = x0 + last * pitch_x
    box(METAL[6], cx + 4.58, gate_y - 0.82, xc + 0.82, gate_y + 0.82)
    box(METAL[6], cx + 4.58, gate_y - 0.82, cx + 6.22, y0 + 3.0)
    return y0 + len(ATT_ROWS) * pitch_y, node_rows


# POWER-DOWN RETURNS
# One long PMOS per bit node, standing in the channel past the array's outer end, above the vss
# bus. The sources share row 0's vr lane, drawn out to them, and each drain climbs on Metal2 to a
# lane of its node, also drawn out. The gates share a pdb track with a riser to the top lane, and
# the tap above the devices keeps to Metal1 where the drains cross it.

def returns(x0, y0, suffix, lanes, nodes_x, pdb_riser_x, pdb_top):
    """lanes: bit -> y of its node lane in every row that has it, as attenuator() drew them."""
    columns = max(len(row) for row in ATT_ROWS) + 2
    vr_y = y0 + VR_LANE
    first = columns - 2 - len(ATT_ROWS[0])
    track("vr", 3, RETURN_X - 0.6, vr_y, x0 + first * ATT_PITCH_X + 1.0, vr_y + 0.5)

    bottom = vr_y + 2.0
    gate_y = grid(bottom + RETURN_L / 2)
    params = {"w": um(RETURN_W), "l": um(RETURN_L), "ng": "1"}
    cell = ly.create_cell("pmos", "SG13_dev", params)
    top = bottom
    for k in range(5):
        x = RETURN_X + k * RETURN_PITCH + RETURN_W
        place("pmos", params, x, bottom, 90)
        source, drain = turned(cell, METAL[1], x, bottom)
        poly = turned(cell, POLY, x, bottom)[0]
        top = max(top, drain.top)
        c = source.center().x
        for strip in (source, drain):
            box(METAL[1], strip.left, strip.bottom - 0.1, strip.right, strip.top + 0.1)
            vias(1, c - 0.095, strip.center().y - 0.095, c + 0.095, strip.center().y + 0.095)

        # source down to the vr lane
        box(METAL[2], c - 0.15, vr_y, c + 0.15, source.top + 0.1)
        vias(2, c - 0.095, vr_y + 0.155, c + 0.095, vr_y + 0.345)

        # gate: a poly tab right of the channel, up to the pdb track
        tab = poly.right + 0.26
        box(POLY, poly.right - 0.1, gate_y - 0.2, tab + 0.2, gate_y + 0.2)
        box(CONT, tab - 0.08, gate_y - 0.08, tab + 0.08, gate_y + 0.08)
        box(METAL[1], tab - 0.15, gate_y - 0.18, tab + 0.15, gate_y + 0.18)
        box(METAL[2], tab - 0.15, gate_y - 0.25, tab + 0.15, gate_y + 0.25)
        vias(1, tab - 0.095, gate_y - 0.095, tab + 0.095, gate_y + 0.095)
        vias(2, tab - 0.095, gate_y - 0.095, tab + 0.095, gate_y + 0.095)

        # drain to the nearest lane of its node, which is drawn out to it
        lane = min(lanes[k], key=lambda y: abs(y - drain.center().y))
        box(METAL[2], c - 0.15, min(lane - 0.25, drain.bottom - 0.1), c + 0.15, max(lane + 0.25, drain.top + 0.1))
        vias(2, c - 0.095, lane - 0.095, c + 0.095, lane + 0.095)
        track(f"a{k}{suffix}", 3, c - 0.25, lane - 0.25, nodes_x[k] + 0.25, lane + 0.25)

    # one pdb track over the gate tabs, and a riser from it to the top lane
    track("pdb", 3, RETURN_X - 0.6, gate_y - 0.25, pdb_riser_x + 0.25, gate_y + 0.25)
    riser("pdb", pdb_riser_x, gate_y - 0.25, pdb_top + 0.25, 0.5)

    # n-well with a tap at each end, on Metal1 under the drains and sources and up to vdd past them
    right = RETURN_X + 4 * RETURN_PITCH + 1.2
    ends = (vr_y + 0.65, top + 0.8)
    for y in ends:
        strip = place("ntap1", {"w": um(grid(right - RETURN_X + 0.3)), "l": "0.6u"}, RETURN_X - 0.3, y)
        metal = shapes_of(strip, METAL[1], RETURN_X - 0.3, y)[0]
        stack(right - 0.6, metal.bottom - 0.05, right - 0.1, metal.top + 0.05, 1, 3)
        track("vdd", 3, right - 0.6, metal.bottom - 0.05, -5.5, metal.top + 0.05)
    box(NWELL, RETURN_X - 0.6, ends[0] - 0.3, right + 0.3, ends[1] + 0.9)

# FLOORPLAN
# Risers on Metal4 join the Metal3 tracks of one net wherever they cross them. The outer
# channels carry s1, s2, vdd, vbn and the code lines past the degeneration row and the tails,
# and the vss bus on the left. The pair has its own s1 and s2 risers at both ends, with a vss
# and a vbn riser beside them that go on up to the error amplifier, mirrored so that s1 and s2
# see the same wiring. The attenuator arrays stand beside the pair, and the error amplifier and
# the compensation cap above the injection row, between the arrays.
#
# A track that carries more than 1 mA at ff_cold is held to half of the LEF's average limit:
# 1 mA per um of Metal2 to Metal5, 0.5 mA per um of Metal1 and 0.2 mA per via cut.

def build():
    for fingers, units in ((PAIR_FINGERS, PAIR_UNITS), (TAIL_FINGERS, TAIL_UNITS), (INJ_FINGERS, INJ_UNITS),
                           (EA_FINGERS, EA_UNITS), (MIRROR_FINGERS, MIRROR_UNITS)):
        assert fingers % units == 0, "fingers must split evenly into units"
    assert TAIL_UNITS * 2 % TAIL_ROWS == 0
    for k in range(5):
        assert sum(row.count(str(k)) for row in ATT_ROWS) == 2 ** k, "bit k needs 2^k attenuator units"

    array_w, array_h = degeneration(0, 0)
    xl, xr = -BUS_X - BUS_W, array_w + EDGE_RIGHT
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
    # vss takes a row's 1.5 mA to the bus and is 1.54 um wide; s1 and s2 carry 0.74 mA a row.
    rails = [(0.15, 1.49), (1.73, 3.27), (3.51, finger - 0.15)]
    spans = {"s1": (-5, array_w + 5), "s2": (-5, array_w + 5), "vbn": (-LANE_END - 0.6, array_w + LANE_END + 0.6)}
    for r, units in enumerate(rows):
        y += 3.2
        over = ["s1", "vss", "s2"] if r % 2 == 0 else ["s2", "vss", "s1"]
        row = mos_row("nmos", TAIL_L, finger, units, middle - width / 2, y, over, ["vbn"], "vss", (xl, xr), spans, rails)
        if r == 0:
            pin("vbn", 3, -LANE_END - 0.6, y - 1.2, -LANE_END + 0.4, y - 0.7)
        y = row["top"] + 0.4
    tail_top = y

    # input pair, with the attenuator's gate stacks beyond its risers
    units = interdigitated(PAIR_UNITS, PAIR_FINGERS // PAIR_UNITS, ("s1", "outn", "gp"), ("s2", "outp", "gn"))
    finger = PAIR_W / PAIR_FINGERS
    width = row_width("nmos", PAIR_L, finger, units)
    left, right = middle - width / 2, middle + width / 2
    y_pair = y + 4.2
    # s1 and s2 take 3 mA to the risers at both ends, 1.54 mA to the nearer one, and outn and
    # outp half of 3 mA to each side of their riser. Each track is 0.84 um of Metal3 with as
    # much again beside it on another layer: Metal2 under s1 and s2, Metal5 over outn and outp,
    # so that no two neighbours face each other twice. outn kept clear of the gate tracks
    # below, to match outp.
    rails = [(0.38, 1.22), (1.49, 2.33), (2.67, 3.51), (3.78, 4.62)]
    near = (left - 6.1, right + 6.1)
    gp_stack = (left - 8.4, left - 7.4)
    mos_row("nmos", PAIR_L, finger, units, left, y_pair, ["outn", "s1", "s2", "outp"], ["gp", "gn"], "vss", near,
            {"gp": (gp_stack[0], near[1]), "gn": (near[0], 2 * middle - gp_stack[0])}, rails)
    for k, net in enumerate(["outn", "s1", "s2", "outp"]):
        y1, y2 = y_pair + rails[k][0], y_pair + rails[k][1]
        if net in ("s1", "s2"):
            box(METAL[2], near[0], y1, near[1], y2)
            continue
        track(net, 5, left, y1, right, y2)
        x = left + 1.0
        while x < right - 1.0:
            if min(abs(x - middle + 3.5), abs(x - middle - 3.5)) > 2.2:  # clear of the out risers
                stack(x - 0.25, y1, x + 0.25, y2, 3, 5)
            x += 4.0
    for k in (0, 3):
        pin(("outn", "outp")[k // 3], 3, near[0], y_pair + rails[k][0], near[0] + 1, y_pair + rails[k][1])
    pin("gp", 3, near[0], y_pair - 1.2, near[0] + 1, y_pair - 0.7)
    pin("gn", 3, near[0], y_pair - 2.1, near[0] + 1, y_pair - 1.6)
    for x, net in ((left - 1.6, "s1"), (left - 5.0, "s2"), (right + 1.6, "s2"), (right + 5.0, "s1")):
        riser(net, x, tail_bottom, y_pair + finger, 2.0)
        y1, y2 = rails[1] if net == "s1" else rails[2]
        vias(2, x - 0.95, y_pair + y1 + 0.05, x + 0.95, y_pair + y2 - 0.05)

    # attenuator arrays beside the pair, gp's on the left and gn's mirrored on the right
    x_att = grid(left - 8.1 - (max(len(row) for row in ATT_ROWS) + 2) * ATT_PITCH_X)
    y_att = y_pair + 0.8
    nodes_x = [-1.45 - 0.9 * k for k in range(5)]  # between the array and the vdd riser
    assert x_att + 7.0 > nodes_x[0] + 0.5, "node risers must clear the outer dummy's vdd stack"
    for gate_y, draw.mirror_at, suffix in ((y_pair - 0.95, None, "p"), (y_pair - 1.85, middle, "n")):
        att_top, lanes = attenuator(gate_y, x_att, y_att, gp_stack, -LANE_END, -6.6, nodes_x, suffix)
    draw.mirror_at = None
    pdb_top = att_top + 1.0
    for draw.mirror_at, suffix in ((None, "p"), (middle, "n")):
        returns(x_att, y_att, suffix, lanes, nodes_x, -LANE_END - 0.5, pdb_top)
    draw.mirror_at = None
    centre = (grid(left - 7.3), grid(right + 7.3))  # between the arrays
    vr_x = left - 9.5  # vr riser in the inner dummy column, clear of its vdd stack

    # loads, side by side over the pair, with 18 cuts a level at each end
    y_load = y_pair + PAIR_W / PAIR_FINGERS + 2.0
    for x in (middle - 3.5, middle + 3.5):
        place("rppd", {"w": um(LOAD_W), "l": um(LOAD_L)}, x - LOAD_W / 2, y_load)
        stack(x - LOAD_W / 2 + 0.02, y_load - 0.93, x + LOAD_W / 2 - 0.02, y_load - 0.13, 1, 4)
        stack(x - LOAD_W / 2 + 0.02, y_load + LOAD_L + 0.13, x + LOAD_W / 2 - 0.02, y_load + LOAD_L + 0.93, 1, 3)
    track("vdd", 3, middle - 9.3, y_load + LOAD_L + 0.13, middle + 9.3, y_load + LOAD_L + 2.13)

    # injection devices over the loads
    units = interdigitated(INJ_UNITS, INJ_FINGERS // INJ_UNITS, ("vdd", "outn", "vcmfb"), ("vdd", "outp", "vcmfb"))
    finger = INJ_W / INJ_FINGERS
    width = row_width("pmos", INJ_L, finger, units)
    y_inj = y_load + LOAD_L + 5.1
    near = (middle - width / 2 - 1, middle + width / 2 + 1)
    # outputs held off the vcmfb gate track and the row edge alike
    rails = [(0.6, 1.6), (finger / 2 - 0.6, finger / 2 + 0.6), (finger - 1.6, finger - 0.6)]
    inj = mos_row("pmos", INJ_L, finger, units, middle - width / 2, y_inj, ["outn", "vdd", "outp"], ["vcmfb"], "vdd",
                  (middle - 36, middle + 36), {"outn": near, "outp": near}, rails)
    # 3 mA between the pair and the loads, 1.1 mA above them
    for x, net in ((middle - 3.5, "outn"), (middle + 3.5, "outp")):
        riser(net, x, y_pair, y_inj + finger, 3.2)

    # error amplifier and its mirror, right of the compensation cap
    ea_left = middle + 19.5
    y_ea_tail = inj["top"] + 4.0
    # the vr track over the tail runs out to both vr risers
    units = [(DUMMY_FINGERS, None, None, None), (EA_TAIL_FINGERS, "vss", "ea", "vbn"), (DUMMY_FINGERS, None, None, None)]
    mos_row("nmos", EA_TAIL_L, EA_TAIL_W / EA_TAIL_FINGERS, units, ea_left, y_ea_tail, ["ea", "vss", "vr"], ["vbn"],
            "vss", centre, {"vr": (vr_x - 1.0, 2 * middle - vr_x + 1.0)})
    y_ea = y_ea_tail + EA_TAIL_W / EA_TAIL_FINGERS + 4.0
    units = interdigitated(EA_UNITS, EA_FINGERS // EA_UNITS, ("ea", "na", "cms"), ("ea", "vcmfb", "vcmref"))
    finger = EA_W / EA_FINGERS
    mos_row("nmos", EA_L, finger, units, ea_left, y_ea, ["na", "vcmfb", "ea"], ["cms", "vcmref"], "vss", centre,
            {"cms": (ea_left - 2, centre[1]), "vcmref": (ea_left - 2, centre[1])})
    pin("cms", 3, ea_left - 2, y_ea - 1.2, ea_left - 1, y_ea - 0.7)
    pin("vcmref", 3, ea_left - 2, y_ea - 2.1, ea_left - 1, y_ea - 1.6)
    y_mirror = y_ea + finger + 4.0
    units = interdigitated(MIRROR_UNITS, MIRROR_FINGERS // MIRROR_UNITS, ("vdd", "na", "na"), ("vdd", "vcmfb", "na"))
    finger = MIRROR_W / MIRROR_FINGERS
    mos_row("pmos", MIRROR_L, finger, units, ea_left, y_mirror, ["na", "vcmfb", "vdd"], ["na"], "vdd", (middle - 10, middle + 42))

    # power-down switch beyond the mirror's left dummy, top aligned with the row: its source
    # strip lies on the vdd track, its drain is taken down to vcmfb and its gate up to pdb
    x = ea_left - 0.6 - row_width("pmos", PD_L, PD_W, [(1,)])
    y = y_mirror + finger - PD_W
    switch = place("pmos", {"w": um(PD_W), "l": um(PD_L), "ng": "1"}, x, y)
    box(PSD, x - 0.18, y - 0.3, ea_left, y + PD_W + 0.3)  # bridges the 0.24 um gap to the row's pSD (pSD.b)
    source, drain = shapes_of(switch, METAL[1], x, y)
    g = shapes_of(switch, POLY, x, y)[0].center().x
    rail = finger / 3
    for strip, k in ((source, 2), (drain, 1)):
        c, y1, y2 = strip.center().x, y_mirror + k * rail + 0.15, y_mirror + (k + 1) * rail - 0.15
        box(METAL[1], c - 0.105, y1, c + 0.105, max(y2, strip.center().y))
        box(METAL[2], c - 0.105, y1, c + 0.105, y2)
        vias(1, c - 0.095, y1 + 0.05, c + 0.095, y2 - 0.05)
        vias(2, c - 0.095, y1 + 0.05, c + 0.095, y2 - 0.05)
    gate_y, pdb_y = y + PD_W, y + PD_W + 1.0
    box(POLY, g - 0.065, gate_y, g + 0.065, gate_y + 0.61)
    box(POLY, g - 0.18, gate_y + 0.25, g + 0.18, gate_y + 0.61)
    box(CONT, g - 0.08, gate_y + 0.35, g + 0.08, gate_y + 0.51)
    box(METAL[1], g - 0.13, gate_y + 0.25, g + 0.13, gate_y + 0.61)
    box(METAL[2], g - 0.15, gate_y + 0.25, g + 0.15, pdb_y + 0.25)
    vias(1, g - 0.095, gate_y + 0.335, g + 0.095, gate_y + 0.525)
    vias(2, g - 0.095, pdb_y - 0.095, g + 0.095, pdb_y + 0.095)
    track("pdb", 3, x - 1.5, pdb_y - 0.25, g + 0.25, pdb_y + 0.25)
    pin("pdb", 3, x - 1.5, pdb_y - 0.25, x - 0.5, pdb_y + 0.25)

    # pdb on to the power-down returns: Metal2 past the vr link to a lane over the arrays' top rows
    box(METAL[2], x - 1.3, pdb_y - 0.25, x - 0.8, pdb_top + 0.25)
    vias(2, x - 1.25, pdb_y - 0.2, x - 0.85, pdb_y + 0.2)
    vias(2, x - 1.25, pdb_top - 0.2, x - 0.85, pdb_top + 0.2)
    track("pdb", 3, -LANE_END - 0.75, pdb_top - 0.25, array_w + LANE_END + 0.75, pdb_top + 0.25)

    riser("ea", middle + 10.5, y_ea_tail, y_ea + EA_W / EA_FINGERS)
    riser("na", middle + 12.5, y_ea, y_mirror + finger)
    for x in (left - 3.3, right + 3.3):
        riser("vss", x, tail_bottom, y_ea)
    for x in (left - 6.7, right + 6.7):
        riser("vbn", x, tail_bottom, y_ea_tail)

    # compensation cap, top plate out to the right; its bottom plate is the vdd bus of the loads
    # and the injection row, fed from the pin above it and taken down by two risers of 3 mA
    x_cc, y_cc = centre[0] + 3.0, inj["top"] + 3.0
    cc = place("cmim", {"w": um(CC_W), "l": um(CC_L)}, x_cc, y_cc)
    plate = shapes_of(cc, METAL[6], x_cc, y_cc)[0]
    island = (x_cc + CC_W + 0.9, y_cc + CC_L / 2 - 1.0, x_cc + CC_W + 3.1, y_cc + CC_L / 2 + 1.0)
    box(METAL[5], *island)
    cx, cy = (island[0] + island[2]) / 2, (island[1] + island[3]) / 2
    vias(5, cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
    box(METAL[6], plate.right - 1.0, cy - 1.0, cx + 0.63, cy + 1.0)
    tracks.append(("vcmfb", 5, db.DBox(*island)))
    riser("vcmfb", cx, y_inj - 1.5, cy + 0.5)
    tracks.append(("vdd", 5, db.DBox(x_cc - 0.6, y_cc - 0.6, x_cc + CC_W + 0.6, y_cc + 2.4)))
    for x in (middle - 7.5, middle + 7.5):
        riser("vdd", x, y_load + LOAD_L, y_mirror + finger, 3.2)
    top_y = y_cc + CC_L + 1.6
    track("vdd", 5, xl, top_y - 2.0, xr, top_y)
    pin("vdd", 5, x_cc + 24.5, top_y - 2.0, x_cc + 31.5, top_y)

    # attenuator return
    # The two vr risers are joined under Cc by a link 3 um wide on Metal3 and Metal4, because the
    # arrays' differential currents flow through it. It clears the vcmfb riser's top, and lies
    # 0.3 um over the top rows' vr lanes (Mn.e asks 0.24 um beside it).
    top_lane = att_top - ATT_PITCH_Y + VR_LANE + 0.5
    link = (top_lane + 0.3, top_lane + 3.3)
    assert link[0] >= cy + 0.5 + 0.24, "the link must clear the vcmfb riser's top"
    for x in (vr_x, 2 * middle - vr_x):
        riser("vr", x, y_att + VR_LANE, link[1], 2.0)
    stack(vr_x - 1.0, link[0], 2 * middle - vr_x + 1.0, link[1], 3, 4)
    pin("vr", 3, vr_x - 1.0, link[0], vr_x + 1.0, link[1])

    # decoupling cap right of Cc, its bottom plate on the vdd bus and its top plate down to the link
    x_cv, y_cv = x_cc + CC_W + 1.8, top_y - VR_C_L - 0.6
    place("cmim", {"w": um(VR_C_W), "l": um(VR_C_L)}, x_cv, y_cv)
    tab_x = x_cv + VR_C_W / 2
    # two rows of Via4 and one TopVia1, 0.26 um under the cap's bottom plate (Mn.e asks 0.24 um)
    stack(tab_x - 1.1, link[0], tab_x + 1.1, link[0] + 0.8, 4, 5)
    vias(5, tab_x - 0.21, link[0] + 0.24, tab_x + 0.21, link[0] + 0.66)
    box(METAL[6], tab_x - 1.1, link[0] - 0.3, tab_x + 1.1, y_cv + 1.0)

    # resistor from vdd under Cc, its lower end on the link and its upper end on Cc's bottom plate
    x_r, y_r = x_cc + 4.0, link[0] - 2.0
    place("rppd", {"w": um(VR_R_W), "l": um(VR_R_L)}, x_r, y_r)
    box(METAL[2], x_r + 0.02, y_r - 0.43, x_r + VR_R_W - 0.02, link[0] + 0.5)
    vias(1, x_r + 0.02, y_r - 0.43, x_r + VR_R_W - 0.02, y_r - 0.13)
    vias(2, x_r + 0.02, link[0] + 0.05, x_r + VR_R_W - 0.02, link[0] + 0.45)
    stack(x_r + 0.02, y_r + VR_R_L + 0.13, x_r + VR_R_W - 0.02, y_r + VR_R_L + 0.73, 1, 5)

    # outer channels; the code risers climb to the attenuator's top row
    for side in (-1, 1):
        edge = 0 if side < 0 else array_w
        riser("s1" if side < 0 else "s2", edge + side * 1.5, 0, tail_top)
        riser("s2" if side < 0 else "s1", edge + side * 4.0, 0, tail_top)
        riser("vdd", edge + side * 6.0, array_h / 2 - 3, top_y)
        riser("vbn", edge + side * 7.5, tail_bottom, tail_top)
        for k in range(5):
            riser(f"g{k}", edge + side * (CODE_X + CODE_PITCH * k), array_h / 2 - 3, att_top, CODE_W)

    # the tails' 6 mA reach the pin on the bus below them
    riser("vss", -BUS_X - BUS_W / 2, array_h / 2 - 3, tail_top, BUS_W)
    riser("vss", array_w + EDGE_RIGHT - 1.0, array_h / 2 - 3, tail_top, 1.0)
    pin("vss", 4, -BUS_X - BUS_W, tail_bottom - 2.0, -BUS_X, tail_bottom - 1.0)


build()

draw.finish(OUTPUT)
