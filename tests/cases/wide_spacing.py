"""Metal3 lines beside 1.14 um lines, for layout/spacing.drc; run by klayout -b -r with -rd out=FILE.

Mn.e asks 0.24 um beside a line wider than 0.39 um over a run of more than 1 um. Of the four
pairs, two break it, each with a line 0.23 um above a 1.14 um line over 6 um: a 0.3 um line, one
edge pair, and a 0.5 um line, which is wide as well and so gives two edge pairs. The other two
keep 0.24 um over 6 um, or are 0.23 um apart over a run of 1 um. Every space meets Metal3's plain
0.21 um.
"""

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("wide_spacing")
metal3 = layout.layer(30, 0)
for x, space, run, width in ((0.0, 0.23, 6.0, 0.3), (20.0, 0.23, 6.0, 0.5), (40.0, 0.24, 6.0, 0.5),
                             (60.0, 0.23, 1.0, 0.5)):
    cell.shapes(metal3).insert(db.DBox(x, 0.0, x + 6.0, 1.14))
    cell.shapes(metal3).insert(db.DBox(x, 1.14 + space, x + run, 1.14 + space + width))
layout.write(out)  # noqa: F821 (set by klayout's -rd out=FILE)
