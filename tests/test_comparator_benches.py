import importlib
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "cells" / "sar_comparator.spice"
PDK = pathlib.Path("/opt/pdk/sky130A/libs.tech/combined")

sys.path.insert(0, str(BENCHES))
decks = importlib.import_module("comparator_decks")
noise = importlib.import_module("noise")
offset = importlib.import_module("offset")

SMALL = """* two transistors and a wire capacitance
.subckt sar_comparator INP INN CLKC OUTP OUTN VDD VSS
X0 PA INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt
+ w=20 l=0.35
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X2 XA XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
C0 PA VSS 1f
.ends sar_comparator
"""


def pwl_value(text: str, instant: float) -> float:
    numbers = [float(word) for word in text.split()]
    times, values = numbers[0::2], numbers[1::2]
    return float(np.interp(instant, times, values))


def header(tmp_path, process="tt", temp=27):
    path = tmp_path / "header.spice"
    path.write_text(f".lib {PDK / 'sky130.lib.spice'} {process}\n.temp {temp}\n.option seed=1\n")
    return path


# NETLIST READING
def test_transistors_are_read_with_their_continuations(tmp_path):
    netlist = tmp_path / "small.spice"
    netlist.write_text(SMALL)
    found = decks.devices_of(netlist)
    assert [d.name for d in found] == ["X0", "X1", "X2"]
    assert (found[0].drain, found[0].gate, found[0].source, found[0].body) == ("PA", "INP", "TAIL", "VSS")
    assert found[0].parameters == "w=20 l=0.35"
    assert found[2].model == "sky130_fd_pr__pfet_01v8_lvt"


def test_an_instance_that_is_no_transistor_is_refused(tmp_path):
    netlist = tmp_path / "small.spice"
    netlist.write_text(SMALL.replace("C0 PA VSS 1f", "X9 PA VSS some_subckt"))
    with pytest.raises(decks.BenchError, match="not a transistor"):
        decks.devices_of(netlist)


