# ----------------------------------------------------------------------------
# test_fold.py  Finger counts and widths around every folding gap
# ----------------------------------------------------------------------------

import pytest

from skcellsynth import template
from skcellsynth.fold import FoldError, finger_count, finger_widths, fold, fold_netlist, gaps
from skcellsynth.model import Device, Netlist

# strip heights and the smallest model bin, nm
STRIP_MAX   = {"n": 510, "p": 805}
FINGER_MIN  = 420
DEVICE_MIN  = {"n": 360, "p": 420}
GRID        = 5
TOLERANCE   = 0.005

# open intervals of totals with no legal folding, nm
GAPS = {
    "n": [(510, 840), (1020, 1260), (1530, 1680), (2040, 2100)],
    "p": [(805, 840)],
}

# (kind, lower edge, upper edge, fingers at the lower edge, fingers at the upper edge)
EDGES = [
    ("n", 510,  840,  [510],           [420] * 2),
    ("n", 1020, 1260, [510] * 2,       [420] * 3),
    ("n", 1530, 1680, [510] * 3,       [420] * 4),
    ("n", 2040, 2100, [510] * 4,       [420] * 5),
    ("p", 805,  840,  [805],           [420] * 2),
]

# typed folds, including both tie-breaks of the remainder
FOLDS = [
    ("n", 360,  [360]),
    ("n", 415,  [415]),
    ("n", 420,  [420]),
    ("n", 1680, [420] * 4),
    ("n", 1690, [420, 420, 420, 430]),           # 4 x 425 would leave 415
    ("n", 2545, [510] * 5),                      # 0.2 % above
    ("n", 2555, [425] * 6),
    ("n", 3980, [500] * 7 + [480]),              # 7 x 495 would leave 515
    ("n", 6000, [500] * 12),
    ("p", 420,  [420]),
    ("p", 805,  [805]),
    ("p", 1610, [805] * 2),
    ("p", 1615, [540] * 3),
    ("p", 2415, [805] * 3),
    ("p", 3220, [805] * 4),
    ("p", 6000, [750] * 8),
]


def least_count(kind, w):
    """Fewest strips that hold w."""
    count = 1
    while count * STRIP_MAX[kind] < w:
        count += 1
    return count


def check_fingers(kind, w, fingers):
    assert len(fingers) == least_count(kind, w)
    assert abs(sum(fingers) - w) <= TOLERANCE * w
    for width in fingers:
        assert width % GRID == 0
    if len(fingers) == 1:
        assert fingers == [w]
    else:
        for width in fingers:
            assert FINGER_MIN <= width <= STRIP_MAX[kind]


# ----------------------------------------------------------------------------
# Gaps
# ----------------------------------------------------------------------------

def test_template_numbers():
    assert (template.N_FINGER_MAX, template.P_FINGER_MAX, template.FINGER_MIN) == (510, 805, 420)
    assert template.NFET_W_MIN == 360


@pytest.mark.parametrize("kind", ["n", "p"])
def test_gaps(kind):
    assert gaps(kind) == GAPS[kind]


@pytest.mark.parametrize("kind,lo,hi,below,above", EDGES)
def test_edges_just_inside(kind, lo, hi, below, above):
    assert finger_widths(kind, lo) == below
    assert finger_widths(kind, hi) == above
    assert (finger_count(kind, lo), finger_count(kind, hi)) == (len(below), len(above))


@pytest.mark.parametrize("kind,lo,hi", [edge[:3] for edge in EDGES])
def test_edges_just_outside(kind, lo, hi):
    strip = {"n": "0.42 to 0.51 um", "p": "0.42 to 0.805 um"}[kind]
    for width in (lo + GRID, hi - GRID):
        with pytest.raises(FoldError) as info:
            finger_widths(kind, width)
        assert "folding gap" in info.value.reason
        assert strip in info.value.reason


@pytest.mark.parametrize("kind", ["n", "p"])
def test_every_total_on_the_grid(kind):
    inside_gap = 0
    for w in range(DEVICE_MIN[kind], 6000 + 1, GRID):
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

@pytest.mark.parametrize("kind,w,expected", FOLDS)
def test_typed_folds(kind, w, expected):
    assert finger_widths(kind, w) == expected
    assert finger_count(kind, w) == len(expected)


@pytest.mark.parametrize("kind,w,floor", [("n", 355, "0.36 um for an nfet"),
                                          ("p", 360, "0.42 um for a pfet"),
                                          ("p", 415, "0.42 um for a pfet")])
def test_below_device_floor_fails(kind, w, floor):
    # a caller that skips the reader meets the same floor
    with pytest.raises(FoldError) as info:
        finger_widths(kind, w)
    assert f"below the least width of {floor}" in info.value.reason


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


@pytest.mark.parametrize("kind,w", [("n", 600), ("p", 415)])
def test_fold_netlist_refuses(kind, w):
    netlist = Netlist(name="inv", ports=["A", "Y"], devices=[device("M0", kind, w)])
    with pytest.raises(FoldError):
        fold_netlist(netlist)
