"""Rows of devices in bands about routing channels, the guard ring, the capacitor arrays beside them, and the routed cell."""

from dataclasses import dataclass

import klayout.db as db

from aalvane.layout import placement, router, wires
from aalvane.layout.capacitors import array, columns_to_fit, matched_array, unit
from aalvane.layout.guard import guard_ring, metal_loop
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


@dataclass
class Band:
    """A band placed: its lower row's edge on a track row, the channel's tracks above it (pins on the first
    and the last), and its upper row mirrored above the channel."""
    lower: Row
    upper: Row
    base: int
    tracks: int
    guarded: bool

    @property
    def channel_top(self):
        return self.base + (self.tracks + 1) * rule("track_pitch")

    @property
    def top(self):
        return self.channel_top - (self.upper.cell.bbox().bottom if self.upper else 0)

    def rows(self):
        """(row, move) of each row drawn."""
        placed = []
        if self.lower:
            placed.append((self.lower, db.Trans(0, self.base)))
        if self.upper:
            placed.append((self.upper, db.Trans(db.Trans.M0, 0, self.channel_top)))
        return placed

    def pins(self):
        """(net, x, y of the pin's track, y of the row edge) of every strap leaving a row into the channel."""
        step = rule("track_pitch")
        found = []
        for net, x in (self.lower.stubs if self.lower else []):
            found.append((net, x, self.base + step, self.base))
        for net, x in (self.upper.stubs if self.upper else []):
            found.append((net, x, self.channel_top - step, self.channel_top))
        return found


@dataclass
class Terminal:
    """Where an array link meets the router: a node on Metal4, and the link from there to the array's pad."""
    net: str
    x: int
    y: int
    plate: str
    pad: db.Point
    join: int


@dataclass
class Floor:
    bands: list
    supplies: dict
    ring: db.Box
    tie: str
    arrays: list
    terminals: list
    summing_pin: db.Point


SPARE_TRACKS = (0, 2, 6)


