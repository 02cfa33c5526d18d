# Array tiler

from dataclasses import dataclass

import klayout.db as db

from tamdac.layout.draw import PAD, VIA, Drawing

# Global nets on Metal5 buses below the array, from the array down
BUSES = ("inp", "vrefp", "phi1", "vrefn", "phi2", "vdrv", "inn", "vss")
BUS_WIDTH = 0.6
BUS_PITCH = 1.1
BUS_GAP = 0.6

# Metal4 lanes that carry d[k] down each column, one for each row
LANE_X = (8.15, 9.05, 9.95, 10.85)
LANE_WIDTH = 0.3

# Top-plate straps and buses above the array
STRAP = 3.0
TOP_VIA2 = 0.9
TOPP_BUS = (1.0, 3.0)
TOPN_BUS = (5.0, 8.0)

# Guard ring
RING = 0.8
RING_SELECT = 0.2
RING_GAP = 1.0
CONT = 0.16
CONT_PITCH = 0.5


@dataclass(frozen=True)
class Drawn:
    cell: object
    width: float
    height: float
    cell_origin: tuple


def build(layout, placement, unit_cell, unit, dummy_cell):
    """Draw the array of a placement: cells, lanes, buses, top-plate straps and the guard ring."""
    top = layout.create_cell(placement.name)
    draw = Drawing(layout, top)
    width, height = unit.width, unit.height
    rows, columns = placement.rows, placement.columns
    turned = {site.column: site.orient == "R180" for site in placement.sites}

    def x_of(column, x):
        return column * width + (width - x if turned[column] else x)

    def y_of(row, column, y):
        return row * height + (height - y if turned[column] else y)

    # cells
    for site in placement.sites:
        master = unit_cell if site.role == "unit" else dummy_cell
        if site.orient == "R180":
            place = db.DTrans(db.DTrans.R180, (site.column + 1) * width, (site.row + 1) * height)
        else:
            place = db.DTrans(site.column * width, site.row * height)
        top.insert(db.DCellInstArray(master.cell_index(), place))

    units = placement.units
    active_columns = sorted({site.column for site in units})
    active_rows = sorted({site.row for site in units})
    bus_y = {net: -BUS_GAP - BUS_WIDTH / 2 - number * BUS_PITCH for number, net in enumerate(BUSES)}
    lane_end = bus_y[BUSES[-1]] - BUS_WIDTH / 2 - 0.6
    ring_low = lane_end - RING_GAP - RING
    array_top = rows * height
    ring_high = array_top + TOPN_BUS[1] + RING_GAP
    ring_left = -RING_GAP - RING
    ring_right = columns * width + RING_GAP

    # stripes of the global nets across the dummy row down to their buses
    first_row = min(active_rows) * height
    stripe_x = {net: [] for net in BUSES}
    for column in active_columns:
        for net, (x, stripe) in unit.stripes.items():
            if net == "vss":
                continue
            xc = x_of(column, x)
            stripe_x[net].append(xc)
            draw.box("Metal4", xc - stripe / 2, bus_y[net] - BUS_WIDTH / 2, xc + stripe / 2, first_row)
            draw.square("Via4", xc, bus_y[net], VIA)

    # vss stripes of every column from ring to ring, tied to the ring at both ends
    x, stripe = unit.stripes["vss"]
    ring_mid_low, ring_mid_high = ring_low + RING / 2, ring_high - RING / 2
    for column in range(columns):
        xc = x_of(column, x)
        stripe_x["vss"].append(xc)
        draw.box("Metal4", xc - stripe / 2, ring_mid_low - PAD / 2, xc + stripe / 2, 0)
        draw.box("Metal4", xc - stripe / 2, array_top, xc + stripe / 2, ring_mid_high + PAD / 2)
        draw.square("Via4", xc, bus_y["vss"], VIA)
        for y in (ring_mid_low, ring_mid_high):
            draw.stack(xc, y, 1, 4)

    # buses
    for net, xs in stripe_x.items():
        low, high = min(xs) - 0.5, max(xs) + 0.5
        draw.box("Metal5", low, bus_y[net] - BUS_WIDTH / 2, high, bus_y[net] + BUS_WIDTH / 2)
        draw.label("Metal5", net, low + 0.3, bus_y[net])

    # one lane for each row, from its unit's d stub down past the buses
    for site in units:
        lane = LANE_X[active_rows.index(site.row)]
        xc = x_of(site.column, lane)
        y_stub = y_of(site.row, site.column, unit.d_row)
        draw.box("Metal4", xc - LANE_WIDTH / 2, lane_end, xc + LANE_WIDTH / 2, y_stub + VIA / 2 + 0.05)
        draw.square("Via3", xc, y_stub, VIA)
        draw.label("Metal4", f"d[{site.element}]", xc, lane_end + 0.2)

    # top-plate straps on TopMetal2, topp onto its TopMetal1 bus, topn up to its own bus
    plate_half = unit.plate / 2
    for net, bus in (("topp", TOPP_BUS), ("topn", TOPN_BUS)):
        centres = []
        for column in active_columns:
            xc = x_of(column, unit.plates[net] + plate_half)
            centres.append(xc)
            plates = [y_of(row, column, unit.plate_low + plate_half) for row in active_rows]
            draw.box("TopMetal2", xc - STRAP / 2, min(plates) - 2.0, xc + STRAP / 2, array_top + bus[1])
            for yc in plates:
                for dy in (-1.0, 1.0):
                    draw.square("TopVia2", xc, yc + dy, TOP_VIA2)
            if net == "topp":
                draw.square("TopVia2", xc, array_top + sum(bus) / 2, TOP_VIA2)
        layer = "TopMetal1" if net == "topp" else "TopMetal2"
        low, high = min(centres) - STRAP / 2, max(centres) + STRAP / 2
        draw.box(layer, low, array_top + bus[0], high, array_top + bus[1])
        draw.label(layer, net, low + 1.0, array_top + sum(bus) / 2)

    # guard ring of p+ substrate ties
    sides = ((ring_left, ring_low, ring_right + RING, ring_low + RING),
             (ring_left, ring_high - RING, ring_right + RING, ring_high),
             (ring_left, ring_low, ring_left + RING, ring_high),
             (ring_right, ring_low, ring_right + RING, ring_high))
    for x1, y1, x2, y2 in sides:
        draw.box("Activ", x1, y1, x2, y2)
        draw.box("Metal1", x1, y1, x2, y2)
        draw.box("pSD", x1 - RING_SELECT, y1 - RING_SELECT, x2 + RING_SELECT, y2 + RING_SELECT)
        xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
        along_x = x2 - x1 > y2 - y1
        # the sides share their corners, where only the horizontal sides have contacts
        length = x2 - x1 if along_x else y2 - y1 - 2 * RING
        count = int((length - 0.4) / CONT_PITCH)
        for k in range(count):
            offset = (k - (count - 1) / 2) * CONT_PITCH
            draw.square("Cont", xc + offset if along_x else xc, yc if along_x else yc + offset, CONT)

    # move the ring's lower-left corner to the origin
    shift = db.DTrans(-(ring_left - RING_SELECT), -(ring_low - RING_SELECT))
    top.transform(shift)
    total_width = ring_right + RING + 2 * RING_SELECT - ring_left
    total_height = ring_high + 2 * RING_SELECT - ring_low
    draw.box("prBoundary", 0, 0, total_width, total_height)
    return Drawn(top, total_width, total_height, (shift.disp.x, shift.disp.y))