def test_a_cell_without_transistors_is_refused(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt sar_comparator INP INN CLKC OUTP OUTN VDD VSS\nC0 INP VSS 1f\n.ends\n")
    with pytest.raises(decks.BenchError, match="no transistors"):
        decks.devices_of(netlist)


def test_wrong_ports_are_refused(tmp_path):
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(SMALL.replace("INP INN CLKC", "INN INP CLKC"))
    with pytest.raises(decks.BenchError, match="expected INP INN"):
        decks.checked_inputs(header(tmp_path), netlist)


# TIMING OF THE STAIRCASES
@pytest.mark.parametrize("high, low", [(7.0e-9, noise.RESET), (3.0e-9, noise.RESET), (decks.CYCLE_10MS / 2, decks.CYCLE_10MS / 2)])
def test_each_value_is_in_place_through_its_own_comparison(high, low):
    values = [0.1, 0.2, 0.3, 0.4, 0.5]
    text = decks.staircase(values, high, low)
    edges = decks.rising_edges(high, low, len(values))
    samples = decks.sample_instants(high, low, len(values))
    for value, edge, sample in zip(values, edges, samples):
        assert pwl_value(text, edge - decks.EDGE) == pytest.approx(value)
        assert pwl_value(text, sample) == pytest.approx(value)
        assert edge < sample < edge + high - decks.EDGE


@pytest.mark.parametrize("decision, evaluate", [(1.13e-9, 3.0e-9), (1.2e-9, 3.0e-9), (1.21e-9, 3.5e-9), (2.77e-9, 7.0e-9)])
def test_evaluation_is_rounded_up_from_the_decision_time(decision, evaluate):
    assert noise.evaluation_time(decision) == pytest.approx(evaluate)


def test_levels_are_a_fixed_shuffle_of_the_set():
    first, second = noise.level_order(), noise.level_order()
    assert np.array_equal(first, second)
    assert len(first) == len(noise.LEVELS_UV) * noise.REPEATS >= 2000
    values, counts = np.unique(np.round(first * 1e6), return_counts=True)
    assert list(values) == sorted(noise.LEVELS_UV)
    assert set(counts) == {noise.REPEATS}


# PRINTOUT
def test_printed_values_are_read_once_each():
    values = decks.printed("gm0 = 1.5e-04\nv_drain               =  1.18\nother = 3\n", ["gm0", "v_drain"])
    assert values == {"gm0": 1.5e-4, "v_drain": 1.18}


@pytest.mark.parametrize(
    "text, message",
    [
        ("gm0 = 1e-4\n", "printed no v_drain"),
        ("gm0 = 1e-4\ngm0 = 2e-4\nv_drain = 1\n", "gm0 printed twice"),
        ("gm0 = failed\nv_drain = 1\n", "unreadable gm0"),
    ],
)
def test_bad_printout_is_refused(text, message):
    with pytest.raises(decks.BenchError, match=message):
        decks.printed(text, ["gm0", "v_drain"])


def test_garbled_waveform_file_is_refused(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text("0 1.2 0 0\n1e-9 1.2\n")
    with pytest.raises(decks.BenchError):
        decks.read_waveforms(path, 2)
    with pytest.raises(decks.BenchError, match="cannot read"):
        decks.read_waveforms(tmp_path / "absent.txt", 2)


# NOISE SOURCES
def test_sources_carry_the_thermal_density_of_their_gm(tmp_path):
    netlist = tmp_path / "small.spice"
    netlist.write_text(SMALL)
    found = decks.devices_of(netlist)
    text = noise.noisy_netlist(netlist, found, {"X0": 1e-4, "X1": 5e-5, "X2": 0.0}, 1.5, 27.0)
    sources = [line for line in text.splitlines() if line.startswith("INOISE")]
    # the shorted dummy and the device with no gm get none
    assert len(sources) == 1 and sources[0].startswith("INOISE0 PA TAIL")
    sigma = float(sources[0].split()[-2])
    # hand value: a held sample of sigma carries 2 sigma^2 hold of one-sided density, which must be 4kT gamma gm
    assert 2 * sigma**2 * noise.HOLD == pytest.approx(4 * 1.380649e-23 * 300.15 * 1.5 * 1e-4, rel=1e-5)
    assert text.index("INOISE0") < text.index(".ends sar_comparator")


# WHOLE BENCHES
@pytest.mark.parametrize("bench", ["noise.py", "offset.py"])
def test_bench_needs_a_netlist(tmp_path, bench):
    command = [sys.executable, str(BENCHES / bench), "--header", str(header(tmp_path)), "--netlist", str(tmp_path / "absent.spice")]
    command += ["--workdir", str(tmp_path), "--vdd", "1.2"] + (["--temp", "27"] if bench == "noise.py" else [])
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "does not exist" in result.stderr


@pytest.mark.parametrize("bench", ["noise.py", "offset.py"])
def test_bench_needs_its_environment(tmp_path, bench):
    environment = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, str(BENCHES / bench)], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 2


def test_offset_of_the_schematic_is_inside_one_step(tmp_path):
    inputs, found = offset.decisions(header(tmp_path), SCHEMATIC, tmp_path, 1.2)
    flip = offset.comparator.flip_point(inputs, found)
    # the schematic is symmetric, so the flip must sit at zero within the staircase's step
    assert abs(flip.offset) <= offset.STEP_MV * 1e-3
    assert found[0] == 0 and found[-1] == 1


def test_decision_time_of_the_schematic(tmp_path):
    delay = noise.decision_time(header(tmp_path), SCHEMATIC, tmp_path, 1.2)
    assert 0.3e-9 < delay < 3.1e-9


def outputs(delays, edges, vdd=1.2):
    """Rail outputs that each rise at edge + delay in the pattern of DECISION_SIGNS and fall at the next rise."""
    time = np.linspace(0, edges[-1] + 5e-9, 20001)
    outp, outn = np.zeros_like(time), np.full_like(time, vdd)
    for rise, delay, sign in zip(edges, delays, noise.DECISION_SIGNS):
        high = time >= rise + delay
        outp = np.where(high, vdd if sign > 0 else 0.0, outp)
        outn = np.where(high, 0.0 if sign > 0 else vdd, outn)
    return time, outp, outn


@pytest.mark.parametrize("delays", [[2.0e-9, 1.0e-9, 1.0e-9, 1.0e-9], [1.0e-9, 1.0e-9, 1.0e-9, 2.0e-9]])
def test_slowest_decision_is_found_first_or_last(delays):
    edges = decks.rising_edges(3.125e-9, 3.125e-9, 4)
    time, outp, outn = outputs(delays, edges)
    found = noise.decision_delays(time, outp, outn, edges, 1.2)
    assert max(found) == pytest.approx(2.0e-9, abs=2e-12)
    assert found.index(max(found)) == delays.index(max(delays))


def test_decision_that_never_comes_fails():
    edges = decks.rising_edges(3.125e-9, 3.125e-9, 4)
    time, outp, outn = outputs([1e-9] * 3 + [9e-9], edges)
    with pytest.raises(ValueError, match="never rises"):
        noise.decision_delays(time, outp, outn, edges, 1.2)


@pytest.mark.parametrize("late, passes", [(noise.UNDECIDED_LIMIT, True), (noise.UNDECIDED_LIMIT + 1, False)])
def test_undecided_comparisons_are_counted_up_to_the_limit(late, passes):
    levels = noise.level_order()
    found = (levels > 0).astype(int)
    found[:late] = noise.comparator.UNDECIDED
    if passes:
        kept, decisions, count = noise.decided(levels, found)
        assert count == late and len(kept) == len(decisions) == len(levels) - late
        assert noise.comparator.UNDECIDED not in decisions
    else:
        with pytest.raises(decks.BenchError, match=f"{late} of 2000 comparisons are undecided"):
            noise.decided(levels, found)


# RESET
def reset_levels(**changes):
    levels = {"pa": 1.195, "pb": 1.195, "xa": 1.2, "xb": 1.2}
    levels.update(changes)
    return levels


@pytest.mark.parametrize("node", ["pa", "pb", "xa", "xb"])
def test_a_and_b_apart_by_more_than_a_millivolt_fail(node):
    partner = {"pa": "pb", "pb": "pa", "xa": "xb", "xb": "xa"}[node]
    base = reset_levels()[partner]
    noise.check_reset(reset_levels(**{node: base - 0.99e-3}), 1.2)
    with pytest.raises(decks.BenchError, match="differ by 1.01 mV"):
        noise.check_reset(reset_levels(**{node: base - 1.01e-3}), 1.2)


def test_a_node_left_low_fails():
    noise.check_reset(reset_levels(pa=1.177, pb=1.177), 1.2)
    with pytest.raises(decks.BenchError, match="PA at 1.1750 V"):
        noise.check_reset(reset_levels(pa=1.175, pb=1.175), 1.2)


def test_decision_time_agrees_with_an_ngspice_measure(tmp_path):
    # the same 1 mV decision from the same latch state, timed by ngspice's own trig/targ
    deck = tmp_path / "measure.sp"
    deck.write_text(
        "* one 1 mV decision timed by ngspice\n"
        f".include {header(tmp_path)}\n.include {SCHEMATIC}\n"
        "VDD VDD 0 1.2\nVSS VSS 0 0\nVCM INN 0 0.6\nVIN INP 0 0.601\n"
        "VCK CLKC 0 pulse(0 1.2 3.125n 50p 50p 7.95n 11.125n)\n"
        "XDUT INP INN CLKC OUTP OUTN VDD VSS sar_comparator\nCOP OUTP 0 5f\nCON OUTN 0 5f\n"
        ".ic v(outp)=0 v(outn)=1.2\n.tran 3p 8n 0 50p\n"
        ".meas tran delay trig v(clkc) val=0.6 rise=1 targ v(outp) val=0.6 rise=1\n"
        ".control\nset num_threads=1\nrun\n.endc\n.end\n"
    )
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    measured = float(next(line.split()[2] for line in output.splitlines() if line.startswith("delay")))
    bench = noise.decision_time(header(tmp_path), SCHEMATIC, tmp_path, 1.2)
    assert bench == pytest.approx(measured, rel=0.05)


def test_offset_follows_a_known_shift_of_the_reference(tmp_path):
    # 2.1 mV dropped between the INN port and the comparator inside: it flips 2.1 mV early
    core = SCHEMATIC.read_text().replace(".subckt sar_comparator ", ".subckt comparator_core ").replace(".ends sar_comparator", ".ends comparator_core")
    shifted = tmp_path / "shifted.spice"
    shifted.write_text(
        core + ".subckt sar_comparator INP INN CLKC OUTP OUTN VDD VSS\n"
        "VSHIFT INN INNX 2.1m\nXCORE INP INNX CLKC OUTP OUTN VDD VSS comparator_core\n.ends sar_comparator\n"
    )
    inputs, found = offset.decisions(header(tmp_path), shifted, tmp_path, 1.2)
    flip = offset.comparator.flip_point(inputs, found)
    assert flip.offset == pytest.approx(-2.1e-3, abs=offset.STEP_MV * 1e-3 / 2 + 1e-9)


# RUN SEED
def test_run_seed_from_signoff_or_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=7 klu\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert noise.run_seed(header) == 7
    monkeypatch.setenv("SIGNOFF_SEED", "12")
    assert noise.run_seed(header) == 12
    monkeypatch.setenv("SIGNOFF_SEED", "")
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(noise.BenchError, match="0 times"):
        noise.run_seed(header)
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(ValueError):
        noise.run_seed(header)
