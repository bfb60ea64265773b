"""The sized device list that the netlist writer and the layout generator both read."""

import argparse
import json
import re
import sys

import yaml

from aalvane.files import read_text, write_text
from aalvane.units import si_value

KINDS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("plus", "minus"),
    "rppd": ("plus", "minus", "bulk"),
    "dpantenna": ("anode", "cathode"),
}

# kit ranges of the drawn devices, in metres
LIMITS = {
    "sg13_hv_nmos": {"w": (0.30e-6, None), "l": (0.45e-6, 10e-6)},
    "sg13_hv_pmos": {"w": (0.30e-6, None), "l": (0.40e-6, 10e-6)},
    "cap_cmim": {"w": (1.14e-6, None), "l": (1.14e-6, None)},
    "rppd": {"w": (0.50e-6, None), "l": (0.50e-6, None)},
    "dpantenna": {"w": (0.48e-6, None), "l": (0.48e-6, None)},
}

KIT = "ihp-sg13g2"

FIELDS = ("name", "kind", "terminals", "w", "l", "fingers", "multiplier", "group")
INSTANCE_FIELDS = ("name", "cell", "nets")

NET = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

# the kit's cmim_core at cap_typ: area and perimeter capacitance
CAP_AREA = 1.5e-3
CAP_PERIMETER = 40e-12


class DeviceListError(ValueError):
    pass


def cmim_capacitance(width, length):
    """CJ·w·l + CJSW·2(w + l) of one cap_cmim unit at cap_typ."""
    return CAP_AREA * width * length + CAP_PERIMETER * 2 * (width + length)


def whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DeviceListError(f"{where}: must be a whole number of at least 1, not {value!r}")
    return value


def check_entry(cell, what, entry, fields):
    """The entry's place for messages, once it is a mapping with exactly these fields and a good name."""
    label = entry.get("name") if isinstance(entry, dict) else None
    where = f"cell {cell}, {what} {label or '?'}"
    if not isinstance(entry, dict):
        raise DeviceListError(f"{where}: an entry must be a mapping, not {entry!r}")

    for field in fields:
        if field not in entry:
            raise DeviceListError(f"{where}: field '{field}' is missing")
    unknown = sorted(set(entry) - set(fields))
    if unknown:
        raise DeviceListError(f"{where}: unknown field '{unknown[0]}'")

    name = entry["name"]
    if not isinstance(name, str) or not NET.match(name):
        raise DeviceListError(f"{where}: field 'name' must be an identifier, not {name!r}")
    return where


def check_device(cell, entry):
    where = check_entry(cell, "device", entry, FIELDS)
    name = entry["name"]

    kind = entry["kind"]
    if kind not in KINDS:
        raise DeviceListError(f"{where}: field 'kind' names an unknown device kind {kind!r}; known: {', '.join(KINDS)}")

    terminals = entry["terminals"]
    if not isinstance(terminals, dict) or set(terminals) != set(KINDS[kind]):
        raise DeviceListError(f"{where}: field 'terminals' must name exactly {', '.join(KINDS[kind])} for {kind}")
    for pin, net in terminals.items():
        if not isinstance(net, str) or not NET.match(net):
            raise DeviceListError(f"{where}: field 'terminals' gives terminal {pin} a bad net name {net!r}")

    device = {"name": name, "kind": kind, "terminals": {pin: terminals[pin] for pin in KINDS[kind]}}
    for field in ("w", "l"):
        value = si_value(entry[field], f"{where}: field '{field}'", DeviceListError)
        low, high = LIMITS[kind][field]
        if value <= 0:
            raise DeviceListError(f"{where}: field '{field}' must be positive, not {entry[field]!r}")
        if value < low * (1 - 1e-9) or (high is not None and value > high * (1 + 1e-9)):
            raise DeviceListError(f"{where}: field '{field}' = {value:g} m is outside the kit's range for {kind}")
        device[field] = value
    device["fingers"] = whole(entry["fingers"], f"{where}: field 'fingers'")
    device["multiplier"] = whole(entry["multiplier"], f"{where}: field 'multiplier'")
    if kind.startswith("sg13_hv") and device["w"] / device["fingers"] < LIMITS[kind]["w"][0] * (1 - 1e-9):
        raise DeviceListError(f"{where}: field 'fingers' leaves a finger narrower than the kit's {LIMITS[kind]['w'][0]:g} m")

    group = entry["group"]
    if not isinstance(group, str) or not NET.match(group):
        raise DeviceListError(f"{where}: field 'group' must be an identifier, not {group!r}")
    device["group"] = group
    return device


