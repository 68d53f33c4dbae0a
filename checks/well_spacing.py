import argparse
import bisect
import os
import re
import sys
import tempfile
from fractions import Fraction

import klayout.db as db

SEARCH_UM = Fraction(10)
SIZE_DOWN_UM = Fraction("1.495")
SIZE_UP_UM = Fraction("0.495")
DIGISUB_EDGE_UM = Fraction("0.001")

# rule, limit in um, first and second layer, and whether the nets are the same or differ
RULES = (
    ("NW.b1", Fraction("1.80"), "nwell", "nwell", False),
    ("NBL.b", Fraction("1.50"), "nbulay", "nbulay", True),
    ("NBL.c", Fraction("3.20"), "nbulay", "nbulay", False),
    ("NBL.d", Fraction("2.20"), "nbulay", "nwell", False),
    ("NBL.e", Fraction("1.00"), "nbulay", "nactiv", False),
    ("NBL.f", Fraction("0.50"), "nbulay", "ptap", False),
)

METALS = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")
VIAS = ("via1", "via2", "via3", "via4", "topvia1", "topvia2")
DRAWN = (
    "activ_drw", "gatpoly_drw", "cont_drw", "nsd_block", "psd_drw", "nwell_drw", "nbulay_drw",
    "nbulay_block", "pwell_block", "digisub_drw", "polyres_drw", "res_drw", "ind_drw",
    "mim_drw", "vmim_drw",
)

LAYERS_DEF = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "layers_def.drc")


class Failure(Exception):
    pass


def layer_numbers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set, so the kit's layer definitions cannot be read")
    path = os.path.join(root, *LAYERS_DEF)
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise Failure(f"cannot read the kit's layer definitions {path}: {error.strerror}")
    numbers = {}
    for name, layer, datatype in re.findall(
            r"^(\w+) = (?:get_polygons|polygons|labels)\((\d+), *(\d+)\)", text, re.MULTILINE):
        numbers[name] = (int(layer), int(datatype))

    needed = list(DRAWN)
    needed += [f"{via}_drw" for via in VIAS]
    for metal in METALS:
        needed += [f"{metal}_drw", f"{metal}_res", f"{metal}_pin", f"{metal}_text"]
    missing = [name for name in needed if name not in numbers]
    if missing:
        raise Failure(f"{path} defines no layer {', '.join(missing)}")
    return numbers


