"""MIM capacitor arrays: unit PCells on a grid with their plates joined."""

import math
from dataclasses import dataclass

import klayout.db as db

from aalvane.layout.parts import DrawError, pcell, shapes_of, size_text
from aalvane.layout.rules import CAPACITORS, DEVICE_PROPERTY, LAYERS, RULES, rule


@dataclass
class Unit:
    cell: db.Cell
    mim: db.Box
    top: db.Box
    pitch_x: int
    pitch_y: int


@dataclass
class Array:
    cell: db.Cell
    plate: db.Box
    plus: db.Point
    minus_y: int
    join: int


def unit_sizes(device, where):
    """Unit width and length in nm, refused unless on the grid and within the kit's area per unit."""
    grid = rule("size_grid")
    sizes = {}
    for field in ("w", "l"):
        value = round(device[field] * 1e9)
        if abs(device[field] * 1e9 - value) > 0.01 or value % grid:
            raise DrawError(f"{where}: field '{field}' is {device[field] * 1e9:g} nm, off the {grid} nm grid")
        sizes[field] = value
    if device["fingers"] != 1:
        raise DrawError(f"{where}: field 'fingers' is {device['fingers']}, but a MIM unit has one plate pair; give 1")
    area = sizes["w"] * sizes["l"] / 1e6
    if area < RULES["mim_area_least"] or area > RULES["mim_area_most"]:
        raise DrawError(f"{where}: fields 'w' and 'l' make a unit of {area:g} um2, outside the kit's "
                        f"{RULES['mim_area_least']:g} to {RULES['mim_area_most']:g} um2 per MIM")
    return sizes["w"], sizes["l"]


