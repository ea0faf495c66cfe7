from __future__ import annotations

import argparse
import math
import os
import pathlib
import re
import sys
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


@dataclass
class Inputs:
    header: pathlib.Path
    netlist: pathlib.Path
    workdir: pathlib.Path
    vdd: float
    temp: float


def command_inputs(bench: str, description: str, argv, temperature: bool) -> Inputs | None:
    """What signoff hands a command bench, or the same given as options; None after saying what is missing."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist or not math.isfinite(args.vdd) or (temperature and not math.isfinite(args.temp)):
        needed = "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD" + (" and SIGNOFF_TEMP" if temperature else "")
        print(f"{bench}: {needed} (or the options) are needed", file=sys.stderr)
        return None
    workdir = pathlib.Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    return Inputs(pathlib.Path(args.header).resolve(), pathlib.Path(args.netlist).resolve(), workdir, args.vdd, args.temp)


def checked_inputs(header: pathlib.Path, netlist: pathlib.Path) -> None:
    if not header.is_file():
        raise BenchError(f"header {header} does not exist")
    ports = subckt_ports(netlist, CELL)
    if ports != PORTS:
        raise BenchError(f"{CELL} ports are {' '.join(ports)}, expected {' '.join(PORTS)}")


def devices_of(netlist: pathlib.Path, cell: str = CELL, others: bool = False) -> list[Device]:
    """Transistors of a flat cell, in netlist order; other instances fail unless others allows them."""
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
            if others:
                continue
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


def transient(lines: list[str], tran: str, vectors: list[str], workdir: pathlib.Path, stem: str, seed: int | None = None) -> tuple[np.ndarray, ...]:
    """Run the deck's transient on one thread and read the vectors back on the print step.

    A seed restarts the random sources of the transient only, after the netlist and any mismatch
    have been read with the run's own seed.
    """
    names = " ".join(f"v({vector})" for vector in vectors)
    lines = lines + [
        f".save {names}",
        tran,
        ".control",
        "set num_threads=1",
        *([f"setseed {seed}"] if seed is not None else []),
        "run",
        f"linearize {names}",
        f"wrdata {stem}.txt {names}",
        ".endc",
        ".end",
    ]
    run_ngspice("\n".join(lines) + "\n", workdir, stem)
    return read_waveforms(workdir / f"{stem}.txt", len(vectors))
