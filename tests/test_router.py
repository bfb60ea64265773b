import pytest

from aalvane.layout.router import LAYERS, Confine, Grid, Net, RouteError, partner, route

M1, M2, M3, M4 = range(4)


def nodes(route_of):
    return [node for path in route_of.paths for node in path]


def test_two_nets_that_must_cross_use_two_layers():
    # A runs along x and B along y through the same middle node, with Metal1 and Metal4 blocked
    grid = Grid(9, 9)
    for layer in (M1, M4):
        grid.block(layer, (0, 8), (0, 8))
    routes = route(grid, [Net("A", [((M3, 0, 4),), ((M3, 8, 4),)]), Net("B", [((M2, 4, 0),), ((M2, 4, 8),)])])
    assert routes["A"].segments() == [(M3, (M3, 0, 4), (M3, 8, 4), False)]
    assert routes["B"].segments() == [(M2, (M2, 4, 0), (M2, 4, 8), False)]
    crossing = {(node[1], node[2]) for node in nodes(routes["A"])} & {(node[1], node[2]) for node in nodes(routes["B"])}
    assert crossing == {(4, 4)}


def test_a_net_along_one_layer_needs_a_second_layer_to_turn():
    grid = Grid(6, 6)
    for layer in (M1, M4):
        grid.block(layer, (0, 5), (0, 5))
    routes = route(grid, [Net("A", [((M3, 0, 0),), ((M3, 5, 5),)])])
    assert routes["A"].layers() == [M2, M3]
    assert len(routes["A"].vias()) == 2


def test_a_blocked_net_is_refused_with_its_name_and_where_it_stopped():
    grid = Grid(7, 7)
    for layer in range(len(LAYERS)):
        grid.block(layer, (3, 3), (0, 6))
    with pytest.raises(RouteError) as refusal:
        route(grid, [Net("OK", [((M3, 4, 1),), ((M3, 6, 1),)]), Net("WALLED", [((M3, 0, 3),), ((M3, 6, 3),)])])
    assert refusal.value.net == "WALLED"
    text = str(refusal.value)
    assert text.startswith("net WALLED: can't join its pin at Metal3 at (2.760, 1.800) um")
    # from the far pin the search gets no nearer than column 4, just right of the wall
    assert text.endswith("the search stopped at Metal3 at (1.840, 1.800) um")


def walled(openings):
    """A 9 by 5 grid with a wall at column 4 on every layer, open on Metal3 at the rows given."""
    grid = Grid(9, 5)
    for layer in range(len(LAYERS)):
        grid.block(layer, (4, 4), (0, 4))
    for row in openings:
        grid.owner[grid.index((M3, 4, row))] = 0
    return grid


def test_in_is_routed_first_and_takes_the_straight_track():
    # X, a row below, would go through the opening on row 2 if it came first, since it spans less
    summing = Net("IN", [((M3, 0, 2),), ((M3, 8, 2),)])
    x = Net("X", [((M3, 1, 1),), ((M3, 7, 1),)])
    routes = route(walled([2, 4]), [x, summing], first="IN")
    assert routes["IN"].order == 0 and routes["X"].order == 1
    assert routes["IN"].segments() == [(M3, (M3, 0, 2), (M3, 8, 2), False)]
    assert max(node[2] for node in nodes(routes["X"])) == 4

    routes = route(walled([2, 4]), [x, summing])
    assert routes["X"].order == 0
    assert len(routes["IN"].vias()) == 4


def test_a_route_never_leaves_metal1_to_metal4():
    grid = Grid(12, 12)
    grid.block(M3, (0, 11), (5, 6))
    grid.block(M1, (0, 11), (5, 6))
    routes = route(grid, [Net("A", [((M1, 0, 0),), ((M4, 11, 11),)]), Net("B", [((M2, 3, 0),), ((M2, 3, 11),)])])
    for name in "AB":
        assert all(0 <= node[0] < len(LAYERS) for node in nodes(routes[name]))


@pytest.mark.parametrize("layer", [-1, 4])
def test_a_pin_outside_metal1_to_metal4_is_refused(layer):
    with pytest.raises(RouteError, match="net A: a pin on .* is outside Metal1 to Metal4"):
        route(Grid(5, 5), [Net("A", [((M2, 0, 0),), ((layer, 4, 4),)])])


def test_the_first_net_takes_the_fewest_vias_of_its_shortest_paths():
    # straight along Metal3 is shortest and has no via; a detour over Metal2 would cost two vias
    grid = Grid(8, 3)
    routes = route(grid, [Net("IN", [((M3, 0, 1),), ((M3, 7, 1),)])], first="IN")
    assert routes["IN"].vias() == []
    # between two Metal2 pins on different columns the shortest path turns once on Metal1 or Metal3: two vias
    routes = route(Grid(8, 8), [Net("IN", [((M2, 0, 0),), ((M2, 7, 7),)])], first="IN")
    assert len(routes["IN"].vias()) == 2


