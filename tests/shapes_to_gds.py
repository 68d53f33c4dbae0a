import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "nBuLay.block": (32, 21),
}


def layer_of(layout, name):
    if name in LAYERS:
        return layout.layer(*LAYERS[name])
    layer, datatype = name.split("/")
    return layout.layer(int(layer), int(datatype))


# An Activ square with one contact, its Metal1 and an optional label, at x, y in um.
# pcontact also draws pSD over it.
def contact(cell, layout, words):
    x, y = float(words[1]), float(words[2])
    for name, half in (("Activ", 0.2), ("Cont", 0.08), ("Metal1", 0.15)):
        cell.shapes(layer_of(layout, name)).insert(db.DBox(x - half, y - half, x + half, y + half))
    if words[0] == "pcontact":
        cell.shapes(layer_of(layout, "pSD")).insert(db.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3))
    if len(words) > 3:
        cell.shapes(layer_of(layout, "Metal1.text")).insert(db.DText(words[3], x, y))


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
                continue
            if cell is None:
                cell = layout.create_cell("top")
            if words[0] in ("ncontact", "pcontact"):
                contact(cell, layout, words)
                continue
            shapes = cell.shapes(layer_of(layout, words[1]))
            if words[0] == "box":
                x1, y1, x2, y2 = (float(word) for word in words[2:6])
                shapes.insert(db.DBox(x1, y1, x2, y2))
            elif words[0] == "polygon":
                values = [float(word) for word in words[2:]]
                points = [db.DPoint(values[i], values[i + 1]) for i in range(0, len(values), 2)]
                shapes.insert(db.DPolygon(points))
            elif words[0] == "label":
                shapes.insert(db.DText(words[2], float(words[3]), float(words[4])))
            else:
                raise ValueError(f"unknown shape {words[0]}")
        except (ValueError, IndexError) as error:
            sys.exit(f"{description}:{number}: cannot read '{line}': {error}")

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(output, options)


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: shapes_to_gds.py FOLDER DESCRIPTION...")
    folder = sys.argv[1]
    for description in sys.argv[2:]:
        name = os.path.splitext(os.path.basename(description))[0]
        build(description, os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    main()
