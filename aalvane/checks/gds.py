"""A built GDS read for the checks, refused unless it has exactly one top cell."""

import os


class GdsError(ValueError):
    pass


def read_one_top(path):
    """The layout of the GDS file. klayout is imported here, so the checks' arithmetic can be tested without it."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise GdsError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        raise GdsError(f"{path} can't be read ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{path} has {len(tops)} top cells, not one")
    return layout
