from __future__ import annotations

import argparse
import pathlib
import re
import sys

from alrun.cells import core_netlist
from alrun.sar.search import SAR10_JUMPS, search
from alrun.spice import SpiceError, kit_library, run_ngspice, subckt_ports

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLAN = search(10, SAR10_JUMPS)
SCALE = 2**PLAN.n_bits
PERIOD = 200e-9  # one conversion at 5 MS/s
CYCLE = 12.5e-9
CORNERS = {"tt": ("tt", 1.2, 27), "ss_cold": ("ss", 1.14, -40), "ff_hot": ("ff", 1.26, 85)}

# BISECTION
# b(1) is searched for within WINDOW LSB of mid-scale, down to a sixteenth of an LSB
WINDOW = 40.0
RESOLUTION = 1 / 16
# Inputs of the four conversions, in LSB from the measured b(1) transition
OFFSETS = (-300.3, -20.7, 40.2, 350.6)
TOLERANCE = 2  # LSB between a code and the ideal conversion of the same input less the offset

CODE = re.compile(r"^sar_logic: code (\d+) bits ([01]{11}) at (\d+)", re.MULTILINE)


class ConversionError(RuntimeError):
    pass


def core_files(netlist: pathlib.Path | None = None) -> list[pathlib.Path]:
    """The extracted core when given, otherwise the schematic core and every cell it instantiates."""
    if netlist is not None:
        return [netlist]
    return [ROOT / "cells" / f"{cell}.spice" for cell in (*core_netlist.CELLS, core_netlist.CELL)]


