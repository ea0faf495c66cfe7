import math

import numpy as np
import pytest

from alrun.measure import fft
from alrun.measure.spectrum import SpectrumError, enob, power_ratio_db, sine_fit, tone
from alrun.sar.loop import SplitArray, ideal_weights
from alrun.sar.search import SAR10_JUMPS, search

PLAN = search(10, SAR10_JUMPS)
IDEAL = SplitArray.from_weights(PLAN, ideal_weights(PLAN))
AMPLITUDE = 512 * 10 ** (-1 / 20)  # -1 dBFS in LSB


def ideal_long_sndr(mean=512.3):
    """SNDR of an ideal 10-bit quantizer over a 4096-sample coherent record, from its definition."""
    cycles = 1877
    inputs = fft.sine_inputs(4096, cycles, mean, AMPLITUDE, 0.2)
    codes = np.ceil(inputs) - 1
    error = codes - (inputs - 0.5)
    return 10 * math.log10(AMPLITUDE**2 / 2 / error.var())


# TONE
def test_tone_of_a_known_sine_and_noise():
    rng = np.random.default_rng(3)
    samples = fft.sine_inputs(4096, 1877, 0.0, 1.0, 0.7) + rng.normal(0, 1e-3, 4096)
    found = tone(samples, 1877)
    assert found.signal == pytest.approx(0.5, rel=1e-3)
    assert found.error == pytest.approx(1e-6, rel=0.05)
    assert found.sndr_db == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.2)


@pytest.mark.parametrize("level_db", [-50.0, -70.0])
def test_tone_recovers_a_known_second_harmonic(level_db):
    angle = 2 * np.pi * 63 * np.arange(128) / 128 + 0.4
    samples = np.sin(angle) + 10 ** (level_db / 20) * np.sin(2 * angle + 1.0)
    found = tone(samples, 63)
    assert found.sfdr_db == pytest.approx(-level_db, abs=1e-6)
    assert found.spur_bin == 2  # 126 folds onto 2
    assert found.sndr_db == pytest.approx(-level_db, abs=1e-6)


def test_tone_picks_the_larger_spur_in_either_order():
    angle = 2 * np.pi * 63 * np.arange(128) / 128
    for second, third in ((1e-3, 3e-3), (3e-3, 1e-3)):
        samples = np.sin(angle) + second * np.sin(2 * angle) + third * np.sin(3 * angle)
        assert tone(samples, 63).sfdr_db == pytest.approx(-20 * math.log10(max(second, third)), abs=1e-6)


@pytest.mark.parametrize("samples", [[1.0] * 7, [0.0, 1.0, math.nan] + [0.0] * 21, [[0.0] * 24]])
def test_tone_refuses_a_short_or_garbled_record(samples):
    with pytest.raises(SpectrumError):
        tone(samples, 3)


def test_tone_refuses_a_record_without_signal():
    with pytest.raises(SpectrumError):
        tone([512.0] * 24, 11).sndr_db


def test_sine_fit_recovers_mean_amplitude_and_phase():
    samples = fft.sine_inputs(24, 11, 500.25, 456.0, 1.1)
    assert sine_fit(samples, 11) == pytest.approx((500.25, 456.0, 1.1), abs=1e-9)


def test_power_ratio_and_enob():
    assert power_ratio_db(1.0, 0.25, 0.25) == pytest.approx(10 * math.log10(2))
    assert enob(61.96) == pytest.approx(10.0, abs=1e-3)
    with pytest.raises(SpectrumError):
        power_ratio_db(1.0, -0.1, 0.2)
    with pytest.raises(SpectrumError):
        power_ratio_db(1.0, 0.0)


# CONSTRUCTION
def worst_phase(mean=512.3):
    """Phase of the 24-sample record at which a plain FFT of ideal codes strays most from the long record."""
    reference = ideal_long_sndr(mean)
    phases = np.linspace(0, 2 * np.pi / 24, 97)
    errors = [abs(tone(IDEAL.convert(fft.sine_inputs(24, 11, mean, AMPLITUDE, phase)), 11).sndr_db - reference) for phase in phases]
    return phases[int(np.argmax(errors))], max(errors)


def test_ideal_quantizer_at_its_worst_phase_reads_the_long_record():
    phase, plain_error = worst_phase()
    assert plain_error > 1.0  # why the short form does not read its own FFT
    codes = IDEAL.convert(fft.sine_inputs(24, 11, 512.3, AMPLITUDE, phase))
    found = fft.figures(codes, IDEAL, 11, 0.0, input_mean=512.3)
    assert found.excess_lsb == 0
    assert abs(found.sndr_noiseless_db - ideal_long_sndr()) < 0.2
    assert found.offset_lsb == pytest.approx(0.0, abs=0.5)  # any offset within a code matches


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_alignment_takes_out_an_offset_and_a_delay_of_either_sign(shift):
    codes = IDEAL.convert(fft.sine_inputs(24, 11, 512 + 10 * shift, AMPLITUDE, 0.5 + shift / AMPLITUDE))
    matched = fft.align(codes, IDEAL, 11)
    assert np.all(matched.excess == 0)
    assert matched.mean == pytest.approx(512 + 10 * shift, abs=0.5)
    # a converter that reads high has its transfer curve, and its b(1) transition, moved down
    assert fft.figures(codes, IDEAL, 11, 0.0, matched).offset_lsb == pytest.approx(-10 * shift, abs=0.5)


