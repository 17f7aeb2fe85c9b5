"""What the own checks share: their failure, and the reading of a GDS file."""

from pathlib import Path

import klayout.db as db


class Failure(Exception):
    pass


def first_line(error):
    lines = str(error).strip().splitlines()
    return lines[0] if lines else type(error).__name__


def read_gds(path, kit):
    """The layout of a GDS file drawn in the kit's database unit."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise Failure(f"{path} is not a readable GDS: {first_line(error)}") from None
    if abs(layout.dbu - kit.dbu) > 1e-12:
        raise Failure(f"{path} is drawn in {layout.dbu:g} um units, {kit.name} in {kit.dbu:g} um")
    return layout


def single_top(layout, path):
    """The one top cell of a layout."""
    tops = layout.top_cells()
    if not tops:
        raise Failure(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Failure(f"{path} has {len(tops)} top cells ({names}), the check takes one")
    return tops[0]
