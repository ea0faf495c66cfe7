import importlib
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sizing = importlib.import_module("comparator_sizing")


def point(corner, **changes):
    values = dict(current=4e-6, gm_over_id=16.0, gamma=1.6, vth=0.53, junction=0.09e-15, oxide=7.3e-15, switch=5e3, vdd=1.2, temp=27.0)
    values.update(changes)
    return sizing.Point(corner=corner, **values)


def corners(tt=None, ss=None, ff=None):
    return {
        "tt": tt or point("tt"),
        "ss_cold": ss or point("ss_cold", current=1.1e-6, gm_over_id=23.0, gamma=1.25, vth=0.62, temp=-40.0),
        "ff_hot": ff or point("ff_hot", current=8e-6, gm_over_id=11.8, gamma=1.8, vth=0.46, temp=85.0),
    }


def test_needed_capacitance_is_the_hand_formula():
    # 4 k 300.15 K x 1.6 / (1.9 x (180 uV)^2 x 16 x 0.53 V) = 48.2 fF
    assert point("tt").needed_capacitance() == pytest.approx(48.2e-15, rel=2e-3)


@pytest.mark.parametrize("noisy", ["tt", "ff_hot"])
def test_the_noisiest_corner_sets_the_capacitance(noisy):
    quiet = dict(gamma=1.0, gm_over_id=20.0)
    loud = dict(gamma=2.0, gm_over_id=10.0)
    points = corners(tt=point("tt", **(loud if noisy == "tt" else quiet)), ff=point("ff_hot", temp=85.0, vth=0.46, **(loud if noisy == "ff_hot" else quiet)))
    _, _, figures = sizing.size(points)
    assert figures["integration_ff"] == pytest.approx(points[noisy].needed_capacitance() * 1e15)


def test_input_fingers_come_in_fours_and_step_past_the_boundary():
    points = corners()
    integration = max(p.needed_capacitance() for p in points.values())
    budget = sizing.WIRING_MARGIN * sizing.DECIDE - sizing.LATCH
    needed = integration * points["ss_cold"].vth / budget
    # a finger current that just carries the need with 4 fingers, and one just short of it
    exact = needed / (4 * sizing.INPUT_FINGER)
    enough, _, _ = sizing.size(corners(ss=point("ss_cold", current=exact * 1.001, vth=0.62, temp=-40.0)))
    short, _, _ = sizing.size(corners(ss=point("ss_cold", current=exact * 0.999, vth=0.62, temp=-40.0)))
    assert enough["XIA"] == (sizing.INPUT_FINGER, 4) and short["XIA"] == (sizing.INPUT_FINGER, 8)
    assert short["XT"] == short["XIA"] == short["XIB"]


def test_drains_that_already_hold_the_capacitance_are_refused():
    with pytest.raises(ValueError, match="already hold"):
        sizing.size(corners(tt=point("tt", junction=1e-13)))


def test_the_tool_writes_the_committed_schematic(tmp_path):
    target = tmp_path / "sar_comparator.spice"
    assert sizing.main([str(target)]) == 0
    assert target.read_text() == (ROOT / "cells" / "sar_comparator.spice").read_text()
