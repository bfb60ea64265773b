"""Small cells with diodes and resistors: an NMOS row below a channel of buses, a PMOS row above it, and the
other devices beside the NMOS row, each terminal strapped into the channel onto its net's bus."""

from dataclasses import dataclass

import klayout.db as db

from aalvane.layout import cells
from aalvane.layout.parts import DrawError, pcell, shapes_of, size_text
from aalvane.layout.rules import DEVICE_PROPERTY, LAYERS, PCELLS, WELL_KINDS, rule

OTHERS = ("dpantenna", "rppd")


@dataclass
class Part:
    """A device that no row holds, drawn in its own cell with its top edge on y = 0: (net, Metal1 box, device)
    of each terminal, where its strap lands."""
    cell: db.Cell
    terminals: list


def uses_bus_cell(devices):
    return any(device["kind"] in OTHERS for device in devices)


def diode(layout, name, device, where):
    """A dpantenna in an n-well of its own, with an ntap strip on each side as its cathode. Two strips keep
    every point of a wide anode within the latch-up reach of a tap."""
    side_w, side_l = round(device["w"] * 1e9), round(device["l"] * 1e9)
    if side_w % rule("size_grid") or side_l % rule("size_grid"):
        raise DrawError(f"{where}: the dpantenna's sides are off the {rule('size_grid')} nm grid")
    if side_w / 2 > rule("latchup_reach"):
        raise DrawError(f"{where}: a dpantenna {side_w / 1000:g} um wide puts its middle beyond the latch-up reach of its taps")

    cell = layout.create_cell(name)
    model = pcell(layout, "dpantenna", {"w": size_text(side_w), "l": size_text(side_l)})
    instance = cell.insert(db.CellInstArray(model.cell_index(), db.Trans()))
    instance.set_property(DEVICE_PROPERTY, device["name"])
    anode = db.Box()
    for box in shapes_of(model, "metal1"):
        anode += box
    if anode.empty():
        raise DrawError(f"{where}: the kit's dpantenna drew no Metal1 over its anode")

    # The kit's Metal1 meets its corner contacts with no endcap (M1.c1), so it is widened here.
    anode = anode.enlarged(rule("diode_metal_widening"), rule("diode_metal_widening"))
    cell.shapes(layout.layer(*LAYERS["metal1"])).insert(anode)

    # taps on both sides, inside one well
    gap, width = rule("diode_tap_space"), rule("diode_tap")
    strip = pcell(layout, "ntap1", {"w": size_text(width), "l": size_text(side_l)})
    taps = []
    for left in (-gap - width, side_w + gap):
        cell.insert(db.CellInstArray(strip.cell_index(), db.Trans(left, 0)))
        taps.append(db.Box(left, 0, left + width, side_l))
    well = (taps[0] + taps[1]).enlarged(rule("well_tap_enclosure"), rule("diode_well"))
    cell.shapes(layout.layer(*LAYERS["nwell"])).insert(well)
    metal = [box.enlarged(-rule("tap_metal_inset"), -rule("tap_metal_inset")) for box in taps]

    # top edge on y = 0
    shift = db.Trans(0, -well.top)
    moved = layout.create_cell(f"{name}_placed")
    moved.insert(db.CellInstArray(cell.cell_index(), shift))
    terminals = [(device["terminals"]["anode"], shift * anode, device["name"])]
    terminals += [(device["terminals"]["cathode"], shift * box, device["name"]) for box in metal]
    return Part(moved, terminals)


def resistor(layout, name, device, where):
    """An rppd standing upright, plus at its upper head and minus at its lower one."""
    width, length = round(device["w"] * 1e9), round(device["l"] * 1e9)
    if width % rule("size_grid") or length % rule("size_grid"):
        raise DrawError(f"{where}: the rppd's width or length is off the {rule('size_grid')} nm grid")
    if device["multiplier"] != 1:
        raise DrawError(f"{where}: field 'multiplier' is {device['multiplier']}; draw one rppd of the whole length")

    cell = layout.create_cell(name)
    model = pcell(layout, "rppd", {"w": size_text(width), "l": size_text(length)})
    instance = cell.insert(db.CellInstArray(model.cell_index(), db.Trans()))
    instance.set_property(DEVICE_PROPERTY, device["name"])
    heads = sorted(shapes_of(model, "metal1"), key=lambda box: box.bottom)
    if len(heads) != 2:
        raise DrawError(f"{where}: the kit's rppd drew {len(heads)} heads on Metal1")

    shift = db.Trans(0, -model.bbox().top)
    moved = layout.create_cell(f"{name}_placed")
    moved.insert(db.CellInstArray(cell.cell_index(), shift))
    return Part(moved, [(device["terminals"]["plus"], shift * heads[1], device["name"]),
                        (device["terminals"]["minus"], shift * heads[0], device["name"])])


def other_part(layout, name, device):
    where = f"cell {name}, device {device['name']}"
    if device["kind"] == "dpantenna":
        return diode(layout, f"{name}_{device['name']}", device, where)
    return resistor(layout, f"{name}_{device['name']}", device, where)


