# klayout -zz -r layout/resistor_layers.py -rd gds=FILE
# Magic's GDS of an rhigh lacks EXTBlock, nSD and pSD, so they are added over the whole poly of
# each resistor (body and heads) with the margins of the kit's own rhigh PCell.
import pya

GATPOLY, POLYRES, PSD, NSD, EXTBLOCK = (5, 0), (128, 0), (14, 0), (7, 0), (111, 0)

layout = pya.Layout()
layout.read(gds)
implant = int(round(0.18 / layout.dbu))
block = int(round(0.20 / layout.dbu))

# Magic reads each cell's layers apart, so the layers go into the resistor's own cell.
found = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(layout.layer(*POLYRES)))
    if bodies.is_empty():
        continue
    found += 1
    poly = pya.Region(cell.shapes(layout.layer(*GATPOLY))) + bodies
    resistors = poly.merged().interacting(bodies)
    for layer in (PSD, NSD):
        cell.shapes(layout.layer(*layer)).insert(resistors.sized(implant))
    cell.shapes(layout.layer(*EXTBLOCK)).insert(resistors.sized(block, implant))
if not found:
    raise SystemExit(f"{gds}: no rhigh body on {POLYRES}")
layout.write(gds)
