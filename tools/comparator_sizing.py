from __future__ import annotations

import argparse
import math
import pathlib
import sys
import tempfile
from dataclasses import dataclass

from alrun.spice import DRAIN_NOISE_CONTROL, DRAIN_NOISE_OUTPUT, SpiceError, kit_library, run_ngspice

BOLTZMANN = 1.380649e-23
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# OPERATING POINT AND TARGETS
VCM = 0.6
TARGET = 180e-6  # V rms, input-referred, at every corner
DECIDE = 3.1e-9  # 1 mV decided within the 10 MS/s half cycle
WIRING_MARGIN = 0.85  # of DECIDE, kept for the extracted wiring
# Regeneration, buffers and SR latch after the P nodes fall, at ss_cold on the extracted layout of
# the first sizing (1 mV, P nodes at half VDD 1.25 ns after CLKC, OUTP at 3.42 ns)
LATCH = 2.1e-9
RESET = 3.125e-9  # CLKC low for half of a 10 MS/s comparison
RESET_TAUS = 10  # time constants of the P-node precharge within RESET
L = 0.35

# LAYOUT CHOICES
INPUT_FINGER = 20.0  # um, wide fingers keep the device count of the noise runs low
CAPACITOR_W = 4.0
RESET_FINGERS = 2  # of a whole number of microns each
# Wiring on each P node in the extraction of the first sizing, most of it between the input fingers
OTHER_P = 35e-15
# The latch keeps integrating after the P nodes have fallen by Vth, so the extracted noise bench of the
# first sizing gave a variance 2.2 times below 4kT gamma / (gm/Id C Vth) at ff_hot for its 220 fF.
# 1.9 keeps some of that as margin.
INTEGRATION_GAIN = 1.9

# CORNERS
CORNERS = {
    "tt": ("tt", 1.2, 27.0),
    "ss_cold": ("ss", 1.14, -40.0),
    "ff_hot": ("ff", 1.26, 85.0),
}

# Devices that the integration-phase model does not size: chosen from the decision-time runs
FIXED = {
    "XNA": (1.0, 2),
    "XNB": (1.0, 2),
    "XPA": (0.5, 2),
    "XPB": (0.5, 2),
    "XRA": (0.5, 2),
    "XRB": (0.5, 2),
    "XBAP": (1.0, 2),
    "XBBP": (1.0, 2),
    "XBAN": (0.5, 1),
    "XBBN": (0.5, 1),
    "XLAP": (1.0, 2),
    "XLBP": (1.0, 2),
    "XLAQ": (1.0, 2),
    "XLBQ": (1.0, 2),
    "XLAN": (0.5, 2),
    "XLBN": (0.5, 2),
    "XLAM": (0.5, 2),
    "XLBM": (0.5, 2),
}

