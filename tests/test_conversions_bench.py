import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import conversions  # noqa: E402

from alrun.cells import core_netlist  # noqa: E402


def fake_core(edge, error=0):
    """A converter whose b(1) turns at edge and whose codes are the ideal ones of the input less its offset, plus error."""

    def convert(inputs, corner, workdir, stem, logic, netlist=None):
        out = []
        for value in inputs:
            bits, code = conversions.PLAN.convert(value - (edge - 512))
            first = "1" if value > edge else "0"
            out.append((code + error, first + "".join(str(b) for b in bits[1:])))
        return out, {"supply": 1e-4, "boost": 1e-5, "reference": 1e-4, "common": 0.0}

    return convert


@pytest.mark.parametrize("edge", [500.37, 519.8])
def test_bisection_finds_the_transition(monkeypatch, tmp_path, edge):
    monkeypatch.setattr(conversions, "convert", fake_core(edge))
    found, runs = conversions.transition("tt", tmp_path, tmp_path)
    assert abs(found - edge) <= conversions.RESOLUTION
    assert runs <= 14


def test_a_transition_outside_the_window_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(conversions, "convert", fake_core(460.0))
    with pytest.raises(conversions.ConversionError):
        conversions.transition("tt", tmp_path, tmp_path)


@pytest.mark.parametrize("error, status", [(2, 0), (3, 1), (-3, 1)])
def test_codes_within_two_lsb_pass(monkeypatch, tmp_path, capsys, error, status):
    monkeypatch.setattr(conversions, "convert", fake_core(505.2, error))
    logic = tmp_path / "logic.vvp"
    logic.write_text("")
    assert conversions.main(["--workdir", str(tmp_path), "--logic", str(logic)]) == status
    assert f"code_error_lsb = {abs(error)}" in capsys.readouterr().out


@pytest.mark.parametrize("errors", [(3, 0, 0, 1), (1, 0, 0, 3)])
def test_the_largest_error_is_reported_wherever_it_falls(monkeypatch, tmp_path, capsys, errors):
    ideal = fake_core(505.2)

    def convert(inputs, corner, workdir, stem, logic, netlist=None):
        codes, currents = ideal(inputs, corner, workdir, stem, logic)
        if stem == "codes":
            codes = [(code + error, bits) for (code, bits), error in zip(codes, errors)]
        return codes, currents

    monkeypatch.setattr(conversions, "convert", convert)
    logic = tmp_path / "logic.vvp"
    logic.write_text("")
    assert conversions.main(["--workdir", str(tmp_path), "--logic", str(logic)]) == 1
    assert "code_error_lsb = 3" in capsys.readouterr().out


def test_missing_codes_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(conversions, "run_ngspice", lambda deck, workdir, stem: "sar_logic: code 12 bits 00000000000 at 194000\n")
    with pytest.raises(conversions.ConversionError):
        conversions.convert([100.0], "tt", tmp_path, "x", tmp_path / "logic.vvp")


def test_a_missing_current_fails(tmp_path, monkeypatch):
    text = "sar_logic: code 12 bits 00000000000 at 194000\nsar_logic: code 13 bits 00000000001 at 394000\nsupply = -1e-4\n"
    monkeypatch.setattr(conversions, "run_ngspice", lambda deck, workdir, stem: text)
    with pytest.raises(conversions.ConversionError):
        conversions.convert([100.0], "tt", tmp_path, "x", tmp_path / "logic.vvp")


def test_an_unbuilt_model_is_refused(tmp_path):
    assert conversions.main(["--workdir", str(tmp_path), "--logic", str(tmp_path / "none.vvp")]) == 2


