from pathlib import Path

import klayout.db as db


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
