"""Reads the built GDS and holds the members of every matched group to one centroid, within a tenth of the unit pitch."""

import dataclasses
import itertools
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from aalvane.checks.gds import GdsError, read_one_top  # noqa: E402
from aalvane.devices import DeviceListError, flatten, matched_groups, read_source  # noqa: E402
from aalvane.layout.rules import CAPACITORS, DEVICE_PROPERTY, PCELLS  # noqa: E402

SHARE = 0.1
KIT_CELLS = set(PCELLS.values()) | set(CAPACITORS.values())

# Centres lie on a half-nanometre grid, so a picometre of slack only absorbs float rounding
# and lets an offset of exactly a tenth of the pitch pass.
SLACK = 1e-6


class CentroidError(ValueError):
    pass


@dataclasses.dataclass
class Verdict:
    cell: str
    group: str
    pair: tuple      # the two members farthest apart
    offset: tuple    # x and y, in um
    pitch: float

    @property
    def limit(self):
        return SHARE * self.pitch

    @property
    def passed(self):
        return max(self.offset) <= self.limit + SLACK

    @property
    def line(self):
        return (f"{'pass' if self.passed else 'FAIL'} {self.cell} {self.group}: offset x {self.offset[0]:.3f} um, "
                f"y {self.offset[1]:.3f} um between {self.pair[0]} and {self.pair[1]}, pitch {self.pitch:.3f} um, "
                f"limit {self.limit:.3f} um")


# arithmetic

def centroid(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def least_distance(points):
    return min(math.dist(first, second) for first, second in itertools.combinations(points, 2))


def judge(cell, group, placed):
    """The verdict on a group from {member: [unit centre (x, y) in um]}, two members or more, each placed."""
    centres = {member: centroid(points) for member, points in placed.items()}

    def offset(pair):
        first, second = centres[pair[0]], centres[pair[1]]
        return abs(first[0] - second[0]), abs(first[1] - second[1])

    worst = max(itertools.combinations(centres, 2), key=lambda pair: max(offset(pair)))
    pitch = least_distance([point for points in placed.values() for point in points])
    return Verdict(cell, group, worst, offset(worst), pitch)


def check_cell(cell, devices, groups, units, bare):
    """(verdicts, problems) of one cell, from its flat devices, its matched groups, the units found in
    its GDS as (device name, x, y) and the kit devices that carry no name."""
    problems = [f"cell {cell}: {text} carries no device name" for text in bare]
    names = {device["name"] for device in devices}
    for name in dict.fromkeys(name for name, _x, _y in units if name not in names):
        problems.append(f"cell {cell}: a unit is named {name}, which is not a device of the cell")

    verdicts = []
    for group in groups:
        where = f"cell {cell}, group {group}"
        members = [device["name"] for device in devices if device["group"] == group]
        placed = {member: [(x, y) for name, x, y in units if name == member] for member in members}
        missing = [member for member in members if not placed[member]]
        if len(members) < 2:
            problems.append(f"{where}: {' '.join(members) or 'no device'} is its only member, so there is nothing to match")
        elif len(missing) == len(members):
            problems.append(f"{where}: no member is in {cell}.gds")
        elif missing:
            problems += [f"{where}, device {member}: no unit in {cell}.gds" for member in missing]
        else:
            verdicts.append(judge(cell, group, placed))

        # every finger or unit of the members and of their dummies drawn once
        for device in devices:
            if device["group"] in (group, f"{group}_dummy"):
                expected = device["multiplier"] * (device["fingers"] if device["kind"] in PCELLS else 1)
                found = sum(1 for name, _x, _y in units if name == device["name"])
                if found and found != expected:
                    problems.append(f"{where}, device {device['name']}: {found} units in {cell}.gds, "
                                    f"the device list has {expected}")
                elif not found and device["group"] != group:
                    problems.append(f"{where}, device {device['name']}: no unit in {cell}.gds")
    return verdicts, problems


# GDS

def read_units(path):
    """(units as (device name, x, y) with the centre in um, kit devices without a name) of the GDS top cell.

    A unit is an instance carrying the device name whose cell holds no deeper named instance, because
    the wrapper cells around a device carry the name too.
    """
    import klayout.db as db

    try:
        layout = read_one_top(path)
    except GdsError as error:
        raise CentroidError(str(error)) from None
    tops = layout.top_cells()

    # cells holding a named instance at any depth
    holds = {}
    for index in layout.each_cell_bottom_up():
        holds[index] = any(instance.property(DEVICE_PROPERTY) is not None or holds[instance.cell_index]
                           for instance in layout.cell(index).each_inst())

    units, bare = [], []
    walker = db.RecursiveInstanceIterator(layout, tops[0])
    while not walker.at_end():
        name = walker.current_inst_element().inst().property(DEVICE_PROPERTY)
        cell = walker.inst_cell()
        centre = (walker.dtrans() * walker.inst_dtrans() * cell.dbbox()).center()
        if name is not None and not holds[cell.cell_index()]:
            units.append((str(name), centre.x, centre.y))
        elif name is None and cell.name.split("$")[0] in KIT_CELLS:
            bare.append(f"{cell.name} at ({centre.x:.3f}, {centre.y:.3f}) um")
        walker.next()
    return units, bare


# the check of one variant

def check(source, folder):
    """(verdicts, problems) of every cell of the device list that has matched groups."""
    try:
        data = read_source(source)
    except DeviceListError as error:
        return [], [str(error)]

    verdicts, problems = [], []
    for cell in data["cells"]:
        groups = matched_groups(data, cell)
        if not groups:
            continue
        try:
            units, bare = read_units(os.path.join(folder, f"{cell}.gds"))
        except CentroidError as error:
            problems.append(f"cell {cell}: {error}")
            continue
        found, trouble = check_cell(cell, flatten(data, cell), groups, units, bare)
        verdicts += found
        problems += trouble
    if not verdicts and not problems:
        problems.append(f"{source}: no cell has a matched group, so there is nothing to check")
    return verdicts, problems


def main(source, folder):
    if not source or not folder:
        print("aalvane.centroid: give -rd devices=build/VARIANT/devices.json -rd gds=build/VARIANT/gds", file=sys.stderr)
        return 2

    verdicts, problems = check(source, folder)
    for verdict in verdicts:
        print(verdict.line)
    for problem in problems:
        print(f"FAIL {problem}")

    failed = [verdict for verdict in verdicts if not verdict.passed]
    if failed or problems:
        print(f"CENTROID FAIL: {len(failed)} of {len(verdicts)} groups off centre, {len(problems)} other problems")
        return 1
    print(f"CENTROID PASS: {len(verdicts)} group{'s' * (len(verdicts) != 1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(globals().get("devices"), globals().get("gds")))
