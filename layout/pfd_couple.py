import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import METAL, box, place, pin, shapes_of, stack, um, vias  # noqa: E402

# DEVICE SIZES
# Keep these equal to cells/pfd_couple.sp.
CAP_W, CAP_L = 62, 62
RES_W, RES_L = 0.5, 143
RES_PITCH = 1.4

OUTPUT = "build/layout/pfd_couple.gds"

# FLOORPLAN
# The four resistors stand in one column on the centre line, dummy, rgp, rgn, dummy, with vgcm
# at their common lower end and the gates at the top. Each coupling cap sits beside the column
# with its bottom plate (Metal5) on the input and its top plate reaching the gate over a tab.
# The right half is the left half mirrored, so gp and gn see the same wiring.
PLATE_EDGE = 0.6                         # Metal5 bottom plate past the MIM
CAP_GAP = 3.5                            # MIM edge to the centre line
CENTRE = PLATE_EDGE + CAP_W + CAP_GAP
TAP_Y = 1.5
RES_Y = 3.5
ISLAND = (RES_Y + RES_L + 1.4, RES_Y + RES_L + 3.4)
CAP_Y = ISLAND[1] + 1.6 - CAP_L
TOP = CAP_Y + CAP_L + PLATE_EDGE


def half(signal, gate):
    # dummy resistor, both ends on the vss line beside it
    x_dummy = CENTRE - 1.5 * RES_PITCH - RES_W / 2
    dummy = place("rhigh", {"w": um(RES_W), "l": um(RES_L)}, x_dummy, RES_Y)
    line = (x_dummy - 0.6, x_dummy - 0.3)
    box(METAL[1], line[0], TAP_Y + 0.17, line[1], RES_Y + RES_L + 0.41)
    for head in shapes_of(dummy, METAL[1], x_dummy, RES_Y):
        box(METAL[1], line[0], head.bottom, head.right, head.top)

    # gate resistor, its lower head on the vgcm bar
    x_gate = CENTRE - 0.5 * RES_PITCH - RES_W / 2
    resistor = place("rhigh", {"w": um(RES_W), "l": um(RES_L)}, x_gate, RES_Y)
    lower, upper = shapes_of(resistor, METAL[1], x_gate, RES_Y)
    box(METAL[1], lower.left, lower.bottom, CENTRE, lower.top)

    # gate: upper head up to the island, then TopVia1 to the top plate's tab
    # The two tabs stop 0.82 um short of the centre line, for TopMetal1's 1.64 um space.
    box(METAL[2], upper.left, upper.bottom, upper.right, ISLAND[0] + 0.5)
    vias(1, upper.left, upper.bottom, upper.right, upper.top)
    island = (CENTRE - 2.55, ISLAND[0], CENTRE - 0.35, ISLAND[1])
    stack(*island, 2, 5)
    via_x, via_y = CENTRE - 1.45, (ISLAND[0] + ISLAND[1]) / 2
    vias(5, via_x - 0.21, via_y - 0.21, via_x + 0.21, via_y + 0.21)
    x_cap = PLATE_EDGE
    cap = place("cmim", {"w": um(CAP_W), "l": um(CAP_L)}, x_cap, CAP_Y)
    plate = shapes_of(cap, METAL[6], x_cap, CAP_Y)[0]
    box(METAL[6], plate.right - 1.0, ISLAND[0], CENTRE - 0.82, ISLAND[1])
    box(METAL[3], CENTRE - 1.6, ISLAND[1], CENTRE - 0.6, TOP)
    pin(gate, 3, CENTRE - 1.6, TOP - 1.0, CENTRE - 0.6, TOP)

    # input on the bottom plate's outer edge
    middle = CAP_Y + CAP_L / 2
    pin(signal, 5, 0, middle - 3, 1.0, middle + 3)


draw.start("pfd_couple")

for draw.mirror_at, signal, gate in ((None, "inp", "gp"), (CENTRE, "inn", "gn")):
    half(signal, gate)
draw.mirror_at = None

# substrate tap under the column, joined by both vss lines
tap_x = CENTRE - 1.5 * RES_PITCH - RES_W / 2 - 0.8
tap = place("ptap1", {"w": um(2 * (CENTRE - tap_x)), "l": "0.6u"}, tap_x, TAP_Y)
metal = shapes_of(tap, METAL[1], tap_x, TAP_Y)[0]
pin("vss", 1, metal.left, metal.bottom, metal.left + 1.0, metal.top)

# vgcm from the middle of the bar down to its pin
box(METAL[1], CENTRE - 0.3, RES_Y - 0.6, CENTRE + 0.3, RES_Y - 0.15)
vias(1, CENTRE - 0.25, RES_Y - 0.55, CENTRE + 0.25, RES_Y - 0.2)
box(METAL[2], CENTRE - 0.3, 0, CENTRE + 0.3, RES_Y - 0.15)
stack(CENTRE - 0.5, 0, CENTRE + 0.5, 1.0, 2, 3)
pin("vgcm", 3, CENTRE - 0.5, 0, CENTRE + 0.5, 1.0)

draw.finish(OUTPUT)
