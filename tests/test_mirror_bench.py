import math
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).parent.parent
BENCH = ROOT / "benches" / "mirror.sp"
CASES = pathlib.Path(__file__).parent / "cases"


def read_figure(output: str, name: str) -> float:
    values = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", output, re.M)
    if not values:
        raise ValueError(f"{name} is missing from the ngspice output")
    if len(values) > 1:
        raise ValueError(f"{name} is printed {len(values)} times")
    text = values[0].strip()
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {text!r} is not a number")
    return value


def standalone_deck(pdk_root: str, vdd: float) -> str:
    deck = BENCH.read_text().replace("{vdd}", str(vdd)).replace("$PDK_ROOT", pdk_root)

    # The deck includes the cell relative to benches/, which breaks once it is copied to tmp.
    return re.sub(
        r"^\.include\s+(\S+)",
        lambda found: f".include {(BENCH.parent / found.group(1)).resolve()}",
        deck,
        flags=re.M,
    )


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = standalone_deck(pdk_root, 1.2)
    deck = deck.replace(".endc", (CASES / "mirror_probes.sp").read_text() + ".endc")
    (folder / "mirror.sp").write_text(deck)
    run = subprocess.run(
        ["ngspice", "-b", "mirror.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=120,
        env={**os.environ, "OMP_NUM_THREADS": "1"},
    )
    assert run.returncode == 0, run.stderr[-2000:]
    return run.stdout


def test_ratio_error_matches_channel_length_modulation(tt_run):
    simulated = read_figure(tt_run, "ratio_error_pct")
    drain_step = read_figure(tt_run, "vout_drain") - read_figure(tt_run, "vin_diode")
    slope_out = read_figure(tt_run, "gds_out") / read_figure(tt_run, "id_out")
    slope_diode = read_figure(tt_run, "gds_diode") / read_figure(tt_run, "id_diode")
    predicted = 100 * drain_step * (slope_out + slope_diode) / 2
    print(f"ratio_error_pct simulated {simulated:.4f}, predicted {predicted:.4f}")

    # 10% leaves room for the linearisation and still fails a factor of two or a flipped sign.
    assert simulated == pytest.approx(predicted, rel=0.1)


def test_missing_figure_is_caught():
    output = "vin_diode = 6.128837e-01\nError(parse.c--checkvalid): ratio_error_pct: no such vector.\n"
    with pytest.raises(ValueError, match="missing"):
        read_figure(output, "ratio_error_pct")


@pytest.mark.parametrize("garbled", ["-1.99041e-0l", "nan", "", "-1.99041e-01 %"])
def test_garbled_figure_is_caught(garbled):
    output = f"ratio_error_pct = {garbled}\nvin_diode = 6.128837e-01\n"
    with pytest.raises(ValueError, match="not a number"):
        read_figure(output, "ratio_error_pct")


def test_figure_is_read():
    output = "ratio_error_pct = -1.990408640e-01\nvin_diode = 6.1288365209e-01\n"
    assert read_figure(output, "ratio_error_pct") == pytest.approx(-0.1990408640)
