"""The router's grid laid over a cell: nodes blocked by drawn shapes, and routes drawn back as wires and vias."""

import klayout.db as db

from aalvane.layout.router import ALONG_X, Grid
from aalvane.layout.rules import rule

METALS = ("metal1", "metal2", "metal3", "metal4")
VIAS = ("via1", "via2", "via3")

# where a net's label goes, by preference
LABEL_ORDER = (2, 1, 3, 0)


def pitch():
    return rule("column"), rule("track_pitch")


def make_grid(extent):
    """A grid whose nodes lie on the strap columns and track rows and cover the box given."""
    step_x, step_y = pitch()
    left = (extent.left // step_x) * step_x
    bottom = (extent.bottom // step_y) * step_y
    columns = -(-(extent.right - left) // step_x) + 1
    rows = -(-(extent.top - bottom) // step_y) + 1
    return Grid(columns, rows, (step_x, step_y), (left, bottom))


def point(grid, node):
    """A node's place in nm."""
    return db.Point(grid.origin[0] + node[1] * grid.pitch[0], grid.origin[1] + node[2] * grid.pitch[1])


def column_of(grid, x):
    offset = x - grid.origin[0]
    if offset % grid.pitch[0]:
        raise ValueError(f"x = {x / 1000:g} um is not on a strap column")
    return offset // grid.pitch[0]


def row_of(grid, y):
    offset = y - grid.origin[1]
    if offset % grid.pitch[1]:
        raise ValueError(f"y = {y / 1000:g} um is not on a track row")
    return offset // grid.pitch[1]


def nearest_row(grid, y):
    return (y - grid.origin[1] + grid.pitch[1] // 2) // grid.pitch[1]


def half_extent(grid, layer):
    """Half the box that a wire through a node may take, (x, y): half a pitch along the layer, half the
    wire across it."""
    across = rule(f"wire_{METALS[layer]}") // 2
    if ALONG_X[layer]:
        return grid.pitch[0] // 2, across
    return across, grid.pitch[1] // 2


def block(grid, layer, boxes):
    """Blocks every node of a layer whose wire would come nearer a drawn box than the obstacle space."""
    space = rule("obstacle_space")
    half_x, half_y = half_extent(grid, layer)
    for box in boxes:
        grown = box.enlarged(space + half_x, space + half_y)
        first_column = (grown.left - grid.origin[0]) // grid.pitch[0] + 1
        last_column = -(-(grown.right - grid.origin[0]) // grid.pitch[0]) - 1
        first_row = (grown.bottom - grid.origin[1]) // grid.pitch[1] + 1
        last_row = -(-(grown.top - grid.origin[1]) // grid.pitch[1]) - 1
        if first_column <= last_column and first_row <= last_row:
            grid.block(layer, (first_column, last_column), (first_row, last_row))


def inside(grid, box, layers):
    """(columns, rows) of the nodes whose wires on every layer given keep the obstacle space inside the box."""
    space = rule("obstacle_space")
    half_x = max(half_extent(grid, layer)[0] for layer in layers) + space
    half_y = max(half_extent(grid, layer)[1] for layer in layers) + space
    columns = (-(-(box.left + half_x - grid.origin[0]) // grid.pitch[0]), (box.right - half_x - grid.origin[0]) // grid.pitch[0])
    rows = (-(-(box.bottom + half_y - grid.origin[1]) // grid.pitch[1]), (box.top - half_y - grid.origin[1]) // grid.pitch[1])
    return columns, rows


def wire_box(grid, layer, first, last, wide):
    """The drawn box of a straight run between two nodes; a wide run also covers the next track."""
    start, end = point(grid, first), point(grid, last)
    across = rule(f"wire_{METALS[layer]}") // 2
    reach = rule(f"reach_{METALS[layer]}")
    if ALONG_X[layer]:
        extra = grid.pitch[1] if wide else 0
        return db.Box(min(start.x, end.x) - reach, start.y - across, max(start.x, end.x) + reach, start.y + across + extra)
    extra = grid.pitch[0] if wide else 0
    return db.Box(start.x - across, min(start.y, end.y) - reach, start.x + across + extra, max(start.y, end.y) + reach)


def draw_route(grid, shapes, route):
    """Every wire and via of one net."""
    for layer, first, last, wide in route.segments():
        shapes(METALS[layer]).insert(wire_box(grid, layer, first, last, wide))
    half = rule("via") // 2
    for lower, column, row, _wide in route.vias():
        middle = point(grid, (lower, column, row))
        shapes(VIAS[lower]).insert(db.Box(middle.x - half, middle.y - half, middle.x + half, middle.y + half))


def label_place(grid, route):
    """(layer, box) of the run that carries a net's label: its longest run on the first layer of
    LABEL_ORDER that it uses, or None for a net with no wire."""
    runs = route.segments()
    for layer in LABEL_ORDER:
        own = [run for run in runs if run[0] == layer]
        if own:
            _layer, first, last, wide = max(own, key=lambda run: (abs(run[2][1] - run[1][1]) + abs(run[2][2] - run[1][2]), run[1]))
            return layer, wire_box(grid, layer, first, last, wide)
    return None


def length_um(grid, route):
    """The centre-line length of a net's wires, in um, a wide run counted once."""
    total = 0
    for layer, first, last, _wide in route.segments():
        start, end = point(grid, first), point(grid, last)
        total += abs(end.x - start.x) + abs(end.y - start.y)
    return total / 1000
