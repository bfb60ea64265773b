"""Grid router on Metal1 to Metal4, net by net.

Each layer runs one way, Metal1 and Metal3 along x and Metal2 and Metal4 along y. A net grows as a tree from
its first pin: every further pin is joined to the tree by the cheapest path that A* finds on the free nodes.
Vias never stack, so each layer that a path visits carries at least one pitch of wire, which keeps every
piece above the kit's least metal area. Plain Python, so that the rules can be tested on small grids.
"""

import heapq
import itertools
from dataclasses import dataclass, field

LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")
ALONG_X = (True, False, True, False)

# Costs are integers: wire length in nm times WEIGHT, plus the via count. For the net routed first the via
# count only breaks ties, so it takes the shortest path and, of those, the one with the fewest vias.
WEIGHT = 1 << 20
VIA_PITCHES = 2
BESIDE_PITCHES = 10

FREE, BLOCKED = 0, -1


class RouteError(ValueError):
    def __init__(self, net, text):
        super().__init__(text)
        self.net = net


@dataclass(frozen=True)
class Confine:
    """Keeps a net's nodes on the layers below `below` within the columns and rows given, both ends included."""
    below: int
    columns: tuple
    rows: tuple

    def allows(self, layer, column, row):
        return layer >= self.below or (self.columns[0] <= column <= self.columns[1] and self.rows[0] <= row <= self.rows[1])


@dataclass
class Net:
    """A net's pins, each a tuple of nodes (layer, column, row) of which any one joins it. A pin carries
    metal of its own on its layer; a bare pin does not, so it is left and reached along its layer only,
    never through a via at its node. Trunk pins are bare and joined first, with wires two tracks wide.
    A quiet net is routed early and keeps the track beside each of its wires free of other nets."""
    name: str
    pins: list
    trunk: list = field(default_factory=list)
    confine: Confine = None
    bare: list = field(default_factory=list)
    quiet: bool = False


@dataclass
class Route:
    name: str
    order: int
    pins: list
    paths: list
    wide: list

    def segments(self):
        """(layer, first node, last node, wide) of every straight run of wire. A path may step out and back
        on one layer before a via, so that the via does not follow another; the run covers both."""
        found = []
        for path, wide in zip(self.paths, self.wide):
            for run in runs(path):
                if len(run) > 1:
                    found.append((run[0][0], min(run), max(run), wide))
        return found

    def vias(self):
        """(lower layer, column, row, wide) of every via."""
        found = []
        for path, wide in zip(self.paths, self.wide):
            for before, node in zip(path, path[1:]):
                if node[0] != before[0]:
                    found.append((min(node[0], before[0]), node[1], node[2], wide))
        return found

    def layers(self):
        return sorted({node[0] for path in self.paths for node in path} | {node[0] for node in self.pins})


class Grid:
    """Nodes (layer, column, row) at the pitches given in nm. Each node is free, blocked for every net, or
    owned by one net."""

    def __init__(self, columns, rows, pitch=(460, 600), origin=(0, 0)):
        if columns < 1 or rows < 1:
            raise ValueError(f"a grid of {columns} by {rows} nodes has no room to route")
        self.columns, self.rows = columns, rows
        self.pitch, self.origin = pitch, origin
        self.owner = [FREE] * (len(LAYERS) * columns * rows)
        self.beside = [FREE] * (len(LAYERS) * columns * rows)
        self.numbers = {}

    def index(self, node):
        layer, column, row = node
        return (layer * self.rows + row) * self.columns + column

    def inside(self, node):
        layer, column, row = node
        return 0 <= layer < len(LAYERS) and 0 <= column < self.columns and 0 <= row < self.rows

    def number(self, name):
        return self.numbers.setdefault(name, len(self.numbers) + 1)

    def block(self, layer, columns, rows):
        """Blocks the nodes of one layer in a range of columns and rows, both ends included, clipped to the grid."""
        for row in range(max(rows[0], 0), min(rows[1], self.rows - 1) + 1):
            for column in range(max(columns[0], 0), min(columns[1], self.columns - 1) + 1):
                self.owner[self.index((layer, column, row))] = BLOCKED

    def reserve(self, node, name):
        """Gives a node to a net before routing, refused if blocked or another net's."""
        if not self.inside(node):
            raise RouteError(name, f"net {name}: a pin at {self.where(node)} lies off the routing grid")
        index = self.index(node)
        number = self.number(name)
        if self.owner[index] == BLOCKED:
            raise RouteError(name, f"net {name}: its pin at {self.where(node)} is blocked")
        if self.owner[index] not in (FREE, number):
            other = next(key for key, value in self.numbers.items() if value == self.owner[index])
            raise RouteError(name, f"net {name}: its pin at {self.where(node)} is already taken by {other}")
        self.owner[index] = number

    def free_for(self, node, number):
        return self.inside(node) and self.owner[self.index(node)] in (FREE, number)

    def position(self, node):
        """The node's place in um."""
        _layer, column, row = node
        return ((self.origin[0] + column * self.pitch[0]) / 1000, (self.origin[1] + row * self.pitch[1]) / 1000)

    def where(self, node):
        layer = LAYERS[node[0]] if 0 <= node[0] < len(LAYERS) else f"layer {node[0]}"
        x, y = self.position(node)
        return f"{layer} at ({x:.3f}, {y:.3f}) um"

    def step(self, layer):
        return self.pitch[0] if ALONG_X[layer] else self.pitch[1]


