import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import conversions  # noqa: E402


def fake_core(edge, error=0):
    """A converter whose b(1) turns at edge and whose codes are the ideal ones of the input less its offset, plus error."""

    def convert(inputs, corner, workdir, stem, logic):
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
    assert "XCMP TOP VCM CLKC OUTP OUTN VDD VSS sar_comparator" in deck
