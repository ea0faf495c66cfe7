from __future__ import annotations

import argparse
import math
import os
import pathlib
import re
import sys
from typing import NamedTuple

from alrun.cells import core_netlist
from alrun.measure import linearity
from alrun.sar.loop import SplitArray, groups_of, ramp
from alrun.sar.search import SAR10_JUMPS, search
from alrun.spice import SpiceError as BenchError
from alrun.spice import run_ngspice

N_BITS = 10
PLAN = search(N_BITS, SAR10_JUMPS)
POINTS_PER_LSB = 64
DECK = pathlib.Path(__file__).with_name("linearity.sp")
PROBED = ["TOP", *groups_of(PLAN)]
# The deck drives every port of either cell. The DAC alone has the plates as ports, the core's are
# brought out on a copy of its netlist.
PORTS = {core_netlist.CELL: core_netlist.PORTS, "sar10_dac": [*PROBED, "VSS"]}

# The extracted core shows 1.7e-6 of quadrature at 1 MHz, 6.3e-6 at 10 MHz and 6.2e-5 at 100 MHz. Leakage
# of the off top switch sets the low end and the lossy gate capacitance of the comparator and the top switch
# the high end. A loss on the top plate scales every group's response alike, so the weights keep it out, and
# the attenuation moves by its square. The limit only keeps a resistive fault from passing as a weight.
QUADRATURE_LIMIT = 1e-4  # of the in-phase response
RECIPROCITY_LIMIT = 1e-5  # sum of the group responses against the attenuation


def parse_attenuation(text: str, responses: dict[str, float]) -> float:
    """Top-plate response with every group driven at once, which must equal the sum of the group responses."""
    found = re.findall(r"^\s*attenuation = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"attenuation printed {len(found)} times, not once")
    try:
        attenuation = float(found[0])
    except ValueError:
        raise BenchError(f"unreadable attenuation: {found[0]!r}") from None
    if not math.isfinite(attenuation) or not 0 < attenuation <= 1:
        raise BenchError(f"attenuation {attenuation} is not between 0 and 1")
    total = sum(responses.values())
    if abs(total - attenuation) > RECIPROCITY_LIMIT * attenuation:
        raise BenchError(f"the group responses add up to {total:.6f} against an attenuation of {attenuation:.6f}, so the network is not reciprocal")
    return attenuation


def parse_responses(text: str, groups: list[str]) -> dict[str, float]:
    """In-phase top-plate response to each group from the printed ngspice output."""
    printed: dict[str, dict[str, float]] = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        match = re.fullmatch(r"group (\S+)", line)
        if match:
            current = match.group(1).upper()
            if current in printed:
                raise BenchError(f"group {current} printed twice")
            printed[current] = {}
            continue
        match = re.fullmatch(r"(response|quadrature) = (\S+)", line)
        if match and current is not None:
            name = match.group(1)
            if name in printed[current]:
                raise BenchError(f"{name} of {current} printed twice")
            try:
                printed[current][name] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable {name} of {current}: {match.group(2)!r}") from None
    unknown = [g for g in printed if g not in groups]
    if unknown:
        raise BenchError(f"response printed for unknown group {', '.join(unknown)}")
    missing = [g for g in groups if "response" not in printed.get(g, {}) or "quadrature" not in printed[g]]
    if missing:
        raise BenchError(f"no response and quadrature printed for {', '.join(missing)}")
    responses = {}
    for group in groups:
        response, quadrature = printed[group]["response"], printed[group]["quadrature"]
        if not math.isfinite(response) or response <= 0:
            raise BenchError(f"response {response} of {group} is not positive")
        if not math.isfinite(quadrature) or abs(quadrature) > QUADRATURE_LIMIT * response:
            raise BenchError(f"quadrature response {quadrature} of {group} is not small against {response}")
        responses[group] = response
    return responses


# CELL UNDER TEST
class Subckt(NamedTuple):
    first: int  # line of the .subckt card
    last: int  # its last continuation line
    ports: list[str]
    parameters: list[str]
    nets: set[str]  # every net of the body, in lower case


def find_subckt(lines: list[str], cell: str) -> Subckt | None:
    for first, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        last = first
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
            words += lines[last][1:].split()
        nets: set[str] = set()
        for body in lines[last + 1 :]:
            fields = body.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".ends":
                ports = [word for word in words[2:] if "=" not in word]
                return Subckt(first, last, ports, [word for word in words[2:] if "=" in word], nets)
            fields = [fields[0][1:], *fields[1:]] if fields[0].startswith("+") else fields[1:]
            nets.update(field.lower() for field in fields if field and "=" not in field)
        raise BenchError(f".subckt {cell} has no .ends")
    return None


def probed_copy(netlist: pathlib.Path, target: pathlib.Path) -> tuple[str, list[str]]:
    """Copy the netlist to target with the top plate and every group among the ports of the cell under test.

    The cell is the core where the netlist holds one, otherwise the DAC alone. Returns it and its new ports.
    """
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} does not exist")
    lines = netlist.read_text().splitlines()
    for cell, expected in PORTS.items():
        found = find_subckt(lines, cell)
        if found is not None:
            break
    else:
        raise BenchError(f"netlist {netlist} has no .subckt {' or '.join(PORTS)}")

    ports = [port.upper() for port in found.ports]
    if sorted(ports) != sorted(expected):
        raise BenchError(f"{cell} ports are {' '.join(found.ports)}, expected {' '.join(expected)}")
    added = [net for net in PROBED if net not in ports]
    absent = [net for net in added if net.lower() not in found.nets]
    if absent:
        raise BenchError(f"{cell} has no net {', '.join(absent)} to bring out")

    ports = found.ports + added
    card = " ".join([".subckt", cell, *ports, *found.parameters])
    target.write_text("\n".join([*lines[: found.first], card, *lines[found.last + 1 :]]) + "\n")
    return cell, ports


