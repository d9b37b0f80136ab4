import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import (METAL, box, interdigitated, mos_row, pin, place, riser, row_width, shapes_of, track,  # noqa: E402
                  turned, vias)

# DEVICE SIZES
# Keep these equal to cells/pfd_bias.sp. Every mirror device has 5 um fingers at 1 um, the
# tails' finger, and the replica and the gate line switch keep the pair's 5 um finger.
MIRROR_L, FINGER = 1.0, 5.0
DIODE_FINGERS, DIODE_UNITS = 10, 2        # xmb and xmn1, units a side
FEED_FINGERS, FEED_UNITS = 8, 2           # xmp1 and xmp2
REPLICA_FINGERS, REPLICA_L = 2, 0.13      # xmrp
OPEN_FINGERS = 4                          # xsr
LINE_FINGERS, LINE_L = 2, 0.26            # xsb
PULL_W, PULL_L = 2.0, 0.5                 # xsn
KEEPER_W = 1.0                            # xmk
INVERTER_N_W, INVERTER_P_W, FEED_OFF_W = 1.0, 2.0, 2.0  # xmni, xmpi, xsp; both PMOS in one mos_row
SWITCH_L = 0.13
RREP_W, RREP_L = 1.0, 8.3
RK_W, RK_L = 0.5, 38.0

OUTPUT = "build/layout/pfd_bias.gds"
GAP = 0.6  # between devices of one mos_row

# ROWS
# From the bottom: the NMOS mirror row on iref and vbn, the switch row with the replica and
# the keeper device, a lane for the keeper's rppd, and the PMOS mirror row with the feed
# switch and the inverter's PMOS. The switch row's gates share three buses
# (vgcm, pdb, pd) along its whole width, and its sources and drains keep to five rails.
Y_MIRROR = 3.15
Y_SWITCH = Y_MIRROR + FINGER + 0.6 + 4.05
Y_RK = Y_SWITCH + FINGER + 0.8
Y_FEED = Y_RK + RK_W + 1.51 + 3.55
RAILS = [(0.15 + k, 0.85 + k) for k in range(5)]  # switch row, from its active edge
BUSES = ["vgcm", "pdb", "pd"]
X_VBP = 14.0  # vbp riser, from the NMOS row to the PMOS row

draw.start("pfd_bias")


def extents(kind, length, finger, units, x0):
    """(left, right) of each unit's active area, as mos_row places them from x0."""
    found, x = [], x0
    for unit in units:
        width = row_width(kind, length, finger, [unit[:1]])
        found.append((x, x + width))
        x += width + GAP
    return found


def group(kind, length, finger, units, x0, y0, over, rails, span, spans):
    """One mos_row of the switch row. Rails above a short device's strips get Metal1 up to them."""
    nmos = kind == "nmos"
    mos_row(kind, length, finger, units, x0, y0, over, BUSES if nmos else ["pdb", "pd"], "vss" if nmos else "vdd",
            span, spans, rails)
    for (left, _), (fingers, source, drain, _) in zip(extents(kind, length, finger, units, x0), units):
        params = {"w": draw.um(fingers * finger), "l": draw.um(length), "ng": str(fingers)}
        cell = draw.ly.create_cell(kind, "SG13_dev", params)
        strips = [s for s in shapes_of(cell, METAL[1], left, y0) if s.height() > finger / 2]
        for i, s in enumerate(strips):
            bottom = y0 + rails[over.index(source if i % 2 == 0 else drain)][0]
            if bottom > s.top:
                c = s.center().x
                box(METAL[1], c - 0.105, s.top - 0.3, c + 0.105, bottom + 0.1)


def resistor(w, length, x, y):
    """An rppd lying along x from x to x + length; returns its heads' Metal1, left first."""
    cell = place("rppd", {"w": draw.um(w), "l": draw.um(length)}, x + length, y, 90)
    return turned(cell, METAL[1], x + length, y)


def landing(net, head, to):
    """A head taken on Metal3 along its own lane to the riser at x = to."""
    c = head.center().x
    box(METAL[2], c - 0.3, head.bottom, c + 0.3, head.top)
    vias(1, head.left, head.bottom, head.right, head.top)
    vias(2, c - 0.15, head.bottom, c + 0.15, head.top)
    track(net, 3, min(c - 0.3, to - 0.4), head.bottom, max(c + 0.3, to + 0.4), head.top)


def drop(head, rail):
    """A head taken on Metal2 to a Metal3 rail (y1, y2) that runs over it."""
    c = head.center().x
    box(METAL[2], c - 0.15, min(head.bottom, rail[0]), c + 0.15, max(head.top, rail[1]))
    vias(1, head.left, head.bottom, head.right, head.top)
    vias(2, c - 0.15, rail[0], c + 0.15, rail[1])


