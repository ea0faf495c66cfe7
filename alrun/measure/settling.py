from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class SettlingError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    release: float  # input switches open and the first pattern is applied
    cycle: float  # one comparison at the fast timing
    stretch: float  # the long run's phases over the fast run's
    steps: int  # comparisons in a conversion

    def reads(self, stretch: float) -> np.ndarray:
        """Instants at which comparisons 1 to steps read the top plate."""
        return self.release + np.arange(1, self.steps + 1) * self.cycle * stretch


@dataclass(frozen=True)
class Result:
    lsb: float  # V at the top plate
    errors: np.ndarray  # LSB, comparison 1 first, fast run less long run
    settled: np.ndarray  # V, the long run's top plate at each comparison

    def worst(self, first: int, last: int) -> tuple[int, float]:
        """Comparison (1-based) and |error| of the worst of comparisons first to last."""
        if not 1 <= first <= last <= self.errors.size:
            raise SettlingError(f"comparisons {first} to {last} are not within 1 to {self.errors.size}")
        part = np.abs(self.errors[first - 1 : last])
        index = int(np.argmax(part))
        return first + index, float(part[index])


def _sampled(time: np.ndarray, values: np.ndarray, instants: np.ndarray, name: str) -> np.ndarray:
    if time.ndim != 1 or time.size != values.size or time.size < 2:
        raise SettlingError(f"{name} waveform is malformed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SettlingError(f"{name} waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettlingError(f"{name} waveform's time does not rise strictly")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise SettlingError(f"{name} waveform ends at {time[-1]:.4g} s, before its last read at {instants.max():.4g} s")
    return np.interp(instants, time, values)


def settling(fast: tuple[np.ndarray, np.ndarray], final: tuple[np.ndarray, np.ndarray], timing: Timing, lsb_step: int, lsb_units: int) -> Result:
    """Top-plate error at every comparison in LSB of the array.

    The LSB is the long run's top-plate move at comparison lsb_step, whose group of lsb_units
    units moves by the whole reference, over lsb_units.
    """
    settled = _sampled(*final, timing.reads(timing.stretch), "final")
    read = _sampled(*fast, timing.reads(1.0), "fast")
    if not 2 <= lsb_step <= timing.steps:
        raise SettlingError(f"comparison {lsb_step} does not follow a move")
    lsb = abs(settled[lsb_step - 1] - settled[lsb_step - 2]) / lsb_units
    if not lsb > 0:
        raise SettlingError(f"the top plate does not move at comparison {lsb_step}")
    return Result(lsb, (read - settled) / lsb, settled)


def time_constant(time: np.ndarray, values: np.ndarray, final: float, start: float) -> float:
    """Time constant of the tail of a step that starts at `start` towards final.

    It is half the time the error takes from 1/e to 1/e^3 of the step, so that the driver's
    delay and the slew at the start of the step do not count.
    """
    if time.ndim != 1 or time.size != values.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise SettlingError("fast waveform is malformed")
    after = time >= start
    if not np.any(after):
        raise SettlingError(f"the waveform ends before {start:.4g} s")
    error = np.abs(values[after] - final)
    step = error[0]
    if not step > 0:
        raise SettlingError(f"the waveform starts at its final value {final:.6g} V")
    moments = []
    for level in (math.exp(-1), math.exp(-3)):
        below = np.flatnonzero(error <= level * step)
        if below.size == 0 or below[0] == 0:
            raise SettlingError(f"the error does not fall to {level:.3f} of the step after {start:.4g} s")
        index = below[0]
        t0, t1 = time[after][index - 1], time[after][index]
        e0, e1 = error[index - 1], error[index]
        moments.append(t0 + (e0 - level * step) * (t1 - t0) / (e0 - e1))
    return (moments[1] - moments[0]) / 2