def gap(size, low, high):
    """Unit spacing along one axis, wide enough for the MIMs and for the top plates beside each other.
    The top plate spans low to high over a MIM from 0 to size, and can stick out of it a little."""
    needed = max(rule("unit_gap"), rule("topmetal_space") - low - (size - high))
    return -(-needed // 10) * 10


def unit(layout, device, where):
    """One kit cmim, checked for what the PCell drew."""
    width, length = unit_sizes(device, where)
    model = pcell(layout, CAPACITORS[device["kind"]], {"w": size_text(width), "l": size_text(length)})
    mims = shapes_of(model, "mim")
    tops = shapes_of(model, "topmetal1")
    cuts = shapes_of(model, "vmim")
    expected = db.Box(0, 0, width, length)
    if len(mims) != 1 or mims[0] != expected or len(tops) != 1 or not cuts:
        raise DrawError(f"{where}: the kit's {CAPACITORS[device['kind']]} drew {len(mims)} MIM shapes, "
                        f"{len(tops)} top plates and {len(cuts)} contacts for w = {width} nm, l = {length} nm")

    # The PCell draws a top plate under TopMetal1's least width for small units and goes on.
    top = tops[0]
    for field, size in (("w", top.width()), ("l", top.height())):
        if size < rule("topmetal"):
            raise DrawError(f"{where}: field '{field}' leaves the kit's cmim a top plate {size / 1000:g} um across, "
                            f"under the {RULES['topmetal']:g} um that TopMetal1 needs")

    return Unit(model, expected, top,
                width + gap(width, top.left, top.right),
                length + gap(length, top.bottom, top.top))


def array(layout, name, device, part, columns):
    """The units of one device in rows of the given length, bottom plates merged on Metal5 and top plates
    joined on TopMetal1. The origin is the lower left MIM corner."""
    count = device["multiplier"]
    cell = layout.create_cell(name)
    metal5 = cell.shapes(layout.layer(*LAYERS["metal5"]))
    topmetal = cell.shapes(layout.layer(*LAYERS["topmetal1"]))
    half_x = (part.pitch_x - part.mim.width()) // 2
    half_y = (part.pitch_y - part.mim.height()) // 2
    join_x = min(rule("plate_join"), part.top.height())
    join_y = min(rule("plate_join"), part.top.width())
    middle = part.top.center()

    # units and bottom plate
    places = [(index % columns, index // columns) for index in range(count)]
    for column, row in places:
        move = db.Trans(column * part.pitch_x, row * part.pitch_y)
        instance = cell.insert(db.CellInstArray(part.cell.cell_index(), move))
        instance.set_property(DEVICE_PROPERTY, device["name"])
        metal5.insert((move * part.mim).enlarged(half_x, half_y))

    # top plate joins to the right and upward
    taken = set(places)
    for column, row in places:
        x, y = column * part.pitch_x, row * part.pitch_y
        if (column + 1, row) in taken:
            topmetal.insert(db.Box(x + part.top.right, y + middle.y - join_x // 2,
                                   x + part.pitch_x + part.top.left, y + middle.y + join_x // 2))
        if (column, row + 1) in taken:
            topmetal.insert(db.Box(x + middle.x - join_y // 2, y + part.top.top,
                                   x + middle.x + join_y // 2, y + part.pitch_y + part.top.bottom))

    plate = db.Box()
    for box in metal5.each():
        plate += box.bbox()

    # Links leave on the left, the top plate's at the first unit's middle and the bottom plate's along the
    # plate's lower edge. On the smallest unit whose top plate is wide enough (2.4 um) they stay 0.58 um apart.
    minus_y = plate.bottom + rule("link") // 2
    return Array(cell, plate, middle, minus_y, join_x)


def columns_to_fit(units, counts, height):
    """The fewest columns that stack every array within the height, or one row each if none do."""
    most = max(counts)
    if height is None:
        return math.ceil(math.sqrt(most))
    for columns in range(1, most + 1):
        stacked = sum(-(-count // columns) * part.pitch_y for part, count in zip(units, counts))
        stacked += (len(counts) - 1) * rule("array_space")
        if stacked <= height:
            return columns
    return most


@dataclass
class Matched:
    cell: db.Cell
    left: int
    bottom: int
    links: list
    join: int


def matched_array(layout, name, slots, devices, dummy, where):
    """The units of a matched pair and their dummies in one array, slots (row, column) from the lower left.

    Neighbours whose plates share a net are joined, bottom plates on Metal5 and top plates on TopMetal1.
    The inner member and the outer member each leave through a gap between two of their own units: a top
    plate up through TopVia2 and over the array on TopMetal2, a bottom plate down through Via4 and under it
    on Metal4, each to a pad left of the ring. The ring leaves at its left column. Returns the link ends
    as (net, plate, x, y).
    """
    members = sorted({owner for owner in slots.values() if owner}, key=lambda owner: devices[owner]["multiplier"])
    part = unit(layout, devices[members[0]], f"{where}, device {members[0]}")
    width, height = part.mim.width(), part.mim.height()
    pitch_x = width + max(rule("array_gap"), part.pitch_x - width)
    pitch_y = height + max(rule("array_gap"), part.pitch_y - height)
    margin = rule("mim_enclosure")
    join = min(rule("plate_join"), part.top.height(), part.top.width())
    middle = part.top.center()

    cell = layout.create_cell(name)
    shapes = lambda layer: cell.shapes(layout.layer(*LAYERS[layer]))  # noqa: E731

    def owner_of(slot):
        return devices[slots[slot]] if slots[slot] else dummy

    def net(slot, plate):
        return owner_of(slot)["terminals"][plate] if slot in slots else None

    # units
    for (row, column) in slots:
        move = db.Trans(column * pitch_x, row * pitch_y)
        instance = cell.insert(db.CellInstArray(part.cell.cell_index(), move))
        instance.set_property(DEVICE_PROPERTY, owner_of((row, column))["name"])

    # joins to the right and upward, and the corner between four bottom plates on one net
    for (row, column) in slots:
        x, y = column * pitch_x, row * pitch_y
        right, above, corner = (row, column + 1), (row + 1, column), (row + 1, column + 1)
        bottom_net = net((row, column), "minus")
        if net(right, "minus") == bottom_net:
            shapes("metal5").insert(db.Box(x + width + margin, y - margin, x + pitch_x - margin, y + height + margin))
        if net(above, "minus") == bottom_net:
            shapes("metal5").insert(db.Box(x - margin, y + height + margin, x + width + margin, y + pitch_y - margin))
        if net(right, "minus") == net(above, "minus") == net(corner, "minus") == bottom_net:
            shapes("metal5").insert(db.Box(x + width + margin, y + height + margin, x + pitch_x - margin, y + pitch_y - margin))
        top_net = net((row, column), "plus")
        if net(right, "plus") == top_net:
            shapes("topmetal1").insert(db.Box(x + part.top.right, y + middle.y - join // 2,
                                              x + pitch_x + part.top.left, y + middle.y + join // 2))
        if net(above, "plus") == top_net:
            shapes("topmetal1").insert(db.Box(x + middle.x - join // 2, y + part.top.top,
                                              x + middle.x + join // 2, y + pitch_y + part.top.bottom))

    # ports
    pad_x = -margin - rule("riser_to_plate")
    links = []

    def side_by_side(owner, row):
        for column in sorted(c for r, c in slots if r == row):
            if slots.get((row, column)) == owner and slots.get((row, column + 1)) == owner:
                return column
        raise DrawError(f"{where}: {owner} has no two units side by side in row {row} to take its port")

    def port(owner, row):
        column = side_by_side(owner, row)
        gap_x = column * pitch_x + width + (pitch_x - width) // 2
        top_y = row * pitch_y + middle.y
        bottom_y = top_y - rule("port_drop")
        terminals = devices[owner]["terminals"]

        # top plate over the array, bottom plate under it
        lead(terminals["plus"], "top", top_y, gap_x, "topvia2", rule("topvia2"), "topmetal2", rule("topmetal2"), "topmetal1", rule("pad"))
        lead(terminals["minus"], "bottom", bottom_y, gap_x, "via4", rule("via"), "metal4", rule("port_wire"), "metal5", rule("island"))

    def lead(net, plate, y, gap_x, cut, cut_size, wire, width, pad, pad_size):
        """A via in the gap and one at the pad, the wire between them, and the pad that the link starts on."""
        for x in (gap_x, pad_x):
            box(shapes(cut), x, y, cut_size)
        shapes(wire).insert(db.Box(pad_x - width // 2, y - width // 2, gap_x + width // 2, y + width // 2))
        box(shapes(pad), pad_x, y, pad_size)
        links.append((net, plate, pad_x, y))

    inner, outer = members[0], members[-1]
    lowest = min(r for (r, c), owner in slots.items() if owner == inner)
    highest = max(r for (r, c), owner in slots.items() if owner == inner)
    port(inner, lowest)
    port(outer, highest + 1)

    # the ring at its left column, below the inner block
    ring_y = (lowest - 1) * pitch_y
    links.append((dummy["terminals"]["plus"], "top", middle.x, ring_y + middle.y))
    links.append((dummy["terminals"]["minus"], "bottom", -margin + rule("link"), ring_y + middle.y - rule("port_drop")))

    extent = cell.bbox()
    return Matched(cell, extent.left, extent.bottom, links, join)


def box(shapes, x, y, size):
    half = size // 2
    shapes.insert(db.Box(x - half, y - half, x + half, y + half))
