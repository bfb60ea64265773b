"""Placed structures: a transistor with its terminal bars, and a body tie strip."""

from dataclasses import dataclass

import klayout.db as db

from aalvane.layout.rules import DEVICE_PROPERTY, LAYERS, LIBRARY, PCELLS, rule

TERMINAL_ORDER = ("g", "s", "d")


class DrawError(ValueError):
    pass


@dataclass
class Part:
    cell: db.Cell
    bars: dict
    active: db.Box


def size_text(value_nm):
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def pcell(layout, name, parameters):
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        raise DrawError(f"the kit's {LIBRARY} library has no PCell {name}; run klayout with KLAYOUT_PATH set to the kit's klayout folder")
    return cell


def shapes_of(cell, layer):
    index = cell.layout().find_layer(*LAYERS[layer])
    if index is None:
        return []
    return sorted((shape.box for shape in cell.shapes(index).each() if shape.is_box()), key=lambda box: (box.left, box.bottom))


def least_bar_length():
    return (len(TERMINAL_ORDER) - 1) * 2 * rule("column") + 2 * rule("via_end_margin")


def finger_sizes(device, where):
    """Finger width and length in nm, refused unless on the kit's grid."""
    grid = rule("size_grid")
    width = round(device["w"] * 1e9)
    length = round(device["l"] * 1e9)
    fingers = device["fingers"]
    if abs(device["w"] * 1e9 - width) > 0.01 or width % (fingers * grid):
        raise DrawError(f"{where}: field 'w' makes fingers {width / fingers:g} nm wide, off the {grid} nm grid")
    if abs(device["l"] * 1e9 - length) > 0.01 or length % grid:
        raise DrawError(f"{where}: field 'l' is {device['l'] * 1e9:g} nm, off the {grid} nm grid")
    return width // fingers, length


def transistor(layout, name, device, where):
    """One PCell device with its drain bar above, source bar and gate bar below, in its own cell."""
    kind = device["kind"]
    if kind not in PCELLS:
        raise DrawError(f"{where}: field 'kind' is {kind}, which the layout generator does not draw yet")
    finger_width, length = finger_sizes(device, where)
    fingers = device["fingers"]

    # kit device
    cell = layout.create_cell(name)
    model = pcell(layout, PCELLS[kind], {"w": size_text(finger_width * fingers), "l": size_text(length), "ng": str(fingers)})
    instance = cell.insert(db.CellInstArray(model.cell_index(), db.Trans()))
    instance.set_property(DEVICE_PROPERTY, device["name"])
    active = db.Box()
    for box in shapes_of(model, "activ"):
        active += box
    stripes = shapes_of(model, "metal1")
    gates = shapes_of(model, "poly")

    # Count what the PCell drew, because the kit's PCells go on quietly with a broken device for some sizes
    if active.height() != finger_width or len(stripes) != fingers + 1 or len(gates) != fingers:
        raise DrawError(f"{where}: the kit's {PCELLS[kind]} drew {len(stripes)} contact rows and {len(gates)} gates for fingers = {fingers}")

    bar, space, overhang = rule("bar"), rule("bar_space"), rule("bar_overhang")
    left = active.left - overhang
    right = max(active.right + overhang, left + least_bar_length())
    drain_bottom = active.top + space
    source_top = active.bottom - space
    gate_top = source_top - bar - space
    bars = {
        "d": db.Box(left, drain_bottom, right, drain_bottom + bar),
        "s": db.Box(left, source_top - bar, right, source_top),
        "g": db.Box(left, gate_top - bar, right, gate_top),
    }
    metal1 = cell.shapes(layout.layer(*LAYERS["metal1"]))
    poly = cell.shapes(layout.layer(*LAYERS["poly"]))
    cont = cell.shapes(layout.layer(*LAYERS["cont"]))

    # terminal bars
    for box in bars.values():
        metal1.insert(box)

    # drain and source rows
    for number, stripe in enumerate(stripes):
        if number % 2:
            metal1.insert(db.Box(stripe.left, stripe.top, stripe.right, bars["d"].top))
        else:
            metal1.insert(db.Box(stripe.left, bars["s"].bottom, stripe.right, stripe.bottom))

    # gate fingers to the poly bar
    for gate in gates:
        poly.insert(db.Box(gate.left, bars["g"].bottom, gate.right, gate.bottom))
    poly_bar = db.Box(gates[0].left, bars["g"].bottom, gates[-1].right, bars["g"].top)
    poly.insert(poly_bar)

    # gate contacts
    size, pitch = rule("cont"), rule("cont") + rule("cont_space")
    usable = poly_bar.width() - 2 * rule("poly_cont_enclosure")
    count = max(1, (usable + rule("cont_space")) // pitch)
    offset = (poly_bar.width() - (count * pitch - rule("cont_space"))) // 2
    start = poly_bar.left + offset - offset % 5
    middle = poly_bar.center().y
    for number in range(count):
        x = start + number * pitch
        cont.insert(db.Box(x, middle - size // 2, x + size, middle + size // 2))

    return Part(cell, bars, active)


def tap(layout, name, kind, width):
    """A body tie strip: ptap1 on the substrate, or ntap1 with its own n-well."""
    cell = layout.create_cell(name)
    height = rule("tap_height")
    width -= width % 10
    model = pcell(layout, {"ptap": "ptap1", "ntap": "ntap1"}[kind], {"w": size_text(width), "l": size_text(height)})
    cell.insert(db.CellInstArray(model.cell_index(), db.Trans()))
    return cell