def test_a_known_input_noise_is_recovered_as_excess():
    rng = np.random.default_rng(7)
    found, true = [], []
    for _ in range(12):
        inputs = fft.sine_inputs(24, 11, 512 + rng.uniform(-15, 15), AMPLITUDE, rng.uniform(0, 2 * np.pi))
        codes = IDEAL.convert(inputs + rng.normal(0, 0.5, 24))
        found.append(fft.figures(codes, IDEAL, 11, 0.0).excess_lsb ** 2)
        # the rise of the total error over that of the noiseless codes
        true.append(np.var(codes - inputs) - np.var(IDEAL.convert(inputs) - inputs))
    assert np.mean(found) == pytest.approx(np.mean(true), rel=0.2)


def test_a_known_second_harmonic_is_recovered():
    angle = 2 * np.pi * 63 * np.arange(128) / 128 + 0.4
    inputs = 512.3 + AMPLITUDE * np.sin(angle) + AMPLITUDE * 10 ** (-50 / 20) * np.sin(2 * angle)
    found = fft.figures(IDEAL.convert(inputs), IDEAL, 63, 0.0)
    assert found.sfdr_db == pytest.approx(50, abs=1)
    assert found.excess_lsb == pytest.approx(AMPLITUDE * 10 ** (-50 / 20) / math.sqrt(2), rel=0.1)


def test_added_noise_lowers_the_sndr_by_its_power():
    codes = IDEAL.convert(fft.sine_inputs(24, 11, 512.3, AMPLITUDE, 0.4))
    quiet = fft.figures(codes, IDEAL, 11, 0.0)
    noisy = fft.figures(codes, IDEAL, 11, 1 / 12)
    # the long record's error is about 1/12 LSB^2, so doubling it costs about 3 dB
    assert quiet.sndr_noiseless_db - noisy.sndr_db == pytest.approx(3.0, abs=0.1)
    assert noisy.sndr_noiseless_db == quiet.sndr_noiseless_db
    assert noisy.enob == pytest.approx((noisy.sndr_db - 1.76) / 6.02)


def test_a_record_without_a_sine_or_out_of_range_fails():
    with pytest.raises(SpectrumError):
        fft.figures([512] * 24, IDEAL, 11, 0.0)
    codes = IDEAL.convert(fft.sine_inputs(24, 11, 600, AMPLITUDE, 0.4))
    with pytest.raises(SpectrumError):
        fft.figures(codes, IDEAL, 11, 0.0)


def test_long_record_cycles_are_odd_and_near():
    assert fft.long_cycles(11, 24) == 1877
    assert fft.long_cycles(63, 128) == 2017  # 2015 is as near
    assert fft.long_cycles(1, 4) % 2 == 1


# ADDED NOISE
def test_added_noise_against_a_hand_figure():
    # 250 uV over 0.95 is 263.2 uV, 0.2246 LSB of 1.171875 mV; kT/C of 20.45 pF at 300.15 K over 0.95 is 14.6 uV
    found = fft.added_noise_lsb2(250e-6, 0.95, 1024 * 19.97e-15, 27.0, 1.2 / 1024)
    hand = ((250e-6 / 0.95) ** 2 + 1.380649e-23 * 300.15 / (1024 * 19.97e-15 * 0.95)) / (1.2 / 1024) ** 2
    assert found == pytest.approx(hand, rel=1e-12)
    assert math.sqrt(found) == pytest.approx(0.2251, abs=1e-3)


@pytest.mark.parametrize("arguments", [(0.0, 0.95, 2e-11, 27.0, 1e-3), (250e-6, 1.2, 2e-11, 27.0, 1e-3), (250e-6, 0.95, math.nan, 27.0, 1e-3), (250e-6, 0.95, 2e-11, -300.0, 1e-3)])
def test_added_noise_refuses_bad_inputs(arguments):
    with pytest.raises(SpectrumError):
        fft.added_noise_lsb2(*arguments)


# CODE RECORD
def record(codes):
    lines = ["Reference value : 1.0e-07"]
    for index, code in enumerate(codes):
        bits, value = PLAN.convert(code + 0.5)
        lines.append(f"sar_logic: code {value} bits {''.join(map(str, bits))} at {193750 + 200000 * index}")
    return "\n".join(lines)


def test_read_codes_in_order():
    assert fft.read_codes(record([100, 512, 900]), PLAN, 3) == [100, 512, 900]


def test_read_codes_refuses_a_short_record():
    with pytest.raises(SpectrumError, match="2 codes, 3"):
        fft.read_codes(record([100, 512]), PLAN, 3)


def test_read_codes_refuses_a_missing_record():
    with pytest.raises(SpectrumError, match="0 codes"):
        fft.read_codes("ngspice printed nothing", PLAN, 3)


@pytest.mark.parametrize(
    "garbled",
    [
        "sar_logic: code 512 bits 1000000000 at 5",  # ten bits
        "sar_logic: code 513 bits 10000000000 at 5",  # code against its bits
        "sar_logic: code x bits 10000000000 at 5",
    ],
)
def test_read_codes_refuses_a_garbled_line(garbled):
    with pytest.raises(SpectrumError):
        fft.read_codes(record([100]) + "\n" + garbled, PLAN, 2)


def test_read_codes_refuses_times_out_of_order():
    lines = record([100, 512]).splitlines()
    with pytest.raises(SpectrumError, match="does not follow"):
        fft.read_codes("\n".join([lines[0], lines[2], lines[1]]), PLAN, 2)


# POWER
def test_a_sinking_source_adds_nothing():
    assert fft.source_power(0.6, -30e-6) == 0.0
    assert fft.source_power(1.2, 100e-6) == pytest.approx(120e-6)
    with pytest.raises(SpectrumError):
        fft.source_power(1.2, math.nan)
