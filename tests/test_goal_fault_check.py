import pytest

from alrun.checks import CheckError
from alrun.checks import goal_fault


def runs(tmp_path, values):
    tmp_path.mkdir(exist_ok=True)
    for corner, value in values.items():
        folder = tmp_path / corner
        folder.mkdir()
        (folder / "command.log").write_text(f"noise_uv = {value}\ndecisions = 2000\n")
    return tmp_path


@pytest.mark.parametrize("largest, caught", [(200.1, True), (199.9, False)])
def test_largest_figure_either_side_of_the_bound(largest, caught):
    lines, result = goal_fault.judge({"tt": 120.0, "ff_hot": largest}, 200.0)
    assert result is caught
    assert lines[-1].startswith("GOAL-FAULT PASS" if caught else "GOAL-FAULT FAIL")


@pytest.mark.parametrize("values", [{"ff_hot": 230.0, "tt": 120.0}, {"tt": 120.0, "ff_hot": 230.0}])
def test_largest_is_found_in_either_order(values):
    lines, caught = goal_fault.judge(values, 200.0)
    assert caught and "largest 230 at ff_hot" in lines[-2]


def test_figures_are_read_corner_by_corner(tmp_path):
    assert goal_fault.corner_figures(runs(tmp_path, {"tt": 127.6, "ff_hot": 186.6}), "noise_uv") == {"ff_hot": 186.6, "tt": 127.6}


def test_missing_or_garbled_runs_cannot_be_judged(tmp_path, capsys):
    with pytest.raises(CheckError, match="no bench runs"):
        goal_fault.corner_figures(tmp_path / "absent", "noise_uv")
    with pytest.raises(CheckError, match="no command.log"):
        goal_fault.corner_figures(tmp_path, "noise_uv")
    folder = tmp_path / "ss_cold"
    folder.mkdir()
    (folder / "command.log").write_text("noise: comparison undecided\n")
    with pytest.raises(CheckError, match="prints no noise_uv"):
        goal_fault.corner_figures(tmp_path, "noise_uv")
    assert goal_fault.main([str(tmp_path), "--figure", "noise_uv", "--max", "200"]) == 2


def test_exit_codes_end_to_end(tmp_path):
    assert goal_fault.main([str(runs(tmp_path / "a", {"tt": 127.6, "ff_hot": 236.6})), "--figure", "noise_uv", "--max", "200"]) == 0
    assert goal_fault.main([str(runs(tmp_path / "b", {"tt": 127.6, "ff_hot": 186.6})), "--figure", "noise_uv", "--max", "200"]) == 1