def partner(node):
    """The second track of a wide wire: the next row on a layer along x, the next column on one along y."""
    layer, column, row = node
    return (layer, column, row + 1) if ALONG_X[layer] else (layer, column + 1, row)


def half_perimeter(grid, net):
    nodes = [node for pin in net.pins + net.trunk for node in pin]
    if not nodes:
        return 0
    columns = [node[1] for node in nodes]
    rows = [node[2] for node in nodes]
    return (max(columns) - min(columns)) * grid.pitch[0] + (max(rows) - min(rows)) * grid.pitch[1]


def order_of(grid, nets, first):
    """The net named first, then the quiet nets, then the nets with a trunk, then the rest, each kind from
    the shortest span up."""
    return sorted(nets, key=lambda net: (net.name != first, not net.quiet, not net.trunk, half_perimeter(grid, net), net.name))


def route(grid, nets, first=None):
    """Routes every net in order and returns {name: Route}; refuses the first net that it can't route."""
    names = [net.name for net in nets]
    for name in set(names):
        if names.count(name) > 1:
            raise RouteError(name, f"net {name} is given {names.count(name)} times")

    # pins with one node are held for their net from the start, so that no net routes over another's pin
    for net in nets:
        for pin in net.trunk + net.pins + net.bare:
            if not pin:
                raise RouteError(net.name, f"net {net.name}: a pin has no node")
            for node in pin:
                if not 0 <= node[0] < len(LAYERS):
                    raise RouteError(net.name, f"net {net.name}: a pin on {grid.where(node)} is outside "
                                               f"{LAYERS[0]} to {LAYERS[-1]}")
            if len(pin) == 1:
                grid.reserve(pin[0], net.name)

    routes = {}
    for order, net in enumerate(order_of(grid, nets, first)):
        routes[net.name] = route_net(grid, net, order, net.name == first)
    return routes


def route_net(grid, net, order, first):
    number = grid.number(net.name)
    via_cost = 1 if first else VIA_PITCHES * grid.pitch[1] * WEIGHT
    waiting = [(pin, True, False) for pin in net.trunk] + [(pin, False, True) for pin in net.pins] + \
              [(pin, False, False) for pin in net.bare]
    if not waiting:
        raise RouteError(net.name, f"net {net.name} has no pin")

    def usable(node, wide):
        if not grid.free_for(node, number):
            return False
        if net.confine and not net.confine.allows(*node):
            return False
        return not wide or usable(partner(node), False)

    # the tree starts at the first pin's first usable node
    pin, wide, bears = waiting.pop(0)
    start = next((node for node in pin if usable(node, wide)), None)
    if start is None:
        raise RouteError(net.name, f"net {net.name}: no node of its pin at {grid.where(pin[0])} is free")
    tree, metal = set(), set()
    chosen = [start]

    def take(node, wide):
        for held in (node, partner(node)) if wide else (node,):
            tree.add(held)
            grid.owner[grid.index(held)] = number

    take(start, wide)
    if bears:
        metal.add(start)
    paths, widths = [], []

    while waiting:
        # the waiting pin nearest the tree, wide ones first
        low = [min(node[axis] for node in tree) for axis in (1, 2)]
        high = [max(node[axis] for node in tree) for axis in (1, 2)]

        def distance(item):
            pin, wide, _bears = item
            return (not wide, min(box_distance(grid, node, low, high) for node in pin))

        item = min(waiting, key=distance)
        waiting.remove(item)
        pin, wide, bears = item
        sources = [node for node in pin if usable(node, wide)]
        if not sources:
            raise RouteError(net.name, f"net {net.name}: no node of its pin at {grid.where(pin[0])} is free")
        path, stopped = search(grid, number, sources, bears, tree, metal, low, high, wide, net.confine, via_cost)
        if path is None:
            raise RouteError(net.name, f"net {net.name}: can't join its pin at {grid.where(pin[0])} to the rest "
                                       f"of the net; the search stopped at {grid.where(stopped)}")
        for node in path:
            take(node, wide)
        if bears:
            metal.add(path[0])
        for run in runs(path):
            if len(run) > 1:
                metal.update(run)
                if wide:
                    metal.update(partner(node) for node in run)
        chosen.append(path[0])
        paths.append(path)
        widths.append(wide)

    # other nets pay to pass beside a quiet net's wires, so they keep a track away where they can
    if net.quiet:
        for node in metal:
            for side in beside(node):
                if grid.inside(side) and grid.owner[grid.index(side)] == FREE:
                    grid.beside[grid.index(side)] = number

    return Route(net.name, order, chosen, paths, widths)


