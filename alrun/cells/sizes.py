from __future__ import annotations

from typing import NamedTuple

L = 0.35  # gate length of every entry that gives none


class Size(NamedTuple):
    w: float
    fingers: int
    l: float = L


def read_table(sizes: dict[str, tuple], names) -> dict[str, Size]:
    """A generator's device table, each entry (width per finger, fingers[, length]), for exactly the given names."""
    missing = sorted(set(names) - set(sizes))
    unknown = sorted(set(sizes) - set(names))
    if missing or unknown:
        raise ValueError(f"device table: missing {missing or 'none'}, unknown {unknown or 'none'}")
    table = {}
    for name, entry in sizes.items():
        if len(entry) not in (2, 3):
            raise ValueError(f"{name}: {entry} is not (width per finger, fingers) or (width per finger, fingers, length)")
        fingers = entry[1]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise ValueError(f"{name}: {fingers!r} fingers is not a whole number of at least 1")
        table[name] = Size(*entry)
    return table
