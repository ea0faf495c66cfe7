from __future__ import annotations

import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from alrun.measure import comparator
from alrun.spice import DRAIN_NOISE_CONTROL, DRAIN_NOISE_OUTPUT, run_ngspice
from comparator_decks import (
    CELL,
    CYCLE_10MS,
    EDGE,
    MAX_STEP,
    PORTS,
    VCM,
    BenchError,
    Device,
    checked_inputs,
    clock_source,
    command_inputs,
    deck_head,
    devices_of,
    printed,
    rising_edges,
    sample_instants,
    staircase,
    transient,
)

BOLTZMANN = 1.380649e-23
NOISE_CHECK_LIMIT = 0.2

# BIAS RUN
GM_DELAY = 100e-12  # after the 50 % point of the CLKC rise
BIAS_CYCLES = 3
THRESHOLD_N = 0.45  # Vtn of the latch nfets with their source at the drain of the input pair, about
RESET_NODES = ("pa", "pb", "xa", "xb")
# At the end of reset the A and B nodes must agree, or the last decision carries into the next.
# Both P nodes sit a few mV below VDD alike, held there by the input pair charging TAIL.
RESET_SPREAD = 1e-3
RESET_FLOOR = 0.98  # of VDD

# NOISE RUN
# CLKC stays high for this many 1 mV decision times, rounded up to EVALUATE_GRID, because an
# input near the offset can stay metastable for much longer than a 1 mV input.
EVALUATE_FACTOR = 2.5
EVALUATE_GRID = 0.5e-9
RESET = CYCLE_10MS / 2  # the reset the converter gives the comparator at 10 MS/s
# trrandom holds each value for HOLD and ngspice restarts its step at every new value, so the
# hold sets the run time; 100 ps still passes the integration phase's band with little loss
HOLD = 100e-12
LEVELS_UV = (-600, -400, -250, -150, -50, 50, 150, 250, 400, 600)
REPEATS = 200
ORDER_SEED = 20261223
# The decisions run in two parts side by side, which halves the wall time of a run on its own, as in
# the faults check, where signoff runs the corners of a fault one after another.
PARTS = 2
PART_SEED_STEP = 1000003
# A comparison still undecided when it is read is left out of the fit and counted. Near the
# offset at ss_cold this happened once in 2000 comparisons; many more point at a fault.
UNDECIDED_LIMIT = 10

# DECISION TIME
DECISION_MV = 1.0
DECISION_SIGNS = (1, -1, 1, -1)
# CLKC stays high well past the 10 MS/s half cycle, so that a slow comparator still gives a
# figure for the goal to judge
DECISION_WINDOW = 8e-9


def probe(device: Device, quantity: str) -> str:
    return f"@m.xdut.{device.name.lower()}.m{device.model}[{quantity}]"


def node(name: str) -> str:
    return name.lower() if name in PORTS else f"xdut.{name.lower()}"


def input_device(devices: list[Device]) -> Device:
    for device in devices:
        if device.gate == "INP" and device.drain != device.source:
            return device
    raise BenchError(f"{CELL} has no transistor with its gate on INP")


# BIAS RUN
@dataclass
class Bias:
    gm: dict[str, float]
    nodes: dict[str, float]  # drain, gate and source of the input transistor
    integration: float  # CLKC rise to the input pair drains at VDD - Vtn, where the latch nfets turn on


def check_reset(reset: dict[str, float], vdd: float) -> None:
    """The inner nodes just before CLKC rises: near VDD, and A equal to B."""
    low = [f"{inner.upper()} at {level:.4f} V" for inner, level in reset.items() if level < RESET_FLOOR * vdd]
    if low:
        raise BenchError(f"reset is incomplete when CLKC rises: {', '.join(low)} against VDD = {vdd} V")
    for first, second in (("pa", "pb"), ("xa", "xb")):
        spread = abs(reset[first] - reset[second])
        if spread > RESET_SPREAD:
            raise BenchError(f"{first.upper()} and {second.upper()} differ by {spread * 1e3:.2f} mV when CLKC rises, so the last decision carries over")


