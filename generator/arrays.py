import argparse
import os
import sys

import klayout.db as db

SITE_WIDTH = 480
ROW_HEIGHT = 3780
DBU = 0.001
BOUNDARY = (189, 4)
METAL1 = 8
METAL1_SHAPES = (0, 2)
KIT_GDS = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

# The kit cells whose NWell reaches furthest past their sides (dlhq_1 and slgcp_1, 0.30 um,
# dlhq_1 also lowest at 1.595 um) or whose N+ Activ comes nearest a side (o21ai_1, 0.11 um),
# with the two reference cells.
KIT_CELLS = ("sg13g2_dlhq_1", "sg13g2_slgcp_1", "sg13g2_o21ai_1", "sg13g2_inv_1", "sg13g2_dfrbp_1")
SENSORS = ("flare_sensor_s1", "flare_sensor_s2", "flare_sensor_s3")

# the four flips of a row cell
TRANSFORMS = {
    "r0": db.Trans.R0,
    "mx": db.Trans.M0,
    "my": db.Trans.M90,
    "r180": db.Trans.R180,
}

# rows reach at least this far past either side of the hardened cell
ROW_MARGIN_SITES = 2


class Refused(Exception):
    pass


class Cell:
    def __init__(self, name, layout, index, width, height, rails):
        self.name = name
        self.layout = layout
        self.index = index
        self.width = width
        self.height = height
        self.rails = rails


def microns(value):
    return f"{value * DBU:.2f}"


