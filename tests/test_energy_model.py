import numpy as np
import pytest

from alrun.sar.energy import first_pattern, reference_energy
from alrun.sar.loop import SplitArray, ideal_weights
from alrun.sar.search import SAR10_JUMPS, search

PLAN = search(10, SAR10_JUMPS)
IDEAL = SplitArray.from_weights(PLAN, ideal_weights(PLAN))


def test_first_pattern_puts_half_the_array_on_vref():
    units = np.array(list(IDEAL.units().values()))
    assert units @ first_pattern(IDEAL) == pytest.approx(512)


def test_ramp_mean_matches_the_hand_figure():
    # 439 Cu VREF^2 a conversion for this J in the plan's hand calculation
    energy = reference_energy(IDEAL, np.arange(1024) + 0.5)
    assert energy.mean() == pytest.approx(439, abs=0.5)


def test_first_pattern_from_the_sampled_input_costs_a_quarter_of_the_array():
    # With the top plate floating, the top moves by half a VREF, so the 512 units on VREF take 256 Cu VREF
    one_step = SplitArray.from_weights(search(1, (1,)), {"AU": 1.0, "SU": 1.0})
    assert reference_energy(one_step, [0.3], vcm=0.5)[0] == pytest.approx(0.5)
    assert reference_energy(one_step, [1.7], vcm=0.2)[0] == pytest.approx(0.5)


def test_setting_the_first_pattern_twice_costs_more():
    inputs = np.arange(1024) + 0.5
    once = reference_energy(IDEAL, inputs)
    twice = reference_energy(IDEAL, inputs, repeat_first=True)
    assert np.all(twice > once)
    assert (twice - once).mean() == pytest.approx(256, rel=0.1)
