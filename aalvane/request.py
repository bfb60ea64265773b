"""The YAML range request that a front end is sized for."""

import argparse
import dataclasses
import os
import re
import sys

import yaml

from aalvane import laws
from aalvane.files import read_text
from aalvane.units import SPICE_NUMBER, UnitError, readable, si_value

FIELDS = ("name", "least_current", "greatest_current", "count_window", "supply", "count_rate_ceiling", "input_load")

UNITS = {
    "least_current": "A",
    "greatest_current": "A",
    "count_window": "s",
    "supply": "V",
    "count_rate_ceiling": "Hz",
    "input_load": "F",
}

# field ranges, both ends taken
RANGES = {
    "least_current": (1e-16, 1e-6,
                      "from a tenth of a femtoampere, well under the summing node's own leakage, "
                      "to the top of the specification's linear range"),
    "greatest_current": (1e-16, 1e-5,
                         "up to ten times the specification's linear range, past the paper's 2.6 µA ceiling"),
    "count_window": (1e-3, 1e4,
                     "from a millisecond, where reset and settling start to eat the window, "
                     "to under three hours, past which offset and leakage drift"),
    "count_rate_ceiling": (1e5, 2e7,
                           "an event takes tens of nanoseconds, and below 100 kHz counting 1 µA needs "
                           "a Qref above 10 pC"),
    "input_load": (0.0, 10e-9,
                   "the rate bench waits 10·τload per current, about 50 µs for every nanofarad"),
}

SUPPLY = 3.3
SUPPLY_TOLERANCE = 1e-3

# float slack on the edges that are computed rather than read
SLACK = 1e-9

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class RequestError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Request:
    name: str
    least_current: float
    greatest_current: float
    count_window: float
    supply: float
    count_rate_ceiling: float
    input_load: float


class Loader(yaml.SafeLoader):
    pass


def unique_mapping(loader, node, deep=False):
    # PyYAML keeps the last of two equal keys without a word, which would hide a pasted line
    mapping = yaml.SafeLoader.construct_mapping(loader, node, deep)
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"field {key} is given twice", key_node.start_mark)
        seen.add(key)
    return mapping


Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, unique_mapping)


def said(field, raw, value=None):
    text = f"{field} = {raw}"
    if value is not None:
        text += f" ({readable(value, UNITS[field])})"
    return text


def figure(field, raw):
    try:
        return si_value(raw, field)
    except UnitError:
        pass
    numeric = isinstance(raw, float) or (isinstance(raw, str) and SPICE_NUMBER.match(raw))
    problem = "is not a finite number" if numeric else "is not a number"
    raise RequestError(f"{said(field, raw)} {problem}")


def load(text):
    try:
        data = yaml.load(text, Loader=Loader)
    except yaml.MarkedYAMLError as error:
        mark = error.problem_mark
        where = f" at line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        raise RequestError(f"garbled YAML{where}: {error.problem or error.context}") from None
    except yaml.YAMLError as error:
        raise RequestError(f"garbled YAML: {' '.join(str(error).split())}") from None
    if not isinstance(data, dict):
        kind = "empty" if data is None else f"a {type(data).__name__}"
        raise RequestError(f"must be a mapping of the fields {', '.join(FIELDS)}, but it is {kind}")
    return data


def check(data):
    """Checks the fields of a loaded request and returns it in SI units."""
    unknown = [key for key in data if key not in FIELDS]
    if unknown:
        raise RequestError(f"unknown field {unknown[0]} = {data[unknown[0]]}, the fields are {', '.join(FIELDS)}")
    missing = [field for field in FIELDS if field not in data]
    if missing:
        raise RequestError(f"field {missing[0]} is missing")

    name = data["name"]
    if not isinstance(name, str) or not NAME.match(name):
        raise RequestError(f"{said('name', name)} must be an identifier "
                           "(a letter, then letters, digits or underscores), because it names the build folder")

    values = {field: figure(field, data[field]) for field in FIELDS[1:]}

    supply = values["supply"]
    if abs(supply - SUPPLY) > SUPPLY_TOLERANCE + SLACK:
        raise RequestError(f"{said('supply', data['supply'], supply)} must be {SUPPLY} V within "
                           f"{SUPPLY_TOLERANCE * 1e3:g} mV, the supply of the 3.3 V devices")

    for field, (low, high, reason) in RANGES.items():
        if not low <= values[field] <= high:
            raise RequestError(f"{said(field, data[field], values[field])} is outside "
                               f"{readable(low, UNITS[field])} to {readable(high, UNITS[field])}: {reason}")

    least, greatest = values["least_current"], values["greatest_current"]
    if greatest < least:
        raise RequestError(f"{said('greatest_current', data['greatest_current'], greatest)} is below "
                           f"{said('least_current', data['least_current'], least)}")

    window, ceiling = values["count_window"], values["count_rate_ceiling"]
    try:
        qref = laws.qref_rule(least, window, ceiling)
    except laws.LawError as error:
        least_text, window_text, ceiling_text = (
            said(field, data[field], values[field]) for field in ("least_current", "count_window", "count_rate_ceiling"))
        raise RequestError(f"{least_text}, {window_text} and {ceiling_text} leave no Qref that serves the range. "
                           f"{error}") from None

    reach = qref * ceiling
    if greatest > reach * (1 + SLACK):
        raise RequestError(f"{said('greatest_current', data['greatest_current'], greatest)} is above "
                           f"Qref·count_rate_ceiling = {readable(reach, 'A')}, the most the counter reaches "
                           f"with Qref = least_current·count_window = {readable(qref, 'C')}")

    return Request(name=name, **values)


def read_request(path):
    """Reads a range request file and returns it checked, in SI units."""
    path = os.fspath(path)
    text = read_text(path, RequestError)
    try:
        return check(load(text))
    except RequestError as error:
        raise RequestError(f"{path}: {error}") from None


def summary(request):
    qref = laws.qref_rule(request.least_current, request.count_window, request.count_rate_ceiling)
    return (f"{request.name}: {readable(request.least_current, 'A')} to "
            f"{readable(request.greatest_current, 'A')}, "
            f"count window {readable(request.count_window, 's')}, "
            f"supply {readable(request.supply, 'V')}, "
            f"count-rate ceiling {readable(request.count_rate_ceiling, 'Hz')}, "
            f"input load {readable(request.input_load, 'F')}, "
            f"Qref {readable(qref, 'C')}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a range request and print it in one line.")
    parser.add_argument("request")
    args = parser.parse_args(argv)
    try:
        request = read_request(args.request)
    except RequestError as error:
        print(f"aalvane.request: {error}", file=sys.stderr)
        return 2
    print(summary(request))
    return 0


if __name__ == "__main__":
    sys.exit(main())
