import os
import pathlib
import re
import subprocess

import pytest

from alrun.primitives.capacitor import mim_value_ff, unit_side

CASES = pathlib.Path(__file__).parent / "cases"


def test_unit_side_on_grid_and_within_one_percent():
    side = unit_side(20.0)
    assert side == pytest.approx(3.01)
    assert abs(mim_value_ff(side, side) - 20.0) / 20.0 < 0.01


def test_hand_calculation():
    # 2 fF/um2 over the plate grown by 0.15 um: 2 x 3.16 x 3.16 = 19.971 fF
    assert mim_value_ff(3.01, 3.01) == pytest.approx(19.9712, abs=1e-4)


def test_unit_too_small_for_capm_width():
    with pytest.raises(ValueError, match="capm.1"):
        unit_side(2.0)


def test_ngspice_ac_of_kit_model_matches_hand_calculation(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    side = unit_side(20.0)
    deck = (CASES / "mim_unit_ac.sp").read_text().format(pdk_root=pdk_root, side=side)
    (tmp_path / "mim.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "mim.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr[-2000:]
    found = re.search(r"^cap\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)
    assert found, run.stdout[-2000:]
    simulated_ff = float(found.group(1)) * 1e15
    assert simulated_ff == pytest.approx(mim_value_ff(side, side), rel=1e-3)
    assert abs(simulated_ff - 20.0) / 20.0 < 0.01
