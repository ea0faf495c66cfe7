# Rule names beside the numbers are those of the kit's KLayout deck (sky130A_mr.drc).
# A Magic rule name marks a number taken from Magic's full rules where they are stricter, and
# 'of the rule manual' one from the SkyWater periphery rules where neither deck has it.
# Lengths are in um.

from __future__ import annotations

from dataclasses import dataclass

GRID = 0.005  # x.1b OFFGRID
DBU = 0.001


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int


# LAYERS
LAYERS = {
    "nwell": Layer("nwell", 64, 20),
    "diff": Layer("diff", 65, 20),
    "tap": Layer("tap", 65, 44),
    "poly": Layer("poly", 66, 20),
    "licon": Layer("licon", 66, 44),
    "li1": Layer("li1", 67, 20),
    "li1.label": Layer("li1.label", 67, 5),
    "li1.pin": Layer("li1.pin", 67, 16),
    "mcon": Layer("mcon", 67, 44),
    "met1": Layer("met1", 68, 20),
    "met1.label": Layer("met1.label", 68, 5),
    "met1.pin": Layer("met1.pin", 68, 16),
    "via": Layer("via", 68, 44),
    "met2": Layer("met2", 69, 20),
    "met2.label": Layer("met2.label", 69, 5),
    "met2.pin": Layer("met2.pin", 69, 16),
    "via2": Layer("via2", 69, 44),
    "met3": Layer("met3", 70, 20),
    "met3.label": Layer("met3.label", 70, 5),
    "met3.pin": Layer("met3.pin", 70, 16),
    "via3": Layer("via3", 70, 44),
    "met4": Layer("met4", 71, 20),
    "met4.label": Layer("met4.label", 71, 5),
    "met4.pin": Layer("met4.pin", 71, 16),
    "via4": Layer("via4", 71, 44),
    "met5": Layer("met5", 72, 20),
    "met5.label": Layer("met5.label", 72, 5),
    "met5.pin": Layer("met5.pin", 72, 16),
    "capm": Layer("capm", 89, 44),
    "nsdm": Layer("nsdm", 93, 44),
    "psdm": Layer("psdm", 94, 20),
    "npc": Layer("npc", 95, 20),
    "lvtn": Layer("lvtn", 125, 44),
    "boundary": Layer("boundary", 235, 4),
}

METALS = ("met1", "met2", "met3", "met4", "met5")

# via below each metal, and the metal below that via
VIA_BELOW = {"met2": ("via", "met1"), "met3": ("via2", "met2"), "met4": ("via3", "met3"), "met5": ("via4", "met4")}

# METAL RULES
WIDTH = {
    "met1": 0.14,  # m1.1
    "met2": 0.14,  # m2.1
    "met3": 0.30,  # m3.1
    "met4": 0.30,  # m4.1
    "met5": 1.60,  # m5.1
}
SPACE = {
    "met1": 0.14,  # m1.2
    "met2": 0.14,  # m2.2
    "met3": 0.30,  # m3.2
    "met4": 0.30,  # m4.2
    "met5": 1.60,  # m5.2
}
SPACE_WIDE = {  # next to metal wider than 3 um
    "met1": 0.28,  # m1.3ab
    "met2": 0.28,  # m2.3ab
    "met3": 0.40,  # m3.3cd
    "met4": 0.40,  # m4.5ab
    "met5": 1.60,  # m5.2
}
MIN_AREA = {
    "met1": 0.083,  # m1.6
    "met2": 0.0676,  # m2.6
    "met3": 0.240,  # m3.6
    "met4": 0.240,  # m4.4a
    "met5": 4.0,  # m5.4
}


# VIA RULES
@dataclass(frozen=True)
class ViaRule:
    size: float  # square cut
    space: float
    below: float  # enclosure by the metal below, all sides
    below_end: float  # the same on two adjacent sides
    above: float
    above_end: float


