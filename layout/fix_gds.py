# ------------------------------------------------------------------------------
# fix_gds.py   kit layers that Magic leaves out of the core's GDS
# ------------------------------------------------------------------------------
# Run as: klayout -b -r layout/fix_gds.py -rd input=IN.gds -rd output=OUT.gds
#
# Magic writes rppd resistors without EXTBlock, so neither the kit's deck nor a
# second extraction takes them for resistors. Each rppd cell gets EXTBlock over
# its pSD, as the kit's own PCell draws it.

import pya

PSD      = (14, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(input)
psd = layout.find_layer(*PSD)
block = layout.layer(*EXTBLOCK)

fixed = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    if psd is None or cell.shapes(psd).is_empty():
        raise RuntimeError(f"fix_gds: {cell.name} has no pSD to cover")
    cell.shapes(block).insert(pya.Region(cell.shapes(psd)).merged())
    fixed += 1
if fixed == 0:
    raise RuntimeError(f"fix_gds: no rppd cell in {input}")

layout.write(output)
print(f"fix_gds: EXTBlock added to {fixed} rppd cells")
