# ----------------------------------------------------------------------------
# template.py  7-track row template derived from the rules
# ----------------------------------------------------------------------------
"""Lengths in nanometres, y measured from the cell's bottom edge."""

from .rules import value as rv

GRID = rv("grid")

# ----------------------------------------------------------------------------
# Row and site
# ----------------------------------------------------------------------------

TRACK_PITCH     = 340
TRACKS          = 7
HEIGHT          = TRACKS * TRACK_PITCH            # 2380
SITE_WIDTH      = 460
SITE_NAME       = "skcell7t_site"

MET1_RAIL_WIDTH = 480
LI_RAIL_WIDTH   = 170

PIN_X0          = 230
PIN_Y0          = 170
PIN_ROWS        = (510, 850, 1190, 1530, 1870)

# ----------------------------------------------------------------------------
# Strips and channel
# ----------------------------------------------------------------------------

# Mirrored rows put gate end caps of both rows 2 x (0.235 - 0.13) = 0.21 apart.
ROW_EDGE_CLEARANCE = rv("poly_space") // 2 + rv("poly_endcap")        # 235

# The poly contact row is placed so that the p strip keeps 0.805 um.
PCON_BOTTOM     = 935
PCON_TOP        = PCON_BOTTOM + rv("licon_size")                      # 1105
PCON_Y          = (PCON_BOTTOM + PCON_TOP) // 2                       # 1020

N_BOTTOM        = ROW_EDGE_CLEARANCE                                  # 235
N_TOP           = PCON_BOTTOM - rv("pcon_ndiff_space")                # 745
P_BOTTOM        = PCON_TOP + rv("pcon_pdiff_space")                   # 1340
P_TOP           = HEIGHT - ROW_EDGE_CLEARANCE                         # 2145

N_FINGER_MAX    = N_TOP - N_BOTTOM                                    # 510
P_FINGER_MAX    = P_TOP - P_BOTTOM                                    # 805
FINGER_MIN      = rv("model_w_min")                                   # 420
NFET_W_MIN      = rv("stdcell_nfet_w_min")                            # 360
W_TOLERANCE     = 0.005

# finger range per strip; fold.gaps() lists the totals that no folding meets
FOLD_RANGE      = {"n": (FINGER_MIN, N_FINGER_MAX), "p": (FINGER_MIN, P_FINGER_MAX)}

# Implants stop short of the channel. nsdm and psdm run 0.19 um past the
# row edges so that every cell, tap included, continues the same band there.
NSDM_TOP        = N_TOP + rv("implant_diff_enc")                      # 870
IMPLANT_EDGE    = PCON_TOP + rv("pcon_psdm_space")                    # 1215
IMPLANT_OVERHANG = rv("implant_width") // 2                           # 190
NWELL_BOTTOM    = 1120
NWELL_TOP       = HEIGHT + rv("nwell_overhang")                       # 2570
# A lone one-site cell still meets nwell.1 (0.46 + 2 x 0.19 = 0.84 um).
NWELL_SIDE      = rv("nwell_overhang")                                # 190

# poly pad around the channel licon, long in y (licon.8a)
PAD_HALF_X      = rv("licon_size") // 2 + rv("poly_licon_enc")        # 135
PAD_BOTTOM      = PCON_BOTTOM - rv("poly_licon_enc_dir")              # 855
PAD_TOP         = PCON_TOP + rv("poly_licon_enc_dir")                 # 1185
NPC_BOTTOM      = PCON_BOTTOM - rv("npc_licon_enc")                   # 835
NPC_TOP         = PCON_TOP + rv("npc_licon_enc")                      # 1205

# ----------------------------------------------------------------------------
# Routing rows (li1 centre lines)
# ----------------------------------------------------------------------------

# n contacts sit low enough that li1 on the 0.85 pin row clears them, and p
# contacts high enough that li1 on the 1.19 pin row clears them.
ROW_N           = 430
ROW_1           = 850
ROW_PAD         = PCON_Y
ROW_2           = 1190
ROW_P           = 1610
ROW_P_SECOND    = 1950
ROW_P2          = 2030

# ----------------------------------------------------------------------------
# Compaction distances between gate centres
# ----------------------------------------------------------------------------

GATE_HALF       = rv("poly_width") // 2                               # 75
CONTACT_HALF    = rv("licon_size") // 2                               # 85
CONTACTED_END   = GATE_HALF + rv("licon_gate_space") + rv("licon_size") + rv("diff_licon_enc")    # 340
PITCH_CONTACTED = 2 * (GATE_HALF + rv("licon_gate_space")) + rv("licon_size")                    # 430
PITCH_SHARED    = rv("poly_width") + rv("poly_space")                                            # 360
PITCH_BREAK     = 2 * CONTACTED_END + rv("diff_space")                                           # 950
# The wider of two fingers on shared diffusion stops poly.4 short of the
# narrower one's gate, and that step must still lie poly.7 past its own gate.
PITCH_STEP      = 2 * GATE_HALF + rv("diff_past_gate") + rv("poly_diff_space")                  # 475
SIDE_TO_GATE    = CONTACTED_END + rv("diff_space") // 2                                          # 475
PAD_PITCH       = 2 * PAD_HALF_X + rv("poly_space")                                              # 480
PAD_TO_STRAP    = rv("li_width") + rv("li_space")                                                # 340
PAD_TO_GATE     = PAD_HALF_X + rv("poly_space") + GATE_HALF                                      # 420
PAD_SIDE_CLEAR  = rv("poly_space") // 2                                                          # 105

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

TAP_DISTANCE_LIMIT = rv("tap_distance")                               # 15000
TAPCELL_DISTANCE   = 14000

# The tap's implants face the logic cells' implants of the other type at
# the cell side, so like implants keep 0.38 um (nsd.2, psd.2) across the
# corner. The p tap is then too short for licon.7 in y and takes it in x,
# which makes the tap cell two sites wide.
TAP_SITES       = 2
TAP_PSDM_TOP    = IMPLANT_EDGE - rv("implant_space")                  # 835
TAP_NSDM_BOTTOM = NSDM_TOP + rv("implant_space")                      # 1250
TAP_NSDM_TOP    = HEIGHT - IMPLANT_OVERHANG                           # 2190
TAP_SIDE        = rv("diff_space") // 2                               # 135
PTAP_BOTTOM     = IMPLANT_OVERHANG + rv("implant_diff_enc")           # 315
PTAP_TOP        = TAP_PSDM_TOP - rv("implant_diff_enc")               # 710
NTAP_BOTTOM     = TAP_NSDM_BOTTOM + rv("implant_diff_enc")            # 1375
NTAP_TOP        = TAP_NSDM_TOP - rv("implant_diff_enc")               # 2065


def snap_up(length: int, step: int = GRID) -> int:
    return -(-length // step) * step


def sites_for(width: int) -> int:
    return -(-width // SITE_WIDTH)


def um(length: int) -> float:
    return round(length / 1000.0, 4)
