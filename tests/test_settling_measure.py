import math

import numpy as np
import pytest

from alrun.measure.settling import Result, SettlingError, Timing, settling, time_constant

TIMING = Timing(release=87.5e-9, cycle=12.5e-9, stretch=10.0, steps=11)
LSB = 1.2e-3  # V at the top plate
TAU = 0.6e-9
MOVES = [0, 142, -172, 79, -57, 30, -16, 8, -4, 2, -1]  # LSB, before each comparison


def top_plate(stretch, tau=TAU, tail=None):
    """Top plate that starts at 0.6 V at the first pattern and moves by MOVES, half a cycle before each read."""
    time = np.linspace(0, TIMING.release + 12 * TIMING.cycle * stretch, 200001)
    value = np.full(time.size, 0.6)
    for index, move in enumerate(MOVES):
        if index == 0:
            continue
        at = TIMING.release + (index + 0.5) * TIMING.cycle * stretch
        slow = tau if tail is None or index != tail[0] else tail[1]
        value += move * LSB * (1 - np.exp(-np.maximum(time - at, 0.0) / slow))
    return time, value


def test_a_known_exponential_gives_its_error():
    result = settling(top_plate(1.0), top_plate(10.0), TIMING, 2, 142)
    assert result.lsb == pytest.approx(LSB, rel=1e-6)
    # 6.25 ns after the move a 30 LSB step is e^(-6.25 / 0.6) short
    assert abs(result.errors[5]) == pytest.approx(30 * math.exp(-6.25 / 0.6), rel=1e-3)


def test_a_step_just_past_a_quarter_lsb_is_found():
    # tau chosen so that comparison 7 misses by 0.26 LSB
    slow = 6.25e-9 / math.log(16 / 0.26)
    result = settling(top_plate(1.0, tail=(6, slow)), top_plate(10.0), TIMING, 2, 142)
    step, error = result.worst(6, 11)
    assert step == 7 and error == pytest.approx(0.26, rel=1e-2)


def test_the_worst_is_found_in_either_order():
    result = Result(1e-3, np.array([0.1, 0.3, -0.5, 0.2]), np.zeros(4))
    assert result.worst(1, 4) == (3, 0.5)
    reverse = Result(1e-3, np.array([0.2, -0.5, 0.3, 0.1]), np.zeros(4))
    assert reverse.worst(1, 4) == (2, 0.5)


def test_a_range_outside_the_comparisons_fails():
    with pytest.raises(SettlingError):
        Result(1e-3, np.zeros(11), np.zeros(11)).worst(6, 12)


def test_a_long_run_that_ends_too_early_fails():
    time, value = top_plate(10.0)
    with pytest.raises(SettlingError):
        settling(top_plate(1.0), (time[:1000], value[:1000]), TIMING, 2, 142)


def test_a_top_plate_that_does_not_move_fails():
    time, _ = top_plate(10.0)
    with pytest.raises(SettlingError):
        settling(top_plate(1.0), (time, np.full(time.size, 0.6)), TIMING, 2, 142)


def test_a_garbled_waveform_fails():
    time, value = top_plate(1.0)
    value[100] = np.nan
    with pytest.raises(SettlingError):
        settling((time, value), top_plate(10.0), TIMING, 2, 142)


def test_the_time_constant_is_read_back():
    # a plate that waits 1.5 ns for its driver and then settles with TAU
    time = np.linspace(0, 20e-9, 20001)
    plate = 1.2 * (1 - np.exp(-np.maximum(time - 1.5e-9, 0) / TAU))
    assert time_constant(time, plate, 1.2, 0.0) == pytest.approx(TAU, rel=1e-3)


@pytest.mark.parametrize("tau", [0.3e-9, 1.2e-9])
def test_slower_and_faster_plates_are_told_apart(tau):
    time = np.linspace(0, 20e-9, 20001)
    plate = 1.2 * (1 - np.exp(-time / tau))
    assert time_constant(time, plate, 1.2, 0.0) == pytest.approx(tau, rel=1e-2)


def test_a_plate_that_never_gets_close_fails():
    time = np.linspace(0, 1e-8, 101)
    with pytest.raises(SettlingError):
        time_constant(time, np.full(101, 0.5), 1.2, 0.0)


def test_a_plate_already_at_its_final_value_fails():
    time = np.linspace(0, 1e-8, 101)
    with pytest.raises(SettlingError):
        time_constant(time, np.full(101, 1.2), 1.2, 0.0)
