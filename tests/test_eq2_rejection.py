import pytest

from alrun.sar import JumpVectorError, search


@pytest.mark.parametrize(
    "n_bits, jumps, condition",
    [
        # j(1) not 1 + sum of the rest (j(1) = 2^(N-1) holds)
        (4, (8, 3, 2, 1), r"j\(1\) = 8 but 1 \+ sum of j\(2\.\.4\) = 7"),
        (10, (512, 142, 172, 79, 57, 30, 16, 8, 4, 2, 2), r"j\(1\) = 512 but 1 \+ sum of j\(2\.\.11\) = 513"),
        # negative error range with the sums right
        (4, (8, 1, 5, 1), r"e\(2\) = -3 is negative"),
        (10, (512, 300, 14, 79, 57, 30, 16, 8, 4, 2, 1), r"e\(1\) = -88 is negative"),
        # zero and negative jumps
        (4, (8, 3, 2, 2, 0), r"j\(5\) = 0 is not a positive jump"),
        (4, (8, 4, 2, 2, -1), r"j\(5\) = -1 is not a positive jump"),
        # j(1) = 1 + sum of the rest, but not 2^(N-1)
        (4, (9, 4, 2, 1, 1), r"j\(1\) = 9 but 2\^\(N-1\) = 8"),
        (10, (256, 128, 64, 32, 16, 8, 4, 2, 1, 1), r"j\(1\) = 256 but 2\^\(N-1\) = 512"),
    ],
)
def test_broken_eq2_is_refused(n_bits, jumps, condition):
    with pytest.raises(JumpVectorError, match=condition):
        search(n_bits, jumps)


@pytest.mark.parametrize(
    "n_bits, jumps, condition",
    [
        (4, (), "jump vector is empty"),
        (4, (8, 3, 2.5, 1, 1), r"j\(3\) = 2\.5 is not an integer"),
        (4, (8, "3", 2, 1, 1), r"j\(2\) = '3' is not an integer"),
        (4, (8, True, 2, 1, 1), r"j\(2\) = True is not an integer"),
        (4, "83211", "not a sequence of integers"),
        (4, None, "not a sequence of integers"),
        (4.0, (8, 3, 2, 1, 1), r"N = 4\.0 is not an integer"),
        (0, (1,), "N = 0 must be at least 1"),
    ],
)
def test_garbled_input_is_refused(n_bits, jumps, condition):
    with pytest.raises(JumpVectorError, match=condition):
        search(n_bits, jumps)


def test_refusal_returns_no_weights():
    result = None
    with pytest.raises(JumpVectorError):
        result = search(4, (8, 1, 5, 1))
    assert result is None
