from __future__ import annotations


def joined_lines(text: str) -> list[tuple[int, str]]:
    """Lines with their '+' continuations joined on, each with the number of its first line."""
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            first, joined = lines[-1]
            lines[-1] = (first, joined + " " + line[1:])
        else:
            lines.append((number, line))
    return lines