def test_the_deck_holds_one_input_step_a_conversion():
    deck = conversions.deck([100.0, 900.0], "tt", pathlib.Path("/x/logic.vvp"))
    vin = next(line for line in deck.splitlines() if line.startswith("VIN "))
    assert vin.count("e-07") == 4  # two moves, at 100 and 300 ns, each a pair of points
    assert 'sim_args=["/x/logic.vvp"]' in deck
    assert "XCMP TOP VCM CLKC OUTP OUTN VDD VSS sar_comparator" in (ROOT / "cells" / "sar10_core.spice").read_text()


def test_the_schematic_deck_includes_every_cell_of_the_core():
    deck = conversions.deck([100.0], "tt", pathlib.Path("/x/logic.vvp"))
    included = [line.split()[1] for line in deck.splitlines() if line.startswith(".include ")]
    cells = set(core_netlist.CELLS) | {"sar10_core"}
    assert {pathlib.Path(path).stem for path in included} == cells
    assert all(pathlib.Path(path).parent == ROOT / "cells" for path in included)
    assert f"XCORE {' '.join(core_netlist.PORTS)} sar10_core" in deck
    assert "sar10 core schematic:" in deck.splitlines()[0]
    assert ".options klu" in deck.splitlines()


def test_the_extracted_deck_names_only_the_netlist():
    netlist = pathlib.Path("/x/signoff/sar10_core.spice")
    deck = conversions.deck([100.0], "tt", pathlib.Path("/x/logic.vvp"), netlist)
    assert [line for line in deck.splitlines() if line.startswith(".include ")] == [f".include {netlist}"]
    assert "/cells/" not in deck
    assert f"XCORE {' '.join(core_netlist.PORTS)} sar10_core" in deck
    assert "sar10 core extracted:" in deck.splitlines()[0]


def extracted(tmp_path, ports):
    path = tmp_path / "sar10_core.spice"
    path.write_text(f".subckt sar10_core {' '.join(ports)}\n.ends\n")
    logic = tmp_path / "logic.vvp"
    logic.write_text("")
    return path, logic


def test_the_netlist_reaches_every_run(monkeypatch, tmp_path):
    seen = set()

    def convert(inputs, corner, workdir, stem, logic, netlist=None):
        seen.add(netlist)
        return fake_core(505.2)(inputs, corner, workdir, stem, logic)

    monkeypatch.setattr(conversions, "convert", convert)
    path, logic = extracted(tmp_path, [port.lower() for port in core_netlist.PORTS])
    assert conversions.main(["--workdir", str(tmp_path), "--logic", str(logic), "--netlist", str(path)]) == 0
    assert seen == {path.resolve()}


@pytest.mark.parametrize("change", ["swap", "drop", "add"])
def test_a_netlist_with_other_ports_is_refused(monkeypatch, tmp_path, change):
    monkeypatch.setattr(conversions, "convert", fake_core(505.2))
    ports = list(core_netlist.PORTS)
    if change == "swap":
        ports[-1], ports[-2] = ports[-2], ports[-1]
    elif change == "drop":
        ports.remove("VDDB")
    else:
        ports.append("VDDA")
    path, logic = extracted(tmp_path, ports)
    assert conversions.main(["--workdir", str(tmp_path), "--logic", str(logic), "--netlist", str(path)]) == 2


def test_a_missing_netlist_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(conversions, "convert", fake_core(505.2))
    _, logic = extracted(tmp_path, core_netlist.PORTS)
    assert conversions.main(["--workdir", str(tmp_path), "--logic", str(logic), "--netlist", str(tmp_path / "none.spice")]) == 2


@pytest.mark.parametrize("text", ["", "X0 VIN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35\n", ".subckt sar10_dac TOP VSS\n.ends\n"])
def test_a_garbled_netlist_is_refused(monkeypatch, tmp_path, text):
    monkeypatch.setattr(conversions, "convert", fake_core(505.2))
    path, logic = extracted(tmp_path, core_netlist.PORTS)
    path.write_text(text)
    assert conversions.main(["--workdir", str(tmp_path), "--logic", str(logic), "--netlist", str(path)]) == 2
