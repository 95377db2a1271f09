# ------------------------------------------------------------------------------
# fix_gds.py   kit layers that Magic leaves out of the core's GDS
# ------------------------------------------------------------------------------
# Run as: klayout -b -r layout/fix_gds.py -rd input=IN.gds -rd output=OUT.gds
#
# Magic writes rppd and rhigh resistors without EXTBlock, and rhigh without
# nSD, so neither the kit's deck nor a second extraction takes them for the
# right resistors. Each such cell gets the missing layers over its pSD, as the
# kit's own PCells draw them.

import pya

PSD      = (14, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)

# cell name prefix and the layers added over its pSD
MISSING = {
    "rppd_":  [EXTBLOCK],
    "rhigh_": [EXTBLOCK, NSD],
}

layout = pya.Layout()
layout.read(input)
psd = layout.find_layer(*PSD)

fixed = dict.fromkeys(MISSING, 0)
for cell in layout.each_cell():
    prefix = next((name for name in MISSING if cell.name.startswith(name)), None)
    if prefix is None:
        continue
    if psd is None or cell.shapes(psd).is_empty():
        raise RuntimeError(f"fix_gds: {cell.name} has no pSD to cover")
    cover = pya.Region(cell.shapes(psd)).merged()
    for layer in MISSING[prefix]:
        cell.shapes(layout.layer(*layer)).insert(cover)
    fixed[prefix] += 1

for prefix, count in fixed.items():
    if count == 0:
        raise RuntimeError(f"fix_gds: no {prefix.rstrip('_')} cell in {input}")

layout.write(output)
print("fix_gds: layers added to " + " and ".join(f"{count} {prefix.rstrip('_')}" for prefix, count in fixed.items()) + " cells")
