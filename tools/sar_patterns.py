from __future__ import annotations

import argparse
import pathlib
import sys

from alrun.sar.search import SAR10_JUMPS, search

PLAN = search(10, SAR10_JUMPS)
GROUPS = range(2, PLAN.steps + 1)  # ADD[11:2] and SUB[11:2]
INJECTED = (3, 7, 8, 9)  # 172 + 16 + 8 + 4 = 200 units
MODES = {0: 0, 1: 200, 2: -200}  # INJECT off, up and down, and the units it adds in step 1
INJECT_EVERY = 8  # sequences tested with each injection: one in eight


def word(levels: dict[int, int]) -> int:
    """ADD or SUB as a number, bit k - 2 for group k."""
    return sum(levels[k] << (k - 2) for k in GROUPS)


def patterns(bits: list[int], mode: int) -> list[tuple[int, int]]:
    """ADD and SUB during each comparison for the decisions b(1) .. b(11)."""
    add = {k: 0 for k in GROUPS}
    sub = {k: 1 for k in GROUPS}
    out = []
    for step in range(1, PLAN.steps + 1):
        if step > 1:
            add[step] = bits[step - 2]
            sub[step] = bits[step - 2]
        shown_add, shown_sub = dict(add), dict(sub)
        if step == 1 and mode == 1:
            shown_add.update({k: 1 for k in INJECTED})
        if step == 1 and mode == 2:
            shown_sub.update({k: 0 for k in INJECTED})
        out.append((word(shown_add), word(shown_sub)))
    return out


def units_on_vref(add: int, sub: int) -> int:
    """Units on VREF: SU, every subtractor group whose SUB is high and every adder group whose ADD is high."""
    return 1 + sum(PLAN.jumps[k - 1] * (((add >> (k - 2)) & 1) + ((sub >> (k - 2)) & 1)) for k in GROUPS)


def lines() -> list[str]:
    out = [
        "# Written by tools/sar_patterns.py from alrun.sar.search; do not edit.",
        "# mode (0 none, 1 INJECT +200, 2 INJECT -200), decisions b(1)..b(11) as b(1) the MSB,",
        "# then ADD[11:2] and SUB[11:2] during comparisons 1 to 11, then the code, all in hex.",
    ]
    for mode in MODES:
        for value in range(2 ** PLAN.steps):
            if mode and value % INJECT_EVERY:
                continue
            bits = [(value >> (PLAN.steps - 1 - i)) & 1 for i in range(PLAN.steps)]
            steps = patterns(bits, mode)
            references = PLAN.references(bits)
            for step, (add, sub) in enumerate(steps, 1):
                expected = references[step - 1] + (MODES[mode] if step == 1 else 0)
                if units_on_vref(add, sub) != expected:
                    raise AssertionError(f"pattern of step {step} for {bits} holds {units_on_vref(add, sub)} units, ref is {expected}")
            fields = [f"{mode:x}", f"{value:03x}"] + [f"{v:03x}" for pair in steps for v in pair] + [f"{PLAN.code(bits):03x}"]
            out.append(" ".join(fields))
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write the expected switching patterns of rtl/sar_logic.v")
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args(argv)
    args.out.write_text("\n".join(lines()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
