from __future__ import annotations

from dataclasses import dataclass
from typing import Mapping

import numpy as np

from alrun.sar.search import Search, group_counts


def groups_of(plan: Search) -> list[str]:
    return list(group_counts(plan))


def ideal_weights(plan: Search) -> dict[str, float]:
    return {group: float(units) for group, units in group_counts(plan).items()}


@dataclass(frozen=True)
class SplitArray:
    """Bottom-plate groups of the split array as fractions of the whole sampled capacitance."""

    plan: Search
    fractions: Mapping[str, float]

    @classmethod
    def from_weights(cls, plan: Search, weights: Mapping[str, float]) -> "SplitArray":
        expected = groups_of(plan)
        missing = [g for g in expected if g not in weights]
        extra = [g for g in weights if g not in expected]
        if missing or extra:
            raise ValueError(f"weights: missing {missing or 'none'}, unknown {extra or 'none'}")
        values = np.array([float(weights[g]) for g in expected])
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            bad = [g for g, v in zip(expected, values) if not (np.isfinite(v) and v > 0)]
            raise ValueError(f"weights of {', '.join(bad)} are not positive numbers")
        total = values.sum()
        return cls(plan, {g: v / total for g, v in zip(expected, values)})

    def units(self) -> dict[str, float]:
        """Each group in units of the full scale 2^N."""
        scale = 2 ** self.plan.n_bits
        return {g: f * scale for g, f in self.fractions.items()}

    def decisions(self, vin) -> np.ndarray:
        """Decisions b(1) .. b(M) for the inputs vin, in LSB of the full scale 2^N, stacked on a first axis.

        The first pattern puts SU and every subtractor group on VREF. Step k then
        moves A(k) up after a one or S(k) down after a zero, as Eq. (1) does with J.
        """
        plan = self.plan
        units = self.units()
        vin = np.asarray(vin, dtype=float)
        threshold = np.full(vin.shape, units["SU"] + sum(units[f"S{k}"] for k in range(2, plan.steps + 1)))
        bits = np.zeros((plan.steps, *vin.shape), dtype=bool)
        for step in range(1, plan.steps + 1):
            if step > 1:
                threshold = np.where(bits[step - 2], threshold + units[f"A{step}"], threshold - units[f"S{step}"])
            bits[step - 1] = vin > threshold
        return bits

    def convert(self, vin) -> np.ndarray:
        """Codes of the inputs vin, in LSB of the full scale 2^N, through the redundant search."""
        bits = self.decisions(vin)
        weights = np.asarray(self.plan.weights, dtype=np.int64).reshape(-1, *([1] * (bits.ndim - 1)))
        return (bits * weights).sum(axis=0)


def ramp(n_bits: int, points_per_lsb: int) -> np.ndarray:
    """Midpoints of a full-scale ramp, points_per_lsb to each LSB."""
    count = points_per_lsb * 2 ** n_bits
    return (np.arange(count) + 0.5) / points_per_lsb
