import csv
import pathlib

import numpy as np
import pytest

from alrun.measure import linearity
from alrun.sar.loop import SplitArray, ramp
from alrun.sar.search import search

JUMPS = (512, 142, 172, 79, 57, 30, 16, 8, 4, 2, 1)
STEPS = len(JUMPS)
CODE_WEIGHTS = np.array([2 * j for j in JUMPS[1:]] + [1])
FULL_SCALE = 1024.0
POINTS_PER_LSB = 64
BAR = 2 / POINTS_PER_LSB  # two ramp steps
TT_WEIGHTS = pathlib.Path(__file__).parent / "cases" / "sar10_dac_weights_tt.csv"


# WEIGHT SETS
def ideal_groups() -> dict[str, float]:
    groups = {"AU": 1.0, "SU": 1.0}
    for k in range(2, STEPS + 1):
        groups[f"A{k}"] = float(JUMPS[k - 1])
        groups[f"S{k}"] = float(JUMPS[k - 1])
    return groups


def with_error(group: str, delta: float) -> dict[str, float]:
    groups = ideal_groups()
    groups[group] += delta
    return groups


def tt_groups() -> dict[str, float]:
    lines = [line for line in TT_WEIGHTS.read_text().splitlines() if not line.startswith("#")]
    return {row["group"]: float(row["units"]) for row in csv.DictReader(lines)}


CASES = {
    "tt": tt_groups,
    "ideal": ideal_groups,
    "A2+0.5": lambda: with_error("A2", 0.5),
    "S5-0.3": lambda: with_error("S5", -0.3),
    "A11+0.4": lambda: with_error("A11", 0.4),
}


# INDEPENDENT MODEL
def normalised(groups):
    scale = FULL_SCALE / sum(groups.values())
    up = np.array([groups[f"A{k}"] for k in range(2, STEPS + 1)]) * scale
    down = np.array([groups[f"S{k}"] for k in range(2, STEPS + 1)]) * scale
    first = (groups["SU"] + sum(groups[f"S{k}"] for k in range(2, STEPS + 1))) * scale
    return first, up, down


def convert(groups, vin):
    first, up, down = normalised(groups)
    vin = np.asarray(vin, dtype=float)
    threshold = np.full(vin.shape, first)
    code = np.zeros(vin.shape, dtype=int)
    for k in range(STEPS):
        bit = vin > threshold
        code += np.where(bit, CODE_WEIGHTS[k], 0)
        if k + 1 < STEPS:
            threshold = threshold + np.where(bit, up[k], -down[k])
    return code


def code_intervals(groups):
    first, up, down = normalised(groups)

    # thresholds of every decision path
    bits = (np.arange(2**STEPS)[:, None] >> np.arange(STEPS - 1, -1, -1)) & 1
    thresholds = np.empty(bits.shape)
    thresholds[:, 0] = first
    for k in range(1, STEPS):
        thresholds[:, k] = thresholds[:, k - 1] + np.where(bits[:, k - 1] == 1, up[k - 1], -down[k - 1])

    # input interval of each path
    lower = np.where(bits == 1, thresholds, -np.inf).max(axis=1)
    upper = np.where(bits == 0, thresholds, np.inf).min(axis=1)

    # Drop intervals narrower than 1e-9 LSB. The same level reached along two paths can differ
    # by a rounding error, and the sliver between them is not a real code.
    keep = upper - lower > 1e-9
    order = np.argsort(lower[keep])
    return (bits[keep] @ CODE_WEIGHTS)[order], lower[keep][order]


def transition_levels(groups):
    codes, lower = code_intervals(groups)
    assert np.all(np.diff(codes) >= 0), "code is not monotonic in the input"
    return lower[np.searchsorted(codes, np.arange(1, 1024))]


def model_linearity(groups):
    levels = transition_levels(groups)
    width = (levels[-1] - levels[0]) / 1022
    dnl = np.diff(levels) / width - 1
    inl = (levels[1:] - levels[0]) / width - np.arange(1, 1023)
    return dnl, inl


# PROJECT MEASUREMENT
def project_linearity(groups):
    plan = search(10, JUMPS)
    array = SplitArray.from_weights(plan, groups)
    return linearity(array.convert(ramp(10, POINTS_PER_LSB)), 10, POINTS_PER_LSB)


# MODEL SELF-CHECKS
def test_model_ideal_levels_are_integers():
    levels = transition_levels(ideal_groups())
    assert np.array_equal(levels, np.arange(1, 1024, dtype=float))


@pytest.mark.parametrize("case", CASES)
def test_model_levels_match_direct_conversion(case):
    groups = CASES[case]()
    levels = transition_levels(groups)
    codes = np.arange(1, 1024)
    assert np.all(convert(groups, levels - 1e-6) < codes)
    assert np.all(convert(groups, levels + 1e-6) >= codes)


# KNOWN STEP ERROR
# A2 is switched only after b(1) = 1, so every threshold above 512 moves up by 0.5 unit and every
# threshold below stays. Code 511 then spans (511, 512.5] and T(1023) becomes 1023.5, so
# W = 1022.5 / 1022 and DNL(511) = 1.5 / W - 1. The rescale to 1024 units cancels in end-point DNL.
def test_a2_step_worst_dnl():
    expected = 510.5 / 1022.5  # 0.49927

    dnl, _ = model_linearity(with_error("A2", 0.5))
    assert np.argmax(np.abs(dnl)) + 1 == 511
    assert dnl[510] == pytest.approx(expected, abs=1e-9)

    result = project_linearity(with_error("A2", 0.5))
    assert result.dnl_code == 511
    assert result.dnl[510] == pytest.approx(expected, abs=BAR)
    assert result.dnl_lsb == pytest.approx(expected, abs=BAR)


# AGREEMENT WITH THE PROJECT
@pytest.mark.parametrize("case", CASES)
def test_models_agree(case):
    groups = CASES[case]()
    dnl, inl = model_linearity(groups)
    result = project_linearity(groups)

    assert result.dnl.shape == dnl.shape
    assert result.inl.shape == inl.shape
    assert inl[-1] == pytest.approx(0, abs=1e-9)

    # per code
    assert np.max(np.abs(result.dnl - dnl)) <= BAR
    assert np.max(np.abs(result.inl - inl)) <= BAR

    # worst codes
    assert result.dnl_lsb == pytest.approx(np.max(np.abs(dnl)), abs=BAR)
    assert result.inl_lsb == pytest.approx(np.max(np.abs(inl)), abs=BAR)

    if case == "ideal":
        assert np.all(dnl == 0) and np.all(inl == 0)
        assert np.all(result.dnl == 0) and np.all(result.inl == 0)
        assert result.dnl_lsb == 0 and result.inl_lsb == 0
        return

    # Compare signs at each model's own worst code, because near-equal peaks (A11+0.4 has
    # hundreds of codes near 0.4 LSB) let the two models pick different codes.
    model_worst = int(np.argmax(np.abs(dnl)))
    project_worst = result.dnl_code - 1
    assert abs(result.dnl[project_worst]) == pytest.approx(result.dnl_lsb)
    assert np.sign(result.dnl[model_worst]) == np.sign(dnl[model_worst])
    assert np.sign(dnl[project_worst]) == np.sign(result.dnl[project_worst])
