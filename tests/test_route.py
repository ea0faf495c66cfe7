import itertools

import klayout.db as kdb
import pytest

from alrun import tech
from alrun.route import Blockage, Grid, Pin, RouteError, Router
from alrun.route.overlap import Overlap, overlap_report, shares, worst

ORIGIN = kdb.DPoint(2.0, 1.0)


def layout():
    result = kdb.Layout()
    result.dbu = tech.DBU
    return result


def region(boxes):
    result = kdb.Region()
    for box in boxes:
        result.insert(box.to_itype(tech.DBU))
    return result.merged()


def assert_drawn(routing, net, expected):
    drawn = routing.regions(layout())[net]
    for layer in ("met1", "met2", "via"):
        assert (drawn[layer] ^ region(expected.get(layer, []))).is_empty(), layer


# HAND-DRAWN ROUTES
def test_straight_run_on_one_met2_track():
    grid = Grid(ORIGIN, 6, 6)
    pins = [Pin("A", "met2", 3.0, 1.5), Pin("A", "met2", 3.0, 3.0)]
    routing = Router(grid).route({"A": pins})
    assert_drawn(routing, "A", {"met2": [kdb.DBox(2.93, 1.43, 3.07, 3.07)]})
    assert routing.nets["A"].length == pytest.approx(1.5)


def test_l_from_met1_to_met2_with_one_via():
    grid = Grid(ORIGIN, 6, 6)
    pins = [Pin("A", "met1", 2.0, 1.0), Pin("A", "met2", 3.5, 2.0)]
    routing = Router(grid).route({"A": pins})
    # any other L pays for an off-direction run or a second via, so the via lands at (3.5, 1.0)
    pad = kdb.DBox(3.34, 0.84, 3.66, 1.16)
    expected = {
        "met1": [kdb.DBox(1.93, 0.93, 3.57, 1.07), pad],
        "met2": [kdb.DBox(3.43, 0.93, 3.57, 2.07), pad],
        "via": [kdb.DBox(3.425, 0.925, 3.575, 1.075)],
    }
    assert_drawn(routing, "A", expected)
    assert routing.nets["A"].length == pytest.approx(2.5)


def test_via_pad_at_a_pin_keeps_off_a_keepout():
    grid = Grid(kdb.DPoint(0, 0), 6, 6)
    # clear of the pin's wire stub but inside the reach of a via pad
    keepout = kdb.DBox(0.1, -0.1, 0.4, 0.1)
    pins = [Pin("A", "met1", 0.0, 0.0), Pin("A", "met2", 0.0, 1.5)]
    routing = Router(grid, [Blockage("met1", keepout)]).route({"A": pins})
    met1 = routing.regions(layout())["A"]["met1"]
    assert (met1 & region([keepout])).is_empty()


def test_via_pad_at_a_pin_keeps_its_spacing_to_other_metal():
    grid = Grid(kdb.DPoint(0, 0), 6, 6)
    other = kdb.DBox(0.25, -0.1, 0.6, 0.1)
    pins = [Pin("A", "met1", 0.0, 0.0), Pin("A", "met2", 0.0, 1.5)]
    routing = Router(grid, [Blockage("met1", other, "X")]).route({"A": pins})
    met1 = routing.regions(layout())["A"]["met1"]
    assert met1.separation_check(region([other]), 140).is_empty()
    assert (met1 & region([other])).is_empty()


# NETS THAT CANNOT BE ROUTED
def corridor(grid):
    """Keep-outs across rows 2 to 4 leaving one met1 track open along column 4."""
    bottom, top = grid.y(2) - 0.25, grid.y(4) + 0.25
    left, right = grid.x(0) - 1.0, grid.x(grid.columns - 1) + 1.0
    return [
        Blockage("met1", kdb.DBox(left, bottom, grid.x(4) - 0.25, top)),
        Blockage("met1", kdb.DBox(grid.x(4) + 0.25, bottom, right, top)),
        Blockage("met2", kdb.DBox(left, bottom, right, top)),
    ]