def read_cell(path, name, rows):
    if not os.path.isfile(path):
        raise Refused(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refused(f"cannot read {path}: {str(error).splitlines()[0]}")
    if abs(layout.dbu - DBU) > 1e-9:
        raise Refused(f"{path} has a database unit of {layout.dbu} um, not {DBU} um")
    cell = layout.cell(name)
    if cell is None:
        raise Refused(f"{path} has no cell {name}")

    # size from the placement boundary
    layer = layout.find_layer(*BOUNDARY)
    boundary = db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer))
    if boundary.is_empty():
        raise Refused(f"{name} has no placement boundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        corner = f"{microns(box.left)}, {microns(box.bottom)} um"
        raise Refused(f"{name} has its boundary's lower left at {corner}, not at the origin")
    if box.height() != rows * ROW_HEIGHT:
        raise Refused(f"{name} is {box.height() * DBU:.3f} um tall, not {rows * ROW_HEIGHT * DBU:.2f} um")
    if box.width() % SITE_WIDTH != 0:
        site = f"{SITE_WIDTH * DBU:.2f} um site"
        raise Refused(f"{name} is {box.width() * DBU:.3f} um wide, not a multiple of the {site}")

    rails = {}
    for row in range(rows + 1):
        y = row * ROW_HEIGHT
        rails[y] = rail_net(layout, cell, name, box.width(), y)
    return Cell(name, layout, cell.cell_index(), box.width(), box.height(), rails)


def rail_net(layout, cell, name, width, y):
    metal = db.Region()
    for datatype in METAL1_SHAPES:
        layer = layout.find_layer(METAL1, datatype)
        if layer is not None:
            metal += db.Region(cell.begin_shapes_rec(layer))

    # the Metal1 piece that runs the whole width along the row line
    line = db.Region(db.Box(0, y - 1, width, y + 1))
    rails = [polygon for polygon in metal.merged().each() if (line - db.Region(polygon)).is_empty()]
    if not rails:
        raise Refused(f"{name} has no Metal1 rail across its width at y = {microns(y)} um")

    nets = set()
    for info in layout.layer_infos():
        if info.layer != METAL1:
            continue
        for text in db.Texts(cell.begin_shapes_rec(layout.layer(info))).each():
            if text.string in ("VDD", "VSS") and any(rail.inside(text.position()) for rail in rails):
                nets.add(text.string)
    if len(nets) != 1:
        found = " and ".join(sorted(nets)) if nets else "no VDD or VSS"
        raise Refused(f"{name} has {found} labelled on its rail at y = {microns(y)} um")
    return nets.pop()


class Array:
    def __init__(self, name):
        self.name = name
        self.placements = []

    # Places a cell with its boundary's lower left at x, y in the given flip.
    def place(self, cell, flip, x, y):
        if flip in ("mx", "r180"):
            y_origin = y + cell.height
        else:
            y_origin = y
        if flip in ("my", "r180"):
            x_origin = x + cell.width
        else:
            x_origin = x
        transform = db.Trans(TRANSFORMS[flip], x_origin, y_origin)
        where = f"{self.name}: {cell.name} {flip.upper()} at {microns(x)}, {microns(y)} um"

        # site grid
        if x % SITE_WIDTH != 0 or y % ROW_HEIGHT != 0:
            grid = f"{SITE_WIDTH * DBU:.2f} um by {ROW_HEIGHT * DBU:.2f} um"
            raise Refused(f"{where} is off the {grid} site grid")

        # rails alternate from VDD at y = 0
        for rail_y, net in cell.rails.items():
            placed_y = transform * db.Point(0, rail_y)
            wanted = "VDD" if (placed_y.y // ROW_HEIGHT) % 2 == 0 else "VSS"
            if net != wanted:
                raise Refused(f"{where} puts {net} on the {wanted} rail at y = {microns(placed_y.y)} um")

        self.placements.append((cell, transform))

    def write(self, folder):
        layout = db.Layout()
        layout.dbu = DBU
        top = layout.create_cell(self.name)
        copies = {}
        for cell, transform in self.placements:
            if cell.name not in copies:
                copy = layout.create_cell(cell.name)
                copy.copy_tree(cell.layout.cell(cell.index))
                copies[cell.name] = copy.cell_index()
            top.insert(db.CellInstArray(copies[cell.name], transform))

        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        layout.write(os.path.join(folder, self.name + ".gds"), options)


# the flip of the row on the other side of a rail
def flipped(flip):
    return {"r0": "mx", "my": "r180"}[flip]


def stack_offsets(width):
    sites = width // SITE_WIDTH
    return (
        ("zero", 0),
        ("site", 1),
        ("three_sites", 3),
        ("third", sites // 3),
        ("half", sites // 2),
        ("width_less_site", sites - 1),
        ("width", sites),
    )


def plan(hardened, kit, sensors):
    arrays = []
    width = hardened.width
    height = hardened.height

    def start(name):
        array = Array(f"{hardened.name}_{name}")
        array.place(hardened, "r0", 0, 0)
        arrays.append(array)
        return array

    # A lower-half neighbour is a flipped row cell, an upper-half one a normal row cell. The
    # mirrored set turns each neighbour's other side towards the hardened cell.
    def beside(array, cell, flip):
        for x in (-cell.width, width):
            array.place(cell, flipped(flip), x, 0)
            array.place(cell, flip, x, ROW_HEIGHT)

    # kit cells beside it
    for name in KIT_CELLS:
        beside(start(f"kit_{name.removeprefix('sg13g2_')}"), kit[name], "r0")
        beside(start(f"kit_{name.removeprefix('sg13g2_')}_mirrored"), kit[name], "my")

    # Each array starts the rows with another kit cell and another offset, so the joints
    # between kit cells fall over different parts of the hardened cell.
    for index in range(len(KIT_CELLS)):
        for suffix, flip in (("", "r0"), ("_mirrored", "my")):
            array = start(f"rows_{index + 1}{suffix}")
            x_start = -(ROW_MARGIN_SITES + index) * SITE_WIDTH
            row(array, kit, index, flip, x_start, -ROW_HEIGHT, width)
            row(array, kit, index + 2, flipped(flip), x_start, height, width)

    # sensors beside it
    for name in SENSORS:
        short = name.removeprefix("flare_")
        beside(start(short), sensors[name], "r0")
        beside(start(f"{short}_mirrored"), sensors[name], "my")

    # copies of itself on both sides
    for flip in TRANSFORMS:
        array = start(f"side_{flip}")
        array.place(hardened, flip, -width, 0)
        array.place(hardened, flip, width, 0)

    # Copies above and below share a VDD rail. The one above is moved right and the one below
    # left, so each offset is tried in both directions.
    for flip in TRANSFORMS:
        for label, sites in stack_offsets(width):
            array = start(f"stack_{flip}_{label}")
            array.place(hardened, flip, sites * SITE_WIDTH, height)
            array.place(hardened, flip, -sites * SITE_WIDTH, -height)

    return arrays


def row(array, kit, first, flip, x, y, width):
    count = 0
    while x < width + ROW_MARGIN_SITES * SITE_WIDTH:
        cell = kit[KIT_CELLS[(first + count) % len(KIT_CELLS)]]
        array.place(cell, flip, x, y)
        x += cell.width
        count += 1


def main():
    parser = argparse.ArgumentParser(description="abutment arrays of a hardened cell")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--sensors", required=True, help="folder of the sensors' GDS")
    parser.add_argument("--out", required=True)
    options = parser.parse_args()

    try:
        if "PDK_ROOT" not in os.environ:
            raise Refused("PDK_ROOT is not set")
        kit_gds = os.path.join(os.environ["PDK_ROOT"], *KIT_GDS)
        hardened = read_cell(options.gds, options.cell, 2)
        kit = {name: read_cell(kit_gds, name, 1) for name in KIT_CELLS}
        sensors = {name: read_cell(os.path.join(options.sensors, name + ".gds"), name, 1) for name in SENSORS}
        arrays = plan(hardened, kit, sensors)
    except Refused as refusal:
        sys.exit(f"arrays: {refusal}")

    os.makedirs(options.out, exist_ok=True)
    for array in arrays:
        array.write(options.out)
        print(array.name)


if __name__ == "__main__":
    main()
