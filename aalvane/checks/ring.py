"""Reads a built GDS and holds every device and low-metal shape of one net inside a closed ptap ring on the supply."""

import dataclasses
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from aalvane.checks.gds import GdsError, read_one_top  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "GatPoly", "Cont", "Metal1")
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = STACK[::2]
INNER = ("Metal1", "Metal2", "Metal3")
UPPER = METALS[3:]
LABELS = (25, 2)    # text and pin datatypes of each metal


class RingError(ValueError):
    pass


@dataclasses.dataclass
class Holding:
    area: float         # inside the ring's inner edge, in um2
    inside: dict        # the net's shapes held by the ring, by kind
    crossing: int       # the net's shapes on Metal4 and above that cross the ring


# geometry

def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def spot(polygon):
    """A point on the polygon: the centre of its box where that lies on it, else its lowest left corner."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return min(polygon.each_point_hull(), key=lambda point: (point.y, point.x))


def around(ring, dbu):
    return place(ring.bbox().center(), dbu) + " um"


def listed(places):
    return places[0] if len(places) == 1 else f"{', '.join(places[:-1])} and {places[-1]}"


def hole_of(ring):
    return db.Region(db.Polygon(list(ring.each_point_hole(0))))


def rings(ptap):
    """The polygons of the merged ptap region that close around something."""
    return [polygon for polygon in ptap.merged().each() if polygon.holes()]


def pieces(shapes):
    return sorted(shapes.merged().each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def crosses(piece, hole):
    return not (piece & hole).is_empty() and not (piece - hole).is_empty()


# judging

def judge_rings(found, dbu):
    """(the one ring, problems) from the ptap polygons that have a hole."""
    if not found:
        return None, ["no closed ptap ring (no ptap polygon has a hole)"]
    if len(found) > 1:
        centres = sorted((ring.bbox().center() for ring in found), key=lambda point: (point.x, point.y))
        places = listed([place(centre, dbu) for centre in centres])
        return None, [f"{len(found)} closed ptap rings where one is expected, around {places} um"]
    ring = found[0]
    if ring.holes() > 1:
        return None, [f"the ptap ring around {around(ring, dbu)} has {ring.holes()} holes, not one loop"]
    return ring, []


def judge_tie(names, supply, where):
    """The problem of a ring whose contacts reach the nets labelled names (None for a ring with no contact)."""
    if names is None:
        return f"the ptap ring around {where} has no contact"
    if not names:
        return f"the ptap ring around {where} is on an unlabelled net"
    if supply not in names:
        return f"the ptap ring around {where} is on {' and '.join(names)}, not {supply}"
    others = [name for name in names if name != supply]
    if others:
        return f"the ptap ring around {where} is on {' and '.join(others)} as well as {supply}"
    return None


def judge_layer(net, layer, noun, shapes, hole, dbu):
    """Problems of the net's shapes on one layer, each of which must lie wholly in the hole."""
    problems = []
    inner_edge = hole.edges()
    for polygon in pieces(shapes):
        piece = db.Region(polygon)
        if (piece - hole).is_empty():
            continue
        if (piece & hole).is_empty():
            problems.append(f"{net} {noun} at {place(spot(polygon), dbu)} um lies outside the ring")
            continue

        # the middle of every stretch of the inner edge that the shape passes over
        stretches = inner_edge.inside_part(piece).merged().each()
        middles = sorted(((edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2) for edge in stretches)
        places = [place(db.DPoint(*middle), dbu) for middle in middles]

        # a shape that meets itself at a corner of the inner edge passes over no stretch of it
        places = places or [place(spot(next((piece - hole).each())), dbu)]
        problems.append(f"{net} crosses the ring on {layer} at {listed(places)} um")
    return problems


# GDS

def read(path):
    """The layout of the GDS file with its one top cell flattened."""
    try:
        layout = read_one_top(path)
    except GdsError as error:
        raise RingError(str(error)) from None
    layout.top_cell().flatten(True)
    return layout


def missing_layers(layout, path):
    problems = []
    for name in REQUIRED:
        index = layout.find_layer(*LAYERS[name])
        if index is None or layout.top_cell().shapes(index).is_empty():
            problems.append(f"{path} has no {name} ({LAYERS[name][0]}/{LAYERS[name][1]})")
    return problems


def extract(layout):
    """The extracted netlist of the flat top and its layers, the diffusion among them."""
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    drawn["diffusion"] = drawn["Activ"] - drawn["GatPoly"]
    l2n.register(drawn["diffusion"], "diffusion")

    for name in ("GatPoly", "diffusion", "Cont") + STACK:
        l2n.connect(drawn[name])
    l2n.connect(drawn["GatPoly"], drawn["Cont"])
    l2n.connect(drawn["diffusion"], drawn["Cont"])
    l2n.connect(drawn["Cont"], drawn["Metal1"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    for metal in METALS:
        for datatype in LABELS:
            text = l2n.make_text_layer(layout.layer(LAYERS[metal][0], datatype), f"{metal}.{datatype}")
            l2n.connect(drawn[metal], text)

    l2n.extract_netlist()
    return l2n, drawn


def names_of(net):
    return sorted({name for name in (net.name or "").split(",") if name})


def check(path, net, supply="VSS"):
    """(problems, what the ring holds) of the net in the GDS file, the holding None on failure."""
    try:
        layout = read(path)
    except RingError as error:
        return [str(error)], None
    missing = missing_layers(layout, path)
    if missing:
        return missing, None
    dbu = layout.dbu
    top = layout.top_cell()
    l2n, drawn = extract(layout)
    flat = {name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
            for name in ("Activ", "pSD", "NWell", "GatPoly", "Cont")}
    circuit = l2n.netlist().circuit_by_name(top.name)

    problems = []
    nets = [found for found in circuit.each_net() if net in names_of(found)]
    if not nets:
        problems.append(f"no shape is labelled {net}")

    ptap = (flat["Activ"] - flat["GatPoly"]) & (flat["pSD"] - flat["NWell"])
    ring, trouble = judge_rings(rings(ptap), dbu)
    problems += trouble
    if ring is None:
        return problems, None

    # the ring's net, probed at a contact on it
    band = db.Region(ring)
    contacts = flat["Cont"] & band
    names = None
    if not contacts.is_empty():
        tie = l2n.probe_net(drawn["diffusion"], next(contacts.each()).bbox().center())
        names = names_of(tie) if tie else []
    tie_problem = judge_tie(names, supply, around(ring, dbu))
    if tie_problem:
        problems.append(tie_problem)
    if not nets:
        return problems, None

    def shapes(layer):
        region = db.Region()
        for found in nets:
            region += l2n.shapes_of_net(found, drawn[layer], True)
        return region

    # devices and low metal inside, Metal4 and above free to leave
    # A diffusion butted to the ring merges with it into one net, so the ring is taken off the
    # net's diffusion to leave the part that was drawn for the device.
    hole = hole_of(ring)
    held = {"diffusion": shapes("diffusion") - band, "gate": shapes("GatPoly") & flat["Activ"]}
    held.update((metal, shapes(metal)) for metal in INNER)

    # a net that reaches no device leaves the ring nothing to hold, which is no pass
    if held["diffusion"].is_empty() and held["gate"].is_empty():
        problems.append(f"{net} reaches no diffusion and no gate, so the ring holds none of its devices")
    for layer, region in held.items():
        noun = layer if layer in ("diffusion", "gate") else f"shape on {layer}"
        problems += judge_layer(net, layer, noun, region, hole, dbu)
    crossing = sum(crosses(db.Region(polygon), hole) for metal in UPPER for polygon in pieces(shapes(metal)))

    holding = Holding(hole.area() * dbu ** 2, {layer: len(pieces(region)) for layer, region in held.items()}, crossing)
    return problems, None if problems else holding


def counted(number, noun):
    return f"{number} {noun}{'s' * (number != 1)}"


def main(path, net, supply):
    if not path or not net:
        print("aalvane.ring: give -rd gds=build/VARIANT/gds/CELL.gds -rd net=NET [-rd supply=VSS]", file=sys.stderr)
        return 2

    problems, holding = check(path, net, supply)
    for problem in problems:
        print(f"FAIL {problem}")
    if problems:
        print(f"RING FAIL: {counted(len(problems), 'problem')}")
        return 1
    inside = holding.inside
    print(f"RING PASS: the {supply} ring encloses {holding.area:.1f} um2 and holds {net}'s "
          f"{counted(inside['diffusion'], 'diffusion')}, {counted(inside['gate'], 'gate')} and "
          f"{inside['Metal1']}, {inside['Metal2']} and {inside['Metal3']} shapes on Metal1, Metal2 and Metal3, "
          f"and {net} crosses it with {counted(holding.crossing, 'shape')} on Metal4 and above")
    return 0


if __name__ == "__main__":
    sys.exit(main(globals().get("gds"), globals().get("net"), globals().get("supply") or "VSS"))
