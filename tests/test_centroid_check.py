import pathlib

import klayout.db as kdb
import pytest

from alrun.cells.dac import EXAMPLE_JUMPS, SAR10_JUMPS, cdac_example, example_placement, sar10_array, sar10_placement
from alrun.checks import CheckError
from alrun import tech
from alrun.checks.centroid import Unit, check_layout, grid_pitch, judge, main
from alrun.draw import layer_index

SAR10 = dict(jumps=SAR10_JUMPS, n_bits=10)
EXAMPLE = dict(jumps=EXAMPLE_JUMPS, n_bits=4)


def failed_groups(report):
    return {r.group for r in report.failures}


def relabel(path: pathlib.Path, cell: str, old: str, new: str | None, count: int | None = None) -> pathlib.Path:
    """Rewrite (or with new=None delete) the first count texts that read old."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    changed = 0
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each(kdb.Shapes.STexts)):
            if shape.text.string == old and (count is None or changed < count):
                if new is None:
                    top.shapes(index).erase(shape)
                else:
                    shape.text = kdb.Text(new, shape.text.trans)
                changed += 1
    assert changed, f"no text {old}"
    layout.write(str(path))
    return path


def neighbour_swap(placement, group, other=None, step=1):
    """Swap one unit of group with its neighbour step columns to the right, of another group (or of other)."""
    for (col, row) in placement.units(group):
        target = (col + step, row)
        if target in placement.cells and placement.cells[target] != group:
            if other is None or placement.cells[target] == other:
                placement.swap((col, row), target)
                return (col, row), target
    raise AssertionError(f"no neighbour for {group}")


# DRAWN ARRAYS
def test_sar10_array_passes(write):
    report = check_layout(write(sar10_array), "sar10_array", **SAR10)
    assert not report.failures
    assert not any(r.exempt for r in report.results)
    assert report.lines()[-1] == "CENTROID PASS"


def test_example_passes_with_au_and_su_named(write):
    report = check_layout(write(cdac_example), "cdac_example", off_centre=("AU", "SU"), **EXAMPLE)
    assert not report.failures
    assert {r.group for r in report.results if r.exempt} == {"AU", "SU"}


def test_example_a2_sum_against_hand_calculation(write):
    # A2 sits in cells (2, 3), (0, 1) and (3, 1) of the 4 x 4 grid, at (+1, +3),
    # (-3, -1) and (+3, -1) half pitches from the centre: +1 half pitch on each
    # axis, so +5475 / 2 nm in x and +4490 / 2 nm in y
    assert sorted(example_placement().units("A2")) == [(0, 1), (2, 3), (3, 1)]
    report = check_layout(write(cdac_example), "cdac_example", off_centre=("AU", "SU"), **EXAMPLE)
    a2 = next(r for r in report.results if r.group == "A2")
    assert report.pitch == (5475, 4490)
    assert a2.sum2 == (5475, 4490)


def test_example_without_the_exception_fails_on_au_and_su(write):
    report = check_layout(write(cdac_example), "cdac_example", **EXAMPLE)
    assert failed_groups(report) == {"AU", "SU"}


def test_even_group_moved_one_pitch_fails(write):
    placement = sar10_placement()
    _, target = neighbour_swap(placement, "A2")
    other = sar10_placement().cells[target]
    report = check_layout(write(sar10_array, placement=placement), "sar10_array", **SAR10)
    assert "A2" in failed_groups(report)
    assert report.lines()[-1].startswith("CENTROID FAIL")
    if placement.counts[other] % 2 == 0:
        assert other in failed_groups(report)


@pytest.mark.parametrize("group", ["A6", "S9", "A10"])
def test_small_even_group_moved_one_pitch_fails(write, group):
    placement = sar10_placement()
    neighbour_swap(placement, group)
    report = check_layout(write(sar10_array, placement=placement), "sar10_array", **SAR10)
    assert group in failed_groups(report)


@pytest.mark.xfail(strict=True, reason="listed miss: an odd group moved one pitch toward balance stays inside half a pitch")
def test_odd_group_moved_toward_balance_is_caught(write):
    # A4 sums to +half a pitch in x and S4 to -half; moving an A4 unit one pitch
    # left and the S4 unit there one pitch right leaves both at half a pitch.
    placement = sar10_placement()
    neighbour_swap(placement, "A4", other="S4", step=-1)
    assert placement.offset_sum2("A4") == (-1, 1) and placement.offset_sum2("S4") == (1, -1)
    report = check_layout(write(sar10_array, placement=placement), "sar10_array", **SAR10)
    assert {"A4", "S4"} & failed_groups(report)


def test_example_even_group_swapped_fails(write):
    placement = example_placement()
    neighbour_swap(placement, "A3")
    report = check_layout(write(cdac_example, placement=placement), "cdac_example", off_centre=("AU", "SU"), **EXAMPLE)
    assert "A3" in failed_groups(report)


# BROKEN INPUT
def test_missing_group_is_an_error(write):
    path = relabel(write(sar10_array), "sar10_array", "A10", "A9")
    with pytest.raises(CheckError, match="group A10 has no unit"):
        check_layout(path, "sar10_array", **SAR10)


def test_garbled_label_is_an_error(write):
    path = relabel(write(sar10_array), "sar10_array", "A2", "A2?", count=1)
    with pytest.raises(CheckError, match="on net 'A2\\?', which is no group"):
        check_layout(path, "sar10_array", **SAR10)


def test_unit_without_label_is_an_error(write):
    path = relabel(write(sar10_array), "sar10_array", "S3", None, count=1)
    with pytest.raises(CheckError, match="no labelled bottom-plate net"):
        check_layout(path, "sar10_array", **SAR10)


def test_example_pin_label_garbled_is_an_error(write):
    path = relabel(write(cdac_example), "cdac_example", "S3", "S3_")
    with pytest.raises(CheckError, match="'S3_'"):
        check_layout(path, "cdac_example", off_centre=("AU", "SU"), **EXAMPLE)


def test_short_between_groups_is_an_error(write):
    path = write(cdac_example)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell("cdac_example")
    points = {}
    for shape in top.shapes(layout.find_layer(68, 16)).each(kdb.Shapes.STexts):
        points[shape.text.string] = shape.text.trans.disp
    a, b = points["A2"], points["A3"]
    top.shapes(layout.find_layer(68, 20)).insert(kdb.Box(a.x - 100, min(a.y, b.y), a.x + 100, max(a.y, b.y)))
    layout.write(str(path))
    with pytest.raises(CheckError, match="one net with labels A2, A3"):
        check_layout(path, "cdac_example", off_centre=("AU", "SU"), **EXAMPLE)


def test_missing_file_cell_and_garbled_file(tmp_path, write):
    with pytest.raises(CheckError, match="not found"):
        check_layout(tmp_path / "none.gds", "sar10_array", **SAR10)
    with pytest.raises(CheckError, match="cell sar10_dac not in"):
        check_layout(write(sar10_array), "sar10_dac", **SAR10)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02" + b"not a stream file" * 4)
    with pytest.raises(CheckError, match="cannot be read"):
        check_layout(garbled, "sar10_array", **SAR10)


def test_wrong_jumps_are_an_error(write):
    with pytest.raises(CheckError, match=r"Eq\. \(2\)"):
        check_layout(write(sar10_array), "sar10_array", jumps=(512, 142, 172, 79, 57, 30, 16, 8, 4, 2, 2), n_bits=10)


def test_exception_only_for_one_unit_groups(write):
    with pytest.raises(CheckError, match="only one-unit groups"):
        check_layout(write(cdac_example), "cdac_example", off_centre=("A2",), **EXAMPLE)
    with pytest.raises(CheckError, match="not a group"):
        check_layout(write(cdac_example), "cdac_example", off_centre=("XU",), **EXAMPLE)


# LIMITS ON UNIT LISTS
def grid_units(placement, pitch=(1000, 800)):
    units = [Unit(g, c * pitch[0], r * pitch[1]) for (c, r), g in placement.cells.items()]
    ring = [(c, -1) for c in range(-1, placement.cols + 1)] + [(c, placement.rows) for c in range(-1, placement.cols + 1)]
    ring += [(-1, r) for r in range(placement.rows)] + [(placement.cols, r) for r in range(placement.rows)]
    return units + [Unit("VSS", c * pitch[0], r * pitch[1]) for c, r in ring]


def moved(units, group, dx=0, dy=0):
    """units with the first unit of group shifted by (dx, dy) database units."""
    out, done = [], False
    for u in units:
        if u.group == group and not done:
            u, done = Unit(u.group, u.x + dx, u.y + dy), True
        out.append(u)
    return out


def counts():
    return sar10_placement().counts


def test_even_group_one_dbu_off_fails():
    units = moved(grid_units(sar10_placement()), "A7", dx=1)
    report = judge(units, counts())
    assert failed_groups(report) == {"A7"}


def test_even_group_exactly_centred_passes():
    report = judge(grid_units(sar10_placement()), counts())
    assert not report.failures


def test_odd_group_just_past_half_pitch_fails_in_either_axis():
    base = grid_units(sar10_placement())
    # A5 sums to +500 and +400 dbu, exactly half of the 1000 x 800 pitch
    assert not judge(base, counts()).failures
    assert failed_groups(judge(moved(base, "A5", dx=1), counts())) == {"A5"}
    assert failed_groups(judge(moved(base, "A5", dy=1), counts())) == {"A5"}
    assert not judge(moved(base, "A5", dx=-1), counts()).failures


def test_every_failing_group_is_reported_in_either_order():
    units = moved(moved(grid_units(sar10_placement()), "A2", dx=1000), "S8", dy=-800)
    assert failed_groups(judge(units, counts())) == {"A2", "S8"}
    assert failed_groups(judge(list(reversed(units)), counts())) == {"A2", "S8"}


def test_pitch_is_the_commonest_gap_in_either_order():
    values = [0, 1000, 2000, 3000, 3001]
    assert grid_pitch(values, "x") == 1000
    assert grid_pitch(list(reversed(values)), "x") == 1000
    with pytest.raises(CheckError, match="single unit position"):
        grid_pitch([5, 5], "x")


def test_empty_unit_list_is_an_error():
    with pytest.raises(CheckError, match="no capm units"):
        judge([], counts())


# COMMAND LINE
def test_command_line_verdicts(write, capsys):
    good = write(sar10_array, "good.gds")
    jumps = ",".join(map(str, SAR10_JUMPS))
    assert main([str(good), "sar10_array", "--bits", "10", "--jumps", jumps]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "CENTROID PASS"

    placement = sar10_placement()
    neighbour_swap(placement, "A2")
    bad = write(sar10_array, "bad.gds", placement=placement)
    assert main([str(bad), "sar10_array", "--bits", "10", "--jumps", jumps]) == 1
    out = capsys.readouterr().out
    assert "group A2 is off centre in x" in out

    assert main([str(good), "sar10_array", "--bits", "10", "--jumps", "512,14x"]) == 2
    assert "jump '14x' is not an integer" in capsys.readouterr().out
    assert main([str(good), "sar10_array", "--bits", "10", "--jumps", jumps, "--off-centre", "AU,"]) == 2
    assert "not a comma-separated list" in capsys.readouterr().out


# ARRAY INSIDE A LARGER CELL
def placed_example(path: pathlib.Path, copies: int = 1, stray: bool = True) -> pathlib.Path:
    """The example array placed in a top cell, with a stray VSS-labelled MIM square to its right."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    array = cdac_example(layout)
    top = layout.create_cell("top")
    box = array.dbbox()
    for copy in range(copies):
        top.insert(kdb.DCellInstArray(array.cell_index(), kdb.DTrans(kdb.DVector(0, copy * (box.height() + 20)))))
    if stray:
        square = kdb.DBox(box.right + 20, box.bottom, box.right + 24, box.bottom + 4)
        top.shapes(layer_index(layout, "capm")).insert(square)
        top.shapes(layer_index(layout, "met3")).insert(square.enlarged(0.5, 0.5))
        top.shapes(layer_index(layout, "met3.label")).insert(kdb.DText("VSS", kdb.DTrans(square.center() - kdb.DPoint())))
    layout.write(str(path))
    return path


def test_stray_mim_beside_the_array_is_left_out_only_with_array(tmp_path):
    path = placed_example(tmp_path / "top.gds")
    assert check_layout(path, "top", off_centre=("AU", "SU"), **EXAMPLE).failures
    report = check_layout(path, "top", off_centre=("AU", "SU"), array="cdac_example", **EXAMPLE)
    assert not report.failures


def test_array_cell_not_placed_once_is_an_error(tmp_path):
    path = placed_example(tmp_path / "two.gds", copies=2, stray=False)
    with pytest.raises(CheckError, match="2 instances"):
        check_layout(path, "top", off_centre=("AU", "SU"), array="cdac_example", **EXAMPLE)
    with pytest.raises(CheckError, match="0 instances"):
        check_layout(path, "top", off_centre=("AU", "SU"), array="nokit_array", **EXAMPLE)