# NMOS MIRROR ROW
# xmb and xmn1 in ABBA order, with the small copies of the diode (xmn1k, xmvr) at the centre.
units = interdigitated(DIODE_UNITS, DIODE_FINGERS // DIODE_UNITS, ("vss", "iref", "iref"), ("vss", "vbp", "vbn"))
units[3:3] = [(1, "vss", "vbpk", "iref"), (1, "vss", "vr", "iref")]
places = extents("nmos", MIRROR_L, FINGER, units, 0)
width = places[-1][1]
keep, sink = places[3], places[4]
x_vbpk = (keep[0] + keep[1]) / 2
rails = [(0.15, 1.1), (1.4, 2.35), (2.65, 3.6), (3.9, 4.85), (3.9, 4.85)]  # vbpk and vr share the top rail
mos_row("nmos", MIRROR_L, FINGER, units, 0, Y_MIRROR, ["vss", "iref", "vbp", "vbpk", "vr"], ["iref", "vbn"], "vss",
        (0, width), {"vbpk": (keep[0] - 0.3, keep[1] + 0.05), "vr": (sink[1] - 0.4, width)}, rails)
pin("vr", 3, width - 1.0, Y_MIRROR + 3.9, width, Y_MIRROR + 4.85)
pin("iref", 3, 0, Y_MIRROR - 1.2, 1.0, Y_MIRROR - 0.7)
pin("vbn", 3, 0, Y_MIRROR - 2.1, 1.0, Y_MIRROR - 1.6)
pin("vss", 3, 0, Y_MIRROR - 3.15 + 0.07, 1.0, Y_MIRROR - 3.15 + 0.53)

# SWITCH ROW
# Left to right: the keeper device, the tail gate line switch and its pull-down, then the
# replica device with its switch and its rppd. The inverter's NMOS stands at the far end
# under its PMOS. vgcm runs from the keeper to the replica on rail B, over the two switches.
A, B, C, D, E = RAILS
x_keeper, x_line, x_pull, x_replica, x_inverter = 1.0, 2.6, 5.0, 7.0, 39.6
for name, y in zip(BUSES, (Y_SWITCH - 0.95, Y_SWITCH - 1.85, Y_SWITCH - 2.75)):
    box(METAL[3], 0, y - 0.25, width, y + 0.25)
    pin(name, 3, 0, y - 0.25, 1.0, y + 0.25)
risers = {}

k = x_keeper
group("nmos", SWITCH_L, KEEPER_W, [(1, "sk", "vgcm", "vgcm")], k, Y_SWITCH, ["sk", "vgcm"], [A, B],
      (0.2, 2.3), {"sk": (0.2, k + 0.45), "vgcm": (k + 0.3, x_replica + 0.1)})
risers["sk"] = 0.45

group("nmos", LINE_L, FINGER, [(LINE_FINGERS, "vbn", "iref", "pdb")], x_line, Y_SWITCH, ["vbn", "iref"], [C, D],
      (2.3, 4.6), {"vbn": (x_line - 0.25, x_pull + 1.4), "iref": (x_line + 0.25, x_line + 1.35)})
risers |= {"iref": x_line + 0.79, "vbn": x_pull - 0.45}

group("nmos", PULL_L, PULL_W, [(1, "vss", "vbn", "pd")], x_pull, Y_SWITCH, ["vss", "vbn"], [A, C],
      (4.6, 6.6), {"vss": (x_pull - 0.2, x_pull + 1.4), "vbn": (x_pull + 0.6, x_pull + 1.4)})
risers["vss_pull"] = x_pull + 0.9

# The replica's rppd lies in the row beside its switch: sw reaches its near head on rail B and
# sr its far head on rail E, over the switch.
r = x_replica
x_rrep = r + row_width("nmos", REPLICA_L, FINGER, [(REPLICA_FINGERS,), (OPEN_FINGERS,)]) + 1.2
near, far = resistor(RREP_W, RREP_L, x_rrep, Y_SWITCH + 2.0)
units = [(REPLICA_FINGERS, "sr", "vgcm", "vgcm"), (OPEN_FINGERS, "vss", "sw", "pdb")]
group("nmos", REPLICA_L, FINGER, units, r, Y_SWITCH, ["vss", "vgcm", "sw", "sr"], [A, B, B, E], (6.6, x_rrep - 0.6),
      {"vss": (r + 1.6, r + 4.5), "vgcm": (r - 0.25, r + 1.5), "sw": (r + 1.75, near.right + 0.2),
       "sr": (r - 0.25, far.right + 0.2)})
drop(near, (Y_SWITCH + B[0], Y_SWITCH + B[1]))
drop(far, (Y_SWITCH + E[0], Y_SWITCH + E[1]))
risers |= {"vgcm": r + 0.66, "vss_replica": r + 2.6}

i = x_inverter
group("nmos", SWITCH_L, INVERTER_N_W, [(1, "vss", "pdb", "pd")], i, Y_SWITCH, ["vss", "pdb"], [A, B],
      (37.5, 41.3), {"vss": (i - 0.85, i + 0.45), "pdb": (i + 0.3, i + 1.5)})
risers |= {"pdb": i + 1.25, "pd": 38.0}

# KEEPER RESISTOR
# Straight along the whole cell, from its device to the vss riser at the far end.
x_rk = risers["sk"] + 0.28
head_sk, head_vss = resistor(RK_W, RK_L, x_rk, Y_RK)
landing("sk", head_sk, risers["sk"])
risers["vss_keeper"] = head_vss.center().x
landing("vss", head_vss, risers["vss_keeper"])

# PMOS MIRROR ROW
# xmp1 and xmp2 in ABBA order with the keeper's feed (xmp1k, xmp2k) at the centre; the feed
# switch and the inverter's PMOS in the same n-well beyond the dummy.
units = interdigitated(FEED_UNITS, FEED_FINGERS // FEED_UNITS, ("vdd", "vbp", "vbp"), ("vdd", "vgcm", "vbp"))
units[3:3] = [(1, "vdd", "vbpk", "vbpk"), (1, "vdd", "vgcm", "vbpk")]
places = extents("pmos", MIRROR_L, FINGER, units, 0)
right = places[-1][1]
rails = [(0.15, 1.1), (1.4, 2.35), (2.65, 3.6), (3.9, 4.85)]
mos_row("pmos", MIRROR_L, FINGER, units, 0, Y_FEED, ["vdd", "vbp", "vgcm", "vbpk"], ["vbp", "vbpk"], "vdd",
        (0, right + 0.5), {net: (0, right) for net in ("vbp", "vgcm", "vbpk")}, rails)
pin("vdd", 3, 0, Y_FEED - 3.55 + 0.07, 1.0, Y_FEED - 3.55 + 0.53)

assert INVERTER_P_W == FEED_OFF_W, "xsp and xmpi share one finger"
x = right + 1.0
small = [(1, "vdd", "vbp", "pdb"), (1, "vdd", "pdb", "pd")]
feed_off, inverter = extents("pmos", SWITCH_L, FEED_OFF_W, small, x)
group("pmos", SWITCH_L, FEED_OFF_W, small, x, Y_FEED, ["vdd", "vbp", "pdb"], rails[:3], (right + 0.5, width),
      {"vdd": (right, inverter[1] + 0.3), "vbp": (right - 0.3, feed_off[1] + 0.1),
       "pdb": (feed_off[0] - 0.3, risers["pdb"] + 0.4), "pd": (feed_off[0] - 0.3, width)})

# RISERS
# Metal4, joined by finish() to every Metal3 track of their own net that they cross.
bottom_tap = Y_MIRROR - 3.15
feed_tap = Y_FEED - 3.55
riser("sk", risers["sk"], Y_SWITCH + A[0], Y_RK + RK_W, 0.5)
riser("vgcm", risers["vgcm"], Y_SWITCH - 1.2, Y_FEED + 3.6)
riser("vss", risers["vss_replica"], bottom_tap, Y_SWITCH + A[1], 0.5)
riser("iref", risers["iref"], Y_MIRROR - 1.2, Y_SWITCH + D[1], 0.5)
riser("vbn", risers["vbn"], Y_MIRROR - 2.1, Y_SWITCH + C[1], 0.5)
riser("vss", risers["vss_pull"], bottom_tap, Y_SWITCH + A[1], 0.5)
riser("vbp", X_VBP, Y_MIRROR + 2.65, Y_FEED + 2.35)
riser("vbpk", x_vbpk, Y_MIRROR + 3.9, Y_FEED + 4.85)
riser("vss", risers["vss_keeper"], bottom_tap, Y_RK + RK_W, 0.5)
riser("pd", risers["pd"], Y_SWITCH - 3.0, Y_FEED - 1.6, 0.5)
riser("pdb", risers["pdb"], Y_SWITCH - 2.1, Y_FEED + 3.6, 0.5)
for x in (1.5, right - 1.5):
    riser("vdd", x, feed_tap, Y_FEED + 1.1)

draw.finish(OUTPUT)