def up_to(value, step):
    return -(-value // step) * step


def holds_summing(rows):
    return any(net == placement.SUMMING for row in rows if row for net, _x in row.stubs)


def channel_tracks(rows, supplies, spare):
    """Tracks of a channel: the two pin tracks, two for each supply's strap, one for every two other nets,
    and the spare ones of this attempt."""
    nets = {net for row in rows if row for net, _x in row.stubs}
    straps = [net for net in supplies if net in nets]
    others = len(nets) - len(straps)
    return 2 + 2 * len(straps) + max(1, -(-others // 2)) + spare


def stack(drawn, guarded, supplies, spare):
    """The bands bottom up. Entering or leaving the guarded bands leaves room for a side of the ring, centred
    on a track row, between two bands."""
    step = rule("track_pitch")
    ring_gap = 2 * rule("ring_space") + rule("ring") + 2 * step
    bands = []
    for index, (lower, upper) in enumerate(drawn):
        depth = -lower.cell.bbox().bottom if lower else 0
        if bands:
            gap = rule("band_space")
            if guarded[index] != guarded[index - 1]:
                gap = max(gap, ring_gap)
            base = up_to(bands[-1].top + gap + depth, step)
        else:
            base = 0
        bands.append(Band(lower, upper, base, channel_tracks((lower, upper), supplies, spare), guarded[index]))
    return bands


def extent_of(bands, guarded_only=False):
    extent = db.Box()
    for band in bands:
        if band.guarded or not guarded_only:
            for row, move in band.rows():
                extent += move * row.cell.bbox()
    return extent


def ring_box(bands):
    """The ring's outer box around the guarded bands, each side centred on a strap column or a track row,
    with room inside on the right for the summing node's way out on Metal4."""
    column, step = rule("column"), rule("track_pitch")
    half, space = rule("ring") // 2, rule("ring_space")
    extent = extent_of(bands, guarded_only=True)
    left = ((extent.left - space - half) // column) * column
    right = up_to(extent.right + space + half + rule("ring_room"), column)
    bottom = ((extent.bottom - space - half) // step) * step
    top = up_to(extent.top + space + half, step)
    return db.Box(left - half, bottom - half, right + half, top + half)


def draw_cell(layout, name, ports, devices, matched=(), quiet=()):
    """The top cell of one front-end cell, and the lines that the generator prints about it: bands of two
    rows about a channel, stacked, a guard ring around the bands on the summing node, the capacitor arrays
    to the right, and every net routed by the grid router. Devices come flat, instances already expanded.
    The summing node and the quiet nets are routed first and kept apart from the others."""
    transistors, capacitors = split(name, devices)
    bodies = body_nets(name, transistors)
    supplies = {net: kind in WELL_KINDS for kind, net in bodies.items()}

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
    drawn = [band_rows(layout, name, band, parts, bodies) for band in plan]
    guarded = [holds_summing(rows) for rows in drawn]

    # capacitor arrays, drawn once and placed by each attempt
    by_name = {device["name"]: device for device in capacitors}
    arrays = [matched_array(layout, f"{name}_{group}", slots_of[group], by_name, dummy_of[group], f"cell {name}, group {group}")
              for group in matched_caps]
    unmatched = [device for device in capacitors if not any(device["group"] in (g, placement.dummy_group(g)) for g in matched_caps)]
    units = [(device, unit(layout, device, f"cell {name}, device {device['name']}")) for device in unmatched]
    tie = bodies.get("sg13_hv_nmos", placement.RAILS["sg13_hv_nmos"])

    # a channel too tight for the router gets more tracks, at most three times
    refusal = None
    for spare in SPARE_TRACKS:
        floor = floorplan(layout, name, drawn, guarded, supplies, tie, spare, arrays, units)
        try:
            grid, nets, ring_pin = routing_problem(floor, quiet)
            routes = router.route(grid, nets, first=placement.SUMMING)
            break
        except router.RouteError as error:
            refusal = error

            # the unmatched arrays are drawn again to the next attempt's height
            for cell, _move in floor.arrays[len(arrays):]:
                layout.delete_cell(cell.cell_index())
    else:
        raise DrawError(f"cell {name}: {refusal}")

    top = draw(layout, name, ports, floor, grid, routes, ring_pin)
    lines = []
    if placement.SUMMING in routes:
        summing = routes[placement.SUMMING]
        lines.append(f"{name}: {placement.SUMMING} routed first, {wires.length_um(grid, summing):.2f} um of wire on "
                     f"{', '.join(router.LAYERS[layer] for layer in summing.layers())} with {len(summing.vias())} vias")
    return top, lines


def floorplan(layout, name, drawn, guarded, supplies, tie, spare, arrays, units):
    bands = stack(drawn, guarded, supplies, spare)
    ring = ring_box(bands) if any(guarded) else None
    summing_pin = None
    if ring is not None:
        x = ring.right - rule("ring") - rule("ring_room") // 2
        summing_pin = db.Point(x - x % rule("column"), ring.top - rule("ring") // 2 + rule("summing_pin"))

    block = extent_of(bands)
    if ring is not None:
        block += ring
    if block.empty():
        block = db.Box(0, 0, 0, 0)

    # arrays right of the terminals' columns, level with the top of the block
    links, placed = [], []
    count = sum(len(array.links) for array in arrays) + 2 * len(units)
    riser_left = up_to(block.right + rule("array_clearance"), rule("column"))
    left = riser_left + count * rule("riser_pitch") + rule("riser_to_plate")
    for array in arrays:
        extent = array.cell.bbox()
        move = db.Trans(left - array.left, max(block.bottom, block.top - extent.height()) - array.bottom)
        placed.append((array.cell, move))
        for net, plate, x, y in array.links:
            links.append((net, plate, move * db.Point(x, y), array.join))
        left = (move * extent).right + rule("array_space")
    if units:
        height = block.height() if any(band.lower or band.upper for band in bands) else None
        found, cells = stack_arrays(layout, name, units, left, block.bottom, height)
        placed += cells
        links += found

    # one terminal column per link, the summing node's inside the ring
    terminals = []
    x = riser_left
    for net, plate, pad, join in links:
        if net == placement.SUMMING and summing_pin is not None:
            terminals.append(Terminal(net, summing_pin.x, pad.y, plate, pad, join))
            continue
        terminals.append(Terminal(net, x, pad.y, plate, pad, join))
        x += up_to(rule("riser_pitch"), rule("column"))
    return Floor(bands, supplies, ring, tie, placed, terminals, summing_pin)


def routing_problem(floor, quiet):
    """The grid over the floorplan with its blocked and held nodes, every net with its pins, and the nodes
    where the ring may be tied."""
    M1, M2, M3, M4 = range(4)
    extent = extent_of(floor.bands)
    if floor.ring is not None:
        extent += floor.ring
    for terminal in floor.terminals:
        extent += db.Point(terminal.x, terminal.y)
    if floor.summing_pin is not None:
        extent += floor.summing_pin
    if extent.empty():
        extent = db.Box(0, 0, 0, 0)
    grid = wires.make_grid(extent.enlarged(2 * rule("column"), 2 * rule("track_pitch")))

    # rows block Metal1 and Metal2, the ring Metal1
    for band in floor.bands:
        for row, move in band.rows():
            for layer, metal in ((M1, "metal1"), (M2, "metal2")):
                box = row.cell.bbox_per_layer(row.cell.layout().layer(*LAYERS[metal]))
                if not box.empty():
                    wires.block(grid, layer, [move * box])
    if floor.ring is not None:
        wires.block(grid, M1, [polygon.bbox() for polygon in metal_loop(floor.ring).decompose_convex()])

    pins, trunks, bare = {}, {}, {}

    def add(net, node):
        pins.setdefault(net, []).append((node,))

    # straps into the channels, and each supply's wide strap along the channels it reaches
    for band in floor.bands:
        first = wires.row_of(grid, band.base) + 1
        last = first + band.tracks - 1
        columns = {}
        for net, x, y, _edge in band.pins():
            node = (M2, wires.column_of(grid, x), wires.row_of(grid, y))
            add(net, node)
            columns.setdefault(net, []).append(node[1])
        for net, high in floor.supplies.items():
            if net not in columns:
                continue
            row = last - 2 if high else first + 1
            left, right = min(columns[net]), max(columns[net])
            right = max(right, left + 1)
            trunks.setdefault(net, []).extend([((M3, left, row),), ((M3, right, row),)])
            for column in range(left, right + 1):
                for held in (row, row + 1):
                    grid.reserve((M3, column, held), net)

    # array terminals, each with the track below and above held for its stub
    for terminal in floor.terminals:
        node = (M4, wires.column_of(grid, terminal.x), wires.nearest_row(grid, terminal.y))
        add(terminal.net, node)
        for row in (node[2] - 1, node[2] + 1):
            if 0 <= row < grid.rows:
                grid.reserve((M4, node[1], row), terminal.net)

    # the ring's tie on any strap column over its lower or upper side, the summing node's pin above the ring,
    # and the summing node's wiring below Metal4 kept inside
    confine, ring_pin = None, ()
    if floor.ring is not None:
        inner = floor.ring.enlarged(-rule("ring"), -rule("ring"))
        middle = rule("ring") // 2
        ends = (wires.column_of(grid, floor.ring.left + middle) + 1, wires.column_of(grid, floor.ring.right - middle) - 1)
        sides = (wires.row_of(grid, floor.ring.bottom + middle), wires.row_of(grid, floor.ring.top - middle))
        ring_pin = tuple((M2, column, row) for row in sides for column in range(ends[0], ends[1] + 1))
        bare.setdefault(floor.tie, []).append(ring_pin)
        summing_pin = (M4, wires.column_of(grid, floor.summing_pin.x), wires.row_of(grid, floor.summing_pin.y))
        bare.setdefault(placement.SUMMING, []).append((summing_pin,))
        columns, rows = wires.inside(grid, inner, (M1, M2, M3))
        confine = router.Confine(M4, columns, rows)

    nets = [router.Net(net, pins.get(net, []), trunks.get(net, []), confine if net == placement.SUMMING else None,
                       bare.get(net, []), net == placement.SUMMING or net in quiet)
            for net in sorted(set(pins) | set(trunks) | set(bare))]
    return grid, nets, ring_pin


def draw(layout, name, ports, floor, grid, routes, ring_pin):
    """The top cell: rows, ring, arrays, the straps into the channels, the routed wires, the array links and
    one label per net."""
    top = layout.create_cell(name)
    shapes = shape_writer(layout, top)
    reach = rule("reach_metal2")

    for band in floor.bands:
        for row, move in band.rows():
            top.insert(db.CellInstArray(row.cell.cell_index(), move))
        for _net, x, y, edge in band.pins():
            strap(shapes, x, min(y - reach, edge), max(y + reach, edge))

    if floor.ring is not None:
        ring = guard_ring(layout, f"{name}_guard_ring", floor.ring)
        top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))

    for cell, move in floor.arrays:
        top.insert(db.CellInstArray(cell.cell_index(), move))

    for route in routes.values():
        wires.draw_route(grid, shapes, route)

    # array links from their terminals
    for terminal in floor.terminals:
        shapes("metal4").insert(stub(grid, terminal))
        link(shapes, terminal.x, terminal.pad.x, terminal.pad.y, terminal.plate, terminal.join)

    # the ring's tie
    if ring_pin:
        for node in routes[floor.tie].pins:
            if node in ring_pin:
                middle = wires.point(grid, node)
                via(shapes, "via1", middle.x, middle.y)

    # labels: the summing node's pin on Metal4 above the ring, every other net on its longest run
    for net, route in sorted(routes.items()):
        if net == placement.SUMMING and floor.summing_pin is not None:
            node = (3, wires.column_of(grid, floor.summing_pin.x), wires.row_of(grid, floor.summing_pin.y))
            place = (3, wires.wire_box(grid, 3, node, node, False))
        else:
            place = wires.label_place(grid, route)
        if place is None:
            node = route.pins[0]
            place = (node[0], wires.wire_box(grid, node[0], node, node, False))
        layer, box = place
        metal = wires.METALS[layer]
        middle = box.center()
        text = db.Text(net, db.Trans(db.Point(middle.x - middle.x % 5, middle.y - middle.y % 5)))
        text.size = rule("track")
        if net in ports:
            shapes(f"{metal}_pin").insert(box)
            shapes(f"{metal}_pin").insert(text)
        else:
            shapes(f"{metal}_text").insert(text)

    # origin at the lower left
    extent = top.bbox()
    top.transform(db.Trans(-extent.left, -extent.bottom))
    return top


def stub(grid, terminal):
    """A terminal's Metal4 from its pad past its node to the track above, which routing_problem holds for its
    net. A route may land on the stub through a via alone, and the pad lies within half a track pitch of the
    node, so the stub needs that track to hold the area of Mn.d on its own."""
    half, width = rule("reach_metal4"), rule("wire_metal4")
    above = wires.point(grid, (3, 0, wires.nearest_row(grid, terminal.y) + 1)).y
    return db.Box(terminal.x - width // 2, min(above - grid.pitch[1], terminal.y) - half,
                  terminal.x + width // 2, above + half)


def link(shapes, riser, x, y, plate, join):
    """From a terminal's stub to an array's link end: on TopMetal1 through an island for a top plate, on
    Metal5 for a bottom plate."""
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


def stack_arrays(layout, name, units, left, bottom, height):
    """Capacitor arrays without a matched group, stacked from the bottom. Returns their link ends as
    (net, plate, point, join), the top plate's at the first unit's middle and the bottom plate's at the
    plate's lower edge, and the placed cells as (cell, move)."""
    columns = columns_to_fit([part for _device, part in units], [device["multiplier"] for device, _part in units], height)
    links, placed = [], []
    for device, part in units:
        built = array(layout, f"{name}_{device['name']}", device, part, columns)
        move = db.Trans(left - built.plate.left, bottom - built.plate.bottom)
        placed.append((built.cell, move))
        plate = move * built.plate
        bottom = plate.top + rule("array_space")
        links.append((device["terminals"]["plus"], "top", move * built.plus, built.join))
        links.append((device["terminals"]["minus"], "bottom", db.Point(plate.left + rule("link"), built.minus_y + move.disp.y), built.join))
    return links, placed