def check_instance(cell, entry, known):
    where = check_entry(cell, "instance", entry, INSTANCE_FIELDS)
    name = entry["name"]

    # a cell is used only after it is defined, which also rules out loops
    child = entry["cell"]
    if child not in known:
        raise DeviceListError(f"{where}: field 'cell' names {child!r}, which is not defined above it")

    nets = entry["nets"]
    ports = known[child]["ports"]
    if not isinstance(nets, dict) or set(nets) != set(ports):
        raise DeviceListError(f"{where}: field 'nets' must name exactly the ports {', '.join(ports)} of {child}")
    for port, net in nets.items():
        if not isinstance(net, str) or not NET.match(net):
            raise DeviceListError(f"{where}: field 'nets' gives port {port} a bad net name {net!r}")
    return {"name": name, "cell": child, "nets": {port: nets[port] for port in ports}}


def check_cell(cell, body, known):
    if not isinstance(body, dict):
        raise DeviceListError(f"cell {cell}: must be a mapping with ports and devices")
    for field in ("ports", "devices"):
        if field not in body:
            raise DeviceListError(f"cell {cell}: field '{field}' is missing")
    unknown = sorted(set(body) - {"ports", "devices", "instances", "matched", "quiet"})
    if unknown:
        raise DeviceListError(f"cell {cell}: unknown field '{unknown[0]}'")
    ports = body["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and NET.match(p) for p in ports):
        raise DeviceListError(f"cell {cell}: field 'ports' must be a list of net names")
    if len(set(ports)) != len(ports):
        raise DeviceListError(f"cell {cell}: field 'ports' names a port twice")
    if not isinstance(body["devices"], list) or not body["devices"]:
        raise DeviceListError(f"cell {cell}: field 'devices' must be a non-empty list")
    instances = body.get("instances", [])
    if not isinstance(instances, list):
        raise DeviceListError(f"cell {cell}: field 'instances' must be a list")

    devices = [check_device(cell, entry) for entry in body["devices"]]
    placed = [check_instance(cell, entry, known) for entry in instances]
    names = [d["name"] for d in devices] + [i["name"] for i in placed]
    for name in names:
        if names.count(name) > 1:
            raise DeviceListError(f"cell {cell}, device {name}: the name is used twice")

    # every pin that a net reaches, devices and instances alike
    pins = [(d["name"], net) for d in devices for net in d["terminals"].values()]
    pins += [(i["name"], net) for i in placed for net in i["nets"].values()]
    used = {net for _owner, net in pins}
    for port in ports:
        if port not in used:
            raise DeviceListError(f"cell {cell}: port {port} reaches no device")
    for net in sorted(used - set(ports)):
        owners = [owner for owner, pin_net in pins if pin_net == net]
        if len(owners) < 2:
            raise DeviceListError(f"cell {cell}, device {owners[0]}: net {net} reaches only one terminal")
    result = {"ports": list(ports), "devices": devices}
    if placed:
        result["instances"] = placed
    # groups that must share a centroid, and nets that the router keeps apart
    if "matched" in body:
        groups = {device["group"] for device in devices}
        result["matched"] = check_names(cell, "matched", body["matched"], groups, "group", "which no device of the cell is in")
    if "quiet" in body:
        result["quiet"] = check_names(cell, "quiet", body["quiet"], used, "net", "which no device of the cell reaches")
    return result


def check_names(cell, field, names, known, noun, absence):
    """A field that lists names: each given once, each one of those known."""
    if not isinstance(names, list) or not all(isinstance(name, str) and NET.match(name) for name in names):
        raise DeviceListError(f"cell {cell}: field '{field}' must be a list of {noun} names")
    for name in names:
        if names.count(name) > 1:
            raise DeviceListError(f"cell {cell}: field '{field}' names {noun} {name} twice")
        if name not in known:
            raise DeviceListError(f"cell {cell}: field '{field}' names {noun} {name}, {absence}")
    return list(names)


def flatten(data, cell, prefix="", nets=None):
    """The devices of a cell with every instance expanded, named as extraction names them (x1/n is x1_n).
    Names and groups both take the instance's prefix, so the reset switch's series group is Xreset_series."""
    body = data["cells"][cell]
    nets = nets or {}

    def outer(net):
        return nets.get(net, f"{prefix}{net}")

    devices = []
    for device in body["devices"]:
        copy = dict(device, name=f"{prefix}{device['name']}", group=f"{prefix}{device['group']}")
        copy["terminals"] = {pin: outer(net) for pin, net in device["terminals"].items()}
        devices.append(copy)
    for instance in body.get("instances", []):
        inner = {port: outer(net) for port, net in instance["nets"].items()}
        devices += flatten(data, instance["cell"], f"{prefix}X{instance['name']}_", inner)
    return devices


def quiet_nets(data, cell, prefix="", nets=None):
    """The quiet nets of a cell and of every instance in it, named as flatten names them, each once."""
    body = data["cells"][cell]
    nets = nets or {}
    found = [nets.get(net, f"{prefix}{net}") for net in body.get("quiet", [])]
    for instance in body.get("instances", []):
        inner = {port: nets.get(net, f"{prefix}{net}") for port, net in instance["nets"].items()}
        found += quiet_nets(data, instance["cell"], f"{prefix}X{instance['name']}_", inner)
    return list(dict.fromkeys(found))


def matched_groups(data, cell, prefix=""):
    """The matched groups of a cell and of every instance in it, flattened as flatten names them, in order."""
    body = data["cells"][cell]
    groups = [f"{prefix}{group}" for group in body.get("matched", [])]
    for instance in body.get("instances", []):
        groups += matched_groups(data, instance["cell"], f"{prefix}X{instance['name']}_")
    return groups


def read_source(path):
    """Reads a YAML or JSON device list and returns it checked, in SI units."""
    text = read_text(path, DeviceListError)
    try:
        data = json.loads(text) if path.endswith(".json") else yaml.safe_load(text)
    except (json.JSONDecodeError, yaml.YAMLError) as error:
        raise DeviceListError(f"{path}: garbled: {error}".splitlines()[0]) from None
    return check(data, path)


def check(data, path="device list"):
    if not isinstance(data, dict):
        raise DeviceListError(f"{path}: must be a mapping with kit and cells")
    if "kit" not in data:
        raise DeviceListError(f"{path}: field 'kit' is missing")
    if data["kit"] != KIT:
        raise DeviceListError(f"{path}: field 'kit' names {data['kit']!r}, but only {KIT} is served")
    if not isinstance(data.get("cells"), dict) or not data["cells"]:
        raise DeviceListError(f"{path}: field 'cells' is missing or empty")
    cells = {}
    for name, body in data["cells"].items():
        cells[name] = check_cell(name, body, cells)
    result = {"kit": KIT, "cells": cells}
    for key in ("variant", "source"):
        if key in data:
            result[key] = data[key]
    return result


def write_json(data, path):
    write_text(path, json.dumps(data, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a device list source and write build/VARIANT/devices.json.")
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--variant", required=True)
    args = parser.parse_args(argv)
    try:
        data = read_source(args.source)
    except DeviceListError as error:
        print(f"aalvane.devices: {error}", file=sys.stderr)
        return 1
    write_json({**data, "variant": args.variant, "source": args.source}, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
