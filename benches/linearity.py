from __future__ import annotations

import argparse
import math
import os
import pathlib
import re
import sys

from alrun.measure import linearity
from alrun.sar.loop import SplitArray, groups_of, ramp
from alrun.sar.search import SAR10_JUMPS, search
from alrun.spice import SpiceError as BenchError
from alrun.spice import run_ngspice, subckt_ports

N_BITS = 10
PLAN = search(N_BITS, SAR10_JUMPS)
POINTS_PER_LSB = 64
DECK = pathlib.Path(__file__).with_name("linearity.sp")
CELL = "sar10_dac"
QUADRATURE_LIMIT = 1e-6  # of the in-phase response; the array is a pure capacitance at 1 MHz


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


def simulate(header: pathlib.Path, netlist: pathlib.Path, workdir: pathlib.Path) -> str:
    if not header.is_file():
        raise BenchError(f"header {header} does not exist")
    expected = ["TOP"] + groups_of(PLAN) + ["VSS"]
    ports = subckt_ports(netlist, CELL)
    if ports != expected:
        raise BenchError(f"{CELL} ports are {' '.join(ports)}, expected {' '.join(expected)}")
    deck = DECK.read_text().replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    return run_ngspice(deck, workdir, "linearity")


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
    parser = argparse.ArgumentParser(description="group weights from AC runs of the extracted array, then DNL and INL of the behavioural loop")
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
    print(f"attenuation = {sum(responses.values()):.6f}")
    for group, value in weights.items():
        print(f"units_{group.lower()} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
