"""SPICE netlists of the cells, written from the sized device list."""

import argparse
import os
import sys
import tempfile

from aalvane.devices import DeviceListError, cmim_capacitance, flatten, read_source
from aalvane.units import si_value


# reading an extracted netlist

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def capacitance_between(text, first, second):
    """(cap_cmim units at cap_typ, wiring capacitors, number of units) between two nets of a flat netlist."""
    pair = {first.lower(), second.lower()}
    mim = 0.0
    units = 0
    for line in logical_lines(text):
        words = line.split()
        if len(words) < 4 or {words[1].lower(), words[2].lower()} != pair:
            continue
        if words[0][0] in "xX" and words[3].lower() == "cap_cmim":
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "l" not in size or "w" not in size:
                raise DeviceListError(f"'{line}': a cap_cmim without w and l")
            mim += cmim_capacitance(si_value(size["w"], line, DeviceListError), si_value(size["l"], line, DeviceListError))
            units += 1
    return mim, wiring_of(text, first).get(second.lower(), 0.0), units


def wiring_of(text, net):
    """{other net: wiring capacitance in F} of one net of an extracted netlist, from its capacitors alone."""
    name = net.lower()
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0][0] not in "cC" or len(words) < 4:
            continue
        ends = [words[1].lower(), words[2].lower()]
        if name not in ends or ends[0] == ends[1]:
            continue
        other = ends[1] if ends[0] == name else ends[0]
        found[other] = found.get(other, 0.0) + si_value(words[3], line, DeviceListError)
    return found


# parallel devices

MERGED_KINDS = ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim")
JUNCTIONS = {"ad", "as", "pd", "ps"}


def merge_parallel(text, drop_idle=False):
    """The netlist with every set of identical devices in parallel written once, their multipliers added.

    The extractor writes each finger and each capacitor unit as a device of its own. A MOSFET may have
    its drain and source swapped within a set when its areas and perimeters swap with them. With
    drop_idle, a device whose terminals all lie on one net (a dummy) is left out: no voltage lies
    across any of its junctions, gate or plates, so it carries no current and stores no charge.
    """
    lines, sets = [], {}
    cell = None
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower() if len(words) > 1 else ""
        if not words or words[0][0] not in "xX":
            lines.append(line)
            continue

        nets = [word for word in words[1:] if "=" not in word]
        kind = nets.pop().lower() if nets else ""
        if kind not in MERGED_KINDS:
            lines.append(line)
            continue
        sizes = {}
        for word in words[1 + len(nets) + 1:]:
            name, equals, value = word.partition("=")
            if not equals or not name or not value:
                raise DeviceListError(f"'{line}': '{word}' is not a parameter")
            sizes[name.lower()] = value
        multiplier = si_value(sizes.pop("m", "1"), line, DeviceListError)
        if not multiplier > 0:
            raise DeviceListError(f"'{line}': the multiplier must be positive")

        if kind == "cap_cmim":
            if len(nets) != 2:
                raise DeviceListError(f"'{line}': a cap_cmim has two terminals")
            ends = tuple(net.lower() for net in nets)
        else:
            if len(nets) != 4:
                raise DeviceListError(f"'{line}': a {kind} has four terminals")
            drain, source = nets[0], nets[2]
            ends = frozenset([(drain.lower(), sizes.get("ad"), sizes.get("pd")),
                              (source.lower(), sizes.get("as"), sizes.get("ps"))])
            ends = (nets[1].lower(), nets[3].lower(), ends)
        if drop_idle and len({net.lower() for net in nets}) == 1:
            continue
        shape = tuple(sorted((name, value.lower()) for name, value in sizes.items() if name not in JUNCTIONS))
        key = (cell, kind, ends, shape)
        if key in sets:
            sets[key][1] += multiplier
        else:
            sets[key] = [words[0], multiplier, nets, kind, sizes]
            lines.append(key)

    merged = []
    for line in lines:
        if isinstance(line, str):
            merged.append(line)
            continue
        name, multiplier, nets, kind, sizes = sets[line]
        merged.append(" ".join([name, *nets, kind, *(f"{key}={value}" for key, value in sizes.items()), f"m={multiplier:.12g}"]))
    return "\n".join(merged) + "\n"


def merged_copy(netlist, header, folder):
    """The extracted netlist of a bench with its fingers and capacitor units merged and its dummies left
    out, written into the run's folder as cells_merged.spice; returns its path.

    A merged set shares one mismatch draw, so a header with mismatch models is refused.
    """
    try:
        with open(header) as handle:
            if "mismatch" in handle.read().lower():
                raise DeviceListError(f"{header} loads mismatch models, and merged fingers would share one draw")
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise DeviceListError(f"can't read {error.filename}") from None
    try:
        text = merge_parallel(text, drop_idle=True)
    except DeviceListError as error:
        raise DeviceListError(f"{netlist}: {error}") from None
    path = os.path.join(os.path.abspath(folder), "cells_merged.spice")
    with open(path, "w") as out:
        out.write(text)
    return path


# writing

def number(value):
    return f"{value:.6g}"


def device_line(device):
    pins = " ".join(device["terminals"].values())
    kind = device["kind"]
    if kind.startswith("sg13_hv"):
        sizes = f"w={number(device['w'])} l={number(device['l'])} ng={device['fingers']} m={device['multiplier']}"
    elif kind in ("cap_cmim", "dpantenna"):
        sizes = f"w={number(device['w'])} l={number(device['l'])} m={device['multiplier']}"
    else:
        sizes = f"w={number(device['w'])} l={number(device['l'])} b=0 m={device['multiplier']}"
    return f"X{device['name']} {pins} {kind} {sizes}"


def subcircuit(name, cell, source):
    lines = [f"* {name}, written by aalvane.netlist from {source}", ""]
    lines.append(f".subckt {name} {' '.join(cell['ports'])}")
    lines += [device_line(device) for device in cell["devices"]]
    lines += [f"X{instance['name']} {' '.join(instance['nets'].values())} {instance['cell']}" for instance in cell.get("instances", [])]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def gate_area(devices):
    """Total drawn gate area in m2, over fingers and multipliers."""
    return sum(d["w"] * d["l"] * d["multiplier"] for d in devices if d["kind"].startswith("sg13_hv"))


def write(devices_path, folder):
    data = read_source(devices_path)
    os.makedirs(folder, exist_ok=True)
    staging = tempfile.mkdtemp(dir=folder, prefix=".staging")
    written = []
    for name, cell in data["cells"].items():
        with open(os.path.join(staging, f"{name}.spice"), "w") as out:
            out.write(subcircuit(name, cell, devices_path))
        written.append(name)
    for name in written:
        os.replace(os.path.join(staging, f"{name}.spice"), os.path.join(folder, f"{name}.spice"))
    os.rmdir(staging)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one SPICE subcircuit file per cell of a device list.")
    parser.add_argument("devices")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        data = write(args.devices, args.folder)
    except DeviceListError as error:
        print(f"aalvane.netlist: {error}", file=sys.stderr)
        return 1
    for name in data["cells"]:
        devices = flatten(data, name)
        print(f"{name}: {len(devices)} devices, gate area {gate_area(devices) * 1e12:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
