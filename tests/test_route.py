# ----------------------------------------------------------------------------
# test_route.py  Router spacing model and routed xor2_tg shapes
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb
import pytest

from skcellsynth import template as tp
from skcellsynth.build import _compact_and_route
from skcellsynth.cdl import read_cdl
from skcellsynth.fold import fold_netlist
from skcellsynth.place import place
from skcellsynth import route
from skcellsynth.route import SPACE, Routed, RouteError, apart, check_mcons, fill_notches
from skcellsynth.rules import value as rv

CASES = Path(__file__).parent / "cases"
LAYERS = ("li1", "met1", "mcon")
MCON = rv("mcon_size")


def box(x0, y0, width, height):
    return (x0, y0, x0 + width, y0 + height)


def clearance(a, b):
    """Larger of the x and y gaps, negative for overlapping rectangles."""
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


def region(rects):
    shapes = kdb.Region()
    for rect in rects:
        shapes.insert(kdb.Box(*rect))
    return shapes.merged()


def inside(rect, rects):
    return (region([rect]) - region(rects)).is_empty()


# ----------------------------------------------------------------------------
# Spacing model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("layer", LAYERS)
@pytest.mark.parametrize("axis", ["x", "y"])
def test_apart_at_the_limit(layer, axis):
    space = SPACE[layer]
    a = box(0, 0, 170, 170)
    for gap, expected in ((space, True), (space - 5, False)):
        b = box(170 + gap, 0, 170, 170) if axis == "x" else box(0, 170 + gap, 170, 170)
        assert apart(a, b, space) is expected
        assert apart(b, a, space) is expected


@pytest.mark.parametrize("layer", LAYERS)
def test_apart_corner_takes_the_larger_gap(layer):
    space = SPACE[layer]
    a = box(0, 0, 170, 170)

    # 5 nm short on both axes: the Euclidean gap clears the rule, the model does not
    gap = space - 5
    b = box(170 + gap, 170 + gap, 170, 170)
    assert (2 * gap * gap) ** 0.5 >= space
    assert not apart(a, b, space)
    assert not apart(b, a, space)

    # full spacing on one axis is enough, whatever the other axis
    for dx, dy in ((space, 5), (5, space), (space, -100), (-100, space)):
        b = box(170 + dx, 170 + dy, 170, 170)
        assert apart(a, b, space)
        assert apart(b, a, space)


@pytest.mark.parametrize("layer", LAYERS)
def test_overlapping_rectangles_never_apart(layer):
    a = box(0, 0, 400, 170)
    for b in (box(100, 50, 170, 170), box(-100, -100, 800, 500), a, box(395, 165, 170, 170)):
        assert not apart(a, b, SPACE[layer])
        assert not apart(b, a, SPACE[layer])
        assert not apart(a, b, 0)


# ----------------------------------------------------------------------------
# Notch fill and mcon check
# ----------------------------------------------------------------------------

def notched(other_bottom):
    """Net a has two li1 rectangles 100 nm apart; net b sits above the gap."""
    routed = Routed(width=1000)
    routed.add("a", "li1", (0, 0, 200, 170))
    routed.add("a", "li1", (300, 0, 500, 170))
    routed.add("b", "li1", (200, other_bottom, 300, other_bottom + 170))
    return routed


def test_fill_notches_refuses_a_fill_near_another_net():
    routed = notched(170 + SPACE["li1"] - 5)
    with pytest.raises(RouteError) as error:
        fill_notches(routed)
    assert error.value.net == "a"
    assert error.value.box == (200, 0, 300, 170)


def test_fill_notches_fills_clear_of_another_net():
    routed = notched(170 + SPACE["li1"])
    fill_notches(routed)
    li1 = [rect for layer, rect in routed.shapes["a"] if layer == "li1"]
    assert (200, 0, 300, 170) in li1
    assert region(li1).count() == 1
    assert len(routed.shapes["b"]) == 1


