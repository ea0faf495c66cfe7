from __future__ import annotations

import math
import pathlib
from typing import NamedTuple

import numpy as np


class SpectrumError(ValueError):
    pass


# INPUT CHECKS
def _samples(values) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise SpectrumError(f"samples must be one-dimensional, got shape {array.shape}")
    if array.size < 8:
        raise SpectrumError(f"{array.size} samples are too few for a spectrum, at least 8 are needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise SpectrumError(f"sample {bad[0]} is {array[bad[0]]}")
    return array


def folded_bin(order: int, cycles: int, count: int) -> int:
    """Bin of the order-th harmonic of a tone of `cycles` cycles in `count` samples, after aliasing."""
    position = (order * cycles) % count
    return min(position, count - position)


def _checked_tone(cycles: int, count: int) -> None:
    if not 0 < cycles < count / 2:
        raise SpectrumError(f"{cycles} cycles in {count} samples is not between DC and Nyquist")
    if math.gcd(cycles, count) != 1:
        raise SpectrumError(f"{cycles} cycles in {count} samples repeat the same samples (common factor {math.gcd(cycles, count)})")


# HARMONICS
def harmonics_dbc(samples, cycles: int, orders=(2, 3)) -> dict[int, float]:
    """Level of each harmonic relative to the fundamental, in dBc, from coherently sampled data."""
    data = _samples(samples)
    count = data.size
    _checked_tone(cycles, count)
    spectrum = np.abs(np.fft.rfft(data - data.mean()))
    fundamental = spectrum[cycles]
    if fundamental <= 0:
        raise SpectrumError("the fundamental is zero")
    levels = {}
    for order in orders:
        if order < 2:
            raise SpectrumError(f"harmonic order {order} is not 2 or more")
        index = folded_bin(order, cycles, count)
        if index == 0 or index == cycles:
            raise SpectrumError(f"harmonic {order} of {cycles} cycles in {count} samples folds onto bin {index}")
        level = spectrum[index]
        # an exact zero has no level in dB; report the floor of double precision instead
        levels[order] = 20 * math.log10(max(level, fundamental * 1e-16) / fundamental)
    return levels


# WAVEFORMS
def read_wrdata(path: pathlib.Path, names: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time and vectors of an ngspice wrdata file that holds one time/value column pair a vector."""
    if not path.is_file():
        raise SpectrumError(f"waveform file {path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise SpectrumError(f"{path}:{number} has {len(words)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SpectrumError(f"{path}:{number} is not numeric: {error}") from None
    if len(rows) < 2:
        raise SpectrumError(f"{path} holds {len(rows)} points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SpectrumError(f"{path} holds a value that is not finite")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise SpectrumError(f"{path}: the time column of {names[column // 2]} differs from the first")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError(f"{path}: time does not rise strictly")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def value_at(time: np.ndarray, values: np.ndarray, instants) -> np.ndarray:
    """Values interpolated at instants, each of which must lie inside the waveform."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise SpectrumError(f"an instant lies outside the waveform's {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)


# SNDR OF A COHERENT RECORD
class Tone(NamedTuple):
    signal: float  # power of the fundamental
    error: float  # power of every bin but DC and the fundamental
    spur: float  # power of the largest of those bins
    spur_bin: int

    @property
    def sndr_db(self) -> float:
        return power_ratio_db(self.signal, self.error)

    @property
    def sfdr_db(self) -> float:
        return power_ratio_db(self.signal, self.spur)


def power_ratio_db(signal: float, *errors: float) -> float:
    """Signal power over the sum of error powers, in dB."""
    values = [signal, *errors]
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise SpectrumError(f"powers {values} are not all finite and non-negative")
    total = sum(errors)
    if signal <= 0 or total <= 0:
        raise SpectrumError(f"no ratio of a signal power {signal} to an error power {total}")
    return 10 * math.log10(signal / total)


def enob(sndr_db: float) -> float:
    return (sndr_db - 1.76) / 6.02


def tone(samples, cycles: int) -> Tone:
    """Powers of a coherently sampled tone of `cycles` cycles, by Parseval, with DC left out."""
    data = _samples(samples)
    count = data.size
    _checked_tone(cycles, count)
    spectrum = np.fft.rfft(data - data.mean())
    power = 2 * np.abs(spectrum) ** 2 / count**2
    if count % 2 == 0:
        power[-1] /= 2
    signal = float(power[cycles])
    rest = power.copy()
    rest[0] = rest[cycles] = 0
    spur_bin = int(np.argmax(rest))
    return Tone(signal, float(rest.sum()), float(rest[spur_bin]), spur_bin)


def sine_fit(samples, cycles: int) -> tuple[float, float, float]:
    """Mean, amplitude and phase of the sine of `cycles` cycles that fits the record best (least squares).

    The fitted record is mean + amplitude * sin(2 pi cycles n / count + phase).
    """
    data = _samples(samples)
    count = data.size
    _checked_tone(cycles, count)
    angle = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.ones(count), np.sin(angle), np.cos(angle)])
    (mean, sine, cosine), *_ = np.linalg.lstsq(basis, data, rcond=None)
    return float(mean), float(math.hypot(sine, cosine)), float(math.atan2(cosine, sine))