def instance(cell: str, ports: list[str]) -> str:
    rows = [" ".join(ports[i : i + 12]) for i in range(0, len(ports), 12)]
    return "XDUT " + "\n+ ".join(rows) + f" {cell}"


def simulate(header: pathlib.Path, netlist: pathlib.Path, workdir: pathlib.Path) -> str:
    if not header.is_file():
        raise BenchError(f"header {header} does not exist")
    copy = workdir / "probed.spice"
    cell, ports = probed_copy(netlist, copy)
    deck = DECK.read_text().replace("$SIGNOFF_HEADER", str(header)).replace("$NETLIST", str(copy))
    return run_ngspice(deck.replace("$DUT", instance(cell, ports)), workdir, "linearity")


def weights_of(responses: dict[str, float]) -> dict[str, float]:
    """Each group in units of the full scale 2^N."""
    total = sum(responses.values())
    return {g: value / total * 2 ** N_BITS for g, value in responses.items()}


def write_weights(path: pathlib.Path, weights: dict[str, float], responses: dict[str, float]) -> None:
    lines = ["group,units,response"]
    lines += [f"{g},{weights[g]:.6f},{responses[g]:.10e}" for g in weights]
    path.write_text("\n".join(lines) + "\n")


def measure(weights: dict[str, float]):
    array = SplitArray.from_weights(PLAN, weights)
    codes = array.convert(ramp(N_BITS, POINTS_PER_LSB))
    return linearity(codes, N_BITS, POINTS_PER_LSB)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="group weights from AC runs of the extracted core or array, then DNL and INL of the behavioural loop")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        print("linearity: SIGNOFF_HEADER and SIGNOFF_NETLIST (or --header and --netlist) are needed", file=sys.stderr)
        return 2
    workdir = pathlib.Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        output = simulate(pathlib.Path(args.header).resolve(), pathlib.Path(args.netlist).resolve(), workdir.resolve())
        responses = parse_responses(output, groups_of(PLAN))
        attenuation = parse_attenuation(output, responses)
        weights = weights_of(responses)
        result = measure(weights)
    except (BenchError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    write_weights(workdir / "weights.csv", weights, responses)

    # FIGURES
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"dnl_code = {result.dnl_code}")
    print(f"inl_code = {result.inl_code}")
    print(f"missing_codes = {len(result.missing_codes())}")
    print(f"attenuation = {attenuation:.6f}")
    for group, value in weights.items():
        print(f"units_{group.lower()} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