def deck(inputs: list[float], corner: str, logic: pathlib.Path, netlist: pathlib.Path | None = None) -> str:
    """One conversion a normalised input (LSB of the 1024 full scale), one conversion of warm-up first."""
    process, vdd, temp = CORNERS[corner]
    values = [inputs[0]] + list(inputs)
    # The input moves during each hold phase, 100 ns after the conversion starts
    points = [f"0 {values[0] * vdd / SCALE:.9g}"]
    for index, value in enumerate(values[1:], 1):
        at = index * PERIOD - 100e-9
        points.append(f"{at:.9g} {values[index - 1] * vdd / SCALE:.9g} {at + 1e-9:.9g} {value * vdd / SCALE:.9g}")
    digital_controls = " ".join([f"dadd{k}" for k in range(11, 1, -1)] + [f"dsub{k}" for k in range(11, 1, -1)])
    analog_controls = " ".join([f"ADD{k}" for k in range(11, 1, -1)] + [f"SUB{k}" for k in range(11, 1, -1)])
    stop = len(values) * PERIOD + 12.5e-9
    lines = [
        f"sar10 core {'extracted' if netlist else 'schematic'}: conversions of DC inputs with the SAR logic model",
        f".lib {kit_library()} {process}",
        f".temp {temp}",
        f".param vdd={vdd}",
        *[f".include {path}" for path in core_files(netlist)],
        "VDD VDD 0 {vdd}",
        "VDDB VDDB 0 {vdd}",
        "VREF VREF 0 {vdd}",
        "VCM VCM 0 0.6",
        "VSS VSS 0 0",
        "VIN VIN 0 pwl(" + " ".join(points) + ")",
        "* LOGIC",
        f"VCLK CK 0 pulse(0 {{vdd}} 0 50p 50p {CYCLE / 2 - 50e-12:.6g} {CYCLE:.6g})",
        "VINJ INJ 0 0",
        ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"" + str(logic) + "\"]",
        ".model toadc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        ".model todac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        "AIN [CK OUTN INJ INJ] [dck dabove dup ddown] toadc",
        f"ALOGIC [dck dabove dup ddown] [dtrack dsample dclkc {digital_controls} c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 dready] logic",
        f"AOUT [dtrack dsample dclkc {digital_controls}] [TRACK SAMPLE CLKC {analog_controls}] todac",
        "* CORE",
        f"XCORE {' '.join(core_netlist.PORTS)} {core_netlist.CELL}",
        "COUTP OUTP 0 5f",
        "COUTN OUTN 0 5f",
        ".options klu",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.6g} 0 1n",
        f"meas tran supply avg i(vdd) from={PERIOD:.6g} to={len(values) * PERIOD:.6g}",
        f"meas tran boost avg i(vddb) from={PERIOD:.6g} to={len(values) * PERIOD:.6g}",
        f"meas tran reference avg i(vref) from={PERIOD:.6g} to={len(values) * PERIOD:.6g}",
        f"meas tran common avg i(vcm) from={PERIOD:.6g} to={len(values) * PERIOD:.6g}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def convert(inputs: list[float], corner: str, workdir: pathlib.Path, stem: str, logic: pathlib.Path, netlist: pathlib.Path | None = None) -> tuple[list[tuple[int, str]], dict[str, float]]:
    output = run_ngspice(deck(inputs, corner, logic, netlist), workdir, stem)
    found = [(int(code), bits) for code, bits, _ in CODE.findall(output)]
    if len(found) < len(inputs) + 1:
        raise ConversionError(f"{stem}: {len(found)} codes for {len(inputs) + 1} conversions")
    currents = {}
    for name in ("supply", "boost", "reference", "common"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise ConversionError(f"{stem}: no {name} current")
        currents[name] = -float(match.group(1))
    return found[1 : len(inputs) + 1], currents


def transition(corner: str, workdir: pathlib.Path, logic: pathlib.Path, netlist: pathlib.Path | None = None) -> tuple[float, int]:
    """Normalised input at which b(1) turns to one, by bisection, and the number of runs."""
    low, high = SCALE / 2 - WINDOW, SCALE / 2 + WINDOW
    runs = 0
    for end, want in ((low, "0"), (high, "1")):
        (code, bits), = convert([end], corner, workdir, f"bisect_{runs}", logic, netlist)[0]
        runs += 1
        if bits[0] != want:
            raise ConversionError(f"b(1) is {bits[0]} at {end} LSB, so the transition is outside +-{WINDOW} LSB of mid-scale")
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        (code, bits), = convert([middle], corner, workdir, f"bisect_{runs}", logic, netlist)[0]
        runs += 1
        if bits[0] == "1":
            high = middle
        else:
            low = middle
    return (low + high) / 2, runs


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="transistor-level conversions of the sar10 core around its b(1) transition")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--workdir", type=pathlib.Path, default=pathlib.Path("build/conversions"))
    parser.add_argument("--logic", type=pathlib.Path, default=ROOT / "build" / "sar_logic.vvp")
    parser.add_argument("--netlist", type=pathlib.Path, help="extracted sar10_core in place of the schematic core")
    args = parser.parse_args(argv)
    workdir = (args.workdir / args.corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not args.logic.is_file():
        print(f"conversions: {args.logic} is not built (make build/sar_logic.vvp)", file=sys.stderr)
        return 2
    netlist = args.netlist.resolve() if args.netlist else None
    if netlist is not None:
        # The core is instantiated by position, so a netlist in another port order would run but wire it wrongly
        try:
            ports = subckt_ports(netlist, core_netlist.CELL)
        except SpiceError as error:
            print(f"conversions: {error}", file=sys.stderr)
            return 2
        if [port.upper() for port in ports] != core_netlist.PORTS:
            print(f"conversions: {netlist} has the ports of {core_netlist.CELL} in another order or set than the schematic", file=sys.stderr)
            return 2
    vdd = CORNERS[args.corner][1]
    try:
        edge, runs = transition(args.corner, workdir, args.logic.resolve(), netlist)
        offset = edge - SCALE / 2
        inputs = [edge + delta for delta in OFFSETS]
        codes, currents = convert(inputs, args.corner, workdir, "codes", args.logic.resolve(), netlist)
    except (SpiceError, ConversionError) as error:
        print(f"conversions: {error}", file=sys.stderr)
        return 1
    print(f"# {args.corner}: b(1) transition at {edge:.4f} LSB after {runs} runs")
    print(f"offset_lsb = {offset:.4f}")
    worst = 0
    for index, (value, (code, bits)) in enumerate(zip(inputs, codes), 1):
        ideal = PLAN.convert(value - offset)[1]
        worst = max(worst, abs(code - ideal))
        print(f"# input {value:.4f} LSB ({value * vdd / SCALE * 1e3:.3f} mV): code {code} bits {bits}, ideal {ideal}")
        print(f"code_{index} = {code}")
        print(f"ideal_{index} = {ideal}")
    power = vdd * sum(currents.values())
    print(f"code_error_lsb = {worst}")
    for name, current in currents.items():
        print(f"{name}_uw = {vdd * current * 1e6:.3f}")
    print(f"power_uw = {power * 1e6:.3f}")
    return 0 if worst <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main())
