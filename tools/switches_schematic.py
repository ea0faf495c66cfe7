from __future__ import annotations

import argparse
import math
import pathlib
import sys

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
JUMPS = (512, 142, 172, 79, 57, 30, 16, 8, 4, 2, 1)
L = 0.35
W_MIN = 0.42
GRID = 0.005
FINGER_MAX = 5.0  # um, widest finger of a switch

# GROUP SWITCHES
# Widths in um for one unit of 20 fF, so that every group sees the same time constant.
# The input device gives 8.3 Ohm over the whole array at tt and mid-rail with 0.9 VDD of boost
# (2970 Ohm um). The VREF and VSS devices are sized for the slew of a whole-reference step at
# ss_cold on the extracted row, which left 0.06 LSB at comparisons 6 to 11 (7830 and 1850 Ohm um
# in triode give 0.53 and 0.19 ns per unit).
INPUT_PER_UNIT = 0.35
VREF_PER_UNIT = 0.3
VSS_PER_UNIT = 0.2
# Each output inverter is a tenth of the switch it drives, and never below the logic size
DRIVE_RATIO = 0.1
LOGIC_N = 0.5
LOGIC_P = 1.0
DELAY_STAGES = 4  # inverters between TRACK and the delayed copy that opens the patterns
DELAY_L = 0.35
HOLDB_DRIVE = 4  # a weaker HOLDB driver waits for HOLD's extra stage
RELEASE_STAGES = 4  # inverters from HOLDB to the gate that raises TRACKD

# BOOTSTRAP
# Boost capacitor: pfet_01v8_lvt in accumulation, gate on the top plate CT, source, drain and well
# on X. The well's junction then loads X, which IN drives while boosting, and not the boosted CT.
BOOST_FINGER = (10.0, 6.0)  # W, L
BOOST_FINGERS = 48
DELAY_LENGTH = 1.0  # of the inverters that hold X at VSS
BOOTSTRAP = {
    # name: (kind, drain, gate, source, body, width per finger, fingers[, length])
    "XIP": ("p", "ENB", "EN", "VDD", "VDD", 2.0, 2),
    "XIN": ("n", "ENB", "EN", "VSS", "VSS", 1.0, 2),
    # X is released only once the gate line has risen past a threshold, so that the boost
    # capacitor's bottom plate does not float below VSS before XN4 ties it to IN
    "XDP": ("p", "ENBB", "ENB", "VDD", "VDD", 1.0, 1, DELAY_LENGTH),
    "XDN": ("n", "ENBB", "ENB", "VSS", "VSS", 0.5, 1, DELAY_LENGTH),
    "XEP": ("p", "ENBD", "ENBB", "VDD", "VDD", 2.0, 1, DELAY_LENGTH),
    "XEN": ("n", "ENBD", "ENBB", "VSS", "VSS", 1.0, 1, DELAY_LENGTH),
    "XN1": ("n", "X", "ENBD", "VSS", "VSS", 5.0, 2),
    "XP2": ("p", "CT", "BOOT", "VDD", "CT", 5.0, 2),
    # a weak XP3 lets the gate line rise over a few ns, so that the bottom plates move slowly
    # enough at the start of tracking for the top-plate switch to hold the top plate
    "XP3": ("p", "BOOT", "P", "CT", "CT", 5.0, 1),
    "XN4": ("n", "X", "BOOT", "IN", "VSS", 5.0, 2),
    "XN5": ("n", "P", "BOOT", "X", "VSS", 1.0, 1),
    "XN6": ("n", "P", "EN", "X", "VSS", 1.0, 1),
    "XP7": ("p", "P", "EN", "VDD", "VDD", 1.0, 1),
    "XN9": ("n", "BOOT", "VDD", "M", "VSS", 5.0, 4),
    "XN8": ("n", "M", "ENB", "VSS", "VSS", 5.0, 4),
}
CLOCK = ("XIP", "XIN", "XDP", "XDN", "XEP", "XEN")

# TOP-PLATE SWITCH
TOP_SWITCH = (5.0, 24)  # width per finger, fingers


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def fingers(width: float) -> tuple[float, int]:
    """Finger width and count for a total width, every finger at most FINGER_MAX."""
    width = max(width, W_MIN)
    count = math.ceil(width / FINGER_MAX - 1e-9)
    return max(snap(width / count), W_MIN), count


