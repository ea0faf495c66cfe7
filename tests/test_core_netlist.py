import importlib.util
import pathlib

import pytest

from alrun.cells import core_netlist
from alrun.cells.core_netlist import Instance
from alrun.spice import SpiceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"


def generator():
    spec = importlib.util.spec_from_file_location("core_schematic", ROOT / "tools" / "core_schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematic_is_current():
    assert (CELLS / "sar10_core.spice").read_text() == generator().schematic()


def test_the_tool_writes_the_schematic(tmp_path):
    target = tmp_path / "sar10_core.spice"
    assert generator().main([str(target)]) == 0
    text = target.read_text()
    assert text == generator().schematic()
    assert "Written by tools/core_schematic.py" in text.splitlines()[1]


def test_port_order():
    steps = range(2, 12)
    controls = [f"ADD{k}" for k in steps] + [f"SUB{k}" for k in steps]
    assert core_netlist.PORTS == ["VIN", "VCM", "VREF", "TRACK", "SAMPLE", "CLKC", *controls, "OUTP", "OUTN", "VDD", "VDDB", "VSS"]
    assert f".subckt sar10_core {' '.join(core_netlist.PORTS)}\n" in core_netlist.subckt()


# NET COUNTS AGAINST THE CELL FILES
@pytest.mark.parametrize("instance", core_netlist.INSTANCES, ids=lambda instance: instance.name)
def test_each_instance_has_its_cell_port_count(instance):
    assert core_netlist.count_mismatches(CELLS, [instance]) == []


def test_one_net_too_many_is_found(tmp_path):
    (tmp_path / "top_switch.spice").write_text(".subckt top_switch TOP VCM BOOT VSS\n.ends top_switch\n")
    extra = Instance("XTS", "top_switch", ("TOP", "VCM", "BOOTC", "VSS", "VDD"))
    short = Instance("XTS", "top_switch", ("TOP", "VCM", "BOOTC"))
    assert core_netlist.count_mismatches(tmp_path, [extra]) == ["XTS: 5 nets, top_switch has 4 ports"]
    assert core_netlist.count_mismatches(tmp_path, [short]) == ["XTS: 3 nets, top_switch has 4 ports"]


def test_continued_subckt_line_is_read(tmp_path):
    (tmp_path / "top_switch.spice").write_text(".subckt top_switch TOP VCM\n+ BOOT VSS\n.ends top_switch\n")
    assert core_netlist.count_mismatches(tmp_path, [core_netlist.INSTANCES[2]]) == []


def test_a_missing_cell_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        core_netlist.count_mismatches(tmp_path, [core_netlist.INSTANCES[2]])


@pytest.mark.parametrize("text", ["", "* top_switch\nXS_1 TOP BOOT VCM VSS nfet\n", ".subckt top_swtch TOP VCM BOOT VSS\n.ends\n"])
def test_a_garbled_cell_file_fails(tmp_path, text):
    (tmp_path / "top_switch.spice").write_text(text)
    with pytest.raises(SpiceError, match="no .subckt top_switch"):
        core_netlist.count_mismatches(tmp_path, [core_netlist.INSTANCES[2]])


# CONNECTIVITY
def test_every_port_is_used():
    assert core_netlist.unused_ports() == []


def test_every_internal_net_joins_two_instances():
    assert core_netlist.lone_nets() == []
    internal = {net for instance in core_netlist.INSTANCES for net in instance.nets} - set(core_netlist.PORTS)
    assert {"TOP", "BOOT", "BOOTC", "TRACKD", "AU", "SU", "A2", "S11"} <= internal


def test_an_unused_port_is_found():
    without_comparator = [instance for instance in core_netlist.INSTANCES if instance.name != "XCMP"]
    assert core_netlist.unused_ports(without_comparator) == ["CLKC", "OUTP", "OUTN"]


def test_a_net_on_one_instance_is_found():
    instances = list(core_netlist.INSTANCES)
    instances[2] = Instance("XTS", "top_switch", ("TOP", "VCM", "BOOTD", "VSS"))
    assert core_netlist.lone_nets(instances) == ["BOOTC", "BOOTD"]
