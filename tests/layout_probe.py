# Run by klayout -zz -r: lists the device names stored on kit devices, the labels of the top cell and the MIM area.
import json

import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

# one entry per placed kit device, however deep
devices = []
walker = db.RecursiveInstanceIterator(layout, top)
while not walker.at_end():
    instance = walker.current_inst_element().inst()
    if layout.cell(instance.cell_index).name.split("$")[0] in ("nmosHV", "pmosHV", "cmim", "dpantenna", "rppd"):
        devices.append(instance.property(1))
    walker.next()

labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels.append([shape.text_string, info.layer, info.datatype])

mim = db.Region(top.begin_shapes_rec(layout.layer(36, 0))).merged()

with open(out, "w") as handle:
    json.dump({"top": top.name, "devices": sorted(devices), "labels": labels, "mim_um2": mim.area() * layout.dbu ** 2}, handle)
