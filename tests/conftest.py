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
