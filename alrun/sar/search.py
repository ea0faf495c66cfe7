# Generalized non-binary search of "A 10-bit 50-MS/s redundant SAR ADC with split
# capacitive-array DAC" (Arian et al.), Section 2, Eq. (1) to (4).

from __future__ import annotations

import numbers
from dataclasses import dataclass
from typing import Mapping, Sequence


SAR10_JUMPS = (512, 142, 172, 79, 57, 30, 16, 8, 4, 2, 1)


class JumpVectorError(ValueError):
    """A jump vector that breaks Eq. (2), or is not a list of integers."""


@dataclass(frozen=True)
class Search:
    n_bits: int
    jumps: tuple[int, ...]
    errors: tuple[int, ...]
    weights: tuple[int, ...]

    @property
    def steps(self) -> int:
        return len(self.jumps)

    def references(self, bits: Sequence[int]) -> list[int]:
        """ref(1) .. ref(M) for the decisions b(1) .. b(M-1) already taken (Eq. (1))."""
        ref = [self.jumps[0]]
        for k in range(1, self.steps):
            sign = 1 if bits[k - 1] else -1
            ref.append(ref[-1] + sign * self.jumps[k])
        return ref

    def code(self, bits: Sequence[int]) -> int:
        """Output code of an M-bit redundant word (Eq. (3))."""
        if len(bits) != self.steps:
            raise ValueError(f"expected {self.steps} decisions, got {len(bits)}")
        return sum(w for b, w in zip(bits, self.weights) if b)

    def convert(self, vin: float, dac_error: Mapping[int, float] | None = None) -> tuple[list[int], int]:
        """Behavioural conversion of vin, normalised to [0, 2^N].

        dac_error maps a step k (1-based) to an error added to ref(k) at that
        step only, as an unsettled DAC would give.
        """
        dac_error = dac_error or {}
        bits: list[int] = []
        ref = float(self.jumps[0])
        for k in range(1, self.steps + 1):
            if k > 1:
                ref += self.jumps[k - 1] if bits[-1] else -self.jumps[k - 1]
            bits.append(1 if vin > ref + dac_error.get(k, 0.0) else 0)
        return bits, self.code(bits)


def _as_int(value, name: str) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise JumpVectorError(f"{name} = {value!r} is not an integer")
    return int(value)


def search(n_bits, jumps) -> Search:
    """Check a jump vector against Eq. (2) and derive E and the weights w(i) (Eq. (4))."""
    n_bits = _as_int(n_bits, "N")
    if n_bits < 1:
        raise JumpVectorError(f"N = {n_bits} must be at least 1")
    if isinstance(jumps, (str, bytes)) or not isinstance(jumps, Sequence):
        raise JumpVectorError(f"jump vector {jumps!r} is not a sequence of integers")
    if len(jumps) == 0:
        raise JumpVectorError("jump vector is empty")
    j = [_as_int(v, f"j({i + 1})") for i, v in enumerate(jumps)]
    steps = len(j)

    # POSITIVE JUMPS
    for i, v in enumerate(j):
        if v <= 0:
            raise JumpVectorError(f"Eq. (2): j({i + 1}) = {v} is not a positive jump")

    # FIRST JUMP
    if j[0] != 2 ** (n_bits - 1):
        raise JumpVectorError(f"Eq. (2): j(1) = {j[0]} but 2^(N-1) = {2 ** (n_bits - 1)} for N = {n_bits}")
    rest = sum(j[1:])
    if j[0] != 1 + rest:
        raise JumpVectorError(f"Eq. (2): j(1) = {j[0]} but 1 + sum of j(2..{steps}) = {1 + rest}")

    # ERROR RANGES
    errors = []
    for i in range(1, steps):
        e = 1 - j[i] + sum(j[i + 1:])
        if e < 0:
            raise JumpVectorError(f"Eq. (2): e({i}) = {e} is negative (j({i + 1}) = {j[i]} is too large)")
        errors.append(e)
    errors.append(0)

    weights = [2 * j[i + 1] for i in range(steps - 1)] + [1]
    return Search(n_bits, tuple(j), tuple(errors), tuple(weights))


def group_counts(plan: Search) -> dict[str, int]:
    """Adder and subtractor groups of the split array, A2..AM and S2..SM, then AU and SU."""
    counts: dict[str, int] = {}
    for k in range(2, plan.steps + 1):
        counts[f"A{k}"] = plan.jumps[k - 1]
    for k in range(2, plan.steps + 1):
        counts[f"S{k}"] = plan.jumps[k - 1]
    counts["AU"] = 1
    counts["SU"] = 1
    return counts
