import sys

import klayout.db as db

# Magic derives pSD from each p diffusion and gate on its own, which leaves steps and
# notches against a neighbour's pSD. The row template's pSD is one box over the p band
# and one over the substrate tie, each 0.07 um past the cell sides, as the kit's cells
# draw it, so both are added here.
BAND = (1760, 3600)
TIE = (-180, 180)
OVERHANG = 70


def main(path):
    layout = db.Layout()
    layout.read(path)
    if len(layout.top_cells()) != 1:
        sys.exit(f"implant: {path} has {len(layout.top_cells())} top cells")
    cell = layout.top_cell()
    boundary = db.Region(cell.shapes(layout.layer(189, 4)))
    if boundary.is_empty():
        sys.exit(f"implant: {path} has no prBoundary")
    box = boundary.bbox()
    psd = layout.layer(14, 0)

    # band and tie boxes
    for bottom, top in (BAND, TIE):
        region = db.Region(cell.shapes(psd))
        region += db.Region(db.Box(box.left - OVERHANG, bottom, box.right + OVERHANG, top))
        cell.shapes(psd).clear()
        cell.shapes(psd).insert(region.merged())

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(path, options)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: implant.py GDS")
    main(sys.argv[1])
