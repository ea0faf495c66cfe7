from __future__ import annotations

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparator_decks as decks
import noise
from alrun.cells import core_netlist
from alrun.measure import fft
from alrun.sar.loop import SplitArray
from alrun.sar.search import SAR10_JUMPS, search
from alrun.spice import SpiceError

PLAN = search(10, SAR10_JUMPS)
SCALE = 2**PLAN.n_bits
BENCH_NOISE_UV = 106.4  # noise bench at tt, README comparator figures
ROW_LIMIT_UV = 250.0
FIGURES = ("sndr_db", "sndr_noiseless_db", "excess_lsb", "noise_lsb", "attenuation", "offset_lsb", "vddb_uw")
SIGMA = re.compile(r"(trrandom\(2 \S+ 0 )(\S+)( 0\))")

# BEHAVIOURAL SPREAD
TRIALS = 400
SEED = 20261224
SWEEP_LSB = np.arange(0.05, 0.401, 0.05)
SWEEP_TRIALS = 200


class CheckError(RuntimeError):
    pass


# SIZING
def sizing(header: pathlib.Path, comparator: pathlib.Path, workdir: pathlib.Path, vdd: float, temp: float):
    """gm of every comparator transistor and the kit's gamma, exactly as the noise bench sizes its sources."""
    decks.checked_inputs(header, comparator)
    devices = decks.devices_of(comparator)
    delay = noise.decision_time(header, comparator, workdir, vdd)
    evaluate = noise.evaluation_time(delay)
    bias = noise.bias_run(header, comparator, workdir, vdd, devices, evaluate)
    reference = noise.input_device(devices)
    check = noise.noise_check(header, workdir, reference, bias.nodes, bias.gm[reference.name], temp)
    if abs(check.ratio - 1) > noise.NOISE_CHECK_LIMIT:
        raise CheckError(f".noise gives {check.ratio:.3f} times the sized drain noise density of {reference.name}")
    return devices, bias, check, evaluate


# CORE COUNTERPARTS
def core_transistors(netlist: pathlib.Path) -> list[decks.Device]:
    """Transistors of the flat core; its MIM capacitors are instances too and are passed over."""
    return decks.devices_of(netlist, core_netlist.CELL, others=True)


def comparator_nets() -> tuple[dict[str, str], str]:
    """Core net of each comparator port, and the prefix the extractor gave its inner nets."""
    instance = next(i for i in core_netlist.INSTANCES if i.cell == decks.CELL)
    ports = {port.lower(): net.lower() for port, net in zip(decks.PORTS, instance.nets)}
    return ports, f"{instance.name.lower()}_"


def size(parameters: str, name: str) -> float:
    match = re.search(rf"(?:^|\s){name}=(\S+)", parameters)
    if match is None:
        raise CheckError(f"no {name}= in '{parameters}'")
    return float(match.group(1))


def key(device: decks.Device, rename) -> tuple:
    drain, gate, source, body = (rename(net.lower()) for net in (device.drain, device.gate, device.source, device.body))
    return (device.model, gate, body, frozenset((drain, source)), size(device.parameters, "w"), size(device.parameters, "l"))


def counterparts(comparator: list[decks.Device], core: list[decks.Device]) -> dict[str, decks.Device]:
    """The comparator transistor that each core transistor stands for, by nets, model, W and L.

    The extractor may swap drain and source, so they are matched as a pair, and among equal
    transistors one of the same orientation is taken first. The four output nfets sit on ports
    only (OUTP, OUTN, VSS), so every comparator transistor is looked up, not just those on xcmp_ nets.
    """
    ports, prefix = comparator_nets()

    def renamed(net: str) -> str:
        return ports.get(net, prefix + net)

    pool: dict[tuple, list[decks.Device]] = {}
    for device in comparator:
        pool.setdefault(key(device, renamed), []).append(device)
    wanted = {group: len(members) for group, members in pool.items()}
    found: dict[tuple, int] = {}
    matched = {}
    for device in core:
        group = key(device, lambda net: net)
        if group not in pool:
            continue
        found[group] = found.get(group, 0) + 1
        left = pool[group]
        if not left:
            raise CheckError(f"the core holds more transistors like {device.name} than the comparator")
        same = [d for d in left if (renamed(d.drain.lower()), renamed(d.source.lower())) == (device.drain.lower(), device.source.lower())]
        chosen = (same or left)[0]
        left.remove(chosen)
        matched[device.name] = chosen
    short = [f"{members[0].name} and {len(members) - 1} like it" for members in pool.values() if members]
    if short:
        raise CheckError(f"no core counterpart for comparator transistors {', '.join(short)}")
    strays = [d.name for d in core if d.name not in matched and any(n.lower().startswith(prefix) for n in (d.drain, d.gate, d.source))]
    if strays:
        raise CheckError(f"core transistors on {prefix}* nets with no comparator counterpart: {', '.join(strays[:8])}")
    if found != wanted:
        raise CheckError("the core and the comparator hold different counts of some transistor")
    return matched