def evaluation_time(decision: float) -> float:
    return math.ceil(EVALUATE_FACTOR * decision / EVALUATE_GRID - 1e-9) * EVALUATE_GRID


def bias_run(header, netlist, workdir, vdd: float, devices: list[Device], evaluate: float) -> Bias:
    edges = rising_edges(evaluate, RESET, BIAS_CYCLES)
    instant = edges[-1] + GM_DELAY
    lines = deck_head("sar_comparator: noiseless bias run, both inputs at VCM", header, netlist, vdd)
    lines += [f"VIN INP 0 {VCM}", clock_source(vdd, evaluate, RESET), ".save all"]
    lines += [f".save {probe(d, 'gm')}" for d in devices]
    lines += [f".tran 5p {edges[-1] + evaluate}", ".control", "set num_threads=1", "run"]
    names = []
    for index, device in enumerate(devices):
        lines.append(f"meas tran gm{index} find {probe(device, 'gm')} at={instant}")
        names.append(f"gm{index}")
    reference = input_device(devices)
    for terminal in ("drain", "gate", "source"):
        lines.append(f"meas tran v_{terminal} find v({node(getattr(reference, terminal))}) at={instant}")
        names.append(f"v_{terminal}")
    for inner in RESET_NODES:
        lines.append(f"meas tran reset_{inner} find v(xdut.{inner}) at={edges[-1] - EDGE / 2}")
        names.append(f"reset_{inner}")
    for side in ("pa", "pb"):
        lines.append(f"meas tran t_{side} when v(xdut.{side})={vdd - THRESHOLD_N} fall=1 td={edges[-1]}")
        names.append(f"t_{side}")
    lines += [".endc", ".end"]
    values = printed(run_ngspice("\n".join(lines) + "\n", workdir, "bias"), names)
    check_reset({inner: values[f"reset_{inner}"] for inner in RESET_NODES}, vdd)
    gm = {d.name: values[f"gm{i}"] for i, d in enumerate(devices)}
    nodes = {t: values[f"v_{t}"] for t in ("drain", "gate", "source")}
    integration = (values["t_pa"] + values["t_pb"]) / 2 - edges[-1]
    if integration <= 0:
        raise BenchError(f"the input pair drains fall before CLKC rises in the bias run ({integration:.3e} s)")
    return Bias(gm, nodes, integration)


# NOISE CHECK
@dataclass
class NoiseCheck:
    gamma: float  # of the kit model at the bias point
    ratio: float  # .noise density over 4kT gamma gm with the transient gm


def noise_check(header, workdir, device: Device, nodes: dict[str, float], gm: float, temperature: float) -> NoiseCheck:
    """.noise of one input transistor held at the integration-phase bias, against the source sizing."""
    lines = [
        "* one input transistor at the integration-phase bias",
        f".include {header}",
        # The header selects KLU, under which ngspice refuses .noise, so this deck goes back to Sparse 1.3
        ".options sparse",
        f"VD ND 0 {nodes['drain']}",
        f"VG NG 0 {nodes['gate']} ac 1",
        f"VS NS 0 {nodes['source']}",
        "VSENSE ND D 0",
        f"XM D NG NS 0 {device.model} {device.parameters}",
        DRAIN_NOISE_OUTPUT,
        ".control",
        "set num_threads=1",
        "op",
        f"let gm_static = @m.xm.m{device.model}[gm]",
        "print gm_static",
        *DRAIN_NOISE_CONTROL,
        ".endc",
        ".end",
    ]
    values = printed(run_ngspice("\n".join(lines) + "\n", workdir, "noise_check"), ["gm_static", "density"])
    if values["gm_static"] <= 0 or gm <= 0:
        raise BenchError(f"gm of {device.name} is not positive at the bias point")
    thermal = 4 * BOLTZMANN * (temperature + 273.15)
    simulated = values["density"] ** 2
    gamma = simulated / (thermal * values["gm_static"])
    return NoiseCheck(gamma, simulated / (thermal * gamma * gm))


