import sys

import klayout.db as db

# the kit's cut layers, datatype 0, by their LEF names
CUTS = (("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125), ("TopVia2", 133))


def microns(value):
    return f"{value // 1000}.{value % 1000:03d}" if value >= 0 else f"-{microns(-value)}"


# Prints each cut of the cell's one top cell as LAYER LEFT BOTTOM RIGHT TOP in um,
# left to right and bottom up on each layer.
def main(path):
    # KLayout reads LEF, DEF and OASIS too, so the GDS stream's HEADER record is
    # checked first: 6 bytes long and of type 0x0002.
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        sys.exit(f"cuts: cannot read {path}: {error.strerror}")
    if head != b"\x00\x06\x00\x02":
        sys.exit(f"cuts: cannot read {path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"cuts: cannot read {path}: {str(error).split(' in Layout.read')[0]}")
    if len(layout.top_cells()) != 1:
        sys.exit(f"cuts: {path} has {len(layout.top_cells())} top cells")
    if abs(layout.dbu - 0.001) > 1e-12:
        sys.exit(f"cuts: {path} has a database unit of {layout.dbu} um, not 0.001 um")
    cell = layout.top_cell()
    for name, number in CUTS:
        index = layout.find_layer(number, 0)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        for polygon in sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
            box = polygon.bbox()
            if not polygon.is_box():
                sys.exit(f"cuts: {path}: the {name} cut at ({microns(box.left)}, {microns(box.bottom)}) is no rectangle")
            print(name, *(microns(value) for value in (box.left, box.bottom, box.right, box.top)))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cuts.py FILE.gds")
    main(sys.argv[1])
