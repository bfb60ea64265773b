"""The placement rule: which row each transistor takes, the common-centroid patterns, the dummies, and the
slots of the capacitor array. Plain Python, so that the sizing can write the dummies that the rule asks for.

A matched pair of transistors is drawn one finger per unit in two rows, ABBA over BAAB, with a dummy finger
at each row end. Every row holds half of each member's fingers and the second row is the first with A and B
swapped, so the two members share their centroid exactly. A matched pair of capacitors is one array: the
smaller member's units in a block at the centre, the larger member's units in pairs about the centre around
it, and a ring of dummy units outside.
"""

import math

ROWS = 2
ENDS = 2
RAILS = {"sg13_hv_nmos": "VSS", "sg13_hv_pmos": "VDD", "cap_cmim": "VSS"}
TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos")
CAPACITORS = ("cap_cmim",)

# the integrator's summing node: its devices sit at the row ends beside the capacitor array
SUMMING = "IN"


class PlacementError(ValueError):
    pass


def dummy_group(group):
    return f"{group}_dummy"


def members_of(cell, group, devices):
    """The two devices of a matched group, refused unless they can share a centroid."""
    members = [device for device in devices if device["group"] == group]
    where = f"cell {cell}, group {group}"
    if len(members) != 2:
        names = ", ".join(device["name"] for device in members) or "no device"
        raise PlacementError(f"{where}: a matched group needs two members, not {names}")
    first, second = members
    if first["kind"] != second["kind"]:
        raise PlacementError(f"{where}: {first['name']} is {first['kind']} but {second['name']} is {second['kind']}")
    if first["kind"] in TRANSISTORS:
        for field in ("fingers", "w", "l", "multiplier"):
            if not math.isclose(first[field], second[field], rel_tol=1e-9):
                raise PlacementError(f"{where}: field '{field}' is {first[field]:g} for {first['name']} but "
                                     f"{second[field]:g} for {second['name']}, so they can't share a centroid")
        if first["multiplier"] != 1:
            raise PlacementError(f"{where}: field 'multiplier' is {first['multiplier']}; give the pair's width in fingers")
        if first["fingers"] % ROWS:
            raise PlacementError(f"{where}: {first['fingers']} fingers can't be split evenly over {ROWS} rows, "
                                 f"so {first['name']} and {second['name']} can't share a centroid")
    elif first["kind"] in CAPACITORS:
        for field in ("w", "l"):
            if not math.isclose(first[field], second[field], rel_tol=1e-9):
                raise PlacementError(f"{where}: field '{field}' is {first[field]:g} for {first['name']} but "
                                     f"{second[field]:g} for {second['name']}; one array takes one unit size")
        inner, outer = sorted(members, key=lambda device: device["multiplier"])
        if outer["multiplier"] % 2:
            raise PlacementError(f"{where}: {outer['name']} has {outer['multiplier']} units, an odd count that can't "
                                 f"stand in pairs about the centre of {inner['name']}")
    else:
        raise PlacementError(f"{where}: field 'kind' is {first['kind']}, which the placer does not match")
    return members


# transistors

def pattern(fingers):
    """Member index (0 for A, 1 for B) of each unit in each row, dummies left out: ABBA... over BAAB..."""
    first = [(0, 1, 1, 0)[index % 4] for index in range(fingers)]
    return [first, [1 - member for member in first]]


def transistor_dummy(group, member):
    """The dummy fingers of a matched pair: one finger of the members' size at each end of each row, on the rail."""
    rail = RAILS[member["kind"]]
    return {"name": f"MD_{group}", "kind": member["kind"], "terminals": {pin: rail for pin in ("d", "g", "s", "b")},
            "w": round(member["w"] / member["fingers"], 12), "l": member["l"], "fingers": 1,
            "multiplier": ROWS * ENDS, "group": dummy_group(group)}


