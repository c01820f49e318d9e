from pathlib import Path

import klayout.db as db

from ..layout.sky130a import LAYERS

KIT_CELLS = "sky130_fd_pr__*"


class InputError(Exception):
    pass


def open_top(gds, cell):
    """the layout of gds and its cell; a missing or unreadable file or cell raises InputError"""
    path = Path(gds)
    if not path.is_file():
        raise InputError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path} cannot be read: {error}") from None
    if not layout.has_cell(cell):
        raise InputError(f"top cell {cell} is not in {path}")
    return layout, layout.cell(cell)


def merged(layout, top, name, kit=True):
    """merged shapes of a layer through the hierarchy, with or without the kit's cells"""
    shapes = top.begin_shapes_rec(layout.layer(*LAYERS[name]))
    if not kit:
        shapes.unselect_cells(KIT_CELLS)
    region = db.Region(shapes)
    region.merged_semantics = True
    return region.merged()
