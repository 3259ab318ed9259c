"""Kit PCell cases for the rule script"""
# Run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tests/cases/draw_kit_cases.py,
# because the plain klayout module does not register the SG13_dev library.
import os

import pya

OUTPUT = "build/rules/kit_cases.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("kit_cases")


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def box(layer, left, bottom, right, upper):
    top.shapes(layout.layer(layer, 0)).insert(pya.DBox(left, bottom, right, upper))


tie = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
small = layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.5u", "ng": 1})
long_strip = layout.create_cell("nmos", "SG13_dev", {"w": "30u", "l": "0.5u", "ng": 1})
print("ptap1", tie.dbbox(), "nmos", small.dbbox(), "long nmos", long_strip.dbbox())

# Place an NMOS 5 um from a tie, which is clean
place(tie, 0, 0)
place(small, 5, 0)

# Place an NMOS 25 um from a tie, which is flagged whole
place(tie, 0, 100)
place(small, 25, 100)

# Place a 30 um NMOS that starts beside a tie and runs away from it
place(tie, 0, 200)
place(long_strip, 3, 200)

# Draw Metal2 lines 0.4 um wide beside a 0.2 um line and beside a wide one at 0.23 um, and a clean pair at 0.25 um
box(10, 0, 300, 0.4, 302)
box(10, 0.63, 300, 0.83, 302)
box(10, 10, 300, 10.4, 302)
box(10, 10.63, 300, 11.03, 302)
box(10, 20, 300, 20.4, 302)
box(10, 20.65, 300, 20.85, 302)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("wrote", OUTPUT)
