import itertools
import subprocess
import sys

import klayout.db as kdb
import pytest

from alrun import tech
from alrun.route import Blockage, Grid, Pin, RouteError, Router
from tests.test_route import layout, region

ORIGIN = kdb.DPoint(2.0, 1.0)

# layers, via, pad on each layer, smallest pitch (the larger of the two track pitches)
PAIRS = {
    "met2/met3": (("met2", "met3"), "via2", (0.37, 0.33), 0.63),
    "met3/met4": (("met3", "met4"), "via3", (0.38, 0.33), 0.68),
    "met4/met5": (("met4", "met5"), "via4", (1.18, 1.6), 3.2),  # the met5 pad is its 1.6 um min width
}


def grid_of(pair, columns=8, rows=8, pitch=None):
    layers, _, _, smallest = PAIRS[pair]
    return Grid(ORIGIN, columns, rows, layers=layers, pitch=pitch or smallest)


def square(x, y, side):
    return kdb.DBox(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def assert_drawn(routing, net, expected):
    drawn = routing.regions(layout())[net]
    assert set(drawn) == set(expected)
    for layer, boxes in expected.items():
        assert (drawn[layer] ^ region(boxes)).is_empty(), layer


# GRID RULES
@pytest.mark.parametrize("pair", PAIRS)
def test_pads_and_track_pitch(pair):
    layers, via, pads, smallest = PAIRS[pair]
    grid = grid_of(pair)
    assert grid.via == via
    assert tuple(grid.pad(layer) for layer in layers) == pads
    assert max(grid.track_pitch(layer) for layer in layers) == pytest.approx(smallest)


def test_met1_met2_pads_match_the_table():
    grid = Grid(ORIGIN, 4, 4)
    for layer in grid.layers:
        assert grid.pad(layer) == pytest.approx(tech.ROUTE_VIA_PAD)
        assert grid.track_pitch(layer) == pytest.approx(tech.ROUTE_PITCH_OF[layer])
        assert grid.lone_pad(layer) is None


@pytest.mark.parametrize("pair, widest", [("met2/met3", "met3"), ("met3/met4", "met3"), ("met4/met5", "met5")])
def test_pitch_under_the_larger_track_pitch(pair, widest):
    smallest = PAIRS[pair][3]
    with pytest.raises(ValueError, match=f"{widest} track pitch"):
        grid_of(pair, pitch=smallest - tech.GRID)


def test_met2_track_pitch_on_a_met2_met3_grid():
    # 0.37 um via2 pad plus 0.14 um on met2, under the met3 track pitch as well
    with pytest.raises(ValueError, match="met2 track pitch 0.51"):
        Grid(ORIGIN, 4, 4, layers=("met2", "met3"), pitch=0.505)


@pytest.mark.parametrize("layers", [("met1", "met3"), ("met3", "met2"), ("met2", "li1")])
def test_layers_that_are_not_adjacent_metals(layers):
    with pytest.raises(ValueError, match="not adjacent"):
        Grid(ORIGIN, 4, 4, layers=layers, pitch=2.0)


# HAND-DRAWN ROUTES
@pytest.mark.parametrize("pair", PAIRS)
@pytest.mark.parametrize("index", [0, 1])
def test_straight_run(pair, index):
    grid = grid_of(pair)
    layer = grid.layers[index]
    h = tech.WIDTH[layer] / 2
    if index == 0:
        pins = [Pin("A", layer, grid.x(1), grid.y(3)), Pin("A", layer, grid.x(4), grid.y(3))]
        wire = kdb.DBox(grid.x(1) - h, grid.y(3) - h, grid.x(4) + h, grid.y(3) + h)
    else:
        pins = [Pin("A", layer, grid.x(3), grid.y(1)), Pin("A", layer, grid.x(3), grid.y(4))]
        wire = kdb.DBox(grid.x(3) - h, grid.y(1) - h, grid.x(3) + h, grid.y(4) + h)
    routing = Router(grid).route({"A": pins})
    expected = {layer: [wire], grid.layers[1 - index]: [], grid.via: []}
    assert_drawn(routing, "A", expected)
    assert routing.nets["A"].length == pytest.approx(3 * grid.pitch)


@pytest.mark.parametrize("pair", PAIRS)
def test_l_with_one_via(pair):
    (lower, upper), via, (lower_pad, upper_pad), _ = PAIRS[pair]
    grid = grid_of(pair)
    pins = [Pin("A", lower, grid.x(0), grid.y(0)), Pin("A", upper, grid.x(3), grid.y(2))]
    routing = Router(grid).route({"A": pins})
    # as on met1/met2, any other L pays for an off-direction run or a second via
    x, y = grid.x(3), grid.y(0)
    low, high = tech.WIDTH[lower] / 2, tech.WIDTH[upper] / 2
    expected = {
        lower: [kdb.DBox(grid.x(0) - low, y - low, x + low, y + low), square(x, y, lower_pad)],
        upper: [kdb.DBox(x - high, y - high, x + high, grid.y(2) + high), square(x, y, upper_pad)],
        via: [square(x, y, tech.VIAS[via].size)],
    }
    assert_drawn(routing, "A", expected)
    assert routing.nets["A"].length == pytest.approx(5 * grid.pitch)
    assert routing.nets["A"].vias == {(3, 0)}


# MIN AREA
@pytest.mark.parametrize(
    "layers, index, stretched",
    [
        (("met2", "met3"), 1, kdb.DBox(-0.165, -0.365, 0.165, 0.365)),
        (("met3", "met4"), 0, kdb.DBox(-0.32, -0.19, 0.32, 0.19)),
        (("met3", "met4"), 1, kdb.DBox(-0.165, -0.365, 0.165, 0.365)),
    ],
)
def test_pad_alone_on_its_layer_is_stretched_to_the_min_area(layers, index, stretched):
    grid = Grid(ORIGIN, 8, 8, layers=layers, pitch=0.7)
    layer, other = grid.layers[index], grid.layers[1 - index]
    # the pin on the other layer lies in that layer's own direction, so the via lands on the first pin
    far = (grid.x(5), grid.y(2)) if index == 1 else (grid.x(2), grid.y(5))
    pins = [Pin("A", layer, grid.x(2), grid.y(2)), Pin("A", other, *far)]
    routing = Router(grid).route({"A": pins})
    assert routing.nets["A"].vias == {(2, 2)}
    drawn = routing.regions(layout())["A"]
    assert (drawn[layer] ^ region([stretched.moved(grid.x(2), grid.y(2))])).is_empty()
    assert drawn[layer].area() * tech.DBU**2 >= tech.MIN_AREA[layer]


@pytest.mark.parametrize(
    "pins",
    [
        # B runs along the next track
        [(3, 0), (3, 5)],
        # B's cheapest path would cross above the stretched pad on met3, so it must go round
        [(1, 3), (3, 3)],
    ],
)
def test_stretched_pad_keeps_its_spacing_to_other_nets(pins):
    grid = grid_of("met2/met3")
    nets = {
        "A": [Pin("A", "met3", grid.x(2), grid.y(2)), Pin("A", "met2", grid.x(5), grid.y(2))],
        "B": [Pin("B", "met3", grid.x(c), grid.y(r)) for c, r in pins],
    }
    regions = Router(grid).route(nets).regions(layout())
    a, b = regions["A"]["met3"], regions["B"]["met3"]
    assert a.area() * tech.DBU**2 >= tech.MIN_AREA["met3"]
    assert (a & b).is_empty()
    assert (a + b).merged().space_check(tech.to_dbu(tech.SPACE["met3"])).is_empty()


def test_pin_inside_the_stretched_pad_of_another_net():
    grid = grid_of("met2/met3")
    nets = {
        "A": [Pin("A", "met3", grid.x(2), grid.y(2)), Pin("A", "met2", grid.x(5), grid.y(2))],
        "B": [Pin("B", "met3", grid.x(2), grid.y(3)), Pin("B", "met2", grid.x(5), grid.y(3))],
    }
    with pytest.raises(RouteError, match="net A .* no room for its min-area pad"):
        Router(grid).route(nets)


@pytest.mark.parametrize("net, edge", [(None, 0.365), ("X", 0.365 + 0.3)])
@pytest.mark.parametrize("offset, fits", [(-tech.GRID, False), (0.0, True)])
def test_stretched_pad_beside_fixed_metal(net, edge, offset, fits):
    # a keep-out may touch the stretched pad, metal of another net keeps the met3 spacing from it
    grid = grid_of("met2/met3")
    x, y = grid.x(2), grid.y(2)
    bottom = tech.snap(y + edge + offset)
    blockage = Blockage("met3", kdb.DBox(x - 1.0, bottom, x + 1.0, bottom + 0.3), net)
    pins = [Pin("A", "met3", x, y), Pin("A", "met2", grid.x(5), y)]
    if fits:
        routing = Router(grid, [blockage]).route({"A": pins})
        assert routing.nets["A"].vias == {(2, 2)}
    else:
        with pytest.raises(RouteError, match="net A .* no room for its min-area pad"):
            Router(grid, [blockage]).route({"A": pins})


# VIA PADS BESIDE FIXED SHAPES
@pytest.mark.parametrize("layer, half_pad", [("met2", 0.185), ("met3", 0.165)])
@pytest.mark.parametrize("net", [None, "X"])
@pytest.mark.parametrize("offset, fits", [(-tech.GRID, False), (0.0, True)])
def test_via_pad_keeps_its_own_layer_rules_to_fixed_shapes(layer, half_pad, net, offset, fits):
    # the via at the met2 pin has a met3 run above it, so both pads are square
    grid = grid_of("met2/met3")
    x, y = grid.x(2), grid.y(2)
    space = 0.0 if net is None else tech.SPACE[layer]
    left = tech.snap(x + half_pad + space + offset)
    shape = kdb.DBox(left, y - 1.0, left + 0.3, y + 1.0)
    pins = [Pin("A", "met2", x, y), Pin("A", "met3", x, grid.y(5))]
    routing = Router(grid, [Blockage(layer, shape, net)]).route({"A": pins})
    assert ((2, 2) in routing.nets["A"].vias) == fits
    drawn = routing.regions(layout())["A"][layer]
    assert (drawn & region([shape])).is_empty()
    if net is not None:
        assert drawn.separation_check(region([shape]), tech.to_dbu(space)).is_empty()


# SPACING BETWEEN NETS
@pytest.mark.parametrize("pair", PAIRS)
def test_two_neighbouring_nets_keep_their_spacing(pair):
    grid = grid_of(pair, columns=10, rows=6)
    lower, upper = grid.layers
    # two Ls meeting head on: their vias sit one pitch apart on a lower track, their upper runs on neighbouring tracks
    nets = {
        "A": [Pin("A", lower, grid.x(0), grid.y(0)), Pin("A", upper, grid.x(4), grid.y(4))],
        "B": [Pin("B", lower, grid.x(9), grid.y(0)), Pin("B", upper, grid.x(5), grid.y(4))],
    }
    routing = Router(grid).route(nets)
    assert routing.nets["A"].vias == {(4, 0)}
    assert routing.nets["B"].vias == {(5, 0)}
    regions = routing.regions(layout())

    rules = {lower: tech.SPACE[lower], upper: tech.SPACE[upper], grid.via: tech.VIAS[grid.via].space}
    for layer, space in rules.items():
        a, b = regions["A"][layer], regions["B"][layer]
        assert (a & b).is_empty(), layer
        assert (a + b).merged().space_check(tech.to_dbu(space)).is_empty(), layer
    for net, layer in itertools.product(nets, grid.layers):
        for polygon in regions[net][layer].each():
            assert polygon.area() * tech.DBU**2 >= tech.MIN_AREA[layer], (net, layer)


# PACKAGE BOUNDARY
def test_router_imports_no_cell_and_no_check():
    code = (
        "import pkgutil, sys, importlib, alrun.route\n"
        "for module in pkgutil.iter_modules(alrun.route.__path__):\n"
        "    importlib.import_module('alrun.route.' + module.name)\n"
        "print(' '.join(sorted(m for m in sys.modules if m.startswith(('alrun.cells', 'alrun.checks')))))\n"
    )
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert result.stdout.strip() == ""