def noisy_core(core: pathlib.Path, target: pathlib.Path, matched, gm: dict[str, float], gamma: float, temp: float, scale: float = 1.0) -> int:
    devices = [d for d in core_transistors(core) if d.name in matched]
    core_gm = {d.name: gm[matched[d.name].name] for d in devices}
    # The sources keep the noise bench's hold. trrandom sets a breakpoint at every new value, so
    # the 1 ns largest step of the fft deck does not stretch the hold (checked with ngspice-45).
    # noisy_netlist places its sources in the subckt named by noise.CELL, so the core's name is
    # put there for the call and put back after it
    saved = noise.CELL
    noise.CELL = core_netlist.CELL
    try:
        text = noise.noisy_netlist(core, devices, core_gm, gamma, temp)
    finally:
        noise.CELL = saved
    if scale != 1.0:
        text = SIGMA.sub(lambda match: f"{match.group(1)}{float(match.group(2)) * scale:.6e}{match.group(3)}", text)
    target.write_text(text)
    return sum(1 for line in text.splitlines() if line.startswith("INOISE"))


# CONVERSION RUNS
def printed_figures(text: str, source: pathlib.Path) -> dict[str, float]:
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise CheckError(f"{source} prints {name} {len(found)} times, not once")
        values[name] = float(found[0])
    return values


