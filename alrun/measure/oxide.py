from __future__ import annotations

import pathlib
from dataclasses import dataclass

import numpy as np
from spicelib import RawRead, SpiceReadException

from alrun.spice import joined_lines

TRANSISTORS = {
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}
GROUND = {"0", "gnd"}


class OxideError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str  # instance path, as ngspice names it
    kind: str  # n or p
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Stress:
    device: Transistor
    volts: float
    terminal: str  # gs, gd or gb
    time: float


# RAW FILES
# spicelib raises a plain KeyError, ValueError or IndexError on a garbled header besides its own exception.
UNREADABLE = (SpiceReadException, KeyError, ValueError, IndexError, NotImplementedError, OSError)


def read_raw(path: pathlib.Path) -> tuple[list[str], np.ndarray]:
    """Vector names and data (points x vectors) of a real ngspice binary raw file with one plot."""
    if not path.is_file():
        raise OxideError(f"raw file {path} does not exist")

    # The dialect is named because an ngspice older than 44 writes no Command line to detect it from.
    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
    except UNREADABLE as error:
        raise OxideError(f"{path} is not a readable raw file: {error}") from None
    if raw.get_nr_plots() == 0 or raw.raw_type != "binary:":
        raise OxideError(f"{path} is not a binary raw file")
    if "complex" in raw.get_raw_property("Flags").lower():
        raise OxideError(f"{path} holds complex data")
    names = [name.lower() for name in raw.get_trace_names()]
    if len(names) != raw.nVariables:
        raise OxideError(f"{path} names {len(names)} vectors, its header says {raw.nVariables}")
    if len(set(names)) != len(names):
        raise OxideError(f"{path} names a vector twice")

    # data
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        data = np.column_stack([np.asarray(raw.get_wave(index), dtype=float) for index in range(len(names))])
    except UNREADABLE as error:
        raise OxideError(f"{path} is cut short or garbled: {error}") from None
    if data.shape != (raw.nPoints, len(names)):
        raise OxideError(f"{path} gave {data.shape[0]} points of {data.shape[1]} vectors, its header says {raw.nPoints} of {len(names)}")
    if not np.all(np.isfinite(data)):
        raise OxideError(f"{path} holds a value that is not finite")
    return names, data


# NETLISTS
def subcircuits(text: str) -> dict[str, tuple[list[str], list[tuple[str, list[str], str]]]]:
    """Ports and transistors (name, terminals, model) of every .subckt in a netlist."""
    cells, current = {}, None
    for _, line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] == "x":
            terminals = [w for w in words[1:] if "=" not in w]
            if len(terminals) == 5 and terminals[-1] in TRANSISTORS:
                cells[current][1].append((words[0], terminals[:4], terminals[-1]))
    return cells


def transistors(cells_text: str, instances: list[tuple[str, list[str], str]]) -> list[Transistor]:
    """Every transistor inside the given instances (name, nets, cell), on the deck's node names."""
    cells = subcircuits(cells_text)
    found = []
    for instance, nets, cell in instances:
        if cell not in cells:
            raise OxideError(f"no .subckt {cell} for instance {instance}")
        ports, devices = cells[cell]
        if len(ports) != len(nets):
            raise OxideError(f"instance {instance} has {len(nets)} nets, {cell} has {len(ports)} ports")
        if not devices:
            raise OxideError(f"{cell} holds no transistor")
        outside = dict(zip(ports, nets))
        prefix = instance.lower()

        def node(net: str) -> str:
            if net in outside:
                return "0" if outside[net].lower() in GROUND else outside[net].lower()
            return f"{prefix}.{net.lower()}"

        for name, (drain, gate, source, body), model in devices:
            found.append(Transistor(f"{prefix}.{name.lower()}", TRANSISTORS[model], node(drain), node(gate), node(source), node(body)))
    return found


def deck_instances(deck_text: str, cells: list[str]) -> list[tuple[str, list[str], str]]:
    """Instances of the named cells at the top level of a deck."""
    found, depth = [], 0
    for _, line in joined_lines(deck_text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword[0] == "x" and words[-1] in cells:
            found.append((words[0], words[1:-1], words[-1]))
    return found


# STRESS
def _vector(names: list[str], data: np.ndarray, node: str) -> np.ndarray:
    if node == "0":
        return np.zeros(data.shape[0])
    for candidate in (node, f"v({node})"):
        if candidate in names:
            return data[:, names.index(candidate)]
    raise OxideError(f"node {node} is not in the raw file")


def worst_stress(devices: list[Transistor], names: list[str], data: np.ndarray) -> tuple[Stress, float]:
    """Largest oxide voltage of any device at any point, and the largest |Vgb| seen under a channel.

    |Vgs| and |Vgd| always count. |Vgb| counts while an nfet's gate is not above its drain or its
    source (a pfet's not below), because a formed or forming channel lies between gate and body.
    """
    if not devices:
        raise OxideError("no device to check")
    if "time" not in names:
        raise OxideError("the raw file has no time vector")
    time = data[:, names.index("time")]
    worst, screened = None, 0.0
    for device in devices:
        gate = _vector(names, data, device.gate)
        drain = _vector(names, data, device.drain)
        source = _vector(names, data, device.source)
        body = _vector(names, data, device.body)
        if device.kind == "n":
            open_to_body = gate <= np.minimum(drain, source)
        else:
            open_to_body = gate >= np.maximum(drain, source)
        gate_body = np.abs(gate - body)
        screened = max(screened, float(np.max(np.where(open_to_body, 0.0, gate_body))))
        for terminal, volts in (("gs", np.abs(gate - source)), ("gd", np.abs(gate - drain)), ("gb", np.where(open_to_body, gate_body, 0.0))):
            index = int(np.argmax(volts))
            if worst is None or volts[index] > worst.volts:
                worst = Stress(device, float(volts[index]), terminal, float(time[index]))
    return worst, screened

