import os
import struct
import sys
import tempfile
import zlib

import klayout.db as db
import klayout.lay as lay

LONG_SIDE = 1600
MARGIN = 0.04
BACKGROUND = "#ffffff"
NET_TEXT = (30, 25)


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def add_text(path, key, value):
    """Puts a tEXt chunk right after IHDR, replacing any chunk of the same key."""
    with open(path, "rb") as handle:
        data = handle.read()
    signature = b"\x89PNG\r\n\x1a\n"
    if not data.startswith(signature):
        raise ValueError(f"{path} is not a PNG")

    chunks = []
    position = len(signature)
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        chunks.append((kind, body))
        position += 12 + length

    keyword = key.encode("latin-1")
    chunks = [(kind, body) for kind, body in chunks
              if not (kind in (b"tEXt", b"zTXt", b"iTXt") and body.split(b"\0", 1)[0] == keyword)]
    chunks.insert(1, (b"tEXt", keyword + b"\0" + value.encode("latin-1")))

    with open(path, "wb") as handle:
        handle.write(signature)
        for kind, body in chunks:
            handle.write(struct.pack(">I", len(body)) + kind + body)
            handle.write(struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF))


def main(source, target):
    if not source or not target:
        print("aalvane.layout.picture: give -rd gds=build/VARIANT/gds/integrator.gds -rd out=doc/integrator_VARIANT.png", file=sys.stderr)
        return 2
    if not os.path.isfile(source):
        print(f"aalvane.layout.picture: {source} does not exist", file=sys.stderr)
        return 1

    # the layout must read and hold something to draw
    view = lay.LayoutView()
    try:
        view.load_layout(source, False)
    except RuntimeError as error:
        print(f"aalvane.layout.picture: cannot read {source}: {error}", file=sys.stderr)
        return 1
    cellview = view.active_cellview()
    if not cellview.is_valid() or cellview.cell is None or cellview.cell.dbbox().empty():
        print(f"aalvane.layout.picture: {source} has no drawn top cell", file=sys.stderr)
        return 1
    extent = cellview.cell.dbbox()

    # picture frame with a margin around the cell
    border = MARGIN * max(extent.width(), extent.height())
    frame = extent.enlarged(border, border)

    # kit colours, every level, no grid
    properties = layer_properties()
    if not os.path.isfile(properties):
        print(f"aalvane.layout.picture: no layer properties at {properties}", file=sys.stderr)
        return 1
    view.load_layer_props(properties)
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.max_hier()

    # port names only, the inner net names overlap at this scale
    for layer in view.each_layer():
        if layer.source_layer == NET_TEXT[0] and layer.source_datatype == NET_TEXT[1]:
            layer.visible = False

    # scale bar under the cell, with the caption as its label
    ruler = lay.Annotation()
    ruler.style = lay.Annotation.StyleRuler
    ruler.p1 = db.DPoint(extent.left, extent.bottom - 0.35 * border)
    ruler.p2 = db.DPoint(extent.right, extent.bottom - 0.35 * border)
    ruler.main_position = lay.Annotation.PositionP1
    ruler.main_xalign = lay.Annotation.AlignLeft
    ruler.main_yalign = lay.Annotation.AlignTop
    ruler.fmt = f"{cellview.cell.name} from {source}, $D um"
    view.insert_annotation(ruler)

    scale = LONG_SIDE / max(frame.width(), frame.height())
    width = round(frame.width() * scale)
    height = round(frame.height() * scale)

    folder = os.path.dirname(os.path.abspath(target))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, suffix=".png.tmp")
    os.close(handle)
    try:
        view.save_image_with_options(temporary, width, height, 0, 1, 0, frame, False)
        add_text(temporary, "Software", f"drawn by aalvane/layout/picture.py from {source}")
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)

    print(f"{target}: {width} x {height} px, {extent.width():.1f} um by {extent.height():.1f} um, {os.path.getsize(target)} bytes")
    return 0


sys.exit(main(globals().get("gds"), globals().get("out")))
