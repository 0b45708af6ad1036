# ===========================================================================
# layers.py
# SKY130 layer map and drawing rules
# ===========================================================================
"""GDS numbers follow the kit's KLayout DRC deck and layer map
($PDK_ROOT/sky130A/libs.tech/klayout). Rule figures are the kit's periphery
rules, in micrometres, each stated once under the kit's rule name."""

import math
from dataclasses import dataclass

GRID = 0.005


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int

    @property
    def pair(self):
        return (self.layer, self.datatype)


# ---------------------------------------------------------------------------
# Drawing layers
# ---------------------------------------------------------------------------
_DRAWING = [
    Layer("nwell",  64, 20),
    Layer("diff",   65, 20),
    Layer("tap",    65, 44),
    Layer("poly",   66, 20),
    Layer("licon1", 66, 44),
    Layer("li1",    67, 20),
    Layer("mcon",   67, 44),
    Layer("met1",   68, 20),
    Layer("via1",   68, 44),
    Layer("met2",   69, 20),
    Layer("via2",   69, 44),
    Layer("met3",   70, 20),
    Layer("via3",   70, 44),
    Layer("met4",   71, 20),
    Layer("capm",   89, 44),
    Layer("nsdm",   93, 44),
    Layer("psdm",   94, 20),
    Layer("npc",    95, 20),
    Layer("lvtn",   125, 44),
]

# ---------------------------------------------------------------------------
# Label and pin purposes
# ---------------------------------------------------------------------------
_PURPOSES = [
    Layer("li1.label",  67, 5),
    Layer("li1.pin",    67, 16),
    Layer("met1.label", 68, 5),
    Layer("met1.pin",   68, 16),
    Layer("met2.label", 69, 5),
    Layer("met2.pin",   69, 16),
    Layer("met3.label", 70, 5),
    Layer("met3.pin",   70, 16),
    Layer("met4.label", 71, 5),
    Layer("met4.pin",   71, 16),
]

LAYERS = {layer.name: layer for layer in _DRAWING + _PURPOSES}


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"no layer named {name!r} in the sky130 layer map") from None


# ---------------------------------------------------------------------------
# Drawing rules
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Rule:
    kit_name: str
    value: float


RULES = {
    # diffusion and tap
    "diff_width":              Rule("difftap.1",  0.15),
    "diff_space":              Rule("difftap.3",  0.27),
    # poly
    "poly_width":              Rule("poly.1a",    0.15),
    "poly_space":              Rule("poly.2",     0.21),
    "poly_diff_space":         Rule("poly.4",     0.075),
    "diff_past_gate":          Rule("poly.7",     0.25),
    "poly_past_diff":          Rule("poly.8",     0.13),
    # local contacts
    "licon_size":              Rule("licon.1",    0.17),
    "licon_space":             Rule("licon.2",    0.17),
    "diff_over_licon":         Rule("licon.5a",   0.04),
    "diff_over_licon_one_way": Rule("licon.5c",   0.06),
    "tap_over_licon_one_way":  Rule("licon.7",    0.12),
    "poly_over_licon":         Rule("licon.8",    0.05),
    "poly_over_licon_one_way": Rule("licon.8a",   0.08),
    "licon_gate_space":        Rule("licon.11",   0.055),
    "poly_licon_diff_space":   Rule("licon.14",   0.19),
    "npc_over_poly_licon":     Rule("licon.15",   0.10),
    "npc_space":               Rule("npc.2",      0.27),
    # local interconnect
    "li_width":                Rule("li.1",       0.17),
    "li_space":                Rule("li.3",       0.17),
    "li_over_licon_one_way":   Rule("li.5",       0.08),
    # mcon and met1
    "mcon_size":               Rule("ct.1",       0.17),
    "mcon_space":              Rule("ct.2",       0.19),
    "met1_width":              Rule("m1.1",       0.14),
    "met1_space":              Rule("m1.2",       0.14),
    "met1_over_mcon":          Rule("m1.4",       0.03),
    "met1_over_mcon_one_way":  Rule("m1.5",       0.06),
    # via1 and met2
    "via1_size":               Rule("via.1a",     0.15),
    "via1_space":              Rule("via.2",      0.17),
    "met1_over_via1":          Rule("via.4a",     0.055),
    "met1_over_via1_one_way":  Rule("via.5a",     0.085),
    "met2_width":              Rule("m2.1",       0.14),
    "met2_space":              Rule("m2.2",       0.14),
    "met2_over_via1":          Rule("m2.4",       0.055),
    "met2_over_via1_one_way":  Rule("m2.5",       0.085),
    # via2 and met3
    "via2_size":               Rule("via2.1a",    0.20),
    "via2_space":              Rule("via2.2",     0.20),
    "met2_over_via2":          Rule("via2.4",     0.04),
    "met2_over_via2_one_way":  Rule("via2.5",     0.085),
    "met3_width":              Rule("m3.1",       0.30),
    "met3_space":              Rule("m3.2",       0.30),
    "met3_over_via2":          Rule("m3.4",       0.065),
    "met3_wide_space":         Rule("m3.3cd",     0.40),
    "met3_area":               Rule("m3.6",       0.24),
    # via3 and met4
    "via3_size":               Rule("via3.1",     0.20),
    "via3_space":              Rule("via3.2",     0.20),
    "met3_over_via3":          Rule("via3.4",     0.06),
    "met3_over_via3_one_way":  Rule("via3.5",     0.09),
    "met4_width":              Rule("m4.1",       0.30),
    "met4_space":              Rule("m4.2",       0.30),
    "met4_over_via3":          Rule("m4.3",       0.065),
    "met4_area":               Rule("m4.4a",      0.24),
    "met4_wide_space":         Rule("m4.5ab",     0.40),
    # MIM capacitor, cap_mim_m3_1
    "capm_width":              Rule("capm.1",     1.00),
    "capm_space":              Rule("capm.2a",    0.84),
    "bottom_plate_space":      Rule("capm.2b",    1.20),
    "met3_over_capm":          Rule("capm.3",     0.14),
    "capm_over_via3":          Rule("capm.4",     0.14),
    "capm_via3_space":         Rule("capm.5",     0.14),
    "capm_via2_space":         Rule("capm.8",     0.14),
    "capm_met3_space":         Rule("capm.11",    0.50),
    # implants
    "implant_width":           Rule("nsdm.2",     0.38),
    "implant_space":           Rule("nsdm.1",     0.38),
    "implant_over_diff":       Rule("nsdm.3",     0.125),
    # wells
    "nwell_width":             Rule("nwell.1",    0.84),
    "nwell_space":             Rule("nwell.2a",   1.27),
    "nwell_over_pdiff":        Rule("difftap.8",  0.18),
    "nwell_over_ntap":         Rule("difftap.10", 0.18),
    "ndiff_nwell_space":       Rule("difftap.9",  0.34),
    # low threshold implant
    "lvtn_width":              Rule("lvtn.1a",    0.38),
    "lvtn_space":              Rule("lvtn.2",     0.38),
    "lvtn_gate_space":         Rule("lvtn.3a",    0.18),
    "lvtn_gate_space_sd":      Rule("lvtn.3b",    0.235),
    "lvtn_over_gate":          Rule("lvtn.4b",    0.18),
    "nwell_over_lvtn":         Rule("lvtn.10",    0.38),
}


def rule(name):
    try:
        return RULES[name].value
    except KeyError:
        raise KeyError(f"no drawing rule named {name!r}") from None


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------
def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
