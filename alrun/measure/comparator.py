from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize
from scipy.stats import norm

HIGH = 0.8  # of vdd
LOW = 0.2  # of vdd
ITERATIONS = 50
STEP = 1e-10  # on the scaled input, where the parameters are near 1
DECREMENT = 1e-12  # of the log-likelihood


# INPUT CHECKS
def _vector(values, name: str) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} holds {array[bad[0]]} at index {bad[0]}")
    return array


def _same_length(**arrays: np.ndarray) -> None:
    lengths = {name: array.size for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name} {length}" for name, length in lengths.items())
        raise ValueError(f"lengths differ: {listed}")


def _rising(t: np.ndarray, name: str) -> None:
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        index = bad[0] + 1
        raise ValueError(f"{name} must rise strictly, {t[index]} at index {index} follows {t[index - 1]}")


def _binary(decisions) -> np.ndarray:
    array = np.asarray(decisions, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"decisions must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError("decisions is empty")
    bad = np.flatnonzero((array != 0) & (array != 1))
    if bad.size:
        raise ValueError(f"decision {array[bad[0]]} at index {bad[0]} is not 0 or 1")
    return array.astype(int)


# DECISIONS FROM WAVEFORMS
UNDECIDED = -1


def read_decisions(times, t, outp, outn, vdd: float) -> np.ndarray:
    """Comparator decisions at the given instants: 1 when OUTP is high, 0 when OUTN is, UNDECIDED otherwise."""
    t = _vector(t, "t")
    outp = _vector(outp, "outp")
    outn = _vector(outn, "outn")
    _same_length(t=t, outp=outp, outn=outn)
    _rising(t, "t")
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")

    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.ndim != 1:
        raise ValueError(f"times must be one-dimensional, got shape {times.shape}")
    for instant in times:
        if not t[0] <= instant <= t[-1]:
            raise ValueError(f"instant {instant} s lies outside the waveform, {t[0]} .. {t[-1]} s")

    positive = np.interp(times, t, outp)
    negative = np.interp(times, t, outn)
    ones = (positive > HIGH * vdd) & (negative < LOW * vdd)
    zeros = (positive < LOW * vdd) & (negative > HIGH * vdd)
    return np.where(ones, 1, np.where(zeros, 0, UNDECIDED))


def decisions_at(times, t, outp, outn, vdd: float) -> np.ndarray:
    """Comparator decisions read from the rail outputs at the given instants (1 when OUTP is high)."""
    found = read_decisions(times, t, outp, outn, vdd)
    undecided = np.flatnonzero(found == UNDECIDED)
    if undecided.size:
        index = undecided[0]
        instant = np.atleast_1d(np.asarray(times, dtype=float))[index]
        raise ValueError(
            f"comparison at {instant} s is undecided with OUTP at {np.interp(instant, t, outp):.4g} V "
            f"and OUTN at {np.interp(instant, t, outn):.4g} V"
        )
    return found


def crossing(t, v, level: float, after: float, rising: bool) -> float:
    """First instant after the given one at which v crosses the level in the given sense."""
    t = _vector(t, "t")
    v = _vector(v, "v")
    _same_length(t=t, v=v)
    _rising(t, "t")
    if not math.isfinite(level) or not math.isfinite(after):
        raise ValueError(f"level {level} V and instant {after} s must be finite")
    below, above = v[:-1] < level, v[1:] >= level
    if not rising:
        below, above = v[:-1] > level, v[1:] <= level
    segments = np.flatnonzero(below & above)
    instants = t[segments] + (level - v[segments]) * (t[segments + 1] - t[segments]) / (v[segments + 1] - v[segments])
    later = instants[instants > after]
    if later.size == 0:
        sense = "rises" if rising else "falls"
        raise ValueError(f"v never {sense} through {level} V after {after} s")
    return float(later[0])


# PROBIT FIT OF NOISY DECISIONS
@dataclass(frozen=True)
class ProbitFit:
    sigma: float  # V, input-referred rms noise
    offset: float  # V, input at which P(1) = 0.5
    count: int  # decisions fitted
    levels: np.ndarray  # V, distinct inputs, rising
    ones: np.ndarray  # decisions of 1 at each level
    totals: np.ndarray  # decisions at each level
    sigma_error: float  # V, standard error from the observed information
    offset_error: float  # V

    @property
    def table(self) -> list[tuple[float, int, int]]:
        return [(float(level), int(ones), int(total)) for level, ones, total in zip(self.levels, self.ones, self.totals)]


class _Likelihood:
    """Log-likelihood of P(1) = Phi(a + b x) over grouped decisions, with x the scaled input."""

    def __init__(self, x: np.ndarray, ones: np.ndarray, totals: np.ndarray):
        self.x = x
        self.ones = ones
        self.zeros = totals - ones

    def value(self, params: np.ndarray) -> float:
        z = params[0] + params[1] * self.x
        terms = np.where(self.ones > 0, self.ones * norm.logcdf(z), 0.0)
        terms += np.where(self.zeros > 0, self.zeros * norm.logsf(z), 0.0)
        return float(terms.sum())

    def derivatives(self, params: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        z = params[0] + params[1] * self.x

        # The tail ratios are taken from the logs so that they stay finite far out in either tail.
        density = norm.logpdf(z)
        rise = np.exp(density - norm.logcdf(z))
        fall = np.exp(density - norm.logsf(z))

        first = self.ones * rise - self.zeros * fall
        second = -self.ones * rise * (z + rise) - self.zeros * fall * (fall - z)
        basis = np.stack([np.ones_like(self.x), self.x])
        gradient = basis @ first
        hessian = (basis * second) @ basis.T
        return gradient, hessian


def _start(x: np.ndarray, ones: np.ndarray, totals: np.ndarray) -> np.ndarray:
    """Weighted straight line through the empirical probits of each level."""
    probits = norm.ppf((ones + 0.5) / (totals + 1.0))
    slope, intercept = np.polyfit(x, probits, 1, w=np.sqrt(totals))
    if slope <= 0:
        return np.array([0.0, 1.0])
    return np.array([intercept, slope])


def _maximise(likelihood: _Likelihood, params: np.ndarray) -> np.ndarray:
    result = minimize(
        lambda trial: -likelihood.value(trial),
        params,
        method="Newton-CG",
        jac=lambda trial: -likelihood.derivatives(trial)[0],
        hess=lambda trial: -likelihood.derivatives(trial)[1],
        options={"maxiter": ITERATIONS, "xtol": STEP},
    )
    if result.success:
        return result.x
    if result.status == 1:
        raise ValueError(f"probit fit did not converge in {ITERATIONS} iterations")

    # Close to the optimum of a large record the line search can no longer see the likelihood rise,
    # so Newton-CG ends on a loss of precision. Its point is kept when the Newton decrement left is negligible.
    if result.status == 2:
        gradient, hessian = likelihood.derivatives(result.x)
        decrement = float(gradient @ np.linalg.solve(-hessian, gradient))
        if decrement < DECREMENT * (1.0 + abs(likelihood.value(result.x))):
            return result.x
    raise ValueError(f"probit fit stalled before it converged: {result.message}")


def probit_fit(inputs, decisions) -> ProbitFit:
    """Maximum-likelihood fit of P(1 | v) = Phi((v - offset) / sigma) to noisy decisions."""
    inputs = _vector(inputs, "inputs")
    decisions = _binary(decisions)
    _same_length(inputs=inputs, decisions=decisions)

    levels, index = np.unique(inputs, return_inverse=True)
    if levels.size < 2:
        raise ValueError(f"all inputs sit at one level, {levels[0]} V, and at least two are needed")
    ones = np.bincount(index, weights=decisions, minlength=levels.size).astype(int)
    totals = np.bincount(index, minlength=levels.size)
    if decisions.min() == decisions.max():
        raise ValueError(f"every decision is {decisions[0]}")

    # separation
    highest_zero = levels[ones < totals].max()
    lowest_one = levels[ones > 0].min()
    if highest_zero <= lowest_one:
        raise ValueError(
            f"the zeros end at {highest_zero} V and the ones start at {lowest_one} V without overlap, "
            "so the levels are too coarse for the noise and sigma cannot be estimated"
        )
    if levels[ones > 0].max() <= levels[ones < totals].min():
        raise ValueError("every 1 lies at or below every 0, so the probability of a 1 falls as the input rises")

    # fit on a scaled input to keep the Hessian well conditioned
    center = float(inputs.mean())
    scale = float(inputs.std())
    x = (levels - center) / scale
    likelihood = _Likelihood(x, ones, totals)
    intercept, slope = _maximise(likelihood, _start(x, ones, totals))
    if abs(slope) < 1e-9:
        raise ValueError("the decisions do not depend on the input, so sigma cannot be estimated")
    if slope < 0:
        raise ValueError(
            f"the fitted probability of a 1 falls as the input rises (sigma {scale / slope:.4g} V), "
            "so the comparator sense looks swapped"
        )

    # errors from the observed information
    _, hessian = likelihood.derivatives(np.array([intercept, slope]))
    covariance = np.linalg.inv(-hessian)
    sigma = float(scale / slope)
    offset = float(center - intercept * scale / slope)
    sigma_gradient = np.array([0.0, -scale / slope**2])
    offset_gradient = np.array([-scale / slope, intercept * scale / slope**2])
    return ProbitFit(
        sigma=sigma,
        offset=offset,
        count=int(decisions.size),
        levels=levels,
        ones=ones,
        totals=totals,
        sigma_error=float(math.sqrt(sigma_gradient @ covariance @ sigma_gradient)),
        offset_error=float(math.sqrt(offset_gradient @ covariance @ offset_gradient)),
    )


# OFFSET FROM A NOISELESS RAMP
@dataclass(frozen=True)
class FlipPoint:
    offset: float  # V, midway between the last 0 and the first 1
    step: float  # V, between those two levels
    index: int  # of the first 1


def flip_point(inputs, decisions) -> FlipPoint:
    """Offset of a noiseless comparator from one decision at each step of a rising staircase."""
    inputs = _vector(inputs, "inputs")
    decisions = _binary(decisions)
    _same_length(inputs=inputs, decisions=decisions)
    _rising(inputs, "inputs")

    changes = np.flatnonzero(np.diff(decisions))
    if changes.size == 0:
        raise ValueError(
            f"every decision is {decisions[0]}, so the ramp from {inputs[0]} V to {inputs[-1]} V does not span the offset"
        )
    if changes.size > 1:
        places = ", ".join(f"{inputs[index + 1]} V" for index in changes)
        raise ValueError(f"decisions change {changes.size} times (at {places}), so the comparator chatters")
    index = int(changes[0]) + 1
    if decisions[index] == 0:
        raise ValueError(f"decisions fall from 1 to 0 at {inputs[index]} V, so the comparator sense looks swapped")
    return FlipPoint(
        offset=float(0.5 * (inputs[index - 1] + inputs[index])),
        step=float(inputs[index] - inputs[index - 1]),
        index=index,
    )
