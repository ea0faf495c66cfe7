import importlib.util
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from alrun.cells import core_netlist
from alrun.cells.dac import SAR10_JUMPS
from alrun.measure import linearity
from alrun.sar.loop import SplitArray, groups_of, ideal_weights, ramp
from alrun.sar.search import search

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "linearity.py"
PLAN = search(10, SAR10_JUMPS)
GROUPS = groups_of(PLAN)


def bench():
    spec = importlib.util.spec_from_file_location("linearity_bench", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ramp_codes(extra=None):
    widths = np.full(1024, 64)
    for code, counts in (extra or {}).items():
        widths[code] += counts
    assert widths.sum() == 64 * 1024
    return np.repeat(np.arange(1024), widths)


def measured(extra=None):
    return linearity(ramp_codes(extra), 10, 64)


def hump(start, length, counts):
    rise = {start + i: counts for i in range(length)}
    fall = {start + length + i: -counts for i in range(length)}
    return rise | fall


def at(values, code):
    return float(values[code - 1])


# DNL AND INL OF HAND-MADE RAMPS
def test_ideal_ramp_is_exactly_linear():
    result = measured()
    assert result.first == 1 and result.last == 1022
    assert not result.dnl.any() and not result.inl.any()
    assert result.dnl_lsb == 0.0 and result.inl_lsb == 0.0
    assert result.missing_codes() == []


@pytest.mark.parametrize("counts, dnl", [(45, 0.703125), (44, 0.6875)])
def test_dnl_on_either_side_of_the_limit(counts, dnl):
    result = measured({500: counts, 501: -counts})
    assert result.dnl_lsb == dnl and result.dnl_code == 500
    assert at(result.dnl, 500) == dnl and at(result.dnl, 501) == -dnl
    assert (result.dnl_lsb > 0.7) == (counts == 45)


@pytest.mark.parametrize("counts, inl", [(22, 1.03125), (21, 0.984375)])
def test_inl_on_either_side_of_the_limit(counts, inl):
    result = measured(hump(200, 3, counts))
    assert result.inl_lsb == inl and result.inl_code == 202
    assert result.dnl_lsb == counts / 64
    assert at(result.inl, 205) == 0.0
    assert (result.inl_lsb > 1.0) == (counts == 22)


@pytest.mark.parametrize(
    "extra, code, signed",
    [
        ({300: 32, 700: -40, 900: 8}, 700, -0.625),
        ({300: -40, 700: 32, 900: 8}, 300, -0.625),
        ({300: 40, 700: -32, 900: -8}, 300, 0.625),
        ({300: -32, 700: 40, 900: -8}, 700, 0.625),
    ],
)
def test_worst_dnl_is_the_largest_in_size(extra, code, signed):
    result = measured(extra)
    assert result.dnl_lsb == 0.625 and result.dnl_code == code
    assert at(result.dnl, code) == signed


@pytest.mark.parametrize(
    "extra, code, signed",
    [
        (hump(100, 2, 24) | hump(600, 5, -16), 604, -1.25),
        (hump(100, 5, -16) | hump(600, 2, 24), 104, -1.25),
        (hump(100, 5, 16) | hump(600, 2, -24), 104, 1.25),
        (hump(100, 2, -24) | hump(600, 5, 16), 604, 1.25),
    ],
)
def test_worst_inl_is_the_largest_in_size(extra, code, signed):
    result = measured(extra)
    assert result.inl_lsb == 1.25 and result.inl_code == code
    assert at(result.inl, code) == signed


def test_code_of_zero_width_is_missing():
    result = measured({400: -64, 401: 64})
    assert at(result.dnl, 400) == -1.0 and at(result.dnl, 401) == 1.0
    assert result.missing_codes() == [400]


# GARBLED RAMPS
IDEAL = ramp_codes()


@pytest.mark.parametrize(
    "codes, message",
    [
        (IDEAL[:-1], "expected 65536 codes"),
        (np.concatenate([IDEAL, [1023]]), "expected 65536 codes"),
        (np.where(IDEAL == 0, -1, IDEAL), "code -1 lies outside"),
        (np.where(IDEAL == 1023, 1024, IDEAL), "code 1024 lies outside"),
        (IDEAL.astype(float), "must be integers"),
        (IDEAL.reshape(1024, 64), "got shape \\(1024, 64\\)"),
        (np.array([], dtype=int), "expected 65536 codes"),
        ([], "expected 65536 codes"),
        (np.zeros(65536, dtype=int), "no code between the end codes"),
    ],
    ids=["short", "long", "negative", "over", "float", "2d", "empty", "empty-list", "end-codes-only"],
)
def test_garbled_ramp_is_refused(codes, message):
    with pytest.raises(ValueError, match=message):
        linearity(codes, 10, 64)


# BEHAVIOURAL LOOP
def loop_result(weights):
    return linearity(SplitArray.from_weights(PLAN, weights).convert(ramp(10, 64)), 10, 64)


def test_ideal_weights_give_every_code_64_points():
    weights = ideal_weights(PLAN)
    assert sum(weights.values()) == 1024
    codes = SplitArray.from_weights(PLAN, weights).convert(ramp(10, 64))
    widths = np.bincount(codes)
    assert len(widths) == 1024 and np.all(widths == 64)


# An excess on A2 only acts after a one in the first step, so it opens the 511 to 512
# transition against its neighbours and code 511 is 1 + error LSB wide, counted in 1/64 LSB.
@pytest.mark.parametrize("error, dnl", [(0.71, 0.71875), (0.69, 0.6875)])
def test_a2_error_on_either_side_of_the_dnl_limit(error, dnl):
    weights = ideal_weights(PLAN)
    weights["A2"] += error
    result = loop_result(weights)
    assert result.dnl_lsb == dnl and result.dnl_code == 511
    assert (result.dnl_lsb > 0.7) == (error > 0.7)
    assert result.missing_codes() == []


def changed(group, value):
    weights = ideal_weights(PLAN)
    if value is None:
        del weights[group]
    else:
        weights[group] = value
    return weights


@pytest.mark.parametrize(
    "weights, message",
    [
        (changed("S5", None), "missing \\['S5'\\]"),
        (changed("B2", 3.0), "unknown \\['B2'\\]"),
        (changed("A7", 0.0), "A7 are not positive"),
        (changed("SU", -1.0), "SU are not positive"),
        (changed("A3", math.nan), "A3 are not positive"),
        (changed("S11", math.inf), "S11 are not positive"),
    ],
    ids=["missing", "unknown", "zero", "negative", "nan", "infinite"],
)
def test_from_weights_refuses_bad_weights(weights, message):
    with pytest.raises(ValueError, match=message):
        SplitArray.from_weights(PLAN, weights)


# NGSPICE PRINTOUT
ROWS = [(group.lower(), f"{weight / 1024:.10e}", "1.9592953749e-12") for group, weight in ideal_weights(PLAN).items()]


def printout(rows):
    lines = ["Circuit: linearity bench", "", "No. of Data Rows : 1"]
    for group, response, quadrature in rows:
        lines += [f"group {group}", f"response = {response}", f"quadrature = {quadrature}"]
    return "\n".join(lines + ["Note: Simulation executed from .control section"]) + "\n"


def edited(group, response=None, quadrature=None):
    return [
        (name, response or old_response, quadrature or old_quadrature) if name == group else (name, old_response, old_quadrature)
        for name, old_response, old_quadrature in ROWS
    ]


def test_responses_are_read_for_every_group():
    responses = bench().parse_responses(printout(ROWS), GROUPS)
    assert list(responses) == GROUPS
    assert responses["A3"] == pytest.approx(172 / 1024, rel=1e-10)
    assert responses["SU"] == pytest.approx(1 / 1024, rel=1e-10)


@pytest.mark.parametrize(
    "rows, message",
    [
        ([row for row in ROWS if row[0] != "s7"], "no response and quadrature printed for S7"),
        (ROWS + ROWS[:1], "A2 printed twice"),
        (edited("a4", response="7.71484375e-O2"), "unreadable response of A4"),
        (edited("a9", quadrature="--1e-12"), "unreadable quadrature of A9"),
        (edited("au", "0.0000000000e+00", "0.0000000000e+00"), "AU is not positive"),
        (edited("su", response="-9.7656250000e-04"), "SU is not positive"),
        (edited("a3", quadrature="1.0e-04"), "quadrature response 0.0001 of A3"),
        (ROWS + [("b2", "1.0e-03", "0.0e+00")], "unknown group B2"),
    ],
    ids=["missing", "twice", "unreadable", "unreadable-quadrature", "zero", "negative", "quadrature", "unknown"],
)
def test_bad_printout_is_refused(rows, message):
    module = bench()
    with pytest.raises(module.BenchError, match=message):
        module.parse_responses(printout(rows), GROUPS)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("ratio, refused", [(0.99e-4, False), (1.01e-4, True)])
def test_quadrature_either_side_of_its_limit(ratio, refused, sign):
    module = bench()
    response = float(ROWS[1][1])
    rows = edited(ROWS[1][0], quadrature=f"{sign * ratio * response:.10e}")
    if refused:
        with pytest.raises(module.BenchError, match=f"quadrature response .* of {ROWS[1][0].upper()}"):
            module.parse_responses(printout(rows), GROUPS)
    else:
        assert module.parse_responses(printout(rows), GROUPS)[ROWS[1][0].upper()] == pytest.approx(response)


def test_printout_without_quadrature_is_refused():
    module = bench()
    text = "\n".join(line for line in printout(ROWS).splitlines() if not line.startswith("quadrature"))
    with pytest.raises(module.BenchError, match="no response and quadrature printed for A2"):
        module.parse_responses(text, GROUPS)


def test_large_quadrature_printed_before_the_response_is_refused():
    module = bench()
    text = printout(ROWS).replace(
        f"response = {ROWS[5][1]}\nquadrature = {ROWS[5][2]}",
        f"quadrature = 5e-02\nresponse = {ROWS[5][1]}",
    )
    with pytest.raises(module.BenchError, match=f"quadrature response 0.05 of {ROWS[5][0].upper()}"):
        module.parse_responses(text, GROUPS)


# ATTENUATION
RESPONSES = {group: weight / 1024 * 0.95 for group, weight in ideal_weights(PLAN).items()}


@pytest.mark.parametrize("relative, refused", [(0.99e-5, False), (1.01e-5, True), (-0.99e-5, False), (-1.01e-5, True)])
def test_attenuation_against_the_sum_of_the_responses(relative, refused):
    module = bench()
    attenuation = 0.95 * (1 + relative)
    text = printout(ROWS) + f"attenuation = {attenuation:.10e}\n"
    if refused:
        with pytest.raises(module.BenchError, match="not reciprocal"):
            module.parse_attenuation(text, RESPONSES)
    else:
        assert module.parse_attenuation(text, RESPONSES) == pytest.approx(attenuation)


@pytest.mark.parametrize(
    "tail, message",
    [
        ("", "printed 0 times"),
        ("attenuation = 9.5e-01\nattenuation = 9.5e-01\n", "printed 2 times"),
        ("attenuation = 9.5e-O1\n", "unreadable attenuation"),
        ("attenuation = 0.0000000000e+00\n", "not between 0 and 1"),
        ("attenuation = 1.5000000000e+00\n", "not between 0 and 1"),
        ("attenuation = nan\n", "not between 0 and 1"),
    ],
    ids=["missing", "twice", "unreadable", "zero", "above-one", "nan"],
)
def test_bad_attenuation_is_refused(tail, message):
    module = bench()
    with pytest.raises(module.BenchError, match=message):
        module.parse_attenuation(printout(ROWS) + tail, RESPONSES)


# CELL UNDER TEST
def test_subckt_follows_continuation_lines():
    lines = [
        "* extracted",
        ".subckt sar10_dac_core TOP VSS",
        ".ends",
        ".SUBCKT sar10_dac TOP A2 A3",
        "+ A4 AU",
        "+ SU VSS m=1",
        "C1 TOP A2 10f",
        "+ m=1",
        "C2 n1 A3 10f",
        ".ends",
    ]
    found = bench().find_subckt(lines, "sar10_dac")
    assert (found.first, found.last) == (3, 5)
    assert found.ports == ["TOP", "A2", "A3", "A4", "AU", "SU", "VSS"]
    assert found.parameters == ["m=1"]
    assert found.nets == {"top", "a2", "n1", "a3", "10f"}  # values are taken as nets too, which does no harm


def test_subckt_without_ends_is_refused():
    module = bench()
    with pytest.raises(module.BenchError, match="has no .ends"):
        module.find_subckt([".subckt sar10_dac TOP VSS", "C1 TOP VSS 1f"], "sar10_dac")


def test_copy_of_absent_netlist_or_cell(tmp_path):
    module = bench()
    with pytest.raises(module.BenchError, match="does not exist"):
        module.probed_copy(tmp_path / "absent.spice", tmp_path / "copy.spice")
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt sar10_dac_core TOP VSS\n.ends\n")
    with pytest.raises(module.BenchError, match="has no .subckt sar10_core or sar10_dac"):
        module.probed_copy(netlist, tmp_path / "copy.spice")


def core_netlist_text(devices):
    rows = [" ".join(core_netlist.PORTS[i : i + 12]) for i in range(0, len(core_netlist.PORTS), 12)]
    return f".subckt sar10_core {rows[0]}\n" + "".join(f"+ {row}\n" for row in rows[1:]) + f"{devices}\n.ends\n"


def test_copy_of_the_core_brings_out_the_plates(tmp_path):
    module = bench()
    netlist = tmp_path / "core.spice"
    devices = [f"C{group} TOP {group} 10f" for group in GROUPS]
    netlist.write_text(core_netlist_text("\n".join(devices)))
    cell, ports = module.probed_copy(netlist, tmp_path / "copy.spice")
    assert cell == "sar10_core"
    assert ports == [*core_netlist.PORTS, "TOP", *GROUPS]
    assert module.find_subckt((tmp_path / "copy.spice").read_text().splitlines(), cell).ports == ports


def test_copy_of_a_core_without_a_plate_is_refused(tmp_path):
    module = bench()
    netlist = tmp_path / "core.spice"
    devices = [f"C{group} TOP {group} 10f" for group in GROUPS if group != "S7"]
    netlist.write_text(core_netlist_text("\n".join(devices)))
    with pytest.raises(module.BenchError, match="sar10_core has no net S7 to bring out"):
        module.probed_copy(netlist, tmp_path / "copy.spice")


def test_copy_of_a_core_with_a_port_missing_is_refused(tmp_path):
    module = bench()
    netlist = tmp_path / "core.spice"
    netlist.write_text(core_netlist_text("C1 TOP A2 10f").replace(" VDDB", ""))
    with pytest.raises(module.BenchError, match="sar10_core ports are"):
        module.probed_copy(netlist, tmp_path / "copy.spice")


# BENCH SCRIPT
PORTS = ["TOP", *GROUPS[:20], "AU", "SU", "VSS"]


def run_bench(tmp_path, netlist_text=None):
    header = tmp_path / "header.spice"
    header.write_text("* no models needed\n.param vdd=1.2\n")
    netlist = tmp_path / "dac.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    command = [sys.executable, str(SCRIPT), "--header", str(header), "--netlist", str(netlist), "--workdir", str(tmp_path / "run")]
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def dac_netlist(devices):
    return f".subckt sar10_dac {' '.join(PORTS[:12])}\n+ {' '.join(PORTS[12:])}\n{devices}\n.ends\n"


def test_bench_needs_the_netlist(tmp_path):
    run = run_bench(tmp_path)
    assert run.returncode != 0
    assert "dac.spice does not exist" in run.stderr


def test_bench_refuses_wrong_ports(tmp_path):
    run = run_bench(tmp_path, ".subckt sar10_dac TOP A2 A3 VSS\nC1 TOP A2 10f\n.ends\n")
    assert run.returncode != 0
    assert "sar10_dac ports are TOP A2 A3 VSS" in run.stderr


def test_bench_fails_on_a_garbage_device(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = run_bench(tmp_path, dac_netlist("C1 TOP A2 garbage"))
    assert run.returncode != 0
    assert "ngspice" in run.stderr
    assert "Error" in (tmp_path / "run" / "linearity.out").read_text()
    assert not (tmp_path / "run" / "weights.csv").exists()


def test_bench_refuses_a_resistor_from_the_top_plate_to_a_group(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    units = ideal_weights(PLAN)
    devices = [f"C{group} TOP {group} {units[group] * 10:g}f" for group in GROUPS]
    run = run_bench(tmp_path, dac_netlist("\n".join(devices + ["RLEAK TOP A5 10meg"])))
    assert run.returncode != 0
    # the resistor is a loss on the top plate as well, so every group shows quadrature and the first is named
    assert "quadrature response" in run.stderr


def test_bench_on_ideal_capacitors(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # 10 fF units and a 500 fF top-plate parasitic, which the weights must normalise away
    units = ideal_weights(PLAN)
    devices = [f"C{group} TOP {group} {units[group] * 10:g}f" for group in GROUPS]
    run = run_bench(tmp_path, dac_netlist("\n".join(devices + ["CP TOP VSS 500f"])))
    assert run.returncode == 0, run.stderr[-2000:]
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert figures["dnl_lsb"] == "0.0000" and figures["inl_lsb"] == "0.0000"
    assert figures["missing_codes"] == "0"
    assert float(figures["attenuation"]) == pytest.approx(10240 / 10740, rel=1e-6)
    assert float(figures["units_a3"]) == pytest.approx(172.0, abs=1e-4)
    assert (tmp_path / "run" / "weights.csv").read_text().startswith("group,units,response\nA2,142.0")
