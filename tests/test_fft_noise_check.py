import dataclasses
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import comparator_decks as decks  # noqa: E402
import fft_noise_check as check  # noqa: E402

COMPARATOR = decks.devices_of(ROOT / "cells" / "sar_comparator.spice")


def flat_core(devices):
    """The comparator's transistors as the extractor names them in the flat core, one with drain and source swapped."""
    ports, prefix = check.comparator_nets()
    core = []
    for index, device in enumerate(devices):
        nets = [ports.get(net.lower(), prefix + net.lower()) for net in (device.drain, device.gate, device.source, device.body)]
        if index == 0:
            nets[0], nets[2] = nets[2], nets[0]
        core.append(dataclasses.replace(device, name=f"X{index}", drain=nets[0], gate=nets[1], source=nets[2], body=nets[3]))
    return core


def test_every_comparator_transistor_finds_its_counterpart():
    matched = check.counterparts(COMPARATOR, flat_core(COMPARATOR))
    assert len(matched) == len(COMPARATOR)
    assert sorted(d.name for d in matched.values()) == sorted(d.name for d in COMPARATOR)


def test_a_missing_core_transistor_fails():
    with pytest.raises(check.CheckError, match="no core counterpart"):
        check.counterparts(COMPARATOR, flat_core(COMPARATOR)[1:])


def test_a_stray_transistor_on_the_comparator_nets_fails():
    core = flat_core(COMPARATOR)
    inner = next(d for d in core if d.drain.startswith("xcmp_"))
    stray = dataclasses.replace(inner, name="XSTRAY", parameters=inner.parameters.replace("w=", "w=9"))
    with pytest.raises(check.CheckError, match="no comparator counterpart"):
        check.counterparts(COMPARATOR, core + [stray])


def test_printed_figures_must_each_appear_once(tmp_path):
    text = "\n".join(f"{name} = 1.0" for name in check.FIGURES)
    assert check.printed_figures(text, tmp_path)["sndr_db"] == 1.0
    with pytest.raises(check.CheckError, match="0 times"):
        check.printed_figures(text.replace("sndr_db = 1.0", ""), tmp_path)


def test_core_transistors_pass_over_the_capacitors(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(
        ".subckt sar10_core TOP A2 VSS\n"
        "X1 TOP A2 sky130_fd_pr__cap_mim_m3_1 l=3.01 w=3.01\n"
        "X2 xcmp_pa TOP xcmp_tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35\n"
        ".ends\n"
    )
    assert [d.name for d in check.core_transistors(netlist)] == ["X2"]
    with pytest.raises(decks.BenchError, match="not a transistor"):
        decks.devices_of(netlist, "sar10_core")