def fft_run(header: pathlib.Path, netlist: pathlib.Path, workdir: pathlib.Path, vdd: float, temp: float) -> pathlib.Path:
    workdir.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    command = [sys.executable, str(ROOT / "benches" / "fft.py"), "--header", str(header), "--netlist", str(netlist), "--workdir", str(workdir)]
    printout = workdir / "printout.txt"
    with open(printout, "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CheckError(f"benches/fft.py exited with {result.returncode}; see {printout}")
    return printout


def read_record(path: pathlib.Path):
    weights, codes, align, cycles = {}, [], None, None
    for line in path.read_text().splitlines():
        fields = line.split(",")
        if fields[0] == "weight":
            weights[fields[1]] = float(fields[2])
        elif fields[0] == "code":
            codes.append(int(fields[1]))
        elif fields[0] == "align":
            align = tuple(float(value) for value in fields[1:4])
        elif fields[0] == "cycles":
            cycles = int(fields[1])
    if align is None or cycles is None or not codes:
        raise CheckError(f"{path} holds no alignment, cycle count or codes")
    return SplitArray.from_weights(PLAN, weights), np.array(codes), align, cycles


# BEHAVIOURAL SPREAD
def spread(record, sigma_lsb: float, trials: int, rng) -> np.ndarray:
    """Growth of the excess power when Gaussian input noise moves the noiseless run's codes.

    The noise flips codes of the behavioural loop at the aligned inputs, the flips are added to the
    transistor-level codes, and the bench's alignment is searched again, as in the noisy run.
    """
    array, codes, (mean, amplitude, phase), cycles = record
    inputs = fft.sine_inputs(codes.size, cycles, mean, amplitude, phase)
    clean = array.convert(inputs)
    start = fft.align(codes, array, cycles).excess.var()
    growth = np.empty(trials)
    for trial in range(trials):
        moved = codes + array.convert(inputs + rng.normal(0.0, sigma_lsb, codes.size)) - clean
        growth[trial] = fft.align(moved, array, cycles).excess.var() - start
    return growth


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="one conversion run of the core with trrandom sources in its comparator, against the noise that benches/fft.py adds")
    parser.add_argument("--header", type=pathlib.Path, required=True)
    parser.add_argument("--comparator", type=pathlib.Path, required=True, help="extracted sar_comparator alone")
    parser.add_argument("--core", type=pathlib.Path, required=True, help="extracted flat sar10_core")
    parser.add_argument("--workdir", type=pathlib.Path, required=True)
    parser.add_argument("--noiseless", type=pathlib.Path, help="printout of benches/fft.py on the plain core, fft_record.csv beside it; run here if not given")
    parser.add_argument("--noisy", type=pathlib.Path, help="printout of an earlier noisy run in the workdir layout, to compare again without rerunning")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    parser.add_argument("--bench-noise-uv", type=float, default=BENCH_NOISE_UV)
    # 0 keeps every source and its breakpoints at each hold but draws no noise, a control for the time step
    parser.add_argument("--sigma-scale", type=float, default=1.0)
    args = parser.parse_args(argv)
    if not (math.isfinite(args.vdd) and math.isfinite(args.temp)):
        print("fft_noise_check: SIGNOFF_VDD and SIGNOFF_TEMP (or --vdd and --temp) are needed", file=sys.stderr)
        return 2
    header, comparator, core = (path.resolve() for path in (args.header, args.comparator, args.core))
    workdir = args.workdir.resolve()
    sizing_dir = workdir / "sizing"
    sizing_dir.mkdir(parents=True, exist_ok=True)

    try:
        # SOURCES
        devices, bias, check, evaluate = sizing(header, comparator, sizing_dir, args.vdd, args.temp)
        matched = counterparts(devices, core_transistors(core))
        noisy = workdir / "sar10_core_noisy.spice"
        sources = noisy_core(core, noisy, matched, bias.gm, check.gamma, args.temp, args.sigma_scale)

        # RUNS
        noisy_printout = args.noisy.resolve() if args.noisy else fft_run(header, noisy, workdir / "fft_noisy", args.vdd, args.temp)
        plain_printout = args.noiseless.resolve() if args.noiseless else fft_run(header, core, workdir / "fft_noiseless", args.vdd, args.temp)
        noisy_figures = printed_figures(noisy_printout.read_text(), noisy_printout)
        plain_figures = printed_figures(plain_printout.read_text(), plain_printout)
        record = read_record(plain_printout.parent / "fft_record.csv")
        moved = read_record(noisy_printout.parent / "fft_record.csv")[1] - record[1]
    except (CheckError, SpiceError, OSError, ValueError) as error:
        print(f"fft_noise_check: {error}", file=sys.stderr)
        return 1

    # COMPARISON
    lsb_v = args.vdd / SCALE
    attenuation = plain_figures["attenuation"]
    growth = noisy_figures["excess_lsb"] ** 2 - plain_figures["excess_lsb"] ** 2
    bench_lsb = args.bench_noise_uv * 1e-6 / attenuation / lsb_v
    row_lsb = ROW_LIMIT_UV * 1e-6 / attenuation / lsb_v
    power_uv = math.sqrt(growth) * lsb_v * attenuation * 1e6 if growth > 0 else 0.0
    rng = np.random.default_rng(SEED)
    at_bench = spread(record, bench_lsb, TRIALS, rng)
    at_row = spread(record, row_lsb, TRIALS, rng)
    sweep = np.array([spread(record, sigma, SWEEP_TRIALS, rng).mean() for sigma in SWEEP_LSB])
    # The noise that explains the observed growth is read off the sweep of mean growth, which must
    # rise with sigma. A growth above the sweep gives nan.
    means, sigmas = np.concatenate(([0.0], sweep)), np.concatenate(([0.0], SWEEP_LSB))
    if np.all(np.diff(means) > 0):
        implied_lsb = float(np.interp(max(growth, 0.0), means, sigmas, right=math.nan))
    else:
        implied_lsb = math.nan

    # FIGURES
    print(f"sources = {sources}")
    print(f"hold_ps = {noise.HOLD * 1e12:g}")
    print(f"sigma_scale = {args.sigma_scale:g}")
    print(f"gamma = {check.gamma:.4f}")
    print(f"noise_check_ratio = {check.ratio:.4f}")
    print(f"gm_input_us = {sum(bias.gm[d.name] for d in devices if d.gate == 'INP') * 1e6:.2f}")
    print(f"integration_ns = {bias.integration * 1e9:.4f}")
    print(f"evaluate_ns = {evaluate * 1e9:.2f}")
    for label, values in (("noisy", noisy_figures), ("noiseless", plain_figures)):
        for name in FIGURES:
            print(f"{label}_{name} = {values[name]:g}")
    print(f"codes_up = {int(np.sum(moved > 0))}")
    print(f"codes_down = {int(np.sum(moved < 0))}")
    print(f"excess_growth_lsb2 = {growth:.5f}")
    print(f"excess_growth_rms_uv = {power_uv:.1f}")
    print(f"bench_noise_lsb = {bench_lsb:.4f}")
    print(f"bench_noise_lsb2 = {bench_lsb**2:.5f}")
    print(f"row_noise_lsb = {row_lsb:.4f}")
    print(f"growth_at_bench_mean_lsb2 = {at_bench.mean():.5f}")
    print(f"growth_at_bench_p10_p50_p90_lsb2 = {' '.join(f'{v:.5f}' for v in np.percentile(at_bench, [10, 50, 90]))}")
    print(f"growth_at_bench_reached = {np.mean(at_bench >= growth - 1e-9):.3f}")
    print(f"growth_at_row_mean_lsb2 = {at_row.mean():.5f}")
    print(f"growth_at_row_p10_p50_p90_lsb2 = {' '.join(f'{v:.5f}' for v in np.percentile(at_row, [10, 50, 90]))}")
    print(f"growth_at_row_reached = {np.mean(at_row >= growth - 1e-9):.3f}")
    print(f"sweep_lsb = {' '.join(f'{s:.2f}:{g:.5f}' for s, g in zip(SWEEP_LSB, sweep))}")
    print(f"implied_noise_lsb = {implied_lsb:.4f}")
    print(f"implied_noise_uv = {implied_lsb * lsb_v * attenuation * 1e6:.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"children_cpu_s = {used.ru_utime + used.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
