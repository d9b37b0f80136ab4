import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402
from draw import METAL, box, pin, place, stack, tap, um  # noqa: E402

# DEVICE SIZES
# Keep these equal to cells/pfd_cmsense.sp.
SENSE_W, SENSE_L = 0.5, 38
GAP = 0.9  # poly to poly; neighbours' SalBlock 0.5 um apart (Sal.b)
TAP_Y = -1.6  # tap pSD 0.36 um below the heads' pSD (pSD.b)

OUTPUT = "build/layout/pfd_cmsense.gds"

draw.start("pfd_cmsense")

# RESISTORS
# Dummy, outp's, outn's, dummy, left to right; the cell is symmetric about the middle.
pitch = SENSE_W + GAP
nets = [None, "outp", "outn", None]
middle = (3 * pitch + SENSE_W) / 2
heads = []
for i in range(4):
    x = i * pitch
    place("rppd", {"w": um(SENSE_W), "l": um(SENSE_L)}, x, 0)
    heads.append((x + 0.02, x + SENSE_W - 0.02))

# dummies: both heads and the body under one Metal1 strip, down to the tap
for i in (0, 3):
    x1, x2 = heads[i]
    box(METAL[1], x1, TAP_Y + 0.2, x2, SENSE_L + 0.43)

# outp and outn at the lower heads, pads on Metal3
for i in (1, 2):
    x1, x2 = heads[i]
    stack(x1, -0.73, x2, -0.13, 1, 3)
    pin(nets[i], 3, x1, -0.73, x2, -0.13)

# cms: upper heads joined on Metal1, pad on Metal3 on the axis
box(METAL[1], heads[1][0], SENSE_L + 0.13, heads[2][1], SENSE_L + 0.43)
stack(middle - 0.3, SENSE_L + 0.13, middle + 0.3, SENSE_L + 0.73, 1, 3)
pin("cms", 3, middle - 0.3, SENSE_L + 0.13, middle + 0.3, SENSE_L + 0.73)

# SUBSTRATE TAP
left, right = -0.2, 3 * pitch + SENSE_W + 0.2
metal = tap("ptap1", left, right, TAP_Y, 0.6, "vss")
pin("vss", 3, left, metal.bottom - 0.1, right, metal.top + 0.1)

draw.finish(OUTPUT)
