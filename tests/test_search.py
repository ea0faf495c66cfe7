import pytest

from alrun.sar import search

EXAMPLE = (8, 3, 2, 1, 1)
SAR10 = (512, 142, 172, 79, 57, 30, 16, 8, 4, 2, 1)


# EXAMPLE OF FIG. 1
def test_example_ranges_and_weights():
    plan = search(4, EXAMPLE)
    assert plan.errors == (2, 1, 1, 0, 0)
    assert plan.weights == (6, 4, 2, 2, 1)
    assert sum(plan.weights) == 15


# The plot of Fig. 1 did not survive the text copy of the reference, so the
# input (9.5 LSB) is ours; the two cases are those of its caption.
def test_fig1a_every_decision_right():
    plan = search(4, EXAMPLE)
    bits, code = plan.convert(9.5)
    assert bits == [1, 0, 1, 0, 1]
    assert plan.references(bits) == [8, 11, 9, 10, 9]
    assert code == 9


def test_fig1b_wrong_first_decision_inside_e1():
    plan = search(4, EXAMPLE)
    bits, code = plan.convert(9.5, dac_error={1: plan.errors[0]})
    assert bits[0] == 0
    assert plan.references(bits) == [8, 5, 7, 8, 9]
    assert code == 9


# SAR10 VECTOR
def test_sar10_ranges_and_weights():
    plan = search(10, SAR10)
    assert plan.errors == (228, 26, 40, 5, 2, 0, 0, 0, 0, 0, 0)
    assert plan.weights == (284, 344, 158, 114, 60, 32, 16, 8, 4, 2, 1)
    assert sum(plan.weights) == 1023


@pytest.mark.parametrize("n_bits, jumps", [(4, EXAMPLE), (10, SAR10)])
def test_every_code_converts_to_itself(n_bits, jumps):
    plan = search(n_bits, jumps)
    for code in range(2**n_bits):
        assert plan.convert(code + 0.5)[1] == code


@pytest.mark.parametrize("n_bits, jumps", [(4, EXAMPLE), (10, SAR10)])
def test_step1_error_inside_e1_is_corrected(n_bits, jumps):
    plan = search(n_bits, jumps)
    for error in (plan.errors[0], -plan.errors[0]):
        for code in range(2**n_bits):
            assert plan.convert(code + 0.5, dac_error={1: error})[1] == code


def test_step1_error_one_past_e1_costs_one_lsb():
    plan = search(10, SAR10)
    for error in (229, -229):
        worst = max(abs(plan.convert(code + 0.5, dac_error={1: error})[1] - code) for code in range(1024))
        assert worst == 1


def test_code_needs_every_decision():
    plan = search(4, EXAMPLE)
    with pytest.raises(ValueError, match="expected 5 decisions"):
        plan.code([1, 0, 1])
