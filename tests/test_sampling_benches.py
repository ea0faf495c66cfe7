import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tracking  # noqa: E402

DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) w=(\S+) l=(\S+)", re.MULTILINE)


def devices(path):
    return {m.group(1): (m.group(2), m.group(3), m.group(4), m.group(6), float(m.group(7))) for m in DEVICE.finditer(path.read_text())}


def test_the_settling_hand_estimate_uses_the_group_6_pfet():
    schematic = [d for name, d in devices(ROOT / "cells/sar10_switches.spice").items() if name.startswith("XRA6")]
    deck = [d for name, d in devices(ROOT / "benches/settling.sp").items() if name.startswith("XR6")]
    assert sorted(d[4] for d in deck) == sorted(d[4] for d in schematic)
    assert {d[3] for d in deck} == {d[3] for d in schematic}


def test_the_sampling_hand_estimate_uses_the_whole_input_width():
    schematic = devices(ROOT / "cells/sar10_switches.spice")
    width = sum(d[4] for name, d in schematic.items() if name.startswith("XI"))
    deck = (ROOT / "benches/sampling.sp").read_text()
    assert f"* {width:g} / 5" in deck or f"{width:g} / 5" in deck
    assert f"{width:g} um wide" in deck


def test_the_tracking_post_script_reads_the_deck_timing():
    deck = (ROOT / "benches/tracking.sp").read_text()
    assert f".param delay = {tracking.DELAY * 1e9:g}n" in deck
    assert f"{tracking.TRACK_HIGH * 1e9:g}n - 50p" in deck
    assert f".param warmup = {tracking.WARMUP}" in deck
    assert f"{tracking.CYCLES} / 64 * fs" in deck and tracking.COUNT == 64


def test_the_tracking_samples_are_read_before_the_next_top_plate_closes():
    starts = tracking.conversion_starts()
    reads = starts + 1 / tracking.FS - tracking.DELAY
    assert reads[0] > starts[0] + tracking.TRACK_HIGH
    assert reads[-1] < starts[-1] + 1 / tracking.FS - 6.25e-9  # the next SAMPLE rise
    stop = re.search(r"^tran \S+ (\S+)u ", (ROOT / "benches/tracking.sp").read_text(), re.MULTILINE)
    assert reads[-1] <= float(stop.group(1)) * 1e-6 + 1e-15


def test_the_oxide_post_script_needs_its_deck_and_cells(tmp_path, monkeypatch):
    import bootstrap

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bootstrap.main() == 1  # no deck
    (tmp_path / "run.sp").write_text("title\nXBI VIN EN BOOT VDD VSS bootstrap\n")
    assert bootstrap.main() == 1  # no cells.spice
    (tmp_path / "cells.spice").write_text(".subckt bootstrap IN EN BOOT VDD VSS\n.ends\n")
    assert bootstrap.main() == 1  # no top_switch or sar10_switches in the deck