def read_layout(path, cell_name):
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    if not head:
        raise Failure(f"{path} is empty")
    # a GDS stream opens with its HEADER record, 6 bytes long and of type 0x0002
    if head != b"\x00\x06\x00\x02":
        raise Failure(f"{path} is not a GDS stream")

    # The reader writes its warnings to the standard output. They are held back while it
    # reads, so that a file it cannot read gives one line, and passed on to the standard
    # error when it reads the file.
    layout = db.Layout()
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile() as warnings:
        os.dup2(warnings.fileno(), 1)
        try:
            layout.read(path)
        except RuntimeError as error:
            message = str(error).split(" in Layout.read")[0]
            raise Failure(f"cannot read {path}: {message}")
        finally:
            os.dup2(saved, 1)
            os.close(saved)
        warnings.seek(0)
        sys.stderr.write(warnings.read().decode(errors="replace"))

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise Failure(f"{path} has no cell {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise Failure(f"{path} holds no cell")
        if len(tops) > 1:
            names = sorted(top.name for top in tops)
            shown = ", ".join(names[:4]) + (f" and {len(names) - 4} more" if len(names) > 4 else "")
            raise Failure(f"{path} has {len(tops)} top cells ({shown}); name one with --cell")
        cell = tops[0]
    cell.flatten(True)
    if cell.bbox().empty():
        raise Failure(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def um_to_dbu(value, dbu):
    count = value / dbu
    if count.denominator != 1:
        raise Failure(f"{float(value)} um is not a whole number of the GDS's {float(dbu)} um units")
    return int(count)


def drawn(layout, cell, numbers, name):
    layer, datatype = numbers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# the p-well isolated by nBuLay inside a hole of the NWell, as the kit deck derives it
def isolated(nwell, nbulay_drawn):
    nwell_holes = nwell.holes() - nwell
    return nbulay_drawn & nwell_holes


def derive(layout, cell, numbers):
    dbu = Fraction(repr(layout.dbu))

    def region(name):
        return drawn(layout, cell, numbers, name)

    def texts(name):
        layer, datatype = numbers[name]
        index = layout.find_layer(layer, datatype)
        if index is None:
            return db.Texts()
        return db.Texts(cell.begin_shapes_rec(index))

    activ = region("activ_drw")
    gatpoly = region("gatpoly_drw")
    nwell = region("nwell_drw")

    # wells as the kit deck derives them
    chip = db.Region(cell.bbox())
    digisub = region("digisub_drw")
    digisub_gap = digisub - digisub.sized(-um_to_dbu(DIGISUB_EDGE_UM, dbu))
    pwell = chip - region("pwell_block") - nwell - digisub_gap
    nwell_ring = nwell.with_holes(1, None, False) - region("nbulay_drw")
    isolated_pwell = isolated(nwell, region("nbulay_drw"))
    pwell_substrate = (pwell - isolated_pwell) + nwell_ring

    down = um_to_dbu(SIZE_DOWN_UM, dbu)
    up = um_to_dbu(SIZE_UP_UM, dbu)
    generated = nwell.sized(-down).sized(up) - region("nbulay_block")
    nbulay = generated + region("nbulay_drw")

    # Activ conducts only outside GatPoly, so a transistor's source and drain stay two
    # nets. The N+ Activ of a channel is then on no net and takes no part in NBL.e.
    nactiv = activ - (region("psd_drw") + region("nsd_block")) - gatpoly
    pactiv = (activ & region("psd_drw")) - gatpoly
    ntap = nactiv & nwell
    ptap = pactiv & pwell

    layers = {
        "nwell": nwell, "nbulay": nbulay, "pwell": pwell, "pwell_substrate": pwell_substrate,
        "nactiv": nactiv, "pactiv": pactiv, "ntap": ntap, "ptap": ptap,
        "poly": gatpoly - (region("polyres_drw") + region("res_drw")),
        "cont": region("cont_drw"),
    }
    labels = {}

    # metal stack
    mim_via = (region("vmim_drw") + region("topvia1_drw")) & region("mim_drw")
    for index, metal in enumerate(METALS):
        conductor = region(f"{metal}_drw") - region(f"{metal}_res")
        if metal.startswith("topmetal"):
            conductor -= region("ind_drw")
        layers[metal] = conductor
        labels[metal] = texts(f"{metal}_text") + texts(f"{metal}_pin")
        if index < len(VIAS):
            via = region(f"{VIAS[index]}_drw")
            if VIAS[index] == "topvia1":
                via -= mim_via
            layers[VIAS[index]] = via
    return layers, labels, dbu


# With wells false the wells conduct nothing, and the nets are those of the ties' own
# contacts and metal.
def trace(cell_name, dbu, shapes, labels, joined, wells):
    l2n = db.LayoutToNetlist(cell_name, dbu)
    well_layers = ("nwell", "nbulay", "pwell", "pwell_substrate")
    layers = {}
    texts = {}
    for layer, region in shapes.items():
        if wells or layer not in well_layers:
            layers[layer] = region.dup()
            l2n.register(layers[layer], layer)
        if layer in labels:
            texts[layer] = labels[layer].dup()
            l2n.register(texts[layer], f"{layer}_labels")

    # wells and diffusion
    if wells:
        l2n.connect(layers["nwell"])
        l2n.connect(layers["nbulay"])
        l2n.connect(layers["pwell"])
        l2n.connect(layers["pwell_substrate"], layers["pwell"])
        l2n.connect(layers["pwell"], layers["ptap"])
        l2n.connect(layers["nwell"], layers["ntap"])
        l2n.connect(layers["nbulay"], layers["nwell"])
    for layer in ("nactiv", "pactiv", "ntap", "ptap", "poly"):
        l2n.connect(layers[layer])
        l2n.connect(layers[layer], layers["cont"])
    l2n.connect(layers["ntap"], layers["nactiv"])
    l2n.connect(layers["ptap"], layers["pactiv"])
    l2n.connect(layers["cont"])

    # metal stack
    below = layers["cont"]
    for index, metal in enumerate(METALS):
        conductor = layers[metal]
        l2n.connect(conductor)
        l2n.connect(below, conductor)
        l2n.connect(conductor, texts[metal])
        if index < len(VIAS):
            via = layers[VIAS[index]]
            l2n.connect(via)
            l2n.connect(conductor, via)
            below = via

    for name in joined:
        l2n.join_net_names(re.sub(r"([\[\]*?{}\\])", r"\\\1", name))
    l2n.extract_netlist()
    return l2n, layers


def net_names(l2n, nets, layers):
    names = {net: net.expanded_name() for net in nets}

    # nets that share a label text without being joined are told apart left to right
    groups = {}
    for net, name in names.items():
        groups.setdefault(name, []).append(net)
    for name, group in groups.items():
        if len(group) < 2:
            continue
        corners = []
        for net in group:
            box = db.Box()
            for shapes in layers.values():
                box += l2n.shapes_of_net(net, shapes, True).bbox()
            corners.append(((box.left, box.bottom, net.cluster_id), net))
        for number, (_, net) in enumerate(sorted(corners), 1):
            names[net] = f"{name}#{number}"
    return names


def net_polygons(l2n, nets, shapes):
    polygons = []
    for net in nets:
        for polygon in l2n.shapes_of_net(net, shapes, True).merged().each():
            polygons.append((net, polygon))
    return polygons


def intersect(a, b, c, d):
    def orientation(p, q, r):
        value = (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])
        return (value > 0) - (value < 0)

    def within(p, q, r):
        return min(p[0], q[0]) <= r[0] <= max(p[0], q[0]) and min(p[1], q[1]) <= r[1] <= max(p[1], q[1])

    o1, o2, o3, o4 = orientation(a, b, c), orientation(a, b, d), orientation(c, d, a), orientation(c, d, b)
    if o1 != o2 and o3 != o4:
        return True
    return ((o1 == 0 and within(a, b, c)) or (o2 == 0 and within(a, b, d))
            or (o3 == 0 and within(c, d, a)) or (o4 == 0 and within(c, d, b)))


def point_gap(p, a, b):
    # squared distance from p to the edge a-b and the nearest point's share of the edge
    dx, dy = b[0] - a[0], b[1] - a[1]
    ex, ey = p[0] - a[0], p[1] - a[1]
    along = ex * dx + ey * dy
    length = dx * dx + dy * dy
    if along <= 0:
        return ex * ex + ey * ey, 0
    if along >= length:
        return (p[0] - b[0]) ** 2 + (p[1] - b[1]) ** 2, 1
    cross = ex * dy - ey * dx
    return Fraction(cross * cross, length), Fraction(along, length)


def edge_gap(first, second):
    # Returns the squared distance of two edges, the length squared of their nearest parts
    # (non-zero where parallel edges face each other) and the centre of those parts, or
    # None when the edges touch.
    a, b = (first.p1.x, first.p1.y), (first.p2.x, first.p2.y)
    c, d = (second.p1.x, second.p1.y), (second.p2.x, second.p2.y)
    if intersect(a, b, c, d):
        return None
    gaps = [(point_gap(p, c, d), p, c, d) for p in (a, b)]
    gaps += [(point_gap(p, a, b), p, a, b) for p in (c, d)]
    least = min(gap[0][0] for gap in gaps)

    middles = []
    for (square, share), p, start, end in gaps:
        if square != least:
            continue
        q = (start[0] + share * (end[0] - start[0]), start[1] + share * (end[1] - start[1]))
        middles.append((Fraction(p[0] + q[0]) / 2, Fraction(p[1] + q[1]) / 2))
    xs = [point[0] for point in middles]
    ys = [point[1] for point in middles]
    length = (max(xs) - min(xs)) ** 2 + (max(ys) - min(ys)) ** 2
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    return least, length, centre


def box_gap(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return dx * dx + dy * dy


def better(candidate, best):
    # least distance first, then the longest facing run, then the lowest place
    if best is None:
        return True
    return (candidate[0], -candidate[1], candidate[2][0], candidate[2][1], candidate[3]) < \
        (best[0], -best[1], best[2][0], best[2][1], best[3])


def same_net_gap(l2n, nets, shapes, search, names):
    best = None
    for net in nets:
        region = l2n.shapes_of_net(net, shapes, True).merged()
        if region.is_empty():
            continue
        pairs = region.space_check(search + 1, False, db.Region.Euclidian)
        for pair in pairs.each():
            gap = edge_gap(pair.first, pair.second)
            if gap is None or gap[0] > search * search:
                continue
            candidate = gap + ((names[net],),)
            if better(candidate, best):
                best = candidate
    return best


def other_net_gap(first, second, same_layer, search, names):
    # Edge pairs whose boxes are farther apart than the best pair so far are passed over.
    best = None
    bound = search * search
    ordered = sorted(second, key=lambda item: item[1].bbox().left)
    lefts = [item[1].bbox().left for item in ordered]
    for net, polygon in first:
        box = polygon.bbox()
        end = bisect.bisect_right(lefts, box.right + search)
        for other_net, other in ordered[:end]:
            if other_net == net or box_gap(box, other.bbox()) > bound:
                continue
            if same_layer and names[other_net] < names[net]:
                continue
            if polygon.touches(other):
                continue
            other_edges = [(edge, edge.bbox()) for edge in other.each_edge()]
            for edge in polygon.each_edge():
                edge_box = edge.bbox()
                if box_gap(edge_box, other.bbox()) > bound:
                    continue
                for other_edge, other_box in other_edges:
                    if box_gap(edge_box, other_box) > bound:
                        continue
                    gap = edge_gap(edge, other_edge)
                    if gap is None or gap[0] > bound:
                        continue
                    candidate = gap + ((names[net], names[other_net]),)
                    if better(candidate, best):
                        best = candidate
                        bound = best[0]
    return best


def measure(l2n, layers, dbu):
    circuit = next(l2n.netlist().each_circuit_top_down())
    nets = list(circuit.each_net())
    names = net_names(l2n, nets, layers)
    search = um_to_dbu(SEARCH_UM, dbu)

    results = []
    polygons = {}
    for rule, limit, first, second, same in RULES:
        for layer in (first, second):
            if layer not in polygons:
                polygons[layer] = net_polygons(l2n, nets, layers[layer])
        if same:
            best = same_net_gap(l2n, nets, layers[first], search, names)
        else:
            best = other_net_gap(polygons[first], polygons[second], first == second, search, names)
        results.append((rule, limit, best))
    return results


def corner(polygon):
    # a region is placed at its leftmost point, the lowest of them
    return min((point.x, point.y) for point in polygon.each_point_hull())


def well_faults(l2n, layers, nwell, nbulay):
    # a layout of wells alone gives no circuit
    nets = []
    for circuit in l2n.netlist().each_circuit_top_down():
        nets = list(circuit.each_net())
    names = net_names(l2n, nets, layers)

    # An N+ Activ without a contact leads nowhere, so it ties its well to nothing.
    ties = [(names[net], polygon) for net, polygon in net_polygons(l2n, nets, layers["ntap"])
            if not l2n.shapes_of_net(net, layers["cont"], True).is_empty()]

    # nets of each NWell region
    wells = list(nwell.merged().each())
    well_nets = []
    for well in wells:
        well_nets.append({name for name, tie in ties if well.touches(tie)})

    # nets of each nBuLay region, through the NWell it joins
    merges = []
    floats = []
    buried_nets = []
    buried_of_well = [[] for _ in wells]
    for buried in nbulay.merged().each():
        touching = [index for index, well in enumerate(wells) if buried.touches(well)]
        held = set()
        for index in touching:
            held |= well_nets[index]
            buried_of_well[index].append(len(buried_nets))
        buried_nets.append(held)

        # A merge already made inside one NWell is reported there.
        if len(held) > 1 and not any(well_nets[index] >= held for index in touching):
            merges.append((corner(buried), "nBuLay", sorted(held)))
        if not touching:
            floats.append((corner(buried), "nBuLay"))

    # An NWell without a tie of its own can be tied through the nBuLay under it.
    for index, well in enumerate(wells):
        if len(well_nets[index]) > 1:
            merges.append((corner(well), "NWell", sorted(well_nets[index])))
        if not well_nets[index] and not any(buried_nets[other] for other in buried_of_well[index]):
            floats.append((corner(well), "NWell"))
    return sorted(merges), sorted(floats)


def decimals(value):
    units = int(abs(value) * 1000 + Fraction(1, 2))
    sign = "-" if value < 0 and units else ""
    return f"{sign}{units // 1000}.{units % 1000:03d}"


def report(results, dbu):
    under = False
    for rule, limit, best in results:
        if best is None:
            print(f"{rule} no pair within {float(SEARCH_UM):.3f} um, limit {float(limit):.3f} um")
            continue
        square, _, (x, y), pair = best
        distance = (float(square) ** 0.5) * float(dbu)
        fails = square * dbu * dbu < limit * limit
        under = under or fails
        verdict = "under" if fails else "meets"
        nets = f"within {pair[0]}" if len(pair) == 1 else f"between {pair[0]} and {pair[1]}"
        print(f"{rule} {distance:.3f} um {verdict} {float(limit):.3f} um "
              f"at ({decimals(x * dbu)}, {decimals(y * dbu)}) {nets}")
    return under


def report_wells(merges, floats, dbu):
    def place(point):
        return f"({decimals(point[0] * dbu)}, {decimals(point[1] * dbu)})"

    for point, layer, nets in merges:
        listed = " and ".join([", ".join(nets[:-1]), nets[-1]])
        print(f"NW.merge {listed} meet in one {layer} at {place(point)}")
    if not merges:
        print("NW.merge none")
    for point, layer in floats:
        print(f"NW.float {layer} at {place(point)} holds no tie")
    if not floats:
        print("NW.float none")
    return bool(merges or floats)


def main():
    parser = argparse.ArgumentParser(prog="well_spacing.py")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--joined", default="VDD,VSS")
    arguments = parser.parse_args()
    joined = [name for name in arguments.joined.split(",") if name]

    try:
        numbers = layer_numbers()
        layout, cell = read_layout(arguments.gds, arguments.cell)
        shapes, labels, dbu = derive(layout, cell, numbers)
        l2n, layers = trace(cell.name, layout.dbu, shapes, labels, joined, True)
        results = measure(l2n, layers, dbu)
        tie_l2n, tie_layers = trace(cell.name, layout.dbu, shapes, labels, joined, False)
        merges, floats = well_faults(tie_l2n, tie_layers, shapes["nwell"], shapes["nbulay"])
    except Failure as failure:
        print(f"well_spacing: {failure}", file=sys.stderr)
        return 2
    # Any other fault also exits 2, since exit 1 means a rule is not met.
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"well_spacing: stopped by {type(error).__name__}: {message}", file=sys.stderr)
        return 2
    under = report(results, dbu)
    faults = report_wells(merges, floats, dbu)
    return 1 if under or faults else 0


if __name__ == "__main__":
    sys.exit(main())
