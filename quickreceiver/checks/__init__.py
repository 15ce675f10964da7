"""Layout checks of our own, run on written GDS files."""

from pathlib import Path

import klayout.db as db

from quickreceiver import tech


class CheckError(Exception):
    pass


def read(path):
    """The layout of a GDS file with one top cell, and that cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: GDS missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, where the check needs exactly one")
    return layout, tops[0]


def region(layout, top, key):
    """The merged shapes of one layer under top, empty where the file has no such layer."""
    index = layout.find_layer(*tech.layer(key))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()
