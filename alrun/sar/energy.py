from __future__ import annotations

import numpy as np

from alrun.sar.loop import SplitArray, groups_of


def first_pattern(array: SplitArray) -> np.ndarray:
    """Bottom-plate levels of the first pattern, in VREF: SU and the subtractor groups high."""
    return np.array([1.0 if group.startswith("S") else 0.0 for group in groups_of(array.plan)])


def _top(charge, levels, units, parasitic):
    """Voltage of the floating top plate that holds charge with the bottom plates at levels."""
    return (charge + units @ levels) / (units.sum() + parasitic)


def _drawn(before, top_before, after, top_after, units):
    """Charge that VREF delivers into the bottom plates that sit on it after a move."""
    on = after == 1.0
    return (units[:, None] * on * ((after - top_after) - (before - top_before))).sum(axis=0)


def reference_energy(array: SplitArray, vin, vcm: float = 0.5, parasitic: float = 0.0, repeat_first: bool = False) -> np.ndarray:
    """VREF energy of each conversion of the inputs vin (LSB of 2^N), in unit capacitors times VREF^2.

    The array samples on its bottom plates with the top plate at vcm (a fraction of VREF), then sets the
    first pattern with the top plate floating, and moves one group a step. parasitic is the capacitance
    from the top plate to ground, in units. With repeat_first the first pattern is also set at the end
    of the previous conversion with the top plate floating, and the top plate is then clamped to vcm
    before tracking, as the SAR logic model does; the conversion before the first is taken to be of the
    same input.
    """
    plan = array.plan
    groups = groups_of(plan)
    index = {group: row for row, group in enumerate(groups)}
    units = np.array([array.units()[group] for group in groups])
    scale = 2**plan.n_bits
    x = np.atleast_1d(np.asarray(vin, dtype=float)) / scale
    first = np.repeat(first_pattern(array)[:, None], x.size, axis=1)
    bits = array.decisions(x * scale)

    # SAMPLING AND THE FIRST PATTERN
    sampled = np.repeat(x[None, :], len(groups), axis=0)
    charge = units @ (vcm - sampled) + parasitic * vcm
    top = _top(charge, first, units, parasitic)
    energy = _drawn(sampled, vcm, first, top, units)

    # SEARCH
    levels = first.copy()
    for step in range(2, plan.steps + 1):
        moved = levels.copy()
        up, down = index[f"A{step}"], index[f"S{step}"]
        moved[up] = np.where(bits[step - 2], 1.0, levels[up])
        moved[down] = np.where(bits[step - 2], levels[down], 0.0)
        after = _top(charge, moved, units, parasitic)
        energy += _drawn(levels, top, moved, after, units)
        levels, top = moved, after

    if repeat_first:
        # the previous conversion's end, then the first pattern again and the clamp
        last, held = np.roll(levels, 1, axis=1), np.roll(charge, 1)
        last[:, 0], held[0] = levels[:, 0], charge[0]
        floating = _top(held, first, units, parasitic)
        energy += _drawn(last, _top(held, last, units, parasitic), first, floating, units)
        energy += _drawn(first, floating, first, np.full(x.size, vcm), units)
    return energy