def test_two_nets_through_one_corridor():
    grid = Grid(ORIGIN, 9, 7)
    nets = {
        "A": [Pin("A", "met1", grid.x(7), grid.y(0)), Pin("A", "met1", grid.x(7), grid.y(6))],
        "B": [Pin("B", "met1", grid.x(1), grid.y(0)), Pin("B", "met1", grid.x(1), grid.y(6))],
    }
    with pytest.raises(RouteError) as error:
        Router(grid, corridor(grid)).route(nets)
    named = str(error.value).split()[1]
    assert named in nets

    # A and B rip each other up in turn until the limit is reached, and the net that
    # hits it is named. With an even limit that is B, with an odd one A.
    assert named == "B"
    with pytest.raises(RouteError, match="net A "):
        Router(grid, corridor(grid), max_ripups=1).route(nets)


def test_pin_walled_in_by_keepouts():
    grid = Grid(ORIGIN, 11, 11)
    x, y = grid.x(5), grid.y(5)
    ring = [
        kdb.DBox(x - 0.75, y - 0.75, x + 0.75, y - 0.25),
        kdb.DBox(x - 0.75, y + 0.25, x + 0.75, y + 0.75),
        kdb.DBox(x - 0.75, y - 0.25, x - 0.25, y + 0.25),
        kdb.DBox(x + 0.25, y - 0.25, x + 0.75, y + 0.25),
    ]
    blockages = [Blockage(layer, box) for layer in ("met1", "met2") for box in ring]
    nets = {
        "OPEN": [Pin("OPEN", "met1", grid.x(0), grid.y(1)), Pin("OPEN", "met1", grid.x(9), grid.y(1))],
        "SHUT": [Pin("SHUT", "met1", grid.x(0), grid.y(0)), Pin("SHUT", "met1", x, y)],
    }
    with pytest.raises(RouteError, match="net SHUT "):
        Router(grid, blockages).route(nets)


# OVERLAP REPORT
def test_met1_met2_crossing():
    shapes = {
        "A": {"met1": kdb.Region(kdb.Box(-2500, -70, 2500, 70))},
        "B": {"met2": kdb.Region(kdb.Box(-70, -2500, 70, 2500))},
    }
    (row,) = overlap_report(shapes, tech.DBU)
    area = 0.14 * 0.14
    assert (row.lower_net, row.lower_layer, row.upper_net, row.upper_layer) == ("A", "met1", "B", "met2")
    assert row.area_um2 == pytest.approx(area)
    assert row.coupling_ff == pytest.approx(area * 133.86 / 1000)


@pytest.mark.parametrize("cover, fraction", [(kdb.Box(-500, -500, 500, 500), 0.0), (kdb.Box(-500, -500, 0, 500), 0.5)])
def test_met3_screens_met2_met4_crossing(cover, fraction):
    shapes = {
        "A": {"met2": kdb.Region(kdb.Box(-2500, -70, 2500, 70))},
        "B": {"met4": kdb.Region(kdb.Box(-150, -2500, 150, 2500))},
        "C": {"met3": kdb.Region(cover)},
    }
    rows = [row for row in overlap_report(shapes, tech.DBU) if {row.lower_net, row.upper_net} == {"A", "B"}]
    area = 0.14 * 0.30 * fraction
    if fraction == 0.0:
        assert rows == []
        return
    (row,) = rows
    assert (row.lower_layer, row.upper_layer) == ("met2", "met4")
    assert row.area_um2 == pytest.approx(area)
    assert row.coupling_ff == pytest.approx(area * 20.33 / 1000)


def test_layer_outside_the_stack():
    with pytest.raises(ValueError, match="li1"):
        overlap_report({"A": {"li1": kdb.Region(kdb.Box(0, 0, 100, 100))}}, tech.DBU)