def groups() -> list[tuple[str, int]]:
    adders = [(f"A{k}", JUMPS[k - 1]) for k in range(2, len(JUMPS) + 1)]
    subtractors = [(f"S{k}", JUMPS[k - 1]) for k in range(2, len(JUMPS) + 1)]
    return adders + subtractors + [("AU", 1), ("SU", 1)]


def group_sizes(units: int) -> dict[str, tuple[float, int]]:
    """Finger width and count of every device of one group's switch cell."""
    vref = fingers(VREF_PER_UNIT * units)
    vss = fingers(VSS_PER_UNIT * units)
    return {
        "input": fingers(INPUT_PER_UNIT * units),
        "vref": vref,
        "vss": vss,
        "drive_p": fingers(max(LOGIC_P, DRIVE_RATIO * vref[0] * vref[1])),
        "drive_n": fingers(max(LOGIC_N, DRIVE_RATIO * vss[0] * vss[1])),
    }


def device(name: str, kind: str, drain: str, gate: str, source: str, body: str, w: float, l: float = L) -> str:
    model = NFET if kind == "n" else PFET
    return f"{name} {drain} {gate} {source} {body} {model} w={w:g} l={l:g}"


def devices(name: str, kind: str, drain: str, gate: str, source: str, body: str, w: float, count: int, l: float = L) -> list[str]:
    if count == 1:
        return [device(name, kind, drain, gate, source, body, w, l)]
    return [device(f"{name}_{i}", kind, drain, gate, source, body, w, l) for i in range(1, count + 1)]


def inverter(name: str, out: str, inp: str, wp: float = LOGIC_P, wn: float = LOGIC_N, l: float = L) -> list[str]:
    return [
        device(f"{name}P", "p", out, inp, "VDD", "VDD", wp, l),
        device(f"{name}N", "n", out, inp, "VSS", "VSS", wn, l),
    ]


def nand2(name: str, out: str, a: str, b: str) -> list[str]:
    return [
        device(f"{name}PA", "p", out, a, "VDD", "VDD", LOGIC_P),
        device(f"{name}PB", "p", out, b, "VDD", "VDD", LOGIC_P),
        device(f"{name}NA", "n", out, a, f"{name}_M", "VSS", 2 * LOGIC_N),
        device(f"{name}NB", "n", f"{name}_M", b, "VSS", "VSS", 2 * LOGIC_N),
    ]


def nor2(name: str, out: str, a: str, b: str, strength: int = 1) -> list[str]:
    return [
        device(f"{name}PA", "p", f"{name}_M", a, "VDD", "VDD", 2 * strength * LOGIC_P),
        device(f"{name}PB", "p", out, b, f"{name}_M", "VDD", 2 * strength * LOGIC_P),
        device(f"{name}NA", "n", out, a, "VSS", "VSS", strength * LOGIC_N),
        device(f"{name}NB", "n", out, b, "VSS", "VSS", strength * LOGIC_N),
    ]


def bootstrap() -> str:
    lines = [
        "* bootstrap: gate line BOOT at IN + VDD while EN is high, at VSS while it is low",
        "* Written by tools/switches_schematic.py, not from the layout.",
        ".subckt bootstrap IN EN BOOT VDD VSS",
        "* CLOCK",
    ]
    for name in CLOCK:
        lines += devices(name, *BOOTSTRAP[name])
    lines.append("* BOOST CAPACITOR")
    w, l = BOOST_FINGER
    lines += devices("XC", "p", "X", "CT", "X", "X", w, BOOST_FINGERS, l)
    lines.append("* CHARGE, BOOST AND DISCHARGE")
    for name, entry in BOOTSTRAP.items():
        if name not in CLOCK:
            lines += devices(name, *entry)
    lines += [".ends", ""]
    return "\n".join(lines)


def top_switch() -> str:
    w, n = TOP_SWITCH
    lines = [
        "* top_switch: top plate to VCM while its boosted gate BOOT is high",
        "* Written by tools/switches_schematic.py, not from the layout.",
        ".subckt top_switch TOP VCM BOOT VSS",
    ]
    lines += devices("XS", "n", "TOP", "BOOT", "VCM", "VSS", w, n)
    lines += [".ends", ""]
    return "\n".join(lines)


