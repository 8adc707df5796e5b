# ----------------------------------------------------------------------------
# test_fold.py  Finger counts and widths around every folding gap
# ----------------------------------------------------------------------------

import pytest

from skcellsynth import template
from skcellsynth.fold import FoldError, finger_count, finger_widths, fold, fold_netlist, gaps
from skcellsynth.model import Device, Netlist

STRIP_MAX = {"n": template.N_FINGER_MAX, "p": template.P_FINGER_MAX}

# open intervals of totals with no legal folding, nm
GAPS = {
    "n": [(510, 840), (1020, 1260), (1530, 1680), (2040, 2100)],
    "p": [(805, 840)],
}

EDGES = [(kind, lo, hi) for kind, intervals in GAPS.items() for lo, hi in intervals]


def check_fingers(kind, w, fingers):
    assert len(fingers) == finger_count(kind, w)
    assert abs(sum(fingers) - w) <= template.W_TOLERANCE * w
    for width in fingers:
        assert width % template.GRID == 0
    if len(fingers) == 1:
        assert fingers == [w]
    else:
        for width in fingers:
            assert template.FINGER_MIN <= width <= STRIP_MAX[kind]


# ----------------------------------------------------------------------------
# Gaps
# ----------------------------------------------------------------------------

def test_template_numbers():
    assert (template.N_FINGER_MAX, template.P_FINGER_MAX, template.FINGER_MIN) == (510, 805, 420)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_gaps_from_template(kind):
    assert gaps(kind) == GAPS[kind]


@pytest.mark.parametrize("kind,lo,hi", EDGES)
def test_edges_just_inside(kind, lo, hi):
    below = finger_widths(kind, lo)
    above = finger_widths(kind, hi)
    check_fingers(kind, lo, below)
    check_fingers(kind, hi, above)

    # the lower edge fills whole strips, the upper edge uses least fingers
    count = lo // STRIP_MAX[kind]
    assert finger_count(kind, lo) == count
    assert below == [STRIP_MAX[kind]] * count
    assert finger_count(kind, hi) == count + 1
    assert above == [template.FINGER_MIN] * (count + 1)


@pytest.mark.parametrize("kind,lo,hi", EDGES)
def test_edges_just_outside(kind, lo, hi):
    for width in (lo + template.GRID, hi - template.GRID):
        with pytest.raises(FoldError) as info:
            finger_widths(kind, width)
        assert "folding gap" in info.value.reason
        assert f"{template.um(template.FINGER_MIN):g} to {template.um(STRIP_MAX[kind]):g} um" \
            in info.value.reason


@pytest.mark.parametrize("kind", ["n", "p"])
def test_every_total_on_the_grid(kind):
    inside_gap = 0
    for w in range(template.NFET_W_MIN, 6000 + 1, template.GRID):
        if any(lo < w < hi for lo, hi in GAPS[kind]):
            inside_gap += 1
            with pytest.raises(FoldError):
                finger_widths(kind, w)
        else:
            check_fingers(kind, w, finger_widths(kind, w))
    assert inside_gap > 0


# ----------------------------------------------------------------------------
# Finger widths
# ----------------------------------------------------------------------------

def test_inv_x4_nfet():
    assert finger_count("n", 4 * 420) == 4
    assert finger_widths("n", 4 * 420) == [420] * 4


@pytest.mark.parametrize("kind,w", [("n", 360), ("n", 415), ("p", 360), ("p", 415)])
def test_narrow_device_is_one_finger(kind, w):
    assert finger_widths(kind, w) == [w]


def test_equal_fingers_within_tolerance():
    # 5 x 0.51 um is 0.2 % above 2.545 um
    assert finger_widths("n", 2545) == [510] * 5


def test_remainder_on_lower_grid_value():
    # 4 x 0.425 um would leave 0.415 um, below the least finger
    assert finger_widths("n", 1690) == [420, 420, 420, 430]


def test_remainder_on_upper_grid_value():
    # 7 x 0.495 um would leave 0.515 um, above the strip
    assert finger_widths("n", 3980) == [500] * 7 + [480]


@pytest.mark.parametrize("kind,w", [("x", 840), ("n", 0), ("n", -510), ("n", 512),
                                    ("p", 841), ("n", 840.0), ("n", None)])
def test_garbled_input_fails(kind, w):
    with pytest.raises(FoldError):
        finger_widths(kind, w)


def test_count_formula():
    assert [finger_count("n", w) for w in (360, 510, 840, 1020, 1260, 2550, 2555)] == \
        [1, 1, 2, 2, 3, 5, 6]
    assert [finger_count("p", w) for w in (805, 840, 1610, 1615)] == [1, 2, 2, 3]


# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------

def device(name, kind, w, drain="Y", gate="A", source="VGND"):
    body = "VNB" if kind == "n" else "VPB"
    return Device(name=name, kind=kind, drain=drain, gate=gate, source=source, body=body,
                  w=w, l=150)


def test_two_fingers_share_a_net():
    first, second = fold(device("MN0", "n", 840))
    assert (first.index, first.left, first.right) == (0, "VGND", "Y")
    assert (second.index, second.left, second.right) == (1, "Y", "VGND")
    assert first.right == second.left
    for finger in (first, second):
        assert (finger.device, finger.kind, finger.gate, finger.w) == ("MN0", "n", "A", 420)


def test_four_fingers_alternate():
    fingers = fold(device("MP0", "p", 3220, source="VPWR"))
    assert [finger.w for finger in fingers] == [805] * 4
    assert [(finger.left, finger.right) for finger in fingers] == [
        ("VPWR", "Y"), ("Y", "VPWR"), ("VPWR", "Y"), ("Y", "VPWR")]
    for left, right in zip(fingers, fingers[1:]):
        assert left.right == right.left


def test_fold_netlist_keeps_device_order():
    netlist = Netlist(name="inv", ports=["A", "Y"], devices=[
        device("MP0", "p", 1610, source="VPWR"), device("MN0", "n", 510)])
    labels = [finger.label for finger in fold_netlist(netlist)]
    assert labels == ["MP0.0", "MP0.1", "MN0.0"]


def test_fold_netlist_refuses_gap():
    netlist = Netlist(name="inv", ports=["A", "Y"], devices=[device("MN0", "n", 600)])
    with pytest.raises(FoldError):
        fold_netlist(netlist)
