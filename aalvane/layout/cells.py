"""Rows of devices in bands about routing channels, the capacitor arrays beside them, risers and labels."""

from dataclasses import dataclass

import klayout.db as db

from aalvane.layout import placement
from aalvane.layout.capacitors import array, columns_to_fit, matched_array, unit
from aalvane.layout.parts import TERMINAL_ORDER, DrawError, tap, transistor
from aalvane.layout.rules import CAPACITORS, DEVICE_PROPERTY, LAYERS, PCELLS, RULES, WELL_KINDS, rule

TIES = {"sg13_hv_nmos": "ptap", "sg13_hv_pmos": "ntap"}


@dataclass
class Row:
    cell: db.Cell
    stubs: list


@dataclass
class Slot:
    name: str
    part: object
    first: int


def column_at_or_after(x, parity):
    """The first strap column at or right of x whose index has the given parity."""
    pitch = rule("column")
    index = -(-x // pitch)
    if index % 2 != parity:
        index += 1
    return index * pitch


def via(shapes, layer, x, y, size=None):
    half = (size or rule("via")) // 2
    shapes(layer).insert(db.Box(x - half, y - half, x + half, y + half))


def strap(shapes, x, bottom, top):
    half = rule("strap") // 2
    shapes("metal2").insert(db.Box(x - half, bottom, x + half, top))


def shape_writer(layout, cell):
    return lambda layer: cell.shapes(layout.layer(*LAYERS[layer]))


def bar_width(part):
    return part.bars["g"].width()


def unit_pitch(part):
    """Spacing of a matched group's units: a whole number of strap column pairs, so both rows keep it."""
    step = 2 * rule("column")
    return -(-(bar_width(part) + rule("device_space")) // step) * step


# positions along a row

def flow(slots, items, cursor, parity):
    """Whole devices one after the other from the cursor; returns the new cursor."""
    for name, part in items:
        first = column_at_or_after(cursor + rule("via_end_margin"), parity)
        slots.append(Slot(name, part, first))
        cursor = first - rule("via_end_margin") + bar_width(part[0]) + rule("device_space")
    return cursor


def matched_section(rows, parts, cursors):
    """The matched groups of a band's two rows at one x, the upper row one strap column right of the lower,
    so every unit keeps its partner's x and the members' centroids stay together."""
    start = column_at_or_after(max(cursors[0], cursors[1] - rule("column")) + rule("via_end_margin"), 0)
    slots = [[], []]
    for groups in zip(*rows):
        units = groups[0][1]
        part = parts[("unit", units[1])][0]
        pitch = unit_pitch(part)
        for index, (_, row) in enumerate(groups):
            for number, name in enumerate(row):
                slots[index].append(Slot(name, parts[("unit", name)], start + index * rule("column") + number * pitch))
        last = start + rule("column") + (len(units) - 1) * pitch
        start = column_at_or_after(last + bar_width(part) + rule("device_space"), 0)
    ends = [start - rule("via_end_margin"), start + rule("column") - rule("via_end_margin")]
    return slots, ends


# drawing a row

def draw_row(layout, owner, side, slots, bulk, tie, tie_column):
    """Devices at their strap columns with the drain bars on y = 0, one tie strip below, and an n-well over
    the whole row when the tie is an ntap. Straps leave upward at y = 0, returned as stubs (net, x)."""
    name = f"{owner}_{side}"
    cell = layout.create_cell(name)
    shapes = shape_writer(layout, cell)
    via_reach = rule("via") // 2 + rule("strap_endcap")
    step = 2 * rule("column")
    stubs, placed = [], []

    for slot in slots:
        part, terminals, here = slot.part
        move = db.Trans(slot.first - rule("via_end_margin") - part.bars["g"].left, -part.bars["d"].top)
        instance = cell.insert(db.CellInstArray(part.cell.cell_index(), move))
        instance.set_property(DEVICE_PROPERTY, slot.name)
        placed.append((here, move * part.cell.bbox(), move * part.active))
        for number, terminal in enumerate(TERMINAL_ORDER):
            x = slot.first + number * step
            y = (move * part.bars[terminal]).center().y
            via(shapes, "via1", x, y)
            strap(shapes, x, y - via_reach, 0)
            stubs.append((terminals[terminal], x))

    # thick oxide over the row
    extent = db.Box()
    for _here, box, _active in placed:
        extent += box
    oxide = extent.enlarged(rule("oxide_margin"), rule("oxide_margin"))
    shapes("thick_oxide").insert(oxide)

    # body tie
    start = 0
    tie_top = oxide.bottom - rule("tap_space")
    tie_cell = tap(layout, f"{name}_{tie}_{bulk}", tie, extent.right - start)
    tie_move = db.Trans(start, tie_top - rule("tap_height"))
    cell.insert(db.CellInstArray(tie_cell.cell_index(), tie_move))
    tie_middle = tie_top - rule("tap_height") // 2
    via(shapes, "via1", tie_column, tie_middle)
    strap(shapes, tie_column, tie_middle - via_reach, 0)
    stubs.append((bulk, tie_column))

    # latch-up reach
    for here, _box, active in placed:
        if active.top - tie_top > rule("latchup_reach"):
            raise DrawError(f"{here}: field 'w' puts the far end of a finger {(active.top - tie_top) / 1000:g} um from its body tie, "
                            f"beyond the {RULES['latchup_reach']:g} um that one tie row serves")

    if tie == "ntap":
        shapes("nwell").insert(oxide + tie_move * tie_cell.bbox())
    return Row(cell, stubs)


def split(name, devices):
    """The transistors and the capacitors of a cell, refusing any other kind."""
    transistors, capacitors = [], []
    for device in devices:
        if device["kind"] in PCELLS:
            transistors.append(device)
        elif device["kind"] in CAPACITORS:
            capacitors.append(device)
        else:
            raise DrawError(f"cell {name}, device {device['name']}: field 'kind' is {device['kind']}, which the layout generator does not draw yet")
    return transistors, capacitors


def body_nets(name, transistors):
    """The one body net of each kind: the substrate, and the n-well that every p-channel row shares."""
    bodies = {}
    for device in transistors:
        first = bodies.setdefault(device["kind"], device)
        if device["terminals"]["b"] != first["terminals"]["b"]:
            what = "the substrate" if device["kind"] not in WELL_KINDS else "the n-well"
            raise DrawError(f"cell {name}, device {device['name']}: field 'terminals' puts b on {device['terminals']['b']}, "
                            f"but {what} is {first['terminals']['b']} (from {first['name']}) and can't be split")
    return {kind: device["terminals"]["b"] for kind, device in bodies.items()}


def make_parts(layout, name, transistors, matched_names):
    """One part per device drawn whole, and one single-finger part per device of a matched group or its dummies."""
    parts = {}
    for device in transistors:
        here = f"cell {name}, device {device['name']}"
        if device["name"] in matched_names:
            single = dict(device, w=device["w"] / device["fingers"], fingers=1, multiplier=1)
            drawn = transistor(layout, f"{name}_{device['name']}_unit", single, here)
            parts[("unit", device["name"])] = (drawn, device["terminals"], here)
        else:
            drawn = transistor(layout, f"{name}_{device['name']}", device, here)
            parts[("whole", device["name"])] = (drawn, device["terminals"], here)
    return parts


def whole_items(devices, parts):
    items = []
    for device in devices:
        for _copy in range(device["multiplier"]):
            items.append((device["name"], parts[("whole", device["name"])]))
    return items


def band_rows(layout, name, band, parts, bodies):
    """The two rows of a band, their matched groups at one x. Returns (Row or None, Row or None)."""
    parities = (0, 1)
    ties = [column_at_or_after(rule("via_end_margin") + rule("bar_overhang"), parity) for parity in parities]
    slots, cursors = [[], []], [0, 0]
    for index, (kind, left, _groups, _right) in enumerate(band):
        cursors[index] = flow(slots[index], whole_items(left, parts), ties[index] + rule("via_end_margin"), parities[index])

    groups = [row[2] for row in band]
    if any(groups):
        section, ends = matched_section(groups, parts, cursors)
        for index in range(2):
            slots[index] += section[index]
            cursors[index] = ends[index]

    for index, (kind, _left, _groups, right) in enumerate(band):
        flow(slots[index], whole_items(right, parts), cursors[index], parities[index])

    rows = []
    for index, (kind, _left, _groups, _right) in enumerate(band):
        side = f"{'nmos' if kind not in WELL_KINDS else 'pmos'}{index}"
        rows.append(draw_row(layout, name, side, slots[index], bodies[kind], TIES[kind], ties[index]) if slots[index] else None)
    return rows


def draw_cell(layout, name, ports, devices, matched=()):
    """The top cell of one front-end cell: bands of two rows about a channel, stacked, with the capacitor
    arrays to the right. Devices come flat, instances already expanded."""
    transistors, capacitors = split(name, devices)
    bodies = body_nets(name, transistors)
    top = layout.create_cell(name)
    shapes = shape_writer(layout, top)
    via_reach = rule("via") // 2 + rule("strap_endcap")

    try:
        plan = placement.bands(name, transistors, matched)
        matched_caps = [group for group in matched if any(d["group"] == group for d in capacitors)]
        slots_of = {group: placement.array_slots(name, group, capacitors) for group in matched_caps}
        dummy_of = {group: placement.dummies_of(name, group, capacitors, placement.capacitor_dummy(name, group, capacitors))
                    for group in matched_caps}
    except placement.PlacementError as error:
        raise DrawError(str(error)) from None
    matched_names = {unit_name for band in plan for row in band for _group, units in row[2] for unit_name in units}
    parts = make_parts(layout, name, transistors, matched_names)

    # rows of each band, and the nets that reach each band's channel
    drawn = [band_rows(layout, name, band, parts, bodies) for band in plan]
    band_nets = [[] for _ in drawn]
    for index, rows in enumerate(drawn):
        for row in rows:
            for net, _x in (row.stubs if row else []):
                if net not in band_nets[index]:
                    band_nets[index].append(net)

    # array nets that reach no row get a track in the lowest channel
    array_nets = []
    for device in capacitors:
        for net in device["terminals"].values():
            if net not in array_nets:
                array_nets.append(net)
    if not band_nets:
        band_nets.append([])
        drawn.append((None, None))
    for net in array_nets:
        if not any(net in nets for nets in band_nets):
            band_nets[0].append(net)

    # bands bottom up, each lower row, its channel and its upper row mirrored above it
    stubs, tracks, base = [], [], 0
    for index, (lower, upper) in enumerate(drawn):
        nets = band_nets[index]
        if index:
            depth = -lower.cell.bbox().bottom if lower else 0
            base = top.bbox().top + rule("band_space") + depth
        track_y = {net: base + rule("channel_margin") + number * rule("track_pitch") for number, net in enumerate(nets)}
        channel_top = base + 2 * rule("channel_margin") + max(len(nets) - 1, 0) * rule("track_pitch")
        if lower:
            top.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans(0, base)))
            for net, x in lower.stubs:
                strap(shapes, x, base, track_y[net] + via_reach)
                stubs.append((index, net, x))
        if upper:
            top.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(db.Trans.M0, 0, channel_top)))
            for net, x in upper.stubs:
                strap(shapes, x, track_y[net] - via_reach, channel_top)
                stubs.append((index, net, x))
        tracks.append(track_y)

    # risers on Metal4 join a net's tracks across channels and to the arrays
    block = top.bbox()
    if block.empty():
        block = db.Box(0, 0, 0, rule("channel_margin"))
    places = {}
    for index, track_y in enumerate(tracks):
        for net in track_y:
            places.setdefault(net, []).append(track_y[net])
    riser_nets = [net for net in places if len(places[net]) > 1 or net in array_nets]
    riser_x = {net: block.right + rule("array_clearance") + number * rule("riser_pitch") for number, net in enumerate(riser_nets)}
    reach = {net: list(places[net]) for net in riser_nets}

    # capacitor arrays
    left = (riser_x[riser_nets[-1]] if riser_nets else block.right) + rule("riser_to_plate")
    height = block.height() if transistors else None
    unmatched = [device for device in capacitors if not any(device["group"] in (g, placement.dummy_group(g)) for g in matched_caps)]
    bottom = block.bottom
    for group in matched_caps:
        placed = matched_array(layout, f"{name}_{group}", slots_of[group], {d["name"]: d for d in capacitors},
                               dummy_of[group], f"cell {name}, group {group}")
        # level with the top bands, where the summing node's devices are
        extent = placed.cell.bbox()
        move = db.Trans(left - placed.left, max(bottom, block.top - extent.height()) - placed.bottom)
        top.insert(db.CellInstArray(placed.cell.cell_index(), move))
        for net, plate, x, y in placed.links:
            link(shapes, riser_x[net], x + move.disp.x, y + move.disp.y, plate, placed.join)
            reach[net].append(y + move.disp.y)
        left = (move * placed.cell.bbox()).right + rule("array_space")
    if unmatched:
        for net, plate, x, y, join in arrays(layout, top, name, unmatched, left, bottom, height):
            link(shapes, riser_x[net], x, y, plate, join)
            reach[net].append(y)

    # risers
    half = rule("riser") // 2
    end = rule("via") // 2 + rule("strap_endcap")
    for net, x in riser_x.items():
        for y in places[net]:
            via(shapes, "via3", x, y)
        shapes("metal4").insert(db.Box(x - half, min(reach[net]) - end, x + half, max(reach[net]) + end))

    # tracks and labels, one label per net on its lowest track
    half_track = rule("track") // 2
    labelled = set()
    for index, track_y in enumerate(tracks):
        for net, y in track_y.items():
            xs = [x for band, stub_net, x in stubs if band == index and stub_net == net]
            for x in xs:
                via(shapes, "via2", x, y)
            if net in riser_x:
                xs.append(riser_x[net])
            left_end = min(xs) - rule("via") // 2 - rule("track_overhang")
            right_end = max(xs) + rule("via") // 2 + rule("track_overhang")
            if right_end - left_end < rule("track_least"):
                right_end = left_end + rule("track_least")
            track = db.Box(left_end, y - half_track, right_end, y + half_track)
            shapes("metal3").insert(track)
            if net in labelled:
                continue
            labelled.add(net)
            middle = track.center()
            middle = db.Point(middle.x - middle.x % 5, middle.y)
            label = db.Text(net, db.Trans(middle))
            label.size = rule("track")
            if net in ports:
                shapes("metal3_pin").insert(track)
                shapes("metal3_pin").insert(label)
            else:
                shapes("metal3_text").insert(label)

    # origin at the lower left
    extent = top.bbox()
    top.transform(db.Trans(-extent.left, -extent.bottom))
    return top


