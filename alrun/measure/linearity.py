from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Linearity:
    first: int  # lowest code judged
    dnl: np.ndarray  # per code, first .. last
    inl: np.ndarray  # at the upper transition of each code, end-point fit

    @property
    def last(self) -> int:
        return self.first + len(self.dnl) - 1

    def _worst(self, values: np.ndarray) -> tuple[float, int]:
        index = int(np.argmax(np.abs(values)))
        return float(abs(values[index])), self.first + index

    @property
    def dnl_lsb(self) -> float:
        return self._worst(self.dnl)[0]

    @property
    def inl_lsb(self) -> float:
        return self._worst(self.inl)[0]

    @property
    def dnl_code(self) -> int:
        return self._worst(self.dnl)[1]

    @property
    def inl_code(self) -> int:
        return self._worst(self.inl)[1]

    def missing_codes(self) -> list[int]:
        return [self.first + i for i in np.flatnonzero(self.dnl <= -1.0)]


def code_widths(codes, n_bits: int, points_per_lsb: int) -> np.ndarray:
    """Histogram of a ramp's codes, with the ramp checked for its length and its code range."""
    codes = np.asarray(codes)
    expected = points_per_lsb * 2 ** n_bits
    if codes.ndim != 1 or codes.size != expected:
        raise ValueError(f"expected {expected} codes of a ramp at {points_per_lsb} points per LSB, got shape {codes.shape}")
    if not np.issubdtype(codes.dtype, np.integer):
        raise ValueError(f"codes must be integers, got {codes.dtype}")
    low, high = int(codes.min()), int(codes.max())
    if low < 0 or high >= 2 ** n_bits:
        raise ValueError(f"code {low if low < 0 else high} lies outside 0 .. {2 ** n_bits - 1}")
    return np.bincount(codes, minlength=2 ** n_bits)


def linearity(codes, n_bits: int, points_per_lsb: int) -> Linearity:
    """End-point DNL and INL over codes 1 .. 2^N - 2 from the codes of a ramp.

    The end codes are open-ended and are left out. Code widths are normalised to
    their mean over the judged codes, so a gain error leaves no DNL.
    """
    counts = code_widths(codes, n_bits, points_per_lsb).astype(float)
    judged = counts[1:-1]
    mean = judged.mean()
    if mean <= 0:
        raise ValueError("no code between the end codes was hit")
    dnl = judged / mean - 1.0
    inl = np.cumsum(dnl)
    return Linearity(1, dnl, inl)
