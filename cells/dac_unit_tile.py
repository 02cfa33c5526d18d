# dac_unit abutment tile
#
# Run with: klayout -zz -r cells/dac_unit_tile.py -rd unit=build/gds/dac_unit.gds -rd out=build/gds/dac_unit_tile.gds

import sys

import pya

COLUMNS, ROWS = 4, 3

layout = pya.Layout()
layout.read(unit)
cell = layout.cell("dac_unit")
if cell is None:
    print(f"dac_unit_tile: no cell dac_unit in {unit}", file=sys.stderr)
    sys.exit(2)
tile = layout.create_cell("dac_unit_tile")
width, height = cell.dbbox().width(), cell.dbbox().height()

# place the left half unrotated and the right half turned by 180 degrees, as in a common-centroid array
for column in range(COLUMNS):
    for row in range(ROWS):
        if column < COLUMNS // 2:
            place = pya.DTrans(column * width, row * height)
        else:
            place = pya.DTrans(pya.DTrans.R180, (column + 1) * width, (row + 1) * height)
        tile.insert(pya.DCellInstArray(cell.cell_index(), place))

layout.write(out)
print(f"dac_unit_tile: {COLUMNS} x {ROWS} cells written to {out}")
