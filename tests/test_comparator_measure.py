import math

import numpy as np
import pytest

from alrun.measure import comparator as measure
from alrun.measure.comparator import UNDECIDED, decisions_at, flip_point, probit_fit, read_decisions

N = 2000
LEVELS = 1e-3 * np.linspace(0.6, 1.8, 10)
OFFSET = 1.17e-3


def phi(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def counted(ones, levels=LEVELS, total=N):
    inputs = np.repeat(levels, total)
    decisions = np.concatenate([np.r_[np.ones(count), np.zeros(total - count)] for count in ones])
    return inputs, decisions


def expected(sigma, offset=OFFSET, levels=LEVELS):
    return counted([round(N * phi((level - offset) / sigma)) for level in levels], levels)


def drawn(rng, sigma, offset=OFFSET, each=200):
    inputs = np.repeat(LEVELS, each)
    chance = np.array([phi((level - offset) / sigma) for level in inputs])
    return inputs, (rng.random(inputs.size) < chance).astype(int)


# PROBIT FIT
@pytest.mark.parametrize("sigma", [249e-6, 251e-6, 100e-6, 400e-6])
def test_expected_counts_give_sigma_and_offset(sigma):
    fit = probit_fit(*expected(sigma))
    assert fit.sigma == pytest.approx(sigma, rel=0.01)
    assert fit.offset == pytest.approx(OFFSET, abs=0.01 * sigma)
    assert fit.count == N * LEVELS.size


@pytest.mark.parametrize("sigma", [249e-6, 251e-6])
def test_sigma_either_side_of_the_limit(sigma):
    assert (probit_fit(*expected(sigma)).sigma > 250e-6) == (sigma > 250e-6)


def test_levels_are_tabulated_in_any_order():
    inputs, decisions = expected(250e-6)
    order = np.random.default_rng(3).permutation(inputs.size)
    fit = probit_fit(inputs[order], decisions[order])
    assert fit.sigma == pytest.approx(probit_fit(inputs, decisions).sigma, rel=1e-9)
    assert [level for level, _, _ in fit.table] == pytest.approx(list(LEVELS))
    assert all(total == N for _, _, total in fit.table)
    assert fit.table[0][1] < fit.table[-1][1]


def test_random_draws_and_their_standard_error():
    rng = np.random.default_rng(7)
    fit = probit_fit(*drawn(rng, 250e-6))
    assert fit.sigma == pytest.approx(250e-6, rel=0.1)

    spread = np.std([probit_fit(*drawn(rng, 250e-6)).sigma for _ in range(200)])
    assert spread / 2 < fit.sigma_error < 2 * spread


def test_swapped_sense_is_refused():
    inputs, decisions = expected(250e-6)
    with pytest.raises(ValueError, match="falls as the input rises"):
        probit_fit(inputs, 1 - decisions)
    with pytest.raises(ValueError, match="falls as the input rises"):
        probit_fit([1e-3, 1e-3, 2e-3, 2e-3], [1, 1, 0, 0])


@pytest.mark.parametrize(
    "ones",
    [[0, 0, 0, 0, 0, 4, 4, 4, 4, 4], [0, 0, 0, 0, 2, 4, 4, 4, 4, 4]],
    ids=["separated", "one-mixed-level"],
)
def test_separated_decisions_are_refused(ones):
    with pytest.raises(ValueError, match="too coarse for the noise"):
        probit_fit(*counted(ones, total=4))


@pytest.mark.parametrize(
    "inputs, decisions, message",
    [
        ([1e-3, 2e-3, 3e-3], [1, 1, 1], "every decision is 1"),
        ([1e-3, 1e-3, 1e-3], [0, 1, 0], "one level"),
        ([1e-3, 1e-3, 2e-3, 2e-3], [0, 1, 0, 1], "do not depend on the input"),
        ([1e-3, 2e-3, 3e-3], [0, 2, 1], "decision 2.0 at index 1 is not 0 or 1"),
        ([1e-3, 2e-3, 3e-3], [0, -1, 1], "decision -1.0 at index 1"),
        ([1e-3, 2e-3, 3e-3], [0, 0.5, 1], "decision 0.5 at index 1"),
        ([1e-3, 2e-3, 3e-3], [0, math.nan, 1], "decision nan at index 1"),
        ([1e-3, math.nan, 3e-3], [0, 1, 1], "inputs holds nan at index 1"),
        ([], [], "empty"),
        ([1e-3, 2e-3, 3e-3], [0, 1], "lengths differ: inputs 3, decisions 2"),
    ],
    ids=["all-ones", "one-level", "flat", "two", "minus-one", "half", "nan", "nan-input", "empty", "unequal"],
)
def test_garbled_decisions_are_refused(inputs, decisions, message):
    with pytest.raises(ValueError, match=message):
        probit_fit(inputs, decisions)


# FLIP POINT
STAIRCASE = 1e-3 * np.arange(-5, 6)


@pytest.mark.parametrize("index", [1, 4, 10])
def test_flip_point_is_midway(index):
    decisions = (np.arange(STAIRCASE.size) >= index).astype(int)
    flip = flip_point(STAIRCASE, decisions)
    assert flip.offset == pytest.approx(STAIRCASE[index] - 0.5e-3)
    assert flip.step == pytest.approx(1e-3)
    assert flip.index == index


@pytest.mark.parametrize(
    "inputs, decisions, message",
    [
        (STAIRCASE, [0, 0, 0, 1, 1, 0, 0, 1, 1, 1, 1], "change 3 times"),
        (STAIRCASE, [0, 0, 0, 1, 0, 1, 1, 1, 1, 1, 1], "chatters"),
        (STAIRCASE, [0] * 11, "does not span the offset"),
        (STAIRCASE, [1] * 11, "does not span the offset"),
        (STAIRCASE, [1] * 5 + [0] * 6, "sense looks swapped"),
        (STAIRCASE[::-1], [0] * 5 + [1] * 6, "must rise strictly"),
        (np.r_[STAIRCASE[:5], STAIRCASE[4:10]], [0] * 5 + [1] * 6, "must rise strictly"),
        (STAIRCASE, [0] * 5 + [1] * 5, "lengths differ"),
        ([], [], "empty"),
        (np.r_[STAIRCASE[:10], math.nan], [0] * 5 + [1] * 6, "nan at index 10"),
        (STAIRCASE, [0] * 5 + [2] + [1] * 5, "not 0 or 1"),
    ],
    ids=["two", "twice", "zeros", "ones", "falling-decisions", "falling", "repeated", "unequal", "empty", "nan", "garbled"],
)
def test_bad_staircase_is_refused(inputs, decisions, message):
    with pytest.raises(ValueError, match=message):
        flip_point(inputs, decisions)


# DECISIONS FROM WAVEFORMS
VDD = 1.8
T = 1e-9 * np.array([0, 1, 4, 5, 6, 9, 10])
HIGH = np.array([1.8, 1.8, 1.8, 1.8, 0.0, 0.0, 0.0])
LOW = np.array([0.0, 0.0, 0.05, 1.8, 1.8, 1.8, 1.8])


@pytest.mark.parametrize("outp, outn, first", [(HIGH, LOW, 1), (LOW, HIGH, 0)], ids=["outp-high", "outn-high"])
def test_clean_outputs_give_decisions(outp, outn, first):
    decisions = decisions_at([2.5e-9, 8e-9, 0.0], T, outp, outn, VDD)
    assert decisions.tolist() == [first, 1 - first, first]
    assert decisions.dtype.kind == "i"


@pytest.mark.parametrize(
    "times, message",
    [
        ([2e-9, 4.5e-9], "at 4.5e-09 s is undecided with OUTP at 1.8 V and OUTN at 0.925 V"),
        ([5.5e-9], "undecided with OUTP at 0.9 V and OUTN at 1.8 V"),
        ([11e-9], "outside the waveform"),
        ([-1e-12], "outside the waveform"),
        ([math.nan], "outside the waveform"),
    ],
    ids=["mid-rail", "both-high", "late", "early", "nan"],
)
def test_bad_sample_is_refused(times, message):
    with pytest.raises(ValueError, match=message):
        decisions_at(times, T, HIGH, LOW, VDD)


@pytest.mark.parametrize(
    "t, outp, message",
    [
        (T[:-1], HIGH, "lengths differ"),
        (T[::-1], HIGH, "must rise strictly"),
        ([], [], "t is empty"),
        (T, np.r_[HIGH[:3], math.nan, HIGH[4:]], "outp holds nan at index 3"),
    ],
    ids=["unequal", "falling", "empty", "nan"],
)
def test_bad_waveform_is_refused(t, outp, message):
    with pytest.raises(ValueError, match=message):
        decisions_at([0.0], t, outp, LOW[: len(outp)], VDD)


# CROSSINGS
def test_crossing_is_interpolated_in_either_sense():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert measure.crossing(t, v, 0.25, 0.0, rising=True) == pytest.approx(0.25)
    assert measure.crossing(t, v, 0.25, 0.5, rising=True) == pytest.approx(2.25)
    assert measure.crossing(t, v, 0.25, 0.0, rising=False) == pytest.approx(1.75)


def test_crossing_that_never_happens_fails():
    with pytest.raises(ValueError, match="never rises through 2"):
        measure.crossing([0.0, 1.0], [0.0, 1.0], 2.0, 0.0, rising=True)
    with pytest.raises(ValueError, match="never falls"):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, 1.5, rising=False)


def test_crossing_refuses_garbled_waveforms():
    with pytest.raises(ValueError):
        measure.crossing([0.0, 1.0], [0.0, float("nan")], 0.5, 0.0, rising=True)
    with pytest.raises(ValueError):
        measure.crossing([0.0, 0.0], [0.0, 1.0], 0.5, 0.0, rising=True)


def test_read_decisions_marks_a_mid_rail_sample_undecided():
    t = [0.0, 1.0, 2.0, 3.0]
    outp = [1.2, 0.6, 0.0, 1.2]
    outn = [0.0, 0.0, 1.2, 0.0]
    found = read_decisions([0.0, 1.0, 2.0, 3.0], t, outp, outn, 1.2)
    assert list(found) == [1, UNDECIDED, 0, 1]