# SHARES OF THE TOP-PLATE COUPLING
def coupling(group, coupling_ff):
    return Overlap(group, "met2", "TOP", "met4", 1.0, coupling_ff)


def test_worst_group_does_not_depend_on_order():
    report = [coupling("G1", 2.0), coupling("G2", 3.0), coupling("G3", 4.0)]
    units = {"G1": 1, "G2": 1, "G3": 2}
    forward = worst(shares(report, "TOP", units))
    backward = worst(shares(report[::-1], "TOP", dict(reversed(units.items()))))
    assert forward.group == backward.group == "G2"
    assert forward.excess_ff == pytest.approx(0.75)


@pytest.mark.parametrize("high, low, excess", [(10.0, 1.98, 4.01), (9.98, 2.0, 3.99)])
def test_excess_either_side_of_4ff(high, low, excess):
    # the low group couples from above the top plate, so its row has the top net below
    report = [coupling("HIGH", high), Overlap("TOP", "met4", "LOW", "met5", 1.0, low)]
    rows = {share.group: share for share in shares(report, "TOP", {"HIGH": 1, "LOW": 1})}
    assert rows["HIGH"].excess_ff == pytest.approx(excess)
    assert rows["LOW"].excess_ff == pytest.approx(-excess)
    assert (rows["HIGH"].excess_ff > 4.0) == (excess > 4.0)


def test_no_units_at_all():
    with pytest.raises(ValueError):
        shares([coupling("G1", 1.0)], "TOP", {"G1": 0, "G2": 0})


# BAD INPUT
@pytest.mark.parametrize(
    "x, y, message", [(2.25, 1.0, "not on a track"), (5.0, 1.0, "outside the grid"), (1.5, 1.0, "outside the grid")]
)
def test_pin_off_the_grid(x, y, message):
    with pytest.raises(ValueError, match=message):
        Router(Grid(ORIGIN, 6, 6)).route({"A": [Pin("A", "met1", x, y)]})


def test_pin_on_a_layer_the_grid_does_not_route():
    with pytest.raises(RouteError, match="met3"):
        Router(Grid(ORIGIN, 6, 6)).route({"A": [Pin("A", "met3", 2.0, 1.0)]})


def test_pin_on_a_keepout():
    blockages = [Blockage("met1", kdb.DBox(2.9, 1.9, 3.1, 2.1))]
    pins = [Pin("DRAIN", "met1", 3.0, 2.0), Pin("DRAIN", "met1", 2.0, 1.0)]
    with pytest.raises(RouteError, match="net DRAIN .* blocked"):
        Router(Grid(ORIGIN, 6, 6), blockages).route({"DRAIN": pins})


def test_net_without_pins():
    with pytest.raises(RouteError, match="net A has no pins"):
        Router(Grid(ORIGIN, 6, 6)).route({"A": []})


def test_pitch_under_the_track_pitch():
    with pytest.raises(ValueError, match="track pitch"):
        Grid(ORIGIN, 6, 6, pitch=tech.ROUTE_PITCH_OF["met1"] - tech.GRID)


# SPACING BETWEEN NETS
def test_three_nets_keep_their_spacing():
    grid = Grid(kdb.DPoint(0, 0), 20, 20)
    nodes = {
        "A": ("met1", [(1, 10), (18, 10), (10, 18)]),
        "B": ("met2", [(10, 1), (10, 17), (3, 15)]),
        "C": ("met1", [(2, 2), (17, 17), (17, 3)]),
    }
    nets = {net: [Pin(net, layer, grid.x(c), grid.y(r)) for c, r in places] for net, (layer, places) in nodes.items()}
    regions = Router(grid).route(nets).regions(layout())

    for layer in ("met1", "met2"):
        space = tech.to_dbu(tech.SPACE[layer])
        for first, second in itertools.combinations(nets, 2):
            a, b = regions[first][layer], regions[second][layer]
            assert (a & b).is_empty(), (layer, first, second)
            assert a.separation_check(b, space).is_empty(), (layer, first, second)