def dummies_of(cell, group, devices, expected):
    """The device that holds a group's dummies, refused unless it is the one the rule asks for."""
    found = [device for device in devices if device["group"] == dummy_group(group)]
    where = f"cell {cell}, group {group}"
    if len(found) != 1:
        raise PlacementError(f"{where}: the placement rule asks one dummy device in group {dummy_group(group)}, "
                             f"the device list has {len(found)}")
    dummy = found[0]
    for field in ("kind", "terminals", "fingers", "multiplier"):
        if dummy[field] != expected[field]:
            raise PlacementError(f"{where}: dummy {dummy['name']} has {field} {dummy[field]}, the rule asks {expected[field]}")
    for field in ("w", "l"):
        if not math.isclose(dummy[field], expected[field], rel_tol=1e-9):
            raise PlacementError(f"{where}: dummy {dummy['name']} has {field} {dummy[field]:g}, the rule asks {expected[field]:g}")
    return dummy


def pair_rows(cell, group, devices):
    """The two rows of a matched transistor pair, each a list of device names from left to right."""
    members = members_of(cell, group, devices)
    dummy = dummies_of(cell, group, devices, transistor_dummy(group, members[0]))
    names = [member["name"] for member in members]
    return [[dummy["name"]] + [names[index] for index in row] + [dummy["name"]] for row in pattern(members[0]["fingers"])]


def on_summing(device):
    return SUMMING in device["terminals"].values()


def bands(cell, transistors, matched):
    """Rows in bands of two about a routing channel, bottom first. Each band is (lower, upper), and each row
    is (kind, left, groups, right): devices drawn whole before and after, and the matched groups between
    them as lists of unit names, which the lower and upper rows of a band hold at the same x.

    The unmatched devices take the lowest band, n-channel under its channel and p-channel over it. Then
    come, for each kind, the matched groups off the summing node, and last the groups and devices on it,
    so the summing node's devices stand together at the top beside the array.
    """
    groups = [group for group in matched if any(d["group"] == group and d["kind"] in TRANSISTORS for d in transistors)]
    in_groups = {d["name"] for d in transistors for g in groups if d["group"] in (g, dummy_group(g))}
    summing_groups = {group for group in groups if any(on_summing(d) for d in transistors if d["group"] == group)}
    summing_devices = [d for d in transistors if d["name"] not in in_groups and on_summing(d)]

    def band(kind, own, right):
        rows = [[], []]
        for group in own:
            for index, units in enumerate(pair_rows(cell, group, transistors)):
                rows[index].append((group, units))
        return ((kind, [], rows[0], right[0::2]), (kind, [], rows[1], right[1::2]))

    stacked = []
    for kind in TRANSISTORS:
        own = [group for group in groups if any(d["group"] == group and d["kind"] == kind for d in transistors)]
        devices = [d for d in summing_devices if d["kind"] == kind]
        off = [group for group in own if group not in summing_groups]
        on = [group for group in own if group in summing_groups]
        if off:
            stacked.append(band(kind, off, [] if on else devices))
        if on:
            stacked.append(band(kind, on, devices))
    placed = {d["name"] for b in stacked for row in b for d in row[3]}

    # the rest in the lowest band
    rest = {kind: [d for d in transistors if d["kind"] == kind and d["name"] not in in_groups and d["name"] not in placed]
            for kind in TRANSISTORS}
    lowest = [(kind, [d for d in rest[kind] if not on_summing(d)], [], [d for d in rest[kind] if on_summing(d)])
              for kind in TRANSISTORS]
    result = [tuple(lowest)] if any(rest.values()) else []

    # the bands on the summing node last, the p-channel pair under the n-channel band with the switches
    def order(band):
        lower = band[0]
        on = any(group in summing_groups for group, _units in lower[2]) or any(row[3] for row in band)
        return on, lower[0] == "sg13_hv_nmos"

    return result + sorted(stacked, key=order)


# capacitors

def block_shape(count):
    """Rows and columns of the centre block, the squarest with no more rows than columns."""
    rows = max(r for r in range(1, int(math.isqrt(count)) + 1) if count % r == 0)
    return rows, count // rows


