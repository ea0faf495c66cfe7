import pathlib

import klayout.db as kdb
import pytest

from alrun import tech
from alrun.cells.dac import sar10_dac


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


@pytest.fixture(scope="session")
def sar10_dac_gds(tmp_path_factory):
    # the routed array takes about 12 s to build, so one copy serves the whole session
    return write_cell(sar10_dac, tmp_path_factory.mktemp("sar10_dac") / "sar10_dac.gds")