def switches() -> str:
    names = [name for name, _ in groups()]
    controls = [f"ADD{k}" for k in range(2, len(JUMPS) + 1)] + [f"SUB{k}" for k in range(2, len(JUMPS) + 1)]
    lines = [
        "* sar10_switches: three-way bottom-plate switch of every group, break-before-make drivers",
        "* Written by tools/switches_schematic.py from the jump vector, not from the layout.",
        "* group  units  input     vref      vss       drive_p   drive_n   (finger width x count)",
    ]
    for name, units in groups():
        sizes = group_sizes(units)
        row = "  ".join(f"{w:g}x{n}".ljust(8) for w, n in sizes.values())
        lines.append(f"* {name:5s}  {units:5d}  {row}")
    lines.append(f".subckt sar10_switches {' '.join(names)} {' '.join(controls)} TRACK TRACKD VIN BOOT VREF VDD VSS")

    lines.append("* HOLD: high once TRACK has been low for the delay of the chain")
    previous = "TRACK"
    for stage in range(1, DELAY_STAGES + 1):
        out = "TD" if stage == DELAY_STAGES else f"TD{stage}"
        lines += inverter(f"XD{stage}", out, previous, l=DELAY_L)
        previous = out
    lines += nor2("XH", "HOLD0", "TRACK", "TD", 2)
    # HOLDB is one strong stage after HOLD0 and HOLD two, the first of them small, so that the two
    # reach the 22 groups close together and the first pattern's VREF and VSS devices close together
    lines += inverter("XHB", "HOLDB", "HOLD0", HOLDB_DRIVE * LOGIC_P, HOLDB_DRIVE * LOGIC_N)
    lines += inverter("XHA", "HOLDX", "HOLD0", 3 * LOGIC_P, 3 * LOGIC_N)
    lines += inverter("XHC", "HOLD", "HOLDX", 8 * LOGIC_P, 8 * LOGIC_N)

    lines.append("* TRACKD: TRACK for the input bootstrap, raised only once every pattern device has let go")
    previous = "HOLDB"
    for stage in range(1, RELEASE_STAGES + 1):
        out = "HOLDBD" if stage == RELEASE_STAGES else f"HOLDB{stage}"
        lines += inverter(f"XQ{stage}", out, previous)
        previous = out
    lines += nand2("XT", "TRACKDB", "TRACK", "HOLDBD")
    lines += inverter("XTD", "TRACKD", "TRACKDB", 2 * LOGIC_P, 2 * LOGIC_N)

    for name, units in groups():
        sizes = group_sizes(units)
        control = {"AU": "VSS", "SU": "VDD"}.get(name, ("ADD" if name[0] == "A" else "SUB") + name[1:])
        lines.append(f"* GROUP {name}")
        lines += devices(f"XI{name}", "n", name, "BOOT", "VIN", "VSS", *sizes["input"])
        lines += devices(f"XR{name}", "p", name, f"GP{name}", "VREF", "VDD", *sizes["vref"])
        lines += devices(f"XZ{name}", "n", name, f"GN{name}", "VSS", "VSS", *sizes["vss"])
        # pfet on only with the nfet's gate low, nfet on only with the pfet's gate high
        lines += nand2(f"XA{name}", f"UP{name}", "HOLD", control)
        lines += nor2(f"XB{name}", f"DN{name}", "HOLDB", control, 2)
        lines += nor2(f"XP{name}", f"GPB{name}", f"UP{name}", f"GN{name}", 2)
        wp, np_ = sizes["drive_p"]
        wn, nn = sizes["drive_n"]
        lines += devices(f"XP{name}IP", "p", f"GP{name}", f"GPB{name}", "VDD", "VDD", wp, np_)
        lines += devices(f"XP{name}IN", "n", f"GP{name}", f"GPB{name}", "VSS", "VSS", wp, np_)
        lines += nand2(f"XN{name}", f"GNB{name}", f"DN{name}", f"GP{name}")
        lines += devices(f"XN{name}IP", "p", f"GN{name}", f"GNB{name}", "VDD", "VDD", max(LOGIC_P, snap(2 * wn)), nn)
        lines += devices(f"XN{name}IN", "n", f"GN{name}", f"GNB{name}", "VSS", "VSS", snap(2 * wn), nn)
    lines += [".ends", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write the schematics of the sampling network and bottom-plate switches")
    parser.add_argument("directory", type=pathlib.Path)
    args = parser.parse_args(argv)
    args.directory.mkdir(parents=True, exist_ok=True)
    (args.directory / "bootstrap.spice").write_text(bootstrap())
    (args.directory / "top_switch.spice").write_text(top_switch())
    (args.directory / "sar10_switches.spice").write_text(switches())
    return 0


if __name__ == "__main__":
    sys.exit(main())
