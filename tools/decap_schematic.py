from __future__ import annotations

import argparse
import math
import pathlib
import sys
import tempfile
from dataclasses import dataclass

from alrun.cells.decap import SIZES, check_sizes
from alrun.primitives.capacitor import mim_value_ff
from alrun.primitives.mos import SD
from alrun.spice import SpiceError, kit_library, run_ngspice

NFET = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
VCM = 0.6
SLOW = 1e3  # Hz
FAST = 1e9  # Hz, the kick of one comparison lasts under a nanosecond
TARGET_PF = 20.0  # MOS capacitance at FAST at the worst corner

CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", -40.0),
    "ff_hot": ("ff", 85.0),
}


@dataclass
class Point:
    """Gate capacitance of one finger at VCM, drain, source and body at AC ground."""

    corner: str
    w: float
    l: float
    slow: float  # F
    fast: float  # F

    def density(self, value: float) -> float:
        """fF per um2 of drawn gate."""
        return value * 1e15 / (self.w * self.l)


def characterise(corner: str, w: float, l: float, workdir: pathlib.Path) -> Point:
    process, temp = CORNERS[corner]
    lines = [
        f"* one finger of {w} um / {l} um at {corner}",
        f".lib {kit_library()} {process}",
        f".temp {temp}",
        f"VG NG 0 {VCM} ac 1",
        f"XC 0 NG 0 0 {NFET} w={w} l={l}",
        ".control",
        "set num_threads=1",
        # The kit's model card leaves the channel quasi-static, which would let a long channel follow
        # at any frequency. BSIM4's AC NQS model gives the channel's own RC delay.
        f"alter @m.xc.m{NFET}[acnqsmod]=1",
    ]
    for name, frequency in (("slow", SLOW), ("fast", FAST)):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let {name} = -imag(i(vg)) / (2 * pi * {frequency:g})", f"print {name}"]
    lines += [".endc", ".end"]
    output = run_ngspice("\n".join(lines) + "\n", workdir, f"finger_{corner}_{l:g}")
    values = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in ("slow", "fast"):
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise SpiceError(f"unreadable {words[0]} at {corner}: {words[2]!r}") from None
    missing = [name for name in ("slow", "fast") if name not in values]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)} at {corner}")
    return Point(corner, w, l, values["slow"], values["fast"])


def totals(points: dict[str, Point], fingers: int) -> dict[str, float]:
    """MOS capacitance of every finger at FAST in pF, by corner, refused under the target at any corner."""
    result = {corner: point.fast * fingers * 1e12 for corner, point in points.items()}
    worst = min(result, key=result.get)
    if result[worst] < TARGET_PF:
        raise ValueError(f"{fingers} fingers give {result[worst]:.2f} pF at {FAST:g} Hz at {worst}, under {TARGET_PF} pF")
    return result


def schematic(sizes: dict[str, tuple], points: dict[str, Point]) -> str:
    mos, side, count = check_sizes(sizes)
    pf = totals(points, mos.fingers)
    mim_pf = count * mim_value_ff(side, side) / 1e3
    lines = [
        "* vcm_decap: decoupling capacitor of VCM, nfet_01v8_lvt fingers under cap_mim_m3_1 squares",
        "* Written by tools/decap_schematic.py from one finger at VCM = 0.6 V, not from the layout.",
        f"* XC {mos.fingers} fingers of {mos.w:g} um / {mos.l:g} um, {mos.fingers * mos.w * mos.l:.0f} um2 of gate, "
        f"1 GHz with the channel's AC NQS delay",
        f"* XM {count} squares of {side:g} um, {mim_pf:.2f} pF by the kit formula",
        "* corner   fF/um2 1 kHz   fF/um2 1 GHz   MOS pF 1 kHz   MOS pF 1 GHz",
    ]
    for corner, point in points.items():
        lines.append(
            f"* {corner:<8} {point.density(point.slow):<14.2f} {point.density(point.fast):<14.2f} "
            f"{point.slow * mos.fingers * 1e12:<14.2f} {pf[corner]:.2f}"
        )
    lines.append(".subckt vcm_decap VCM VSS")
    lines.append("* MOS CAPACITOR")
    for index in range(1, mos.fingers + 1):
        lines.append(f"XC_{index} VSS VCM VSS VSS {NFET} w={mos.w:g} l={mos.l:g}")
    lines.append("* MIM CAPACITOR")
    for index in range(1, count + 1):
        lines.append(f"XM_{index} VCM VSS {MIM} w={side:g} l={side:g}")
    lines.append(".ends vcm_decap")
    return "\n".join(lines) + "\n"


def sweep(w: float, lengths: list[float], workdir: pathlib.Path) -> str:
    """fF per um2 at SLOW and FAST for each gate length and corner, and what one um of row holds at FAST."""
    lines = ["corner   L um   fF/um2 1 kHz   fF/um2 1 GHz   1 GHz/1 kHz   fF/um2 of row at 1 GHz"]
    for corner in CORNERS:
        for l in lengths:
            point = characterise(corner, w, l, workdir)
            row = point.density(point.fast) * l / (l + SD)
            lines.append(
                f"{corner:<8} {l:<6g} {point.density(point.slow):<14.2f} {point.density(point.fast):<14.2f} "
                f"{point.fast / point.slow:<13.3f} {row:.2f}"
            )
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write the schematic of vcm_decap from one finger's capacitance at VCM")
    parser.add_argument("target", nargs="?", type=pathlib.Path, default=pathlib.Path("cells/vcm_decap.spice"))
    parser.add_argument("--lengths", help="comma-separated gate lengths in um: print the sweep at the table's W instead")
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        workdir = pathlib.Path(folder)
        try:
            mos, _, _ = check_sizes(SIZES)
            if args.lengths:
                lengths = [float(text) for text in args.lengths.split(",")]
                if not lengths or any(not math.isfinite(l) or l <= 0 for l in lengths):
                    raise ValueError(f"lengths {args.lengths!r} are not positive numbers")
                print(sweep(mos.w, lengths, workdir), end="")
                return 0
            points = {corner: characterise(corner, mos.w, mos.l, workdir) for corner in CORNERS}
            text = schematic(SIZES, points)
        except (SpiceError, ValueError) as error:
            print(f"decap_schematic: {error}", file=sys.stderr)
            return 1
    args.target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
