# ----------------------------------------------------------------------------
# test_template.py  Row template heights and pitches against the rules
# ----------------------------------------------------------------------------

import pytest

from skcellsynth import template as tp
from skcellsynth.compact import compact
from skcellsynth.model import Column, Finger, Placement
from skcellsynth.rules import RULES
from skcellsynth.rules import value as rv

# Magic's sky130A poly licon to p diffusion, and licon.9 npc licon to psdm, nm
PCON_PDIFF_SPACE = 235
PCON_PSDM_SPACE  = 110


def inverter_row(k, n_width=tp.N_FINGER_MAX, p_width=tp.P_FINGER_MAX):
    """One inverter folded into k fingers per row. Every odd finger is
    flipped, so neighbours share their Y or supply diffusion."""
    columns, flips = [], []
    for index in range(k):
        n_finger = Finger("MN0", index, "n", "A", "VGND", "Y", n_width)
        p_finger = Finger("MP0", index, "p", "A", "VPWR", "Y", p_width)
        columns.append(Column("A", n_finger, p_finger))
        flips.append((index % 2 == 1, index % 2 == 1))
    return Placement(columns, flips)


def mirrored_endcap_gap(bottom):
    """Gate poly ends poly.8 below a strip starting at bottom; the row
    mirrored about the edge ends as far on the other side."""
    return 2 * (bottom - rv("poly_endcap"))


# ----------------------------------------------------------------------------
# DR-1  Channel between the strips
# ----------------------------------------------------------------------------

def test_channel_rule_sums():
    channel = tp.P_BOTTOM - tp.N_TOP
    assert channel == rv("pcon_ndiff_space") + rv("licon_size") + rv("pcon_pdiff_space")
    assert channel == 595

    # poly licon row between the strips
    assert tp.PCON_TOP - tp.PCON_BOTTOM == rv("licon_size")
    assert tp.PCON_BOTTOM - tp.N_TOP == rv("pcon_ndiff_space")
    assert tp.P_BOTTOM - tp.PCON_TOP == rv("pcon_pdiff_space")

    # implant boundary
    assert tp.IMPLANT_EDGE - tp.PCON_TOP == rv("pcon_psdm_space")
    assert tp.P_BOTTOM - tp.IMPLANT_EDGE == rv("implant_diff_enc")
    assert tp.NSDM_TOP - tp.N_TOP >= rv("implant_diff_enc")
    assert RULES["pcon_psdm_space"].name == "licon.9"

    # nwell edge
    assert tp.NWELL_BOTTOM - tp.N_TOP >= rv("ndiff_nwell_space")
    assert tp.P_BOTTOM - tp.NWELL_BOTTOM >= rv("nwell_pdiff_enc")

    # Magic's rule is named
    magic = RULES["pcon_pdiff_space"]
    assert "licon.9" in magic.name and "psdm.5a" in magic.name
    assert "Magic" in magic.text

    # template heights in nm
    assert (tp.N_BOTTOM, tp.N_TOP) == (235, 745)
    assert (tp.PCON_BOTTOM, tp.PCON_TOP) == (935, 1105)
    assert tp.IMPLANT_EDGE == 1215
    assert tp.NWELL_BOTTOM == 1120
    assert (tp.P_BOTTOM, tp.P_TOP) == (1340, 2145)


def test_channel_one_step_narrower_fails():
    assert (rv("pcon_pdiff_space"), rv("pcon_psdm_space")) == (PCON_PDIFF_SPACE, PCON_PSDM_SPACE)

    # p strip and implant edge sit exactly at the rule
    assert tp.P_BOTTOM - tp.PCON_TOP == PCON_PDIFF_SPACE
    assert tp.IMPLANT_EDGE - tp.PCON_TOP == PCON_PSDM_SPACE

    # one grid step lower breaks it
    assert tp.P_BOTTOM - 5 - tp.PCON_TOP < PCON_PDIFF_SPACE
    assert tp.IMPLANT_EDGE - 5 - tp.PCON_TOP < PCON_PSDM_SPACE

    # drawn p diffusion of an inverter keeps the space
    frame = compact("inv", inverter_row(1), ["A", "Y"])
    for rect in frame.diffusion:
        if rect.row == "p":
            assert rect.y0 - tp.PCON_TOP >= PCON_PDIFF_SPACE


