import shutil
from pathlib import Path

import klayout.db as db
import pytest

from modalvref import RECORD, record
from modalvref.layout import pnp_array

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def sizing():
    return record.load(RECORD)


@pytest.fixture(scope="session")
def built(sizing, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "vref_pnp_array.gds"
    pnp_array.build(sizing, path)
    return path


@pytest.fixture
def copy(built, tmp_path):
    target = tmp_path / "vref_pnp_array.gds"
    shutil.copy(built, target)
    return target


def edit_gds(path, cell, change):
    layout = db.Layout()
    layout.read(str(path))
    change(layout, layout.cell(cell))
    layout.write(str(path))


def without_start_check(text):
    """a DC bench's text without its closing start check, the ramped transient operating point"""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("* newton reaches the live state")]
    assert len(starts) == 1
    last = lines.index("end", lines.index("if $started eq 0"))
    del lines[starts[0]:last + 1]
    return "\n".join(lines) + "\n"