VIAS = {
    # via.1a, via.2, via.4a, via.5a, m2.4, m2.5
    "via": ViaRule(0.15, 0.17, 0.055, 0.085, 0.055, 0.085),
    # via2.1a, via2.2, via2.4, via2.5, m3.4 (no adjacent-edge rule above: 0.065 taken)
    "via2": ViaRule(0.20, 0.20, 0.040, 0.085, 0.065, 0.065),
    # via3.1, via3.2, via3.4, via3.5, m4.3
    "via3": ViaRule(0.20, 0.20, 0.060, 0.090, 0.065, 0.065),
    # via4.1, via4.2, via4.4, m5.3
    "via4": ViaRule(0.80, 0.80, 0.190, 0.190, 0.310, 0.310),
}

# ROUTING GRID
# A via pad of the router encloses its cut by the 0.085 um end rule on every side.
ROUTE_VIA_PAD = 0.32
ROUTE_PITCH_OF = {layer: round(ROUTE_VIA_PAD + SPACE[layer], 6) for layer in ("met1", "met2")}
# 0.5 um leaves room beside the 0.37 um via2 landing pads of the DAC units: 0.185 + 0.14 + 0.16
ROUTE_PITCH = 0.5

# AREA CAPACITANCE
# aF/um2 between two metals with nothing between them (defaultoverlap, nominal style of sky130A.tech)
OVERLAP_AF_UM2 = {
    ("met1", "met2"): 133.86,
    ("met1", "met3"): 34.54,
    ("met1", "met4"): 15.03,
    ("met1", "met5"): 9.48,
    ("met2", "met3"): 86.19,
    ("met2", "met4"): 20.33,
    ("met2", "met5"): 11.34,
    ("met3", "met4"): 84.03,
    ("met3", "met5"): 19.63,
    ("met4", "met5"): 68.33,
}

# FRONT END
MOS_MIN_WIDTH = 0.42  # Magic diff/tap.2
POLY_ENDCAP = 0.13  # Magic poly.8
LICON = 0.17  # licon.3
LICON_SPACE = 0.17  # licon.2
LICON_DIFF_ENCLOSURE_END = 0.06  # Magic licon.5c
LICON_POLY_ENCLOSURE = 0.05  # Magic licon.8
POLY_LICON_DIFF_SPACE = 0.19  # Magic licon.14
POLY_LICON_PDIFF_SPACE = 0.235  # Magic licon.9 + psdm.5a
NPC_LICON_ENCLOSURE = 0.1  # licon.15 of the rule manual
LI_WIDTH = 0.17  # li.1
LI_SPACE = 0.17  # li.3
LI_LICON_ENCLOSURE_END = 0.08  # li.5
LI_MIN_AREA = 0.0561  # li.6
MCON = 0.17  # ct.1
MCON_SPACE = 0.19  # ct.2
MET1_MCON_ENCLOSURE = 0.03  # Magic met1.4
MET1_MCON_ENCLOSURE_END = 0.06  # Magic met1.5
IMPLANT_ENCLOSURE = 0.125  # nsd.5a, psd.5a of the rule manual
IMPLANT_TAP_ENCLOSURE = 0.13  # nsd.5b, psd.5b of the rule manual
LVTN_GATE_ENCLOSURE = 0.18  # lvtn.4b of the rule manual
NWELL_LVTN_ENCLOSURE = 0.38  # lvtn.10 of the rule manual
NWELL_NTAP_ENCLOSURE = 0.18  # Magic diff/tap.10

# MIM CAPACITOR (cap_mim_m3_1)
CAPM_WIDTH = 1.0  # capm.1
CAPM_SPACE = 0.84  # capm.2a
CAPM_MET3_ENCLOSURE = 0.14  # capm.3
CAPM_VIA3_ENCLOSURE = 0.14  # capm.4
CAPM_VIA3_SPACE = 0.14  # capm.5
CAPM_VIA2_SPACE = 0.14  # Magic capm.8 (0.1 um) from the via2 contact, which Magic grows by 0.04 um
# capm.2b / capm.2b_a grow capm by 0.14 and want 1.2 um to other met3; Magic capm.11 gives the same
CAPM_OTHER_MET3_SPACE = 1.34

# kit model area capacitance and edge growth at tt (parameters_cap_nom.spice: sw_cap_mim_ca, sw_cap_mim_dw)
MIM_CA_FF_UM2 = 2.0
MIM_DW_UM = 0.15


def snap(value: float) -> float:
    """Round a length to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def to_dbu(value: float) -> int:
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-9:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return int(round(value / DBU))
