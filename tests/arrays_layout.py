import os
import sys

import klayout.db as db

LAYERS = {
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
}
BOUNDARY = (189, 4)
FLIPS = {"r0": "R0", "m0": "MX", "m90": "MY", "r180": "R180"}


def layer_of(layout, name):
    if name in LAYERS:
        return layout.layer(*LAYERS[name])
    layer, datatype = name.split("/")
    return layout.layer(int(layer), int(datatype))


# Case files hold one shape a line: cell NAME, box LAYER X1 Y1 X2 Y2, label LAYER TEXT X Y (um).
def build(description, output):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    with open(description, encoding="utf-8") as handle:
        lines = handle.read().splitlines()

    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if words[0] == "cell":
                cell = layout.create_cell(words[1])
            elif words[0] == "box":
                x1, y1, x2, y2 = (float(word) for word in words[2:6])
                cell.shapes(layer_of(layout, words[1])).insert(db.DBox(x1, y1, x2, y2))
            elif words[0] == "label":
                position = db.DTrans(float(words[3]), float(words[4]))
                cell.shapes(layer_of(layout, words[1])).insert(db.DText(words[2], position))
            else:
                raise ValueError(f"unknown shape {words[0]}")
        except (ValueError, IndexError, AttributeError) as error:
            sys.exit(f"{description}:{number}: cannot read '{line}': {error}")

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(output, options)


# Prints the top cells, then each placement as cell, flip and placed boundary (um).
def placements(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    print("top", *(top.name for top in tops))
    boundary = layout.layer(*BOUNDARY)
    for instance in tops[0].each_inst():
        box = db.Region(instance.cell.begin_shapes_rec(boundary)).bbox().transformed(instance.trans)
        flip = FLIPS[str(instance.trans).split()[0]]
        corners = (box.left, box.bottom, box.right, box.top)
        print(instance.cell.name, flip, *(f"{value * layout.dbu:.2f}" for value in corners))


# Prints each GDS of the folder by name with its top cells.
def tops(folder):
    for name in sorted(os.listdir(folder)):
        if name.endswith(".gds"):
            layout = db.Layout()
            layout.read(os.path.join(folder, name))
            print(name, *(top.name for top in layout.top_cells()))


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "build":
        build(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 3 and sys.argv[1] == "placements":
        placements(sys.argv[2])
    elif len(sys.argv) == 3 and sys.argv[1] == "tops":
        tops(sys.argv[2])
    else:
        sys.exit("usage: arrays_layout.py build CASE.txt OUT.gds | placements FILE.gds | tops FOLDER")
