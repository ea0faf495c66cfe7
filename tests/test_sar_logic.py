import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import sar_patterns  # noqa: E402

PATTERNS = ROOT / "tests" / "cases" / "sar_logic_patterns.txt"


def compiled(folder, rtl):
    out = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), str(rtl), str(ROOT / "tests/sar_logic_tb.v")], check=True)
    return out


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compiled(tmp_path_factory.mktemp("sar_logic"), ROOT / "rtl/sar_logic.v")


def run(bench, patterns):
    result = subprocess.run(["vvp", "-n", str(bench), f"+patterns={patterns}"], capture_output=True, text=True, check=True)
    return [line for line in result.stdout.splitlines() if line.startswith(("SAR-LOGIC", "mismatch"))]


def rows():
    return [line for line in PATTERNS.read_text().splitlines() if not line.startswith("#")]


def test_committed_patterns_are_the_scripts(tmp_path):
    sar_patterns.main([str(tmp_path / "p.txt")])
    assert (tmp_path / "p.txt").read_text() == PATTERNS.read_text()


def test_every_sequence_and_both_injections_are_listed():
    modes = [line.split()[0] for line in rows()]
    assert modes.count("0") == 2048
    assert modes.count("1") == modes.count("2") == 256


def test_the_model_follows_every_pattern(bench):
    assert run(bench, PATTERNS)[-1] == "SAR-LOGIC PASS: 2560 sequences"


def changed(tmp_path, row, column, value):
    lines = PATTERNS.read_text().splitlines()
    data = [i for i, line in enumerate(lines) if not line.startswith("#")]
    fields = lines[data[row]].split()
    fields[column] = value
    lines[data[row]] = " ".join(fields)
    path = tmp_path / "changed.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("row, column, value", [(700, 6, "3ff"), (700, 5, "001"), (700, 24, "3ff"), (2200, 2, "000"), (2500, 3, "3ff")])
def test_a_wrong_pattern_or_code_fails(bench, tmp_path, row, column, value):
    path = changed(tmp_path, row, column, value)
    assert run(bench, path)[-1].startswith("SAR-LOGIC FAIL: 1 mismatches")


def test_injection_adds_200_units_in_step_1_only():
    plan = sar_patterns.PLAN
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0]
    plain = sar_patterns.patterns(bits, 0)
    for mode, extra in ((1, 200), (2, -200)):
        injected = sar_patterns.patterns(bits, mode)
        assert sar_patterns.units_on_vref(*injected[0]) == plan.references(bits)[0] + extra
        assert injected[1:] == plain[1:]


@pytest.mark.parametrize("text", ["# only a comment\n", "0 000 zz\n"])
def test_a_missing_or_garbled_pattern_file_fails(bench, tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    assert run(bench, path)[-1].startswith("SAR-LOGIC FAIL")
    assert run(bench, tmp_path / "none.txt")[-1].startswith("SAR-LOGIC FAIL")


@pytest.mark.parametrize(
    "old, new",
    [
        ("0: track <= 1;", "1: track <= 1;"),  # TRACK one cycle late
        ("if (cycle == 2)", "if (cycle == 3)"),  # SAMPLE falls with TRACK
        ("(cycle >= FIRST - 1) && (cycle < LAST)", "(cycle >= FIRST - 1) && (cycle <= LAST)"),  # a twelfth CLKC
    ],
)
def test_a_model_with_wrong_timing_fails(tmp_path, old, new):
    source = (ROOT / "rtl/sar_logic.v").read_text()
    assert old in source
    rtl = tmp_path / "sar_logic.v"
    rtl.write_text(source.replace(old, new))
    assert run(compiled(tmp_path, rtl), PATTERNS)[-1].startswith("SAR-LOGIC FAIL")