# name: kind, drain, gate, source, body
NETLIST = {
    "XT": ("n", "TAIL", "CLKC", "VSS", "VSS"),
    "XIA": ("n", "PA", "INP", "TAIL", "VSS"),
    "XIB": ("n", "PB", "INN", "TAIL", "VSS"),
    "XCA": ("n", "VSS", "PA", "VSS", "VSS"),
    "XCB": ("n", "VSS", "PB", "VSS", "VSS"),
    "XNA": ("n", "XA", "XB", "PA", "VSS"),
    "XNB": ("n", "XB", "XA", "PB", "VSS"),
    "XPA": ("p", "XA", "XB", "VDD", "VDD"),
    "XPB": ("p", "XB", "XA", "VDD", "VDD"),
    "XRA": ("p", "XA", "CLKC", "VDD", "VDD"),
    "XRB": ("p", "XB", "CLKC", "VDD", "VDD"),
    "XRC": ("p", "PA", "CLKC", "VDD", "VDD"),
    "XRD": ("p", "PB", "CLKC", "VDD", "VDD"),
    "XBAP": ("p", "SA", "XA", "VDD", "VDD"),
    "XBAN": ("n", "SA", "XA", "VSS", "VSS"),
    "XBBP": ("p", "SB", "XB", "VDD", "VDD"),
    "XBBN": ("n", "SB", "XB", "VSS", "VSS"),
    "XLAP": ("p", "LA", "SA", "VDD", "VDD"),
    "XLAQ": ("p", "OUTN", "OUTP", "LA", "VDD"),
    "XLAN": ("n", "OUTN", "SA", "VSS", "VSS"),
    "XLAM": ("n", "OUTN", "OUTP", "VSS", "VSS"),
    "XLBP": ("p", "LB", "SB", "VDD", "VDD"),
    "XLBQ": ("p", "OUTP", "OUTN", "LB", "VDD"),
    "XLBN": ("n", "OUTP", "SB", "VSS", "VSS"),
    "XLBM": ("n", "OUTP", "OUTN", "VSS", "VSS"),
}
GROUPS = [
    ("STRONG-ARM", ["XT", "XIA", "XIB", "XCA", "XCB", "XNA", "XNB", "XPA", "XPB", "XRA", "XRB", "XRC", "XRD"]),
    ("BUFFERS", ["XBAP", "XBAN", "XBBP", "XBBN"]),
    ("NOR LATCH", ["XLAP", "XLAQ", "XLAN", "XLAM", "XLBP", "XLBQ", "XLBN", "XLBM"]),
]


@dataclass
class Point:
    """One input finger at VGS = VCM and VDS = VDD, and the capacitor and switch densities."""

    corner: str
    vdd: float
    temp: float
    current: float  # A per um of input width
    gm_over_id: float
    gamma: float
    vth: float
    junction: float  # F per um of input width, drain junction at VDD
    oxide: float  # F per um2 of the nfet capacitor at VDD
    switch: float  # Ohm um of the pfet reset switch, fully on

    def needed_capacitance(self) -> float:
        """Integration capacitance on each P node for the target, from 4kT gamma / (gain gm/Id C Vth)."""
        thermal = 4 * BOLTZMANN * (self.temp + 273.15)
        return thermal * self.gamma / (INTEGRATION_GAIN * TARGET**2 * self.gm_over_id * self.vth)


def characterise(corner: str, workdir: pathlib.Path) -> Point:
    process, vdd, temp = CORNERS[corner]
    probe = f"@m.xin.m{NFET}"
    lines = [
        f"* input finger, capacitor and reset switch at {corner}",
        f".lib {kit_library()} {process}",
        f".temp {temp}",
        f"VD ND 0 {vdd}",
        f"VG NG 0 {VCM} ac 1",
        "VSENSE ND D 0",
        f"XIN D NG 0 0 {NFET} w={INPUT_FINGER} l={L}",
        DRAIN_NOISE_OUTPUT,
        f"VC NC 0 {vdd}",
        f"XCAP 0 NC 0 0 {NFET} w=4 l=4",
        f"VR NR 0 {vdd / 2}",
        f"XSW NR 0 VDDR VDDR {PFET} w=1 l={L}",
        f"VDDR VDDR 0 {vdd}",
        ".control",
        "set num_threads=1",
        "op",
        f"let current = {probe}[id] / {INPUT_FINGER}",
        f"let gm_over_id = {probe}[gm] / {probe}[id]",
        f"let vth = {probe}[vth]",
        f"let junction = {probe}[capbd] / {INPUT_FINGER}",
        f"let oxide = @m.xcap.m{NFET}[cgg] / 16",
        f"let switch = {vdd / 2} / abs(i(vr))",
        f"let gm = {probe}[gm]",
        "print current gm_over_id vth junction oxide switch gm",
        *DRAIN_NOISE_CONTROL,
        ".endc",
        ".end",
    ]
    output = run_ngspice("\n".join(lines) + "\n", workdir, f"point_{corner}")
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise SpiceError(f"unreadable {words[0]} at {corner}: {words[2]!r}") from None
    wanted = ["current", "gm_over_id", "vth", "junction", "oxide", "switch", "gm", "density"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)} at {corner}")
    gamma = values["density"] ** 2 / (4 * BOLTZMANN * (temp + 273.15) * values["gm"])
    return Point(corner, vdd, temp, values["current"], values["gm_over_id"], gamma, values["vth"], values["junction"], values["oxide"], values["switch"])