def beside(node):
    """The two nodes one track across a layer's direction."""
    layer, column, row = node
    if ALONG_X[layer]:
        return (layer, column, row - 1), (layer, column, row + 1)
    return (layer, column - 1, row), (layer, column + 1, row)


def runs(path):
    """The path cut where it changes layer."""
    pieces = [[path[0]]]
    for node in path[1:]:
        if node[0] == pieces[-1][-1][0]:
            pieces[-1].append(node)
        else:
            pieces.append([node])
    return pieces


def box_distance(grid, node, low, high):
    _layer, column, row = node
    dx = max(low[0] - column, 0, column - high[0])
    dy = max(low[1] - row, 0, row - high[1])
    return dx * grid.pitch[0] + dy * grid.pitch[1]


def search(grid, number, sources, bears, targets, metal, low, high, wide, confine, via_cost):
    """(the cheapest path from any source to any target node or None, the node reached nearest the targets).
    A state is a node and whether it was reached through a via, because a via may not follow a via, nor
    leave a bare source, nor land on a target node without metal.

    The loop below is the router's whole cost, so the tests of a node (on the grid, free or the net's own,
    inside the confine, and its partner too for a wide wire) and the distance to the tree's box are
    written out in it; Grid.index, Grid.free_for, Confine.allows and box_distance say the same."""
    counter = itertools.count()
    heap, cost, parent = [], {}, {}
    push, pop = heapq.heappush, heapq.heappop
    toll = BESIDE_PITCHES * grid.pitch[1] * WEIGHT
    columns, rows, layers = grid.columns, grid.rows, len(LAYERS)
    owner, near = grid.owner, grid.beside
    across, up = grid.pitch[0] * WEIGHT, grid.pitch[1] * WEIGHT
    low_x, low_y = low
    high_x, high_y = high
    steps = [across if along else up for along in ALONG_X]
    # without a confine every layer lies at or above `below`, so the box is never asked
    below = confine.below if confine else 0
    (first_column, last_column), (first_row, last_row) = (confine.columns, confine.rows) if confine else ((0, 0), (0, 0))

    def free(layer, column, row):
        if not (0 <= column < columns and 0 <= row < rows):
            return False
        taker = owner[(layer * rows + row) * columns + column]
        if taker != FREE and taker != number:
            return False
        return layer >= below or (first_column <= column <= last_column and first_row <= row <= last_row)

    # a state is a number: twice the node's index, plus one when a via reached it
    plane = rows * columns
    for node in sources:
        state = 2 * grid.index(node) + (not bears)
        cost[state] = 0
        parent[state] = None
        guess = box_distance(grid, node, low, high) * WEIGHT
        push(heap, (guess, guess, next(counter), state))
    nearest = (None, sources[0])
    held = {grid.index(node) for node in targets}
    with_metal = {grid.index(node) for node in metal}

    def node_of(at):
        layer, rest = divmod(at, plane)
        row, column = divmod(rest, columns)
        return layer, column, row

    while heap:
        estimate, guess, _tie, state = pop(heap)
        spent = cost[state]
        if estimate - guess > spent:
            continue
        at, through_via = state >> 1, state & 1
        if at in held and (not through_via or at in with_metal):
            path = []
            while state is not None:
                path.append(node_of(state >> 1))
                state = parent[state]
            return path[::-1], node_of(at)
        if nearest[0] is None or guess < nearest[0]:
            nearest = (guess, node_of(at))

        layer, column, row = node_of(at)
        step = steps[layer]
        if ALONG_X[layer]:
            moves = [(layer, column - 1, row, step, 0), (layer, column + 1, row, step, 0)]
        else:
            moves = [(layer, column, row - 1, step, 0), (layer, column, row + 1, step, 0)]
        if not through_via:
            moves += [(layer - 1, column, row, via_cost, 1), (layer + 1, column, row, via_cost, 1)]

        for to_layer, to_column, to_row, price, via in moves:
            if not 0 <= to_layer < layers or not free(to_layer, to_column, to_row):
                continue
            if wide and not (free(to_layer, to_column, to_row + 1) if ALONG_X[to_layer]
                             else free(to_layer, to_column + 1, to_row)):
                continue
            to = (to_layer * rows + to_row) * columns + to_column
            next_state = 2 * to + via
            total = spent + price
            passed = near[to]
            if passed != FREE and passed != number:
                total += toll
            if total < cost.get(next_state, total + 1):
                cost[next_state] = total
                parent[next_state] = state
                ahead = (max(low_x - to_column, 0, to_column - high_x) * across
                         + max(low_y - to_row, 0, to_row - high_y) * up)
                push(heap, (total + ahead, ahead, next(counter), next_state))

    return None, nearest[1]
