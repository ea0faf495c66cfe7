import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fft as bench  # noqa: E402

from alrun.cells import core_netlist  # noqa: E402

PRINTED = "\n".join(
    [
        "current_vdd         =  -8.142671e-05 from=  2.000000e-07 to=  6.000000e-07",
        "current_vddb        =  -1.300813e-05 from=  2.000000e-07 to=  6.000000e-07",
        "current_vref        =  -1.171531e-04 from=  2.000000e-07 to=  6.000000e-07",
        "current_vcm         =  5.515367e-06 from=  2.000000e-07 to=  6.000000e-07",
    ]
)


def make_deck(fs=5e6, conversions=25):
    return bench.deck(pathlib.Path("/h.spice"), pathlib.Path("/n.spice"), pathlib.Path("/l.vvp"), 1.2, fs, 0.6, 0.53, 11 / 24 * fs, 0.3, conversions)


# DECK
def test_deck_converts_a_sine_with_klu_and_the_clocked_logic():
    text = make_deck()
    assert text.splitlines()[0].startswith("sar10 core:")
    assert ".options klu bypass=1" in text
    assert "VIN VIN 0 sin(0.6 0.53 2291666.67 0 0 " in text
    assert 'sim_args=["/l.vvp" "+half=6.250000"]' in text
    assert "pulse(" not in text  # no analog clock
    assert f"XCORE {' '.join(core_netlist.PORTS)} {core_netlist.CELL}" in text
    assert "tran 5p 5.0125e-06 0 1n" in text
    assert "save i(VDD) i(VDDB) i(VREF) i(VCM)" in text
    for name in ("vdd", "vddb", "vref", "vcm"):
        assert f"meas tran current_{name} avg i({bench.SOURCES[name]}) from=2e-07 to=5e-06" in text


def test_deck_at_10_ms_halves_the_clock():
    text = make_deck(fs=10e6)
    assert '"+half=3.125000"' in text
    assert "tran 5p 2.50625e-06 0 1n" in text


def test_warm_up_samples_the_sine_one_period_before_the_first_sample():
    text = make_deck()
    degrees = float(text.split("VIN VIN 0 sin(")[1].split(")")[0].split()[-1])
    fs, fin = 5e6, 11 / 24 * 5e6
    first = math.radians(degrees) + 2 * math.pi * fin * (1 / fs + bench.SAMPLING_CYCLES / (16 * fs))
    assert math.remainder(first - 0.3, 2 * math.pi) == pytest.approx(0, abs=1e-6)


# CURRENTS
def test_currents_are_read_as_delivered():
    currents = bench.read_currents(PRINTED)
    assert currents["vref"] == pytest.approx(1.171531e-04)
    assert currents["vcm"] == pytest.approx(-5.515367e-06)  # VCM takes current in


def test_a_missing_current_fails():
    with pytest.raises(bench.BenchError, match="vcm printed 0 times"):
        bench.read_currents("\n".join(PRINTED.splitlines()[:3]))


def test_a_garbled_current_fails():
    with pytest.raises(bench.BenchError, match="unreadable"):
        bench.read_currents(PRINTED.replace("-1.171531e-04", "failed"))


def test_a_current_printed_twice_fails():
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.read_currents(PRINTED + "\n" + PRINTED.splitlines()[0])


# WORKERS
def test_blocks_split_the_record_evenly():
    assert bench.blocks(128, 4) == [(0, 32), (32, 32), (64, 32), (96, 32)]
    assert bench.blocks(24, 1) == [(0, 24)]
    with pytest.raises(bench.BenchError):
        bench.blocks(24, 5)
    with pytest.raises(bench.BenchError):
        bench.blocks(24, 0)


# ENVIRONMENT
def test_environment_defaults_and_failures(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FS", raising=False)
    assert bench.environment("SIGNOFF_FS", 5e6) == 5e6
    monkeypatch.setenv("SIGNOFF_FS", "1e7")
    assert bench.environment("SIGNOFF_FS", 5e6) == 1e7
    monkeypatch.setenv("SIGNOFF_FS", "fast")
    with pytest.raises(bench.BenchError):
        bench.environment("SIGNOFF_FS", 5e6)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(bench.BenchError, match="needed"):
        bench.environment("SIGNOFF_VDD")


def test_main_refuses_without_header_or_logic(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main(["--workdir", str(tmp_path)]) == 2
    assert bench.main(["--header", "h", "--netlist", "n", "--logic", str(tmp_path / "none.vvp"), "--workdir", str(tmp_path)]) == 2


def test_main_refuses_a_netlist_in_another_port_order(tmp_path, monkeypatch):
    logic = tmp_path / "logic.vvp"
    logic.write_text("")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "core.spice"
    ports = list(reversed(core_netlist.PORTS))
    netlist.write_text(f".subckt {core_netlist.CELL} {' '.join(ports)}\n.ends\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    arguments = ["--header", str(header), "--netlist", str(netlist), "--logic", str(logic), "--workdir", str(tmp_path)]
    assert bench.main(arguments) == 1
