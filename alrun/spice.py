from __future__ import annotations

import os
import pathlib
import re
import subprocess

ERROR_LINE = re.compile(r"\s*(error|Error|ERROR)\b")


class SpiceError(RuntimeError):
    pass


def kit_library() -> pathlib.Path:
    """The kit's combined model library under PDK_ROOT."""
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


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


def subckt_ports(netlist: pathlib.Path, cell: str) -> list[str]:
    """Ports of the cell's .subckt line, with '+' continuations."""
    if not netlist.is_file():
        raise SpiceError(f"netlist {netlist} does not exist")
    for _, line in joined_lines(netlist.read_text()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [p for p in words[2:] if "=" not in p]
    raise SpiceError(f"netlist {netlist} has no .subckt {cell}")


# Drain current noise of a transistor whose drain current flows through VSENSE: HOUT turns it
# into a voltage of 1 V/A, and the density at 1 GHz is printed as 'density' in A/sqrt(Hz).
DRAIN_NOISE_OUTPUT = "HOUT OUT 0 VSENSE 1"
DRAIN_NOISE_CONTROL = ["noise v(out) VG lin 1 1e9 1e9", "setplot noise1", "let density = onoise_spectrum", "print density"]


def run_ngspice(deck: str, workdir: pathlib.Path, stem: str) -> str:
    """Run one deck in batch mode in workdir and return its printout; any failure or error line raises."""
    path = workdir / f"{stem}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log = workdir / f"{stem}.out"
    log.write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}; see {log}")
    errors = [line for line in output.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise SpiceError(f"ngspice reported: {errors[0].strip()}")
    return output
