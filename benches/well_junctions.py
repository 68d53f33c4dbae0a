import argparse
import math
import os
import re
import sys
from fractions import Fraction

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "checks"))
from well_spacing import (
    Failure, corner, decimals, derive, drawn, isolated, layer_numbers, net_names, read_layout, trace,
    um_to_dbu,
)

JOINED = ("VDD", "VSS")
WELLS = {"nwell": "NWell", "pwell": "isolated p-well"}
NUMBER = re.compile(r"-?[0-9]+(\.[0-9]+)?$")


def read_map(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise Failure(f"{path} is not text")

    entries = []
    seen = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4:
            raise Failure(f"{path}:{number}: '{line.strip()}' is not NET KIND X Y")
        net, kind, x, y = words
        if kind not in WELLS:
            raise Failure(f"{path}:{number}: unknown kind {kind}, not nwell or pwell")
        if not (NUMBER.match(x) and NUMBER.match(y)):
            raise Failure(f"{path}:{number}: '{x} {y}' is not a point in um")
        key = (net, kind, Fraction(x), Fraction(y))
        if key in seen:
            raise Failure(f"{path}:{number}: {net} {kind} is given twice at ({x}, {y}), first on line {seen[key]}")
        seen[key] = number
        entries.append({"line": number, "net": net, "kind": kind, "x": x, "y": y})
    if not entries:
        raise Failure(f"{path} names no well")
    return entries


# inside and off every edge, so that a point never lies in two wells that touch
def holds(polygon, point):
    if not polygon.inside(point):
        return False
    return not any(edge.contains(point) for edge in polygon.each_edge())


def area(polygon, dbu):
    return Fraction(polygon.area2(), 2) * dbu * dbu


def perimeter(polygon, dbu):
    length = sum(math.hypot(edge.dx(), edge.dy()) for edge in polygon.each_edge())
    return Fraction(length) * dbu


def place(polygon, dbu):
    x, y = corner(polygon)
    return f"({decimals(x * dbu)}, {decimals(y * dbu)})"


def wells_of(layout, cell, numbers):
    shapes, labels, dbu = derive(layout, cell, numbers)
    wells = {
        "nwell": list(shapes["nwell"].merged().each()),
        "pwell": list(isolated(shapes["nwell"], drawn(layout, cell, numbers, "nbulay_drw")).merged().each()),
    }

    # nets of each NWell, traced as the well-spacing check traces them
    l2n, layers = trace(cell.name, layout.dbu, shapes, labels, JOINED, True)
    nets = []
    for circuit in l2n.netlist().each_circuit_top_down():
        nets = list(circuit.each_net())
    names = net_names(l2n, nets, layers)
    supplied = [False] * len(wells["nwell"])
    for net in nets:
        if names[net] != "VDD":
            continue
        region = l2n.shapes_of_net(net, layers["nwell"], True)
        for index, well in enumerate(wells["nwell"]):
            if not (db.Region(well) & region).is_empty():
                supplied[index] = True
    return wells, supplied, dbu


def junctions(entries, wells, supplied, dbu, map_path):
    # the well of each point
    held = {}
    for entry in entries:
        try:
            point = db.Point(um_to_dbu(Fraction(entry["x"]), dbu), um_to_dbu(Fraction(entry["y"]), dbu))
        except Failure as failure:
            raise Failure(f"{map_path}:{entry['line']}: {failure}")
        kind = entry["kind"]
        name = f"{entry['net']} {kind} at ({entry['x']}, {entry['y']})"
        found = [index for index, well in enumerate(wells[kind]) if holds(well, point)]
        if not found:
            raise Failure(f"{name} lies in no {WELLS[kind]}")
        index = found[0]
        if kind == "nwell" and supplied[index]:
            raise Failure(f"{name} lies in the NWell of VDD")
        well = wells[kind][index]
        if (kind, index) in held:
            first = held[(kind, index)]
            if first["net"] != entry["net"]:
                pair = " and ".join(sorted((first["net"], entry["net"])))
                raise Failure(f"{pair} lie in one {WELLS[kind]} at {place(well, dbu)}")
            raise Failure(f"{entry['net']} {kind} is given twice in one {WELLS[kind]} at {place(well, dbu)}, "
                          f"on lines {first['line']} and {entry['line']}")
        held[(kind, index)] = entry
        entry["well"] = well

    # every isolated well is named
    for kind in WELLS:
        for index, well in sorted(enumerate(wells[kind]), key=lambda item: corner(item[1])):
            if (kind, index) in held or (kind == "nwell" and supplied[index]):
                continue
            where = "is not on VDD and " if kind == "nwell" else ""
            raise Failure(f"the {WELLS[kind]} at {place(well, dbu)} {where}holds no point")

    # sums by net and kind, in the map's order
    totals = {}
    for entry in entries:
        key = (entry["net"], entry["kind"])
        total = totals.setdefault(key, [Fraction(0), Fraction(0), 0])
        total[0] += area(entry["well"], dbu)
        total[1] += perimeter(entry["well"], dbu)
        total[2] += 1
    return totals


def figure(value):
    units = int(value * 10000 + Fraction(1, 2))
    return f"{units // 10000}.{units % 10000:04d}"


def main():
    parser = argparse.ArgumentParser(prog="well_junctions.py")
    parser.add_argument("gds")
    parser.add_argument("map")
    parser.add_argument("--cell")
    arguments = parser.parse_args()

    try:
        entries = read_map(arguments.map)
        numbers = layer_numbers()
        layout, cell = read_layout(arguments.gds, arguments.cell)
        wells, supplied, dbu = wells_of(layout, cell, numbers)
        totals = junctions(entries, wells, supplied, dbu, arguments.map)
    except Failure as failure:
        print(f"well_junctions: {failure}", file=sys.stderr)
        return 1
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"well_junctions: stopped by {type(error).__name__}: {message}", file=sys.stderr)
        return 1

    for (net, kind), (total_area, total_perimeter, count) in totals.items():
        print(f"{net} {kind} {figure(total_area)} {figure(total_perimeter)}")
        if count > 1:
            print(f"note: {net} {kind} sums {count} wells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
