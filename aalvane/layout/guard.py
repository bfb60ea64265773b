"""The guard ring around the summing node: a closed ptap1 loop tied to VSS."""

import klayout.db as db

from aalvane.layout.parts import DrawError, pcell, size_text
from aalvane.layout.rules import LAYERS, rule


def contact_margin(width):
    """Where the kit's ptap1 puts its contact rows across a strip of this width, from either edge."""
    size, space, enclosure = rule("cont"), rule("cont_space"), rule("ring_cont_enclosure")
    rows = (width - 2 * enclosure + space) // (size + space)
    return (width - (rows * size + (rows - 1) * space)) // 2


def guard_ring(layout, name, outer):
    """A ptap1 strip on each side between the corners, bare corner squares of Activ and pSD that close the
    loop, and a Metal1 loop over the middle of the strips.

    The corners carry no contacts, because the contacts of two strips that met there would stand closer
    than the kit allows."""
    width = rule("ring")
    inner = outer.enlarged(-width, -width)
    if inner.width() <= 0 or inner.height() <= 0:
        raise DrawError(f"{name}: a ring {outer.width() / 1000:g} by {outer.height() / 1000:g} um has no inside")
    cell = layout.create_cell(name)
    shapes = lambda layer: cell.shapes(layout.layer(*LAYERS[layer]))  # noqa: E731

    # strips
    sides = [
        db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        db.Box(inner.left, inner.top, inner.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        strip = pcell(layout, "ptap1", {"w": size_text(side.width()), "l": size_text(side.height())})
        cell.insert(db.CellInstArray(strip.cell_index(), db.Trans(side.left, side.bottom)))

    # corners
    implant = rule("psd_enclosure")
    for x in (outer.left, inner.right):
        for y in (outer.bottom, inner.top):
            corner = db.Box(x, y, x + width, y + width)
            shapes("activ").insert(corner)
            shapes("psd").insert(corner.enlarged(implant, implant))

    # one Metal1 loop over every strip's contact rows
    shapes("metal1").insert(metal_loop(outer))
    return cell


def metal_loop(outer):
    """The ring's Metal1: the band over the contact rows of its strips."""
    margin = contact_margin(rule("ring"))
    inner = outer.enlarged(-rule("ring"), -rule("ring"))
    return db.Region(outer.enlarged(-margin, -margin)) - db.Region(inner.enlarged(margin, margin))
