from __future__ import annotations

import math
import re
from typing import NamedTuple

import numpy as np

from alrun.measure.spectrum import SpectrumError, enob, power_ratio_db, sine_fit, tone
from alrun.sar.loop import SplitArray
from alrun.sar.search import Search

BOLTZMANN = 1.380649e-23
LONG_COUNT = 4096
CODE_LINE = re.compile(r"sar_logic: code (\d+) bits ([01]{11}) at (\d+)")

# ALIGNMENT GRID
# Offset and amplitude in LSB and phase as arc at the peak in LSB, each searched this far either
# side of the sine fit in this step
ALIGN_SPAN = 1.0
ALIGN_STEP = 1 / 32
GAIN_SPAN = 0.5
GAIN_STEP = 1 / 16


# CODE RECORD
def read_codes(text: str, plan: Search, count: int) -> list[int]:
    """Codes that the SAR logic model printed, in order, after checking each against its own bits."""
    codes = []
    times = []
    for number, line in enumerate(text.splitlines(), 1):
        if "sar_logic:" not in line:
            continue
        match = CODE_LINE.search(line)
        if match is None:
            raise SpectrumError(f"line {number} of the code record is not a code: {line.strip()!r}")
        code, bits, at = int(match.group(1)), match.group(2), int(match.group(3))
        if plan.code([int(bit) for bit in bits]) != code:
            raise SpectrumError(f"line {number}: code {code} does not match its bits {bits}")
        if times and at <= times[-1]:
            raise SpectrumError(f"line {number}: code at {at} does not follow the one at {times[-1]}")
        codes.append(code)
        times.append(at)
    if len(codes) != count:
        raise SpectrumError(f"the record holds {len(codes)} codes, {count} were converted")
    return codes


# INPUTS
def sine_inputs(count: int, cycles: int, mean: float, amplitude: float, phase: float) -> np.ndarray:
    angle = 2 * np.pi * cycles * np.arange(count) / count + phase
    return mean + amplitude * np.sin(angle)


def long_cycles(cycles: int, count: int, long_count: int = LONG_COUNT) -> int:
    """Odd cycle count of the long record nearest to the short record's input frequency."""
    target = cycles / count * long_count
    odd = 2 * math.floor(target / 2) + 1
    return odd if abs(odd - target) <= 1 else odd + 2


class Alignment(NamedTuple):
    mean: float  # input of the behavioural loop, in LSB
    amplitude: float
    phase: float
    behavioural: np.ndarray  # codes of the same inputs
    excess: np.ndarray  # transistor-level codes less those


def align(codes, array: SplitArray, cycles: int) -> Alignment:
    """Behavioural codes of the input that matches the transistor-level record best.

    The mean, amplitude and phase start from a sine fit of the codes and are searched on a grid,
    so that an offset, a gain or a sampling delay of the converter adds nothing to the excess. The
    behavioural code of an input x is about x - 1/2, so the fitted mean is moved up by half an LSB.
    """
    data = np.asarray(codes, dtype=float)
    count = data.size
    mean, amplitude, phase = sine_fit(data, cycles)
    if amplitude < 1:
        raise SpectrumError(f"the codes hold a sine of {amplitude:.3f} LSB, which is no test signal")
    mean += 0.5
    offsets = mean + np.arange(-ALIGN_SPAN, ALIGN_SPAN + ALIGN_STEP / 2, ALIGN_STEP)
    phases = phase + np.arange(-ALIGN_SPAN, ALIGN_SPAN + ALIGN_STEP / 2, ALIGN_STEP) / amplitude
    amplitudes = amplitude + np.arange(-GAIN_SPAN, GAIN_SPAN + GAIN_STEP / 2, GAIN_STEP)
    angle = 2 * np.pi * cycles * np.arange(count) / count
    best = None
    for size in amplitudes:
        waves = size * np.sin(angle[None, :] + phases[:, None])  # phase, sample
        inputs = offsets[:, None, None] + waves[None, :, :]  # offset, phase, sample
        excess = data - array.convert(inputs)
        variance = excess.var(axis=2)
        # the least excess, and among equal ones the nearest to the sine fit
        distance = np.hypot((offsets[:, None] - mean) / ALIGN_STEP, (phases[None, :] - phase) * amplitude / ALIGN_STEP)
        distance = np.hypot(distance, (size - amplitude) / GAIN_STEP)
        score = np.round(variance * count).astype(np.int64)
        for index in zip(*np.nonzero(score == score.min())):
            candidate = (int(score[index]), float(distance[index]), float(offsets[index[0]]), float(size), float(phases[index[1]]))
            if best is None or candidate[:2] < best[:2]:
                best = candidate
    _, _, mean, amplitude, phase = best
    inputs = sine_inputs(count, cycles, mean, amplitude, phase)
    behavioural = array.convert(inputs)
    return Alignment(mean, amplitude, phase, behavioural, data - behavioural)


