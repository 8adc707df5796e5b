# ----------------------------------------------------------------------------
# rules.py  SKY130 rule values used by the template
# ----------------------------------------------------------------------------
"""Every length is an integer in nanometres. Each value carries the name of
the rule it comes from. Where Magic's sky130A deck is stricter than the
periodic rule, Magic's value is used and its own rule text is given."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    value: int
    name: str
    text: str


# ----------------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------------

RULES = {
    # grid
    "grid":                 Rule(5,     "x.1",                  "manufacturing grid"),

    # poly
    "poly_width":           Rule(150,   "poly.1a",              "poly width, and the library's L"),
    "poly_space":           Rule(210,   "poly.2",               "poly spacing"),
    "poly_diff_space":      Rule(75,    "poly.4",               "poly on field to diffusion"),
    "diff_past_gate":       Rule(250,   "poly.7",               "diffusion extension beyond a gate"),
    "poly_endcap":          Rule(130,   "poly.8",               "poly extension beyond diffusion"),

    # diffusion and tap
    "diff_width":           Rule(150,   "difftap.1",            "diffusion or tap width"),
    "diff_space":           Rule(270,   "difftap.3",            "diffusion or tap spacing"),
    "ndiff_nwell_space":    Rule(340,   "difftap.9",            "n diffusion to nwell"),
    "nwell_pdiff_enc":      Rule(180,   "difftap.8",            "nwell enclosure of p diffusion"),
    "nwell_ntap_enc":       Rule(180,   "difftap.10",           "nwell enclosure of n tap"),
    "ptap_nwell_space":     Rule(130,   "difftap.11",           "p tap to nwell"),
    "nwell_width":          Rule(840,   "nwell.1",              "nwell width"),
    "nwell_overhang":       Rule(190,   "row convention",       "nwell past the top edge, merged with the mirrored row"),

    # implants
    "implant_diff_enc":     Rule(125,   "nsd.5a/psd.5a",        "implant enclosure of diffusion or tap"),
    "implant_width":        Rule(380,   "nsd.1/psd.1",          "implant width"),
    "implant_space":        Rule(380,   "nsd.2/psd.2",          "implant spacing"),

    # licon
    "licon_size":           Rule(170,   "licon.1",              "licon width"),
    "licon_space":          Rule(170,   "licon.2",              "licon spacing"),
    "diff_licon_enc":       Rule(40,    "licon.5a",             "diffusion enclosure of licon"),
    "diff_licon_enc_dir":   Rule(60,    "licon.5c",             "diffusion enclosure of licon, one direction"),
    "tap_licon_enc_dir":    Rule(120,   "licon.7",              "tap enclosure of licon, one direction"),
    "poly_licon_enc":       Rule(50,    "licon.8",              "poly enclosure of licon"),
    "poly_licon_enc_dir":   Rule(80,    "licon.8a",             "poly enclosure of licon, one direction"),
    "licon_gate_space":     Rule(55,    "licon.11",             "diffusion licon to gate"),
    "pcon_ndiff_space":     Rule(190,   "licon.14",             "poly licon to diffusion"),
    "pcon_pdiff_space":     Rule(235,   "licon.9 + psdm.5a",    "Magic: poly licon to p diffusion (sky130A.tech)"),
    "pcon_psdm_space":      Rule(110,   "licon.9",              "npc licon to psdm"),
    "npc_licon_enc":        Rule(100,   "licon.15",             "npc enclosure of poly licon"),
    "npc_width":            Rule(270,   "npc.1",                "npc width"),
    "npc_space":            Rule(270,   "npc.2",                "npc spacing"),

    # li1
    "li_width":             Rule(170,   "li.1",                 "li1 width"),
    "li_space":             Rule(170,   "li.3",                 "li1 spacing"),
    "li_licon_enc_dir":     Rule(80,    "li.5",                 "li1 enclosure of licon, one direction"),
    "li_area":              Rule(56100, "li.6",                 "li1 area, nm2"),

    # mcon and met1
    "mcon_size":            Rule(170,   "ct.1",                 "mcon width"),
    "mcon_space":           Rule(190,   "ct.2",                 "mcon spacing"),
    "met1_width":           Rule(140,   "met1.1",               "met1 width"),
    "met1_space":           Rule(140,   "met1.2",               "met1 spacing"),
    "met1_mcon_enc":        Rule(30,    "met1.4",               "met1 enclosure of mcon"),
    "met1_mcon_enc_dir":    Rule(60,    "met1.5",               "met1 enclosure of mcon, one direction"),
    "met1_area":            Rule(83000, "met1.6",               "met1 area, nm2"),
    "met1_hole_area":       Rule(140000, "met1.7",              "area of a hole enclosed by met1, nm2"),

    # latch-up
    "tap_distance":         Rule(15000, "LU.2/LU.3",            "diffusion to a tap of its own well"),

    # models
    "model_w_min":          Rule(420,   "model bin",            "smallest nfet_01v8 or pfet_01v8 bin at L = 0.15 um"),
    "stdcell_nfet_w_min":   Rule(360,   "areaid.sc",            "narrowest nfet drawn under areaid.standardc"),
}


def value(key: str) -> int:
    return RULES[key].value


def name(key: str) -> str:
    return RULES[key].name