# ----------------------------------------------------------------------------
# DR-2  Row edge and mirrored end caps
# ----------------------------------------------------------------------------

def test_row_edge_clearance():
    clearance = rv("poly_endcap") + rv("poly_space") // 2
    assert clearance == 235
    assert tp.N_BOTTOM == clearance
    assert tp.HEIGHT - tp.P_TOP == clearance
    assert tp.N_FINGER_MAX == 510
    assert tp.P_FINGER_MAX == 805

    # mirrored rows at both edges
    assert mirrored_endcap_gap(tp.N_BOTTOM) == rv("poly_space")
    assert mirrored_endcap_gap(tp.HEIGHT - tp.P_TOP) == rv("poly_space")

    # a strip starting one grid step lower
    assert mirrored_endcap_gap(tp.N_BOTTOM - tp.GRID) == 200
    assert mirrored_endcap_gap(tp.N_BOTTOM - tp.GRID) < rv("poly_space")

    # drawn shapes of a one-column inverter with the largest fingers
    frame = compact("inv", inverter_row(1), ["A", "Y"])
    for rect in frame.diffusion:
        if rect.row == "n":
            assert rect.y0 >= tp.N_BOTTOM and rect.y1 <= tp.N_TOP
        else:
            assert rect.y0 >= tp.P_BOTTOM and rect.y1 <= tp.P_TOP
    x0, bottom, x1, top = frame.poly[0]
    assert x1 - x0 == rv("poly_width")
    assert bottom == tp.N_BOTTOM - rv("poly_endcap")
    assert top == tp.P_TOP + rv("poly_endcap")
    assert bottom - (-bottom) == rv("poly_space")
    assert (2 * tp.HEIGHT - top) - top == rv("poly_space")
    lowered = bottom - tp.GRID
    assert lowered - (-lowered) < rv("poly_space")


# ----------------------------------------------------------------------------
# DR-4  Inverter row width and compaction distances
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("k", range(1, 7))
def test_inverter_row_width(k):
    frame = compact("inv", inverter_row(k), ["A", "Y"])
    assert frame.tight_width == 950 + 430 * (k - 1)
    sites = -(-frame.tight_width // tp.SITE_WIDTH)
    assert frame.width == sites * tp.SITE_WIDTH
    assert frame.width - tp.SITE_WIDTH < frame.tight_width <= frame.width
    if k == 1:
        assert sites == 3
    if k == 4:
        assert sites == 5


def test_compaction_distances():
    gate = rv("poly_width")
    contacted_end = gate // 2 + rv("licon_gate_space") + rv("licon_size") + rv("diff_licon_enc")
    pad_width = rv("licon_size") + 2 * rv("poly_licon_enc")
    table = {
        "PITCH_CONTACTED": (gate + 2 * rv("licon_gate_space") + rv("licon_size"), 430),
        "PITCH_SHARED":    (gate + rv("poly_space"),                               360),
        "PITCH_BREAK":     (2 * contacted_end + rv("diff_space"),                  950),
        "SIDE_TO_GATE":    (contacted_end + rv("diff_space") // 2,                 475),
        "PAD_PITCH":       (pad_width + rv("poly_space"),                          480),
        "PAD_TO_STRAP":    (rv("li_width") + rv("li_space"),                       340),
        "PITCH_STEP":      (gate + rv("diff_past_gate") + rv("poly_diff_space"),   475),
    }
    for constant, (rule_sum, expected) in table.items():
        assert getattr(tp, constant) == rule_sum, constant
        assert rule_sum == expected, constant
