"""EXTBlock over rppd bodies"""

import sys

import klayout.db as db

# Magic marks an rppd body with PolyRes (128/0) but writes no EXTBlock
# (111/0), without which the kit's decks see no resistor there. A cell
# copied unchanged from a leaf's GDS already has it, so only bodies that
# lack it are marked.
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
source = layout.find_layer(*POLYRES)
target = layout.layer(*EXTBLOCK)
count = 0
present = 0
if source is not None:
    for cell in layout.each_cell():
        marked = {shape.polygon for shape in cell.shapes(target).each()}
        for shape in cell.shapes(source).each():
            if shape.polygon in marked:
                present += 1
                continue
            cell.shapes(target).insert(shape)
            count += 1
layout.write(path)
print(f"extblock: {count} resistor bodies marked in {path}, {present} already marked")
