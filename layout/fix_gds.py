# ------------------------------------------------------------------------------
# fix_gds.py   kit layers that Magic leaves out of the core's GDS
# ------------------------------------------------------------------------------
"""Usage: python3 layout/fix_gds.py IN.gds OUT.gds

Magic writes rppd resistors without EXTBlock, so neither the kit's decks nor
a second extraction see them as resistors. Each rppd cell gets EXTBlock over
its pSD, as the kit's own PCell draws it.
"""

import sys

import klayout.db as db

PSD      = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    psd = layout.find_layer(*PSD)
    block = layout.layer(*EXTBLOCK)
    fixed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise SystemExit(f"fix_gds: {cell.name} has no pSD to cover")
        region = db.Region(cell.shapes(psd)).merged()
        cell.shapes(block).insert(region)
        fixed += 1
    return fixed


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[0])
    layout = db.Layout()
    layout.read(argv[1])
    fixed = add_extblock(layout)
    if fixed == 0:
        raise SystemExit(f"fix_gds: no rppd cell in {argv[1]}")
    layout.write(argv[2])
    print(f"fix_gds: EXTBlock added to {fixed} rppd cells")


if __name__ == "__main__":
    main(sys.argv)