# ADDED NOISE
def added_noise_lsb2(comparator_v: float, attenuation: float, array_f: float, temperature_c: float, lsb_v: float) -> float:
    """Comparator noise and the array's kT/C, both referred to the input, in LSB squared.

    The comparator sees the top plate, whose swing is the input's times the attenuation. kT/C is
    sampled on the whole top-plate capacitance, the array over the attenuation.
    """
    values = (comparator_v, attenuation, array_f, lsb_v)
    if not all(math.isfinite(value) and value > 0 for value in values) or attenuation > 1:
        raise SpectrumError(f"noise inputs {values} are not positive, or the attenuation is over 1")
    kelvin = temperature_c + 273.15
    if not kelvin > 0:
        raise SpectrumError(f"temperature {temperature_c} C is below absolute zero")
    comparator = (comparator_v / attenuation) ** 2
    sampled = BOLTZMANN * kelvin / (array_f * attenuation)
    return (comparator + sampled) / lsb_v**2


# SNDR
class Figures(NamedTuple):
    sndr_db: float
    enob: float
    sndr_noiseless_db: float  # static and dynamic error only
    sndr_static_db: float  # the long behavioural record alone
    sndr_plain_db: float  # a plain FFT of the transistor-level codes
    sfdr_db: float  # of the transistor-level codes
    sfdr_static_db: float
    excess_lsb: float  # rms of the dynamic excess
    excess_peak: int
    offset_lsb: float  # shift of the transfer curve along the input, as the b(1) transition less mid-scale
    amplitude_lsb: float
    noise_lsb: float  # rms of the added noise


def figures(codes, array: SplitArray, cycles: int, noise_lsb2: float, matched: Alignment | None = None, input_mean: float | None = None) -> Figures:
    """SNDR of the static error of a long behavioural record, the dynamic excess of the
    transistor-level codes over the behavioural codes of the same inputs, and the added noise.
    input_mean is the mean of the true input in LSB, mid-scale unless given."""
    data = np.asarray(codes, dtype=float)
    plain = tone(data, cycles)
    if not math.isfinite(noise_lsb2) or noise_lsb2 < 0:
        raise SpectrumError(f"added noise power {noise_lsb2} is not a power")
    if matched is None:
        matched = align(data, array, cycles)
    excess = float(matched.excess.var())

    count = data.size
    scale = 2**array.plan.n_bits
    long_count = LONG_COUNT
    long_cycle = long_cycles(cycles, count, long_count)
    long_inputs = sine_inputs(long_count, long_cycle, matched.mean, matched.amplitude, matched.phase)
    if long_inputs.min() < 0 or long_inputs.max() > scale:
        raise SpectrumError(f"the input from {long_inputs.min():.1f} to {long_inputs.max():.1f} LSB leaves the range 0 to {scale}")
    static = tone(array.convert(long_inputs), long_cycle)

    sndr = power_ratio_db(static.signal, static.error, excess, noise_lsb2)
    return Figures(
        sndr_db=sndr,
        enob=enob(sndr),
        sndr_noiseless_db=power_ratio_db(static.signal, static.error, excess),
        sndr_static_db=static.sndr_db,
        sndr_plain_db=plain.sndr_db,
        sfdr_db=plain.sfdr_db,
        sfdr_static_db=static.sfdr_db,
        excess_lsb=math.sqrt(excess),
        excess_peak=int(np.abs(matched.excess).max()),
        offset_lsb=(scale / 2 if input_mean is None else input_mean) - matched.mean,
        amplitude_lsb=matched.amplitude,
        noise_lsb=math.sqrt(noise_lsb2),
    )


# POWER
def source_power(voltage: float, delivered_a: float) -> float:
    """Mean power that a source delivers; one that takes current in counts as zero."""
    if not (math.isfinite(voltage) and math.isfinite(delivered_a)):
        raise SpectrumError(f"source of {voltage} V and {delivered_a} A is not a reading")
    return max(voltage * delivered_a, 0.0)
