#-------------------------------------------------------------------------------
# extblock.py    EXTBlock over the poly resistors of a Magic GDS
#-------------------------------------------------------------------------------
# Magic writes the rppd without EXTBlock (111/0), and without that layer the
# extraction of the GDS finds no resistor. The block is added over the
# resistor poly (PolyRes 128/0 and the GatPoly heads touching it) with the
# 0.18 um enclosure of the kit's Magic output rule.
# Run as: klayout -zz -rd gds=FILE -r layout/extblock.py

import pya

ENCLOSURE_UM = 0.18

layout = pya.Layout()
layout.read(gds)
polyres = layout.layer(128, 0)
gatpoly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
grow = int(round(ENCLOSURE_UM / layout.dbu))

for cell in layout.each_cell():
    body = pya.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    heads = pya.Region(cell.shapes(gatpoly)).interacting(body)
    cell.shapes(extblock).insert((body + heads).merged().sized(grow))

layout.write(gds)
