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


def time_constant(time: np.ndarray, values: np.ndarray, final: float, start: float, span: float) -> float:
    """Time constant of an exponential approach to final, from the error at start and start + span."""
    first, second = _sampled(time, values, np.array([start, start + span]), "fast")
    near, far = abs(first - final), abs(second - final)
    if not far < near or far == 0:
        raise SettlingError(f"the top plate does not approach {final:.6g} V between {start:.4g} and {start + span:.4g} s")
    return span / math.log(near / far)