def test_vias_never_stack():
    # Metal1 to Metal4 at one place would need three vias in a row; the route moves on every layer it visits
    grid = Grid(6, 6)
    routes = route(grid, [Net("A", [((M1, 0, 0),), ((M4, 5, 5),)])])
    for path in routes["A"].paths:
        for first, second, third in zip(path, path[1:], path[2:]):
            assert not (first[0] != second[0] and second[0] != third[0]), path


def test_a_confined_net_keeps_below_metal4_inside_its_box():
    # the box holds rows 0 to 3 and the far pin on Metal4 lies above it, so the net leaves upward on Metal4;
    # the shortest way, along Metal3 on row 7, is closed to it
    grid = Grid(10, 8)
    confine = Confine(M4, (0, 9), (0, 3))
    routes = route(grid, [Net("IN", [((M2, 1, 1),), ((M4, 6, 7),)], confine=confine)], first="IN")
    for node in nodes(routes["IN"]):
        assert node[0] == M4 or node[2] <= 3
    assert any(node[0] == M4 and node[2] > 3 for node in nodes(routes["IN"]))


def test_a_trunk_is_wide_and_joined_before_the_pins():
    grid = Grid(10, 6)
    net = Net("VSS", pins=[((M2, 4, 0),)], trunk=[((M3, 0, 2),), ((M3, 9, 2),)])
    result = route(grid, [net])["VSS"]
    assert result.wide == [True, False]
    assert result.segments()[0] == (M3, (M3, 0, 2), (M3, 9, 2), True)
    # the second track of the strap belongs to the net
    assert grid.owner[grid.index(partner((M3, 5, 2)))] == grid.number("VSS")


def test_a_wide_trunk_needs_two_free_tracks():
    grid = Grid(10, 6)
    grid.block(M3, (5, 5), (3, 3))
    for layer in (M1, M2, M4):
        grid.block(layer, (0, 9), (0, 5))
    with pytest.raises(RouteError, match="net VSS: can't join"):
        route(grid, [Net("VSS", pins=[], trunk=[((M3, 0, 2),), ((M3, 9, 2),)])])


def test_a_pin_with_choices_is_joined_at_its_nearest_node():
    grid = Grid(12, 4)
    far_and_near = ((M2, 11, 0), (M2, 3, 0))
    result = route(grid, [Net("VSS", [((M2, 0, 0),), far_and_near])])["VSS"]
    assert result.pins[1] == (M2, 3, 0)


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
def test_a_pin_held_by_another_net_is_refused(names):
    first, second = names
    with pytest.raises(RouteError, match=f"net {second}: its pin at Metal2 at \\(0.460, 0.000\\) um is already taken by {first}"):
        route(Grid(4, 4), [Net(first, [((M2, 1, 0),), ((M2, 3, 3),)]), Net(second, [((M2, 1, 0),), ((M2, 0, 3),)])])


def test_nets_are_routed_from_the_shortest_span_up():
    grid = Grid(20, 4)
    routes = route(grid, [Net("LONG", [((M3, 0, 0),), ((M3, 19, 0),)]), Net("SHORT", [((M3, 0, 3),), ((M3, 2, 3),)])])
    assert routes["SHORT"].order == 0 and routes["LONG"].order == 1


def test_positions_and_lengths_are_in_um():
    grid = Grid(5, 5, origin=(-920, 600))
    assert grid.position((M3, 2, 1)) == (0.0, 1.2)
    assert grid.where((M4, 0, 0)) == "Metal4 at (-0.920, 0.600) um"


def quiet_and_x(quiet, rows=6, closed=()):
    """Q along row 2 on Metal3 and X between the same columns on row 3, Metal1 and Metal4 blocked, and
    Metal3 too on the rows closed."""
    grid = Grid(10, rows)
    for layer in (M1, M4):
        grid.block(layer, (0, 9), (0, rows - 1))
    for row in closed:
        grid.block(M3, (0, 9), (row, row))
    nets = [Net("Q", [((M3, 0, 2),), ((M3, 9, 2),)], quiet=quiet), Net("X", [((M3, 1, 3),), ((M3, 8, 3),)])]
    return route(grid, nets)


def test_a_quiet_net_is_routed_early_and_kept_a_track_apart():
    beside = quiet_and_x(False)
    assert beside["X"].segments() == [(M3, (M3, 1, 3), (M3, 8, 3), False)]

    apart = quiet_and_x(True)
    assert apart["Q"].order == 0
    assert max(node[2] for node in nodes(apart["X"])) == 4


def test_a_net_passes_beside_a_quiet_one_where_there_is_no_other_way():
    routes = quiet_and_x(True, rows=4, closed=(0, 1))
    assert routes["X"].segments() == [(M3, (M3, 1, 3), (M3, 8, 3), False)]
