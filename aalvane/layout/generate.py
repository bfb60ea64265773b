import os
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from aalvane.devices import DeviceListError, flatten, matched_groups, quiet_nets, read_source  # noqa: E402
from aalvane.layout.cells import draw_cell  # noqa: E402
from aalvane.layout.pad import draw_bus_cell, uses_bus_cell  # noqa: E402
from aalvane.layout.parts import DrawError  # noqa: E402
from aalvane.layout.rules import DBU, TECHNOLOGY  # noqa: E402


def write_gds(layout, top, path):
    """Writes to a temporary file beside the target and moves it into place when complete."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    handle, temporary = tempfile.mkstemp(dir=os.path.dirname(path), suffix=".gds.tmp")
    os.close(handle)
    try:
        layout.write(temporary, options)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)


def main(source, folder):
    if not source or not folder:
        print("aalvane.layout: give -rd devices=build/VARIANT/devices.json -rd out=build/VARIANT/gds", file=sys.stderr)
        return 2

    # every cell drawn before any is written
    try:
        data = read_source(source)
        drawn = {}
        for name, body in data["cells"].items():
            layout = db.Layout()
            layout.dbu = DBU
            layout.technology_name = TECHNOLOGY
            devices = flatten(data, name)
            if uses_bus_cell(devices):
                drawn[name] = (layout, *draw_bus_cell(layout, name, body["ports"], devices, matched_groups(data, name)))
            else:
                drawn[name] = (layout, *draw_cell(layout, name, body["ports"], devices, matched_groups(data, name),
                                                  quiet_nets(data, name)))
    except (DeviceListError, DrawError) as error:
        print(f"aalvane.layout: {error}", file=sys.stderr)
        return 1

    os.makedirs(folder, exist_ok=True)
    for name, (layout, top, lines) in drawn.items():
        write_gds(layout, top, os.path.join(folder, f"{name}.gds"))
        extent = top.dbbox()
        print(f"{name}: {extent.width():.2f} um wide, {extent.height():.2f} um high, {extent.width() * extent.height():.1f} um2")
        for line in lines:
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(globals().get("devices"), globals().get("out")))