@pytest.mark.parametrize("nets", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_check_mcons_at_the_limit(nets, axis):
    for gap, fails in ((185, True), (190, False)):
        routed = Routed(width=1000)
        routed.add(nets[0], "mcon", box(0, 0, MCON, MCON))
        offset = MCON + gap
        routed.add(nets[1], "mcon", box(offset, 0, MCON, MCON) if axis == "x" else box(0, offset, MCON, MCON))
        if fails:
            with pytest.raises(RouteError):
                check_mcons(routed)
        else:
            check_mcons(routed)


# ----------------------------------------------------------------------------
# Routed xor2_tg
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def xor2():
    netlist = read_cdl(CASES / "skcell7t_xor2_tg.cdl")
    placement = place(fold_netlist(netlist))
    frame, routed = _compact_and_route(netlist, placement)
    return netlist, frame, routed


def shapes_on(routed, layer):
    return [(net, rect) for net, shapes in routed.shapes.items() for shape_layer, rect in shapes if shape_layer == layer]


@pytest.mark.parametrize("layer", LAYERS)
def test_different_nets_keep_spacing(xor2, layer):
    _, _, routed = xor2
    shapes = shapes_on(routed, layer)
    assert shapes
    space = SPACE[layer]
    for net, a in shapes:
        for other, b in shapes:
            if net != other:
                assert clearance(a, b) >= space, (layer, net, a, other, b)
                assert clearance(b, a) >= space, (layer, other, b, net, a)


def test_mcons_enclosed(xor2):
    _, _, routed = xor2
    mcons = 0
    for net, shapes in routed.shapes.items():
        li1 = [rect for layer, rect in shapes if layer == "li1"]
        met1 = [rect for layer, rect in shapes if layer == "met1"]
        for layer, rect in shapes:
            if layer != "mcon":
                continue
            mcons += 1
            assert inside(rect, li1), (net, rect)
            assert inside(rect, met1), (net, rect)

            # met1.4 on all sides and met1.5 in one direction
            x0, y0, x1, y1 = rect
            near, far = rv("met1_mcon_enc"), rv("met1_mcon_enc_dir")
            assert (inside((x0 - far, y0 - near, x1 + far, y1 + near), met1)
                    or inside((x0 - near, y0 - far, x1 + near, y1 + far), met1)), (net, rect)
    assert mcons


def test_pins_on_grid_and_kept_clear(xor2):
    netlist, frame, routed = xor2
    assert set(routed.pins) == set(netlist.signal_ports())
    pin_xs = {tp.PIN_X0 + tp.SITE_WIDTH * i for i in range(frame.width // tp.SITE_WIDTH)}
    half_x = MCON // 2 + rv("met1_mcon_enc_dir")
    half_y = MCON // 2 + rv("met1_mcon_enc")
    every_met1 = shapes_on(routed, "met1")
    for port, (x, y) in routed.pins.items():
        assert x in pin_xs, port
        assert y in (tp.ROW_1, tp.ROW_2) and y in (850, 1190), port
        li1 = [rect for layer, rect in routed.shapes[port] if layer == "li1"]
        half_li = rv("li_width") // 2
        assert inside((x - half_li, y - half_li, x + half_li, y + half_li), li1), port

        # keepout around the via pad that the block's router would use
        via_pad = (x - half_x, y - half_y, x + half_x, y + half_y)
        for net, rect in every_met1:
            assert clearance(via_pad, rect) >= SPACE["met1"], (port, net, rect)


def test_met1_area_matches_hand_calculation():
    # two overlapping met1 bars of one net: 1000 x 140 and 140 x 1000 nm,
    # crossing in a 140 x 140 square, so 2 x 140000 - 19600 = 260400 nm2
    routed = route.Routed(width=2000)
    routed.add("X", "met1", (0, 0, 1000, 140))
    routed.add("X", "met1", (0, 0, 140, 1000))
    routed.add("VGND", "met1", (0, -240, 2000, 240))
    assert route.met1_areas(routed) == {"X": 260400}


def test_met1_area_empty_for_li1_only_net():
    routed = route.Routed(width=2000)
    routed.add("X", "li1", (0, 0, 1000, 170))
    assert route.met1_areas(routed) == {}


# ----------------------------------------------------------------------------
# Notch fill next to a corner
# ----------------------------------------------------------------------------

# The Euclidean check cuts the far edge of these notches at 0.748 and
# 0.677 um, past the contact's and the via pad's corner.
CORNER_NOTCHES = {
    "li1_contact": ("li1", [(820, 265, 990, 595), (820, 345, 1235, 515), (1065, 345, 1235, 935)],
                    (990, 515, 1065, 595)),
    "met1_via_pad": ("met1", [(1810, 395, 2100, 625), (1885, 440, 2370, 580), (2230, 440, 2370, 1260)],
                     (2100, 580, 2230, 625)),
}


def filled(layer, rects):
    routed = Routed(width=3000)
    for rect in rects:
        routed.add("Y", layer, rect)
    fill_notches(routed)
    return routed, [rect for _, rect in routed.shapes["Y"][len(rects):]]


def on_grid(rect):
    return all(value % tp.GRID == 0 for value in rect)


@pytest.mark.parametrize("case", sorted(CORNER_NOTCHES))
def test_fill_notches_next_to_a_corner_on_grid(case):
    layer, rects, expected = CORNER_NOTCHES[case]
    space = SPACE[layer]
    assert not region(rects).space_check(space).is_empty()

    routed, fills = filled(layer, rects)
    assert fills == [expected]
    assert all(on_grid(rect) for rect in fills)
    merged = region([rect for _, rect in routed.shapes["Y"]])
    assert merged.count() == 1
    assert merged.space_check(space).is_empty()


def test_fill_notches_bridges_facing_corners_on_grid():
    # corners 50 nm apart in x and y, so only the Euclidean check sees them
    rects = [(0, 0, 100, 1000), (150, 1050, 250, 2000)]
    routed, fills = filled("li1", rects)
    assert fills
    assert all(on_grid(rect) for rect in fills)
    merged = region([rect for _, rect in routed.shapes["Y"]])
    assert merged.count() == 1
    assert merged.space_check(SPACE["li1"]).is_empty()
