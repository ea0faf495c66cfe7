from __future__ import annotations

import pathlib
import re
from dataclasses import dataclass

import numpy as np

from alrun.spice import SpiceError as BenchError
from alrun.spice import joined_lines, run_ngspice, subckt_ports

CELL = "sar_comparator"
PORTS = ["INP", "INN", "CLKC", "OUTP", "OUTN", "VDD", "VSS"]
MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")

VCM = 0.6
EDGE = 50e-12
LOAD = 5e-15  # each output, the logic's input and its wire
CYCLE_10MS = 6.25e-9  # one comparison at 10 MS/s, CLKC high for half of it
SAMPLE_AHEAD = 0.2e-9  # decisions are read this long before CLKC falls
# ngspice caps its step at the print step unless told otherwise, which made noiseless runs ten times slower
MAX_STEP = 50e-12


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: str


def checked_inputs(header: pathlib.Path, netlist: pathlib.Path) -> None:
    if not header.is_file():
        raise BenchError(f"header {header} does not exist")
    ports = subckt_ports(netlist, CELL)
    if ports != PORTS:
        raise BenchError(f"{CELL} ports are {' '.join(ports)}, expected {' '.join(PORTS)}")


def devices_of(netlist: pathlib.Path, cell: str = CELL) -> list[Device]:
    """Transistors of a flat cell, in netlist order."""
    found, inside = [], False
    for number, line in joined_lines(netlist.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "x":
            continue
        if len(words) < 6 or words[5] not in MODELS:
            raise BenchError(f"line {number} of {netlist} is an instance but not a transistor of {' or '.join(MODELS)}")
        found.append(Device(words[0], *words[1:6], " ".join(words[6:])))
    if not found:
        raise BenchError(f"{cell} in {netlist} has no transistors")
    return found


def clock_source(vdd: float, high: float, low: float) -> str:
    return f"VCK CLKC 0 pulse(0 {vdd} {low} {EDGE} {EDGE} {high - EDGE} {high + low})"


def rising_edges(high: float, low: float, cycles: int) -> np.ndarray:
    """50 % points of the CLKC rises."""
    return low + np.arange(cycles) * (high + low) + EDGE / 2


def sample_instants(high: float, low: float, cycles: int) -> np.ndarray:
    return rising_edges(high, low, cycles) - EDGE / 2 + high - SAMPLE_AHEAD


def staircase(values, high: float, low: float) -> str:
    """PWL points that move to each value in the middle of the reset phase before its comparison."""
    period = high + low
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        change = k * period + low / 2
        points += [(change, values[k - 1]), (change + EDGE, values[k])]
    return " ".join(f"{t:.6e} {v:.9f}" for t, v in points)


def deck_head(title: str, header: pathlib.Path, netlist: pathlib.Path, vdd: float) -> list[str]:
    return [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f"VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        f"VCM INN 0 {VCM}",
        f"XDUT INP INN CLKC OUTP OUTN VDD VSS {CELL}",
        f"COP OUTP 0 {LOAD}",
        f"CON OUTN 0 {LOAD}",
    ]


def printed(output: str, names: list[str]) -> dict[str, float]:
    """name = value lines of the printout, every name exactly once."""
    values: dict[str, float] = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in values:
                raise BenchError(f"{name} printed twice")
            try:
                values[name] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable {name}: {match.group(2)!r}") from None
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return values


def read_waveforms(path: pathlib.Path, count: int) -> tuple[np.ndarray, ...]:
    """wrdata columns: time and value for each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise BenchError(f"{path} holds {data.shape[1]} columns of {data.shape[0]} rows, not {2 * count}")
    return (data[:, 0],) + tuple(data[:, 2 * k + 1] for k in range(count))


def transient(lines: list[str], tran: str, vectors: list[str], workdir: pathlib.Path, stem: str) -> tuple[np.ndarray, ...]:
    """Run the deck's transient on one thread and read the vectors back on the print step."""
    names = " ".join(f"v({vector})" for vector in vectors)
    lines = lines + [
        f".save {names}",
        tran,
        ".control",
        "set num_threads=1",
        "run",
        f"linearize {names}",
        f"wrdata {stem}.txt {names}",
        ".endc",
        ".end",
    ]
    run_ngspice("\n".join(lines) + "\n", workdir, stem)
    return read_waveforms(workdir / f"{stem}.txt", len(vectors))
