# Dummy cell

import klayout.db as db

from tamdac.layout.draw import VIA, Drawing

NAME = "dac_dummy"

# Tie below the plates, in the strip where the unit has its switches
TIE_LOW, TIE_HIGH = 1.2, 2.6
TAB = 2.0
TOP_VIA = 0.42


def build(layout, unit):
    """A capacitor-only cell with the unit's outline and plates, both plates of each capacitor on vss."""
    cell = layout.create_cell(NAME)
    draw = Drawing(layout, cell)
    cap_w, cap_l = unit.cap
    x_vss, w_vss = unit.stripes["vss"]

    # capacitors where the unit has them
    centres = []
    for x_plate in unit.plates.values():
        x_mim, y_mim = x_plate + unit.mim_margin, unit.plate_low + unit.mim_margin
        cell.insert(db.DCellInstArray(unit.cap_cell.cell_index(), db.DTrans(x_mim, y_mim)))
        centres.append(x_mim + cap_w / 2)

    # tabs from both plates down to one Metal5 strap, top plates through TopVia1
    left, right = min(centres), max(centres)
    draw.box("Metal5", left - TAB / 2, TIE_LOW, right + TAB / 2, TIE_HIGH)
    y_via = (TIE_LOW + TIE_HIGH) / 2
    for x in centres:
        draw.box("Metal5", x - TAB / 2, TIE_LOW, x + TAB / 2, unit.plate_low + unit.mim_margin)
        draw.box("TopMetal1", x - TAB / 2, TIE_LOW, x + TAB / 2, unit.plate_low + unit.mim_margin + 1.0)
        draw.square("TopVia1", x, y_via, TOP_VIA)

    # strap to the vss stripe, which runs the full height as in the unit
    draw.box("Metal4", x_vss - w_vss / 2, 0, x_vss + w_vss / 2, unit.height)
    for y in (TIE_LOW + 0.4, TIE_HIGH - 0.4):
        draw.square("Via4", x_vss, y, VIA)
    draw.label("Metal4", "vss", x_vss, unit.height / 2)

    draw.box("prBoundary", 0, 0, unit.width, unit.height)
    return cell
