# Run by klayout -zz -r: writes small flat GDS files from a JSON map of {path: {"boxes", "texts"}}.
import json

import klayout.db as db


def draw(body, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    # a box is [layer, datatype, left, bottom, right, top] and a text [layer, datatype, string, x, y], in um
    for layer, datatype, *corners in body.get("boxes", []):
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
    for layer, datatype, string, x, y in body.get("texts", []):
        top.shapes(layout.layer(layer, datatype)).insert(db.DText(string, db.DTrans(db.DVector(x, y))))
    layout.write(path)


with open(spec) as handle:
    for path, body in json.load(handle).items():
        draw(body, path)
