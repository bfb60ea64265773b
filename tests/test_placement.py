import pytest

from aalvane.devices import flatten, matched_groups, read_source
from aalvane.layout import placement
from aalvane.layout.placement import PlacementError


def mos(name, kind="sg13_hv_pmos", fingers=4, w=8e-6, l=1e-6, group="pair", terminals=None):
    terminals = terminals or {"d": f"D{name}", "g": f"G{name}", "s": "S", "b": "VDD"}
    return {"name": name, "kind": kind, "terminals": terminals, "w": w, "l": l, "fingers": fingers,
            "multiplier": 1, "group": group}


def cap(name, units, group="caps", plus="P", minus="M"):
    return {"name": name, "kind": "cap_cmim", "terminals": {"plus": plus, "minus": minus}, "w": 8.11e-6,
            "l": 8.11e-6, "fingers": 1, "multiplier": units, "group": group}


def with_dummies(devices, matched):
    return devices + placement.dummies("cell", devices, matched)


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


@pytest.mark.parametrize("fingers", [2, 4, 6, 14])
def test_pattern_holds_half_of_each_member_per_row_and_one_centroid(fingers):
    rows = placement.pattern(fingers)
    assert rows[0][:4] == [0, 1, 1, 0][:fingers]
    assert rows[1] == [1 - member for member in rows[0]]
    for row in rows:
        assert row.count(0) == row.count(1) == fingers // 2

    # the upper row one column right of the lower, as the drawing places it
    places = {0: [], 1: []}
    for y, row in enumerate(rows):
        for x, member in enumerate(row):
            places[member].append((x + 0.5 * y, y))
    assert centroid(places[0]) == pytest.approx(centroid(places[1]), abs=1e-12)


def test_pair_rows_put_a_dummy_at_each_row_end():
    devices = with_dummies([mos("MA"), mos("MB")], ["pair"])
    rows = placement.pair_rows("cell", "pair", devices)
    assert rows == [["MD_pair", "MA", "MB", "MB", "MA", "MD_pair"], ["MD_pair", "MB", "MA", "MA", "MB", "MD_pair"]]


def test_dummy_is_one_finger_of_the_members_on_the_rail():
    nmos = placement.transistor_dummy("sink", mos("MN", kind="sg13_hv_nmos", fingers=8, w=48.64e-6, l=4e-6))
    assert nmos["terminals"] == {"d": "VSS", "g": "VSS", "s": "VSS", "b": "VSS"}
    assert nmos["w"] == pytest.approx(6.08e-6, rel=1e-12, abs=0)
    assert (nmos["l"], nmos["fingers"], nmos["multiplier"], nmos["group"]) == (4e-6, 1, 4, "sink_dummy")
    pmos = placement.transistor_dummy("pair", mos("MP"))
    assert set(pmos["terminals"].values()) == {"VDD"}


@pytest.mark.parametrize("change, words", [
    ({"fingers": 6, "w": 12e-6}, ["group pair", "'fingers'", "can't share a centroid"]),
    ({"l": 2e-6}, ["group pair", "'l'"]),
    ({"kind": "sg13_hv_nmos"}, ["group pair", "sg13_hv_nmos"]),
])
def test_members_that_cannot_share_a_centroid_are_refused_by_group(change, words):
    devices = [mos("MA"), dict(mos("MB"), **change)]
    with pytest.raises(PlacementError) as error:
        placement.members_of("cell", "pair", devices)
    for word in words:
        assert word in str(error.value)


def test_odd_fingers_and_lone_member_are_refused():
    with pytest.raises(PlacementError, match="group pair.*3 fingers"):
        placement.members_of("cell", "pair", [mos("MA", fingers=3, w=6e-6), mos("MB", fingers=3, w=6e-6)])
    with pytest.raises(PlacementError, match="group pair: a matched group needs two members, not MA"):
        placement.members_of("cell", "pair", [mos("MA")])


def test_wrong_dummy_is_refused():
    devices = with_dummies([mos("MA"), mos("MB")], ["pair"])
    devices[-1] = dict(devices[-1], multiplier=2)
    with pytest.raises(PlacementError, match="dummy MD_pair has multiplier 2, the rule asks 4"):
        placement.pair_rows("cell", "pair", devices)
    with pytest.raises(PlacementError, match="asks one dummy device in group pair_dummy, the device list has 0"):
        placement.pair_rows("cell", "pair", [mos("MA"), mos("MB")])


@pytest.mark.parametrize("inner, outer", [(10, 42), (2, 42), (9, 40), (4, 4)])
def test_capacitor_array_is_point_symmetric_with_a_closed_ring(inner, outer):
    devices = [cap("CF", outer), cap("CREF", inner)]
    slots = placement.array_slots("cell", "caps", devices)
    height = max(row for row, _ in slots) + 1
    width = max(column for _, column in slots) + 1

    # both members about the centre, the inner one a block
    for name, count in (("CF", outer), ("CREF", inner)):
        places = [(column, row) for (row, column), owner in slots.items() if owner == name]
        assert len(places) == count
        assert centroid(places) == pytest.approx(((width - 1) / 2, (height - 1) / 2), abs=1e-12)
    rows = {row for (row, _), owner in slots.items() if owner == "CREF"}
    columns = {column for (_, column), owner in slots.items() if owner == "CREF"}
    assert len(rows) * len(columns) == inner

    # the ring holds only dummies
    for (row, column), owner in slots.items():
        if row in (0, height - 1) or column in (0, width - 1):
            assert owner is None
    assert placement.capacitor_dummy("cell", "caps", devices)["multiplier"] == sum(1 for owner in slots.values() if owner is None)


def test_capacitor_array_by_hand():
    # 10 and 42 units: a 2 by 5 block in an 8 by 7 array, four corner dummies, and the ring of 9 by 10
    slots = placement.array_slots("cell", "caps", [cap("CF", 42), cap("CREF", 10)])
    assert max(slots) == (9, 8)
    assert sorted(slot for slot, owner in slots.items() if owner == "CREF") == [(row, column) for row in (4, 5) for column in range(2, 7)]
    inner_dummies = [(row, column) for (row, column), owner in slots.items() if owner is None and 0 < row < 9 and 0 < column < 8]
    assert sorted(inner_dummies) == [(1, 1), (1, 7), (8, 1), (8, 7)]
    assert placement.capacitor_dummy("cell", "caps", [cap("CF", 42), cap("CREF", 10)])["multiplier"] == 38


def test_odd_outer_capacitor_and_unequal_units_are_refused():
    with pytest.raises(PlacementError, match="group caps: CF has 41 units, an odd count"):
        placement.array_slots("cell", "caps", [cap("CF", 41), cap("CREF", 10)])
    with pytest.raises(PlacementError, match="group caps: field 'w'"):
        placement.array_slots("cell", "caps", [cap("CF", 42), dict(cap("CREF", 10), w=5e-6)])


def test_bands_put_the_summing_node_last_beside_the_array():
    data = read_source("tests/cases/layout/matched.yaml")
    devices = [device for device in flatten(data, "integrator") if device["kind"] != "cap_cmim"]
    bands = placement.bands("integrator", devices, matched_groups(data, "integrator"))
    groups = [[group for group, _ in band[0][2]] for band in bands]
    assert groups == [[], ["Xota_load"], ["Xota_pair"], ["Xota_sink"]]

    # the pair and the switch on IN sit in the two top bands, the switch right of the sink
    assert bands[-1][0][3][0]["name"] == "Xreset_MSB"
    assert placement.on_summing(next(d for d in devices if d["name"] == "Xota_MP2"))