# NOISE RUN
def noisy_netlist(netlist: pathlib.Path, devices: list[Device], gm: dict[str, float], gamma: float, temperature: float) -> str:
    """The netlist with a Gaussian current source from drain to source of every transistor."""
    kelvin = temperature + 273.15
    sources = []
    for index, device in enumerate(devices):
        if device.drain == device.source or gm[device.name] <= 0:
            continue
        sigma = math.sqrt(2 * BOLTZMANN * kelvin * gamma * gm[device.name] / HOLD)
        sources.append(f"INOISE{index} {device.drain} {device.source} dc 0 trrandom(2 {HOLD} 0 {sigma:.6e} 0)")
    out, inside = [], False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == CELL
        if inside and words and words[0].lower() == ".ends":
            out += sources
            inside = False
        out.append(line)
    return "\n".join(out) + "\n"


def level_order() -> np.ndarray:
    levels = np.repeat(np.array(LEVELS_UV, dtype=float) * 1e-6, REPEATS)
    return np.random.default_rng(ORDER_SEED).permutation(levels)


def run_seed(header: pathlib.Path) -> int:
    """The run's seed: SIGNOFF_SEED where signoff sets it, which it leaves empty at a corner, else the header's."""
    given = os.environ.get("SIGNOFF_SEED", "").strip()
    if given:
        return int(given)
    found = re.findall(r"^\.options?\s.*\bseed=(\d+)", pathlib.Path(header).read_text(), re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{header} sets the seed {len(found)} times, and SIGNOFF_SEED is empty")
    return int(found[0])


def noise_part(header, noisy: pathlib.Path, workdir, vdd: float, evaluate: float, levels: np.ndarray, stem: str, seed: int | None) -> np.ndarray:
    lines = deck_head("sar_comparator: decisions with transient noise sources", header, noisy, vdd)
    lines += [f"VIN INP 0 pwl({staircase(VCM + levels, evaluate, RESET)})", clock_source(vdd, evaluate, RESET)]
    tran = f".tran {HOLD / 2} {len(levels) * (evaluate + RESET)} 0 {HOLD}"
    time, outp, outn = transient(lines, tran, ["outp", "outn"], workdir, stem, seed)
    instants = sample_instants(evaluate, RESET, len(levels))
    return comparator.read_decisions(instants, time, outp, outn, vdd)


def noise_run(header, netlist_text: str, workdir, vdd: float, evaluate: float, seed: int) -> tuple[np.ndarray, np.ndarray]:
    """Decisions of every level, in PARTS ngspice runs side by side.

    The first part draws its noise with the run's seed and each later one restarts the sources
    with a seed of its own, so that no two parts repeat the same noise.
    """
    levels = level_order()
    noisy = workdir / "noisy.spice"
    noisy.write_text(netlist_text)
    parts = np.array_split(levels, PARTS)
    with ThreadPoolExecutor(PARTS) as pool:
        runs = [
            pool.submit(noise_part, header, noisy, workdir, vdd, evaluate, part, "noise" if index == 0 else f"noise_{index}", None if index == 0 else seed + index * PART_SEED_STEP)
            for index, part in enumerate(parts)
        ]
        found = [run.result() for run in runs]
    return levels, np.concatenate(found)


def decided(levels: np.ndarray, found: np.ndarray) -> tuple[np.ndarray, np.ndarray, int]:
    """The comparisons that decided in time, and the count of those that did not."""
    late = found == comparator.UNDECIDED
    count = int(late.sum())
    if count > UNDECIDED_LIMIT:
        raise BenchError(f"{count} of {len(found)} comparisons are undecided when read, more than {UNDECIDED_LIMIT}")
    return levels[~late], found[~late], count


# DECISION TIME
def decision_time(header, netlist, workdir, vdd: float) -> float:
    """Slowest CLKC-to-output delay over alternating 1 mV decisions, after the 10 MS/s reset."""
    half = CYCLE_10MS / 2
    inputs = [VCM + sign * DECISION_MV * 1e-3 for sign in DECISION_SIGNS]
    cycle = DECISION_WINDOW + half
    lines = deck_head("sar_comparator: 1 mV decisions after the 10 MS/s reset", header, netlist, vdd)
    lines += [
        f"VIN INP 0 pwl({staircase(inputs, DECISION_WINDOW, half)})",
        clock_source(vdd, DECISION_WINDOW, half),
        # the latch starts in the state opposite to the first decision
        f".ic v(outp)=0 v(outn)={vdd}",
    ]
    # a step that divides the clock period has stopped ngspice at a CLKC edge with 'timestep too small'
    tran = f".tran 3p {len(inputs) * cycle} 0 {MAX_STEP}"
    time, outp, outn = transient(lines, tran, ["outp", "outn"], workdir, "decision")
    return max(decision_delays(time, outp, outn, rising_edges(DECISION_WINDOW, half, len(inputs)), vdd))


def decision_delays(time, outp, outn, edges, vdd: float) -> list[float]:
    """CLKC rise to the 50 % point of the output that each decision of DECISION_SIGNS raises."""
    if len(edges) != len(DECISION_SIGNS):
        raise BenchError(f"{len(edges)} clock edges for {len(DECISION_SIGNS)} decisions")
    delays = []
    for rise, sign in zip(edges, DECISION_SIGNS):
        output = outp if sign > 0 else outn
        delays.append(comparator.crossing(time, output, vdd / 2, rise - EDGE / 2, rising=True) - rise)
    return delays


def main(argv=None) -> int:
    given = command_inputs("noise", "input-referred noise of the comparator from transient noise sources", argv, temperature=True)
    if given is None:
        return 2
    header, netlist, workdir = given.header, given.netlist, given.workdir
    vdd, temp = given.vdd, given.temp
    try:
        checked_inputs(header, netlist)
        devices = devices_of(netlist)
        delay = decision_time(header, netlist, workdir, vdd)
        evaluate = evaluation_time(delay)
        bias = bias_run(header, netlist, workdir, vdd, devices, evaluate)
        reference = input_device(devices)
        check = noise_check(header, workdir, reference, bias.nodes, bias.gm[reference.name], temp)
        if abs(check.ratio - 1) > NOISE_CHECK_LIMIT:
            raise BenchError(f".noise gives {check.ratio:.3f} times the sized drain noise density of {reference.name}, outside {NOISE_CHECK_LIMIT:.0%}")
        seed = run_seed(header)
        levels, found = noise_run(header, noisy_netlist(netlist, devices, bias.gm, check.gamma, temp), workdir, vdd, evaluate, seed)
        levels, decisions, undecided = decided(levels, found)
        fit = comparator.probit_fit(levels, decisions)
    except (BenchError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # HAND ESTIMATE
    gm_input = sum(bias.gm[d.name] for d in devices if d.gate == "INP")
    thermal = 4 * BOLTZMANN * (temp + 273.15)
    hand = math.sqrt(thermal * check.gamma / (gm_input * bias.integration))

    # FIGURES
    print(f"noise_uv = {fit.sigma * 1e6:.2f}")
    print(f"noise_error_uv = {fit.sigma_error * 1e6:.2f}")
    print(f"fit_offset_uv = {fit.offset * 1e6:.2f}")
    print(f"fit_offset_error_uv = {fit.offset_error * 1e6:.2f}")
    print(f"decisions = {len(decisions)}")
    print(f"undecided = {undecided}")
    print(f"hand_uv = {hand * 1e6:.2f}")
    print(f"gm_input_us = {gm_input * 1e6:.2f}")
    print(f"integration_ns = {bias.integration * 1e9:.4f}")
    print(f"gamma = {check.gamma:.4f}")
    print(f"noise_check_ratio = {check.ratio:.4f}")
    print(f"decision_ns = {delay * 1e9:.4f}")
    print(f"evaluate_ns = {evaluate * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