def grid(inner, outer):
    """Rows and columns of the array inside its dummy ring: the squarest that holds both members, with the
    centre block's parity in each direction and at least one slot of the outer member on each side of it."""
    rows, columns = block_shape(inner)
    best = None
    for height in range(rows + 2, rows + 2 + 2 * (inner + outer), 2):
        width = columns + 2
        while height * width < inner + outer:
            width += 2
        key = (abs(height - width), height * width, -height)
        if best is None or key < best[0]:
            best = (key, height, width)
    return best[1], best[2]


def array_slots(cell, group, devices):
    """Each slot of the array with its ring, (row, column) from the lower left, mapped to a device name or
    to None for a dummy unit. The inner member's block and the outer member's pairs are point-symmetric
    about the centre, so both centroids lie on it."""
    members = members_of(cell, group, devices)
    inner, outer = sorted(members, key=lambda device: device["multiplier"])
    rows, columns = block_shape(inner["multiplier"])
    height, width = grid(inner["multiplier"], outer["multiplier"])

    # centre coordinates in half units, so that every slot and the centre are whole numbers
    def centred(row, column):
        return 2 * row - (height - 1), 2 * column - (width - 1)

    slots = {}
    bottom, left = (height - rows) // 2, (width - columns) // 2
    for row in range(bottom, bottom + rows):
        for column in range(left, left + columns):
            slots[(row, column)] = inner["name"]

    # the outer member's pairs, nearest the centre first
    free = [(row, column) for row in range(height) for column in range(width) if (row, column) not in slots]
    pairs = []
    for row, column in free:
        partner = (height - 1 - row, width - 1 - column)
        if (row, column) < partner:
            y, x = centred(row, column)
            pairs.append((x * x + y * y, abs(y), x, y, (row, column), partner))
    pairs.sort()
    for *_key, first, second in pairs[:outer["multiplier"] // 2]:
        slots[first] = slots[second] = outer["name"]

    # every slot left is a dummy, which must reach the ring through other dummies
    ring = {}
    for row in range(-1, height + 1):
        for column in range(-1, width + 1):
            ring[(row + 1, column + 1)] = slots.get((row, column)) if 0 <= row < height and 0 <= column < width else None
    reached = {slot for slot, name in ring.items() if name is None and (slot[0] in (0, height + 1) or slot[1] in (0, width + 1))}
    grown = True
    while grown:
        grown = False
        for (row, column), name in ring.items():
            if name is None and (row, column) not in reached:
                if any((row + dr, column + dc) in reached for dr, dc in ((1, 0), (-1, 0), (0, 1), (0, -1))):
                    reached.add((row, column))
                    grown = True
    enclosed = [slot for slot, name in ring.items() if name is None and slot not in reached]
    if enclosed:
        raise PlacementError(f"cell {cell}, group {group}: dummy units at {enclosed} are enclosed by the members")
    return ring


def capacitor_dummy(cell, group, devices):
    """The dummy units of a matched capacitor array, both plates on the rail."""
    members = members_of(cell, group, devices)
    slots = array_slots(cell, group, devices)
    count = sum(1 for name in slots.values() if name is None)
    rail = RAILS[members[0]["kind"]]
    return {"name": f"CD_{group}", "kind": members[0]["kind"], "terminals": {"plus": rail, "minus": rail},
            "w": members[0]["w"], "l": members[0]["l"], "fingers": 1, "multiplier": count, "group": dummy_group(group)}


def dummies(cell, devices, matched):
    """Every dummy device that the rule asks for the matched groups of a cell, in the order of the groups."""
    result = []
    for group in matched:
        members = members_of(cell, group, devices)
        if members[0]["kind"] in TRANSISTORS:
            result.append(transistor_dummy(group, members[0]))
        else:
            result.append(capacitor_dummy(cell, group, devices))
    return result
