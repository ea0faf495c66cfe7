import pathlib

import klayout.db as kdb
import pytest

from alrun import tech


def write_cell(generator, path: pathlib.Path, **options) -> pathlib.Path:
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    generator(layout, **options)
    layout.write(str(path))
    return path


@pytest.fixture
def write(tmp_path):
    def _write(generator, name="cell.gds", **options):
        return write_cell(generator, tmp_path / name, **options)

    return _write
