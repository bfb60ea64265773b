# Run by klayout -zz -r: writes small GDS files from a JSON map of {path: {cell: {"box", "instances"}}}.
import json

import klayout.db as db


def draw(cells, path):
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(1, 0)
    made = {name: layout.create_cell(name) for name in cells}

    # an instance is {"cell", "at": [x, y]} in um, with "device" for property 1 and "columns", "step" for a row array
    for name, body in cells.items():
        if "box" in body:
            made[name].shapes(layer).insert(db.DBox(*body["box"]))
        for placed in body.get("instances", []):
            index = made[placed["cell"]].cell_index()
            move = db.DTrans(db.DVector(*placed["at"]))
            if "columns" in placed:
                array = db.DCellInstArray(index, move, db.DVector(placed["step"], 0), db.DVector(0, 0), placed["columns"], 1)
            else:
                array = db.DCellInstArray(index, move)
            instance = made[name].insert(array)
            if "device" in placed:
                instance.set_property(1, placed["device"])
    layout.write(path)


with open(spec) as handle:
    for path, cells in json.load(handle).items():
        draw(cells, path)
