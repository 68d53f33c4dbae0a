import sys

import klayout.db as db

# Magic derives pSD from each p diffusion and gate on its own, which leaves steps and
# notches against a neighbour's pSD. The row template's pSD is one box over the p band
# and one over the substrate tie, each 0.07 um past the cell sides, as the kit's cells
# draw it, so both are added here.
BAND = (1760, 3600)
TIE = (-180, 180)
OVERHANG = 70
ROW = 3780

# A double-height cell's lower half is a flipped row whose p devices sit in its
# isolated wells, so only its upper half takes the band. Its VSS rail is tied only
# in the margins, and the tie box covers just those ties, because across the whole
# width it would come within pSD.j of the isolated n gates under the rail.
SHIFT = {ROW: 0, 2 * ROW: ROW}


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
    if box.height() not in SHIFT:
        sys.exit(f"implant: {path} is {box.height()} nm tall, neither one row nor two")
    shift = SHIFT[box.height()]
    psd = layout.layer(14, 0)

    # band and tie boxes
    boxes = [db.Box(box.left - OVERHANG, BAND[0] + shift, box.right + OVERHANG, BAND[1] + shift)]
    tie = db.Box(box.left - OVERHANG, TIE[0] + shift, box.right + OVERHANG, TIE[1] + shift)
    if shift == 0:
        boxes.append(tie)
    else:
        ties = db.Region(cell.shapes(layout.layer(1, 0))) & db.Region(cell.shapes(psd)) & db.Region(tie)
        for piece in ties.merged().each():
            found = piece.bbox()
            left = box.left - OVERHANG if found.left <= box.left else found.left
            right = box.right + OVERHANG if found.right >= box.right else found.right
            boxes.append(db.Box(left, tie.bottom, right, tie.top))
    for extra in boxes:
        region = db.Region(cell.shapes(psd))
        region += db.Region(extra)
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
