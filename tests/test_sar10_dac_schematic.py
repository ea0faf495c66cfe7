import collections
import importlib.util
import pathlib

from alrun.cells.dac import SAR10_JUMPS
from alrun.sar.search import group_counts, search

ROOT = pathlib.Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("sar10_dac_schematic", ROOT / "tools" / "sar10_dac_schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematic_is_current():
    assert (ROOT / "cells" / "sar10_dac.spice").read_text() == generator().schematic()


def test_units_per_group_follow_the_jumps():
    units = collections.Counter()
    for line in (ROOT / "cells" / "sar10_dac.spice").read_text().splitlines():
        if line.startswith("X"):
            fields = line.split()
            assert fields[1] == "TOP"
            assert fields[3] == "sky130_fd_pr__cap_mim_m3_1"
            units[fields[2]] += 1
    assert dict(units) == group_counts(search(10, SAR10_JUMPS))
    assert sum(units.values()) == 1024


def test_generator_reads_the_same_jumps_as_the_layout():
    assert generator().SAR10_JUMPS is SAR10_JUMPS