def draw_bus_cell(layout, name, ports, devices, matched=()):
    """The top cell and the lines that the generator prints about it."""
    if matched:
        raise DrawError(f"cell {name}: group {matched[0]} is matched, but a cell with diodes or resistors has no common-centroid rows")
    transistors = [device for device in devices if device["kind"] in PCELLS]
    others = [device for device in devices if device["kind"] in OTHERS]
    for device in devices:
        if device not in transistors and device not in others:
            raise DrawError(f"cell {name}, device {device['name']}: field 'kind' is {device['kind']}, "
                            f"which a cell with diodes or resistors does not draw")
    bodies = cells.body_nets(name, transistors)
    parts = cells.make_parts(layout, name, transistors, set())

    # rows: NMOS below the channel on even columns, PMOS above it on odd ones
    rows = {}
    for kind, parity in (("sg13_hv_nmos", 0), ("sg13_hv_pmos", 1)):
        members = [device for device in transistors if device["kind"] == kind]
        if not members:
            continue
        tie_column = cells.column_at_or_after(rule("via_end_margin") + rule("bar_overhang"), parity)
        slots = []
        cells.flow(slots, cells.whole_items(members, parts), tie_column + rule("via_end_margin"), parity)
        side = "pmos" if kind in WELL_KINDS else "nmos"
        rows[kind] = cells.draw_row(layout, name, side, slots, bodies[kind], cells.TIES[kind], tie_column)

    # the other devices right of the NMOS row, tops a little below the channel
    lower = rows.get("sg13_hv_nmos")
    left = lower.cell.bbox().right + rule("well_space") if lower else 0
    placed, terminals = [], []
    for device in others:
        part = other_part(layout, name, device)
        extent = part.cell.bbox()
        move = db.Trans(left - extent.left, -rule("part_drop"))
        placed.append((part.cell, move))
        terminals += [(net, move * box, owner) for net, box, owner in part.terminals]
        left = (move * extent).right + rule("well_space")

    # one strap column for each terminal of the other devices, none shared with a row's straps
    taken = {x for row in rows.values() for _net, x in row.stubs}
    stubs = []
    for net, box, owner in terminals:
        x = cells.column_at_or_after(box.left + rule("via_end_margin"), 0)
        while x in taken:
            x += rule("column")
        if x > box.right - rule("via_end_margin"):
            raise DrawError(f"cell {name}, device {owner}: field 'w' leaves no free strap column over its Metal1 on {net}")
        taken.add(x)
        stubs.append((net, x, box.center().y))

    # buses, one track each, in the order the nets first appear
    below = [(net, x) for net, x in (lower.stubs if lower else [])] + [(net, x) for net, x, _y in stubs]
    upper = rows.get("sg13_hv_pmos")
    above = upper.stubs if upper else []
    nets = list(dict.fromkeys([net for net, _x in below + above]))
    step = rule("track_pitch")
    track = {net: (number + 1) * step for number, net in enumerate(nets)}
    channel_top = (len(nets) + 1) * step

    top = layout.create_cell(name)
    shapes = cells.shape_writer(layout, top)
    if lower:
        top.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans()))
    if upper:
        top.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(db.Trans.M0, 0, channel_top)))
    for cell, move in placed:
        top.insert(db.CellInstArray(cell.cell_index(), move))

    # straps to the buses
    reach = rule("reach_metal2")
    ends = {}
    for net, x in (lower.stubs if lower else []):
        cells.strap(shapes, x, 0, track[net] + reach)
        ends.setdefault(net, []).append(x)
    for net, x in above:
        cells.strap(shapes, x, track[net] - reach, channel_top)
        ends.setdefault(net, []).append(x)
    for net, x, y in stubs:
        cells.via(shapes, "via1", x, y)
        cells.strap(shapes, x, y - reach, track[net] + reach)
        ends.setdefault(net, []).append(x)
    half, bus_reach = rule("track") // 2, rule("reach_metal3")
    for net, columns in ends.items():
        for x in columns:
            cells.via(shapes, "via2", x, track[net])
        left, right = min(columns) - bus_reach - rule("via") // 2, max(columns) + bus_reach + rule("via") // 2
        short = max(0, rule("bus_least") - (right - left))
        bus = db.Box(left - short // 2 - short % 10, track[net] - half, right + short // 2 + short % 10, track[net] + half)
        shapes("metal3").insert(bus)

        # label
        middle = bus.center()
        text = db.Text(net, db.Trans(db.Point(middle.x - middle.x % 5, middle.y - middle.y % 5)))
        text.size = rule("track")
        if net in ports:
            shapes("metal3_pin").insert(bus)
            shapes("metal3_pin").insert(text)
        else:
            shapes("metal3_text").insert(text)
    missing = [port for port in ports if port not in ends]
    if missing:
        raise DrawError(f"cell {name}: port {missing[0]} reaches no terminal that the generator draws")

    extent = top.bbox()
    top.transform(db.Trans(-extent.left, -extent.bottom))
    return top, [f"{name}: {len(nets)} buses, {len(others)} devices beside the rows"]
