import pytest

from alrun.cells.dac import EXAMPLE_JUMPS, SAR10_JUMPS
from alrun.primitives.placement import common_centroid
from alrun.sar import group_counts, search

CENTRAL = {(1, 1), (-1, -1), (-1, 1), (1, -1)}

VALID = [
    (4, EXAMPLE_JUMPS),
    (10, SAR10_JUMPS),
    (4, (8, 4, 2, 1)),  # binary search
    (6, (32, 16, 8, 4, 2, 1)),
    (6, (32, 11, 10, 5, 3, 1, 1)),  # odd groups of 11, 5 and 3, six one-unit groups
    (8, (128, 64, 32, 16, 8, 4, 2, 1)),
]


@pytest.mark.parametrize("n_bits, jumps", VALID)
def test_every_group_is_common_centroid(n_bits, jumps):
    plan = search(n_bits, jumps)
    placement = common_centroid(plan)
    assert len(placement.cells) == 2**n_bits
    for group, count in group_counts(plan).items():
        assert len(placement.units(group)) == count
        sx, sy = placement.offset_sum2(group)
        if group in placement.off_centre:
            assert count == 1
        elif count % 2 == 0:
            assert (sx, sy) == (0, 0), group
        else:
            assert abs(sx) == 1 and abs(sy) == 1, group


def test_sar10_centre_holds_the_one_unit_groups():
    placement = common_centroid(search(10, SAR10_JUMPS))
    centre = {placement.cells[placement.cell_at(o)] for o in CENTRAL}
    assert centre == {"A11", "S11", "AU", "SU"}
    assert placement.off_centre == ()
    assert (placement.cols, placement.rows) == (32, 32)


def test_example_puts_switched_singles_in_the_centre():
    placement = common_centroid(search(4, EXAMPLE_JUMPS))
    centre = {placement.cells[placement.cell_at(o)] for o in CENTRAL}
    assert centre == {"A4", "A5", "S4", "S5"}
    assert placement.off_centre == ("AU", "SU")


def test_grid_must_hold_the_units():
    with pytest.raises(ValueError, match="does not hold 16 units"):
        common_centroid(search(4, EXAMPLE_JUMPS), cols=4, rows=6)
    with pytest.raises(ValueError, match="even number"):
        common_centroid(search(5, (16, 8, 4, 2, 1)), cols=1, rows=32)


def test_text_map_has_one_line_a_row():
    placement = common_centroid(search(4, EXAMPLE_JUMPS))
    lines = placement.to_text().splitlines()
    assert len(lines) == 4 and all(len(line.split()) == 4 for line in lines)
