import math

import numpy as np
import pytest

from alrun.measure.spectrum import SpectrumError, folded_bin, harmonics_dbc, read_wrdata, value_at

N = 64
K = 31


def tone(levels_dbc: dict[int, float], amplitude=0.5, offset=0.6, count=N, cycles=K):
    n = np.arange(count)
    data = offset + amplitude * np.sin(2 * np.pi * cycles * n / count + 0.3)
    for order, level in levels_dbc.items():
        data += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * order * cycles * n / count + 1.1 * order)
    return data


# KNOWN TONES
def test_second_and_third_harmonic_are_read_back():
    levels = harmonics_dbc(tone({2: -66.0, 3: -72.5}), K)
    assert levels[2] == pytest.approx(-66.0, abs=1e-6)
    assert levels[3] == pytest.approx(-72.5, abs=1e-6)


def test_harmonics_are_told_apart_in_both_orders():
    low_second = harmonics_dbc(tone({2: -80.0, 3: -60.0}), K)
    low_third = harmonics_dbc(tone({2: -60.0, 3: -80.0}), K)
    assert low_second[2] == pytest.approx(-80.0, abs=1e-6) and low_second[3] == pytest.approx(-60.0, abs=1e-6)
    assert low_third[2] == pytest.approx(-60.0, abs=1e-6) and low_third[3] == pytest.approx(-80.0, abs=1e-6)


def test_a_harmonic_just_past_minus_66_dbc_reads_above_it():
    assert harmonics_dbc(tone({2: -65.9}), K)[2] > -66.0
    assert harmonics_dbc(tone({2: -66.1}), K)[2] < -66.0


def test_harmonics_fold_about_nyquist():
    # 2 x 31 = 62 folds to bin 2 and 3 x 31 = 93 to bin 29 of 64
    assert folded_bin(2, 31, 64) == 2
    assert folded_bin(3, 31, 64) == 29


def test_the_level_does_not_depend_on_amplitude_or_offset():
    a = harmonics_dbc(tone({2: -70.0}, amplitude=0.1, offset=0.0), K)[2]
    b = harmonics_dbc(tone({2: -70.0}, amplitude=0.53, offset=0.57), K)[2]
    assert a == pytest.approx(b, abs=1e-6)


def test_a_pure_tone_reads_at_the_floor():
    assert harmonics_dbc(tone({}), K)[2] < -200


# BAD INPUT
@pytest.mark.parametrize(
    "samples, cycles",
    [
        (np.zeros(4), 1),  # too few
        (tone({}), 32),  # not below Nyquist
        (tone({}), 0),
        (tone({}, count=64, cycles=30), 30),  # common factor
        (np.where(np.arange(N) == 5, np.nan, tone({})), K),
        (np.full(N, 0.6), K),  # no fundamental
        (tone({}).reshape(8, 8), K),
    ],
)
def test_bad_samples_fail(samples, cycles):
    with pytest.raises(SpectrumError):
        harmonics_dbc(samples, cycles)


def test_a_harmonic_on_the_fundamental_bin_fails():
    # 3 cycles in 8 samples: the seventh harmonic, 21 mod 8 = 5, folds onto bin 3
    with pytest.raises(SpectrumError):
        harmonics_dbc(tone({}, count=8, cycles=3), 3, orders=(7,))


# WAVEFORM FILES
def write(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def test_wrdata_file_is_read(tmp_path):
    path = write(tmp_path / "w.txt", [(t, 2 * t, t, 3 * t) for t in (0.0, 1.0, 2.0)])
    time, waves = read_wrdata(path, ["a", "b"])
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(waves["b"]) == [0.0, 3.0, 6.0]
    assert value_at(time, waves["a"], [0.5])[0] == pytest.approx(1.0)


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(SpectrumError):
        read_wrdata(tmp_path / "none.txt", ["a"])


@pytest.mark.parametrize(
    "text",
    [
        "0 1 0\n1 2 1\n",  # a column short
        "0 1\n1 x\n",  # not a number
        "0 1\n",  # one point
        "0 1\n0 2\n",  # time does not rise
        "0 nan\n1 2\n",
    ],
)
def test_garbled_wrdata_file_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(SpectrumError):
        read_wrdata(path, ["a"])


def test_time_columns_that_differ_fail(tmp_path):
    path = write(tmp_path / "w.txt", [(0.0, 1.0, 0.0, 1.0), (1.0, 1.0, 1.5, 1.0)])
    with pytest.raises(SpectrumError):
        read_wrdata(path, ["a", "b"])


def test_instant_outside_the_waveform_fails():
    with pytest.raises(SpectrumError):
        value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


def test_hd2_of_a_square_law_curve():
    # v + c v^2 on a sine of amplitude a gives a second harmonic of c a / 2
    a, c = 0.5, 0.004
    n = np.arange(N)
    v = a * np.sin(2 * np.pi * K * n / N)
    assert harmonics_dbc(v + c * v**2, K)[2] == pytest.approx(20 * math.log10(c * a / 2), abs=1e-3)
