from __future__ import annotations

import pathlib
from typing import NamedTuple, Sequence

from alrun.sar.search import SAR10_JUMPS
from alrun.spice import subckt_ports

CELL = "sar10_core"
STEPS = range(2, len(SAR10_JUMPS) + 1)
ADDERS = [f"A{k}" for k in STEPS]
SUBTRACTORS = [f"S{k}" for k in STEPS]
PLATES = ADDERS + SUBTRACTORS + ["AU", "SU"]
CONTROLS = [f"ADD{k}" for k in STEPS] + [f"SUB{k}" for k in STEPS]

# VDDB feeds only the two bootstrap circuits, so that the power row can count it apart
PORTS = ["VIN", "VCM", "VREF", "TRACK", "SAMPLE", "CLKC", *CONTROLS, "OUTP", "OUTN", "VDD", "VDDB", "VSS"]


class Instance(NamedTuple):
    name: str
    cell: str
    nets: tuple[str, ...]  # in the cell's port order


# INSTANCES
# TOP, the plates, BOOT, BOOTC and TRACKD keep these names because benches probe them
INSTANCES = (
    Instance("XBI", "bootstrap", ("VIN", "TRACKD", "BOOT", "VDDB", "VSS")),
    Instance("XBC", "bootstrap", ("VCM", "SAMPLE", "BOOTC", "VDDB", "VSS")),
    Instance("XTS", "top_switch", ("TOP", "VCM", "BOOTC", "VSS")),
    Instance("XSW", "sar10_switches", (*PLATES, *CONTROLS, "TRACK", "TRACKD", "VIN", "BOOT", "VREF", "VDD", "VSS")),
    Instance("XDAC", "sar10_dac", ("TOP", *PLATES, "VSS")),
    Instance("XCMP", "sar_comparator", ("TOP", "VCM", "CLKC", "OUTP", "OUTN", "VDD", "VSS")),
    Instance("XDEC", "vcm_decap", ("VCM", "VSS")),
)
CELLS = tuple(dict.fromkeys(instance.cell for instance in INSTANCES))


def subckt(instances: Sequence[Instance] = INSTANCES) -> str:
    lines = [f".subckt {CELL} {' '.join(PORTS)}"]
    lines += [f"{instance.name} {' '.join(instance.nets)} {instance.cell}" for instance in instances]
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


# CHECKS
def count_mismatches(directory: pathlib.Path, instances: Sequence[Instance] = INSTANCES) -> list[str]:
    """Instances whose net count differs from the .subckt line in directory/CELL.spice; a file without one raises."""
    found = []
    for instance in instances:
        ports = subckt_ports(directory / f"{instance.cell}.spice", instance.cell)
        if len(ports) != len(instance.nets):
            found.append(f"{instance.name}: {len(instance.nets)} nets, {instance.cell} has {len(ports)} ports")
    return found


def unused_ports(instances: Sequence[Instance] = INSTANCES, ports: Sequence[str] = PORTS) -> list[str]:
    used = {net for instance in instances for net in instance.nets}
    return [port for port in ports if port not in used]


def lone_nets(instances: Sequence[Instance] = INSTANCES, ports: Sequence[str] = PORTS) -> list[str]:
    """Internal nets that reach fewer than two instances."""
    reach: dict[str, set[str]] = {}
    for instance in instances:
        for net in instance.nets:
            reach.setdefault(net, set()).add(instance.name)
    return sorted(net for net, names in reach.items() if net not in ports and len(names) < 2)