def link(shapes, riser, x, y, plate, join):
    """From a riser to an array's link end: on TopMetal1 through an island for a top plate, on Metal5 for a
    bottom plate."""
    island = rule("island") // 2
    if plate == "top":
        shapes("metal5").insert(db.Box(riser - island, y - island, riser + island, y + island))
        via(shapes, "via4", riser, y)
        via(shapes, "topvia1", riser, y, rule("topvia"))
        shapes("topmetal1").insert(db.Box(riser - join // 2, y - join // 2, x, y + join // 2))
    else:
        half = rule("link") // 2
        shapes("metal5").insert(db.Box(riser - island, y - half, x, y + half))
        via(shapes, "via4", riser, y)


def arrays(layout, top, name, capacitors, left, bottom, height):
    """Capacitor arrays without a matched group, stacked from the bottom. Returns their link ends as
    (net, plate, x, y, join): the top plate at the first unit's middle, the bottom plate at the plate's
    lower edge."""
    parts = [unit(layout, device, f"cell {name}, device {device['name']}") for device in capacitors]
    columns = columns_to_fit(parts, [device["multiplier"] for device in capacitors], height)
    links = []
    for device, part in zip(capacitors, parts):
        placed = array(layout, f"{name}_{device['name']}", device, part, columns)
        move = db.Trans(left - placed.plate.left, bottom - placed.plate.bottom)
        top.insert(db.CellInstArray(placed.cell.cell_index(), move))
        plate = move * placed.plate
        bottom = plate.top + rule("array_space")
        plus = move * placed.plus
        links.append((device["terminals"]["plus"], "top", plus.x, plus.y, placed.join))
        links.append((device["terminals"]["minus"], "bottom", plate.left + rule("link"), placed.minus_y + move.disp.y, placed.join))
    return links