def snap(value: float, grid: float) -> float:
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def size(points: dict[str, Point]) -> tuple[dict[str, tuple[float, int]], float, dict[str, float]]:
    """Widths per finger and finger counts, the capacitor's L, and the figures behind them."""
    integration = max(p.needed_capacitance() for p in points.values())
    slow = points["ss_cold"]

    # INPUT PAIR AND TAIL
    current = integration * slow.vth / (WIRING_MARGIN * DECIDE - LATCH)
    fingers = max(4, 4 * math.ceil(current / (slow.current * INPUT_FINGER * 4)))
    width = fingers * INPUT_FINGER

    # INTEGRATION CAPACITOR
    added = integration - width * points["tt"].junction - OTHER_P
    if added <= 0:
        raise ValueError("the input pair's own drains already hold the integration capacitance")
    length = max(L, snap(added / (points["tt"].oxide * CAPACITOR_W), 0.05))

    # P-NODE RESET
    ohms = RESET / (RESET_TAUS * integration)
    reset = snap(max(p.switch for p in points.values()) / ohms / RESET_FINGERS, 1.0)

    sizes = {"XT": (INPUT_FINGER, fingers), "XIA": (INPUT_FINGER, fingers), "XIB": (INPUT_FINGER, fingers)}
    sizes.update({"XCA": (CAPACITOR_W, 1), "XCB": (CAPACITOR_W, 1)})
    sizes.update({"XRC": (reset, RESET_FINGERS), "XRD": (reset, RESET_FINGERS)})
    sizes.update(FIXED)
    figures = {"integration_ff": integration * 1e15, "current_ua": current * 1e6, "added_ff": added * 1e15}
    return sizes, length, figures


def schematic(sizes: dict[str, tuple[float, int]], capacitor_l: float, points: dict[str, Point], figures: dict[str, float]) -> str:
    lines = [
        "* sar_comparator: strong-arm latch, inverter buffers and NOR SR latch, one instance a finger",
        "* Written by tools/comparator_sizing.py from the operating point at VCM = 0.6 V, not from the layout.",
        f"* Target {TARGET * 1e6:.0f} uV rms: {figures['integration_ff']:.1f} fF on each P node "
        f"({figures['added_ff']:.1f} fF as the nfet capacitor), {figures['current_ua']:.1f} uA a side at ss_cold.",
        "* corner   uA/um   gm/Id   gamma   Vth     fF needed",
    ]
    for point in points.values():
        lines.append(
            f"* {point.corner:<8} {point.current * 1e6:<7.3f} {point.gm_over_id:<7.2f} {point.gamma:<7.3f} "
            f"{point.vth:<7.3f} {point.needed_capacitance() * 1e15:.1f}"
        )
    lines.append(".subckt sar_comparator INP INN CLKC OUTP OUTN VDD VSS")
    for title, names in GROUPS:
        lines.append(f"* {title}")
        for name in names:
            kind, drain, gate, source, body = NETLIST[name]
            model = NFET if kind == "n" else PFET
            width, fingers = sizes[name]
            length = capacitor_l if name in ("XCA", "XCB") else L
            for index in range(1, fingers + 1):
                lines.append(f"{name}{index} {drain} {gate} {source} {body} {model} w={width:g} l={length:g}")
    lines.append(".ends sar_comparator")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="size the comparator from gm/Id and the noise target, and write its schematic")
    parser.add_argument("target", nargs="?", type=pathlib.Path, default=pathlib.Path("cells/sar_comparator.spice"))
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        try:
            points = {corner: characterise(corner, pathlib.Path(folder)) for corner in CORNERS}
            sizes, capacitor_l, figures = size(points)
        except (SpiceError, ValueError) as error:
            print(f"comparator_sizing: {error}", file=sys.stderr)
            return 1
    args.target.write_text(schematic(sizes, capacitor_l, points, figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
