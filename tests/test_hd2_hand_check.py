import math

import pytest

from alrun.checks.hd2_hand import compare, main

SIX = 20 * math.log10(2)


def logs(tmp_path, hd2="hd2_dbc = -73.2681", hand="hd2_hand_dbc = -7.53620e+01"):
    tracking = tmp_path / "tracking.log"
    sampling = tmp_path / "sampling.log"
    tracking.write_text(f"boost_ratio = 0.9465\n{hd2}\nhd3_dbc = -92.0893\n")
    sampling.write_text(f"ron_ohm = 7.6547\n{hand}\n")
    return [str(tracking), str(sampling)]


def test_close_figures_pass():
    assert compare(-73.27, -75.36)[1]


@pytest.mark.parametrize("offset", [SIX - 0.01, -(SIX - 0.01)])
def test_just_inside_a_factor_two_passes_either_way(offset):
    assert compare(-70.0 + offset, -70.0)[1]


@pytest.mark.parametrize("offset", [SIX + 0.01, -(SIX + 0.01)])
def test_just_past_a_factor_two_fails_either_way(offset):
    assert not compare(-70.0 + offset, -70.0)[1]


def test_the_printouts_are_read(tmp_path):
    assert main(logs(tmp_path)) == 0


def test_a_distant_figure_fails_from_the_printouts(tmp_path):
    assert main(logs(tmp_path, hd2="hd2_dbc = -60.0")) == 1


@pytest.mark.parametrize(
    "change",
    [
        {"hd2": "hd2 missing"},
        {"hand": "hd2_hand_dbc = n/a"},
        {"hand": "hd2_hand_dbc = -75\nhd2_hand_dbc = -76"},
        {"hd2": "hd2_dbc = nan"},
    ],
)
def test_missing_or_garbled_figures_cannot_be_judged(tmp_path, change):
    assert main(logs(tmp_path, **change)) == 2


def test_a_missing_printout_cannot_be_judged(tmp_path):
    paths = logs(tmp_path)
    assert main([paths[0], str(tmp_path / "none.log")]) == 2
