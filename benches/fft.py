from __future__ import annotations

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

import linearity
from alrun.cells import core_netlist
from alrun.measure import fft
from alrun.measure.spectrum import SpectrumError
from alrun.sar.loop import SplitArray
from alrun.sar.search import SAR10_JUMPS, search
from alrun.spice import ERROR_LINE, SpiceError, subckt_ports

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLAN = search(10, SAR10_JUMPS)
SCALE = 2**PLAN.n_bits
CYCLES_A_CONVERSION = 16
VCM = 0.6
COMPARATOR_NOISE = 250e-6  # rms at the row limit, added to the error power
UNIT_F = 19.97e-15  # cap_mim_m3_1 unit at tt (tests/test_mim_unit.py)
# nominal delay from the start of a conversion to the top-plate switch opening, the sampling instant;
# the alignment finds the true phase
SAMPLING_CYCLES = 3.5
PHASE = 0.3  # of the first measured sample, in rad
SOURCES = {"vdd": "VDD", "vddb": "VDDB", "vref": "VREF", "vcm": "VCM"}


class BenchError(RuntimeError):
    pass


# DECK
def deck(header: pathlib.Path, netlist: pathlib.Path, logic: pathlib.Path, vdd: float, fs: float, mean_v: float, amplitude_v: float, fin: float, phase: float, conversions: int) -> str:
    """Conversions of a sine by the core and the SAR logic model, the first one a warm-up."""
    cycle = 1 / (CYCLES_A_CONVERSION * fs)
    period = 1 / fs
    # phase of the sine at t = 0, so that the warm-up samples it at phase - 2 pi fin / fs
    start = phase - 2 * math.pi * fin * (period + SAMPLING_CYCLES * cycle)
    degrees = math.degrees(start) % 360
    digital_controls = " ".join([f"dadd{k}" for k in range(11, 1, -1)] + [f"dsub{k}" for k in range(11, 1, -1)])
    analog_controls = " ".join([f"ADD{k}" for k in range(11, 1, -1)] + [f"SUB{k}" for k in range(11, 1, -1)])
    stop = conversions * period + cycle
    measured = f"from={period:.9g} to={conversions * period:.9g}"
    # The logic model runs its own clock, so that no analog clock source adds breakpoints. The
    # first rising edge is 1 ps after time 0.
    lines = [
        "sar10 core: coherent sine converted by the extracted core and the SAR logic model",
        f".include {header}",
        f".include {netlist}",
        "VDD VDD 0 {vdd}",
        "VDDB VDDB 0 {vdd}",
        "VREF VREF 0 {vdd}",
        f"VCM VCM 0 {VCM}",
        "VSS VSS 0 0",
        f"VIN VIN 0 sin({mean_v:.9g} {amplitude_v:.9g} {fin:.9g} 0 0 {degrees:.6f})",
        "* LOGIC",
        "VINJ INJ 0 0",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{logic}" "+half={cycle / 2 * 1e9:.6f}"]',
        ".model toadc adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
        ".model todac dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
        "AIN [OUTN INJ INJ] [dabove dup ddown] toadc",
        f"ALOGIC [dabove dup ddown] [dtrack dsample dclkc {digital_controls} c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 dready] logic",
        f"AOUT [dtrack dsample dclkc {digital_controls}] [TRACK SAMPLE CLKC {analog_controls}] todac",
        "* CORE",
        f"XCORE {' '.join(core_netlist.PORTS)} {core_netlist.CELL}",
        "COUTP OUTP 0 5f",
        "COUTN OUTN 0 5f",
        # Device bypass skips the model of a transistor whose terminal voltages have not moved, which
        # takes about a third off the CPU time (doc/fft.rst)
        ".options klu bypass=1",
        ".control",
        "set num_threads=1",
        # only the currents are kept, so that memory does not grow with every node at every timepoint
        f"save {' '.join(f'i({source})' for source in SOURCES.values())}",
        f"tran 5p {stop:.9g} 0 1n",
        *[f"meas tran current_{name} avg i({source}) {measured}" for name, source in SOURCES.items()],
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_currents(text: str) -> dict[str, float]:
    """Mean current that each source delivers, from the printed measures."""
    currents = {}
    for name in SOURCES:
        found = re.findall(rf"^current_{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise BenchError(f"current of {name} printed {len(found)} times, not once")
        try:
            value = -float(found[0])
        except ValueError:
            raise BenchError(f"unreadable current of {name}: {found[0]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"current of {name} is {value}")
        currents[name] = value
    return currents


# RUNS
def start(deck_text: str, workdir: pathlib.Path, stem: str) -> subprocess.Popen:
    (workdir / f"{stem}.sp").write_text(deck_text)
    with open(workdir / f"{stem}.out", "w") as log:
        # the child keeps its own copy of the file, so ours can be closed at once
        return subprocess.Popen(["ngspice", "-b", f"{stem}.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)


def finish(process: subprocess.Popen, workdir: pathlib.Path, stem: str) -> str:
    code = process.wait()
    output = (workdir / f"{stem}.out").read_text()
    if code != 0:
        raise BenchError(f"ngspice exited with {code}; see {workdir / stem}.out")
    errors = [line for line in output.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise BenchError(f"{stem}: ngspice reported {errors[0].strip()}")
    return output


def blocks(count: int, workers: int) -> list[tuple[int, int]]:
    """First sample and size of each worker's block."""
    if workers < 1 or count % workers:
        raise BenchError(f"{count} samples do not split into {workers} equal blocks")
    size = count // workers
    return [(index * size, size) for index in range(workers)]


def convert(header, netlist, logic, workdir, vdd, fs, amplitude_dbfs, count, cycles, workers):
    """Codes of count samples of a sine of `cycles` cycles and the mean current of every source."""
    mean_v = vdd / 2
    amplitude_v = 10 ** (amplitude_dbfs / 20) * vdd / 2
    fin = cycles / count * fs
    runs = []
    for first, size in blocks(count, workers):
        phase = PHASE + 2 * math.pi * cycles * first / count
        text = deck(header, netlist, logic, vdd, fs, mean_v, amplitude_v, fin, phase, size + 1)
        stem = f"fft_{first}"
        runs.append((stem, size, start(text, workdir, stem)))
    codes: list[int] = []
    currents = {name: 0.0 for name in SOURCES}
    problems = []
    for stem, size, process in runs:
        try:
            output = finish(process, workdir, stem)
            codes += fft.read_codes(output, PLAN, size + 1)[1:]
            for name, value in read_currents(output).items():
                currents[name] += value * size / count
        except (BenchError, SpectrumError) as error:
            problems.append(f"{stem}: {error}")
    if problems:
        raise BenchError("; ".join(problems))
    return codes, currents, amplitude_v * SCALE / vdd


# RECORD
def write_record(path: pathlib.Path, codes, matched, weights, attenuation, noise_lsb2, cycles, result) -> None:
    """Everything the figures came from, for the independent model in tests/."""
    lines = ["# written by benches/fft.py: the alignment, weights and codes that its figures came from"]
    lines += [f"cycles,{cycles}", f"attenuation,{attenuation:.8f}", f"noise_lsb2,{noise_lsb2:.10e}"]
    lines += [f"align,{matched.mean:.10f},{matched.amplitude:.10f},{matched.phase:.10f}"]
    lines += [f"weight,{group},{value:.8f}" for group, value in weights.items()]
    lines += [f"code,{code}" for code in codes]
    lines += [f"figure,{name},{getattr(result, name):.6f}" for name in ("sndr_db", "enob", "sndr_noiseless_db", "sndr_static_db", "sndr_plain_db", "sfdr_db")]
    path.write_text("\n".join(lines) + "\n")


def environment(name: str, default: float | None = None) -> float:
    text = os.environ.get(name)
    if text is None:
        if default is None:
            raise BenchError(f"{name} is needed")
        return default
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is {text}")
    return value


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="SNDR, ENOB, SFDR and power of the extracted core converting a coherent sine")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--logic", type=pathlib.Path, default=ROOT / "build" / "sar_clocked.vvp")
    parser.add_argument("--samples", type=int, default=24)
    parser.add_argument("--cycles", type=int, default=11)
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs side by side, each with a warm-up of its own")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        print("fft: SIGNOFF_HEADER and SIGNOFF_NETLIST (or --header and --netlist) are needed", file=sys.stderr)
        return 2
    if not args.logic.is_file():
        print(f"fft: {args.logic} is not built (make build/sar_clocked.vvp)", file=sys.stderr)
        return 2
    workdir = pathlib.Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(args.header).resolve()
    netlist = pathlib.Path(args.netlist).resolve()
    try:
        vdd = environment("SIGNOFF_VDD")
        temperature = environment("SIGNOFF_TEMP")
        fs = environment("SIGNOFF_FS", 5e6)
        amplitude_dbfs = environment("SIGNOFF_AMPL_DBFS", -1.0)
        # The core is instantiated by position, so a netlist in another port order would run but wire it wrongly
        ports = [port.upper() for port in subckt_ports(netlist, core_netlist.CELL)]
        if ports != core_netlist.PORTS:
            raise BenchError(f"{netlist} has the ports of {core_netlist.CELL} in another order or set than the schematic")

        # WEIGHTS AND ATTENUATION
        output = linearity.simulate(header, netlist, workdir)
        responses = linearity.parse_responses(output, linearity.groups_of(PLAN))
        attenuation = linearity.parse_attenuation(output, responses)
        weights = linearity.weights_of(responses)
        array = SplitArray.from_weights(PLAN, weights)

        # CONVERSIONS
        codes, currents, amplitude_lsb = convert(header, netlist, args.logic.resolve(), workdir, vdd, fs, amplitude_dbfs, args.samples, args.cycles, args.workers)
        noise_lsb2 = fft.added_noise_lsb2(COMPARATOR_NOISE, attenuation, SCALE * UNIT_F, temperature, vdd / SCALE)
        matched = fft.align(codes, array, args.cycles)
        result = fft.figures(codes, array, args.cycles, noise_lsb2, matched)
        voltages = {"vdd": vdd, "vddb": vdd, "vref": vdd, "vcm": VCM}
        powers = {name: fft.source_power(voltages[name], currents[name]) for name in SOURCES}
    except (BenchError, SpiceError, SpectrumError, ValueError) as error:
        print(f"fft: {error}", file=sys.stderr)
        return 1
    write_record(workdir / "fft_record.csv", codes, matched, weights, attenuation, noise_lsb2, args.cycles, result)

    # FIGURES
    print(f"# {args.samples} samples of {args.cycles} cycles at {fs / 1e6:g} MS/s, {amplitude_dbfs:g} dBFS ({amplitude_lsb:.2f} LSB)")
    print(f"# codes {' '.join(str(code) for code in codes)}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"enob = {result.enob:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"fin_ratio = {args.cycles / args.samples:.4f}")
    print(f"sndr_noiseless_db = {result.sndr_noiseless_db:.3f}")
    print(f"sndr_static_db = {result.sndr_static_db:.3f}")
    print(f"sndr_plain_db = {result.sndr_plain_db:.3f}")
    print(f"sfdr_static_db = {result.sfdr_static_db:.3f}")
    print(f"excess_lsb = {result.excess_lsb:.4f}")
    print(f"excess_peak_lsb = {result.excess_peak}")
    print(f"noise_lsb = {result.noise_lsb:.4f}")
    print(f"offset_lsb = {result.offset_lsb:.3f}")
    print(f"attenuation = {attenuation:.5f}")
    for name in SOURCES:
        print(f"{name}_uw = {powers[name] * 1e6:.3f}")
    print(f"power_uw = {sum(powers.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
