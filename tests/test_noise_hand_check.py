import pytest

from alrun.checks import CheckError
from alrun.checks import noise_hand

PRINTOUT = "noise_uv = {noise}\nnoise_error_uv = 4.7\nhand_uv = {hand}\ndecision_ns = 1.15\n"


def log(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "noise, hand, passed",
    [(100.0, 100.0, True), (199.0, 100.0, True), (201.0, 100.0, False), (100.0, 199.0, True), (100.0, 201.0, False)],
)
def test_ratio_either_side_of_the_factor(noise, hand, passed):
    lines, result = noise_hand.compare(noise, hand)
    assert result is passed
    assert lines[-1].startswith("NOISE-HAND PASS" if passed else "NOISE-HAND FAIL")


def test_figures_are_read_from_the_printout(tmp_path):
    values = noise_hand.read_figures(log(tmp_path, PRINTOUT.format(noise=97.3, hand=98.8)), ("noise_uv", "hand_uv"))
    assert values == {"noise_uv": 97.3, "hand_uv": 98.8}


@pytest.mark.parametrize(
    "text, message",
    [
        ("noise_uv = 97.3\n", "prints no hand_uv"),
        (PRINTOUT.format(noise="nan", hand=98.8), "not a positive figure"),
        (PRINTOUT.format(noise="failed", hand=98.8), "not a number"),
        (PRINTOUT.format(noise=97.3, hand=98.8) + "hand_uv = 50\n", "printed twice"),
        (PRINTOUT.format(noise=-3, hand=98.8), "not a positive figure"),
    ],
)
def test_garbled_printout_cannot_be_judged(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        noise_hand.read_figures(log(tmp_path, text), ("noise_uv", "hand_uv"))


def test_missing_printout_fails_the_check(tmp_path, capsys):
    assert noise_hand.main([str(tmp_path / "absent.log")]) == 2
    assert "NOISE-HAND FAIL" in capsys.readouterr().out


def test_check_passes_and_fails_end_to_end(tmp_path, capsys):
    assert noise_hand.main([str(log(tmp_path, PRINTOUT.format(noise=97.3, hand=98.8)))]) == 0
    assert noise_hand.main([str(log(tmp_path, PRINTOUT.format(noise=250.0, hand=98.8)))]) == 1
