import pytest

from alrun.measure.post import run_post


def figures(workdir, vdd):
    if not (workdir / "data.txt").is_file():
        raise ValueError("no data")
    return {"ratio": float((workdir / "data.txt").read_text()) / vdd}


def test_figures_are_printed(tmp_path, monkeypatch, capsys):
    (tmp_path / "data.txt").write_text("0.6")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert run_post("bench", figures, (ValueError,)) == 0
    assert capsys.readouterr().out == "ratio = 0.5000\n"


def test_missing_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert run_post("bench", figures, (ValueError,)) == 1


@pytest.mark.parametrize("vdd", [None, "nan", "x"])
def test_a_missing_supply_fails(tmp_path, monkeypatch, vdd):
    (tmp_path / "data.txt").write_text("0.6")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert run_post("bench", figures, (ValueError,)) != 0
