# ----------------------------------------------------------------------------
# test_geometry.py  Own checks of licons, least areas and widths
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from skcellsynth.draw import Drawing, GridError, check_licons
from skcellsynth.route import (MIN_AREA, MIN_HOLE, SPACE, Routed, RouteError, check_widths, fill_small_holes,
                               grow_small_pieces)

from patched import ROOT, project_copy

FAULT = ROOT / "tests" / "faults" / "second_licon_off_diffusion.patch"


# ----------------------------------------------------------------------------
# Licons
# ----------------------------------------------------------------------------

def contact_drawing(licon):
    drawing = Drawing(name="licon_probe", width=920)
    drawing.add("diff", (100, 235, 600, 745))
    drawing.add("poly", (700, 855, 870, 1185))
    drawing.add("licon1", licon, "A")
    return drawing


@pytest.mark.parametrize("licon", [(140, 345, 310, 515), (430, 575, 600, 745), (700, 935, 870, 1105)],
                         ids=["diffusion", "diffusion_corner", "poly"])
def test_licon_on_diffusion_or_poly_passes(licon):
    check_licons(contact_drawing(licon))


@pytest.mark.parametrize("licon", [(435, 580, 605, 750), (95, 345, 265, 515), (700, 1020, 870, 1190),
                                   (140, 1865, 310, 2035)],
                         ids=["diffusion_right_top", "diffusion_left", "poly_top", "over_nothing"])
def test_licon_5nm_past_or_off_is_refused(licon):
    with pytest.raises(GridError, match="lies off diffusion, tap and poly") as error:
        check_licons(contact_drawing(licon))
    assert "net A" in str(error.value)


def test_licon_on_tap_passes():
    drawing = Drawing(name="tap_probe", width=920)
    drawing.add("tap", (135, 315, 785, 710))
    drawing.add("licon1", (375, 420, 545, 590), "VGND")
    check_licons(drawing)


def test_drawing_without_base_refuses_its_licon():
    drawing = Drawing(name="bare", width=460)
    drawing.add("licon1", (140, 345, 310, 515), None)
    with pytest.raises(GridError, match="licon at"):
        check_licons(drawing)


def test_planted_second_licon_off_diffusion_is_refused(tmp_path):
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0].lower()
    copy = project_copy(tmp_path, FAULT)
    out = tmp_path / "out"
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    result = subprocess.run([sys.executable, "-m", "skcellsynth", "build",
                             str(ROOT / "tests" / "cases" / "skcell7t_tielo.cdl"), "--core", "--out", str(out)],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "licon of net VPWR at (" in result.stderr
    assert "lies off diffusion, tap and poly" in result.stderr
    assert not (out / "gds" / "skcell7t_tielo.gds").exists()


# ----------------------------------------------------------------------------
# Least area
# ----------------------------------------------------------------------------

def stub(length, others=()):
    """Net A's li1 pin stub, 170 nm tall and length long, with its mcon;
    others are li1 rectangles of net B."""
    routed = Routed(width=2760)
    routed.add("A", "li1", (1000, 1105, 1000 + length, 1275))
    routed.add("A", "mcon", (1000, 1105, 1170, 1275))
    for rect in others:
        routed.add("B", "li1", rect)
    return routed


def li1_area(routed, net):
    from skcellsynth.route import _pieces
    return [polygon.area() for polygon in _pieces(routed.shapes[net], "li1").each()]


def test_stub_at_the_least_area_stays():
    routed = stub(330)
    assert 170 * 330 == MIN_AREA["li1"]
    assert grow_small_pieces(routed) is False
    assert li1_area(routed, "A") == [MIN_AREA["li1"]]


@pytest.mark.parametrize("length", [170, 325])
def test_stub_under_the_least_area_grows(length):
    routed = stub(length)
    assert grow_small_pieces(routed) is True
    assert li1_area(routed, "A")[0] >= MIN_AREA["li1"]
    assert len(li1_area(routed, "A")) == 1


def test_stub_grows_away_from_a_neighbour():
    # net B closes the right side, so the stub grows to the left
    space = SPACE["li1"]
    routed = stub(170, [(1170 + space - 5, 1105, 1500, 1275)])
    grow_small_pieces(routed)
    grown = [rect for layer, rect in routed.shapes["A"] if layer == "li1"][-1]
    assert grown[2] <= 1000 + 0 and grown[0] < 1000


def test_stub_hemmed_in_raises_with_its_box():
    space = SPACE["li1"]
    near = space - 5
    others = [(1170 + near, 900, 1500, 1500), (500, 900, 1000 - near, 1500),
              (900, 1275 + near, 1270, 1600), (900, 700, 1270, 1105 - near)]
    routed = stub(170, others)
    with pytest.raises(RouteError, match="under the least area") as error:
        grow_small_pieces(routed)
    assert error.value.net == "A"
    assert error.value.box == (1000, 1105, 1170, 1275)


def test_met1_via_pad_alone_grows():
    routed = Routed(width=2760)
    routed.add("A", "met1", (855, 735, 1145, 965))
    assert (1145 - 855) * (965 - 735) < MIN_AREA["met1"]
    assert grow_small_pieces(routed) is True
    from skcellsynth.route import _pieces
    assert [polygon.area() for polygon in _pieces(routed.shapes["A"], "met1").each()][0] >= MIN_AREA["met1"]


# ----------------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("layer, width", [("li1", 170), ("met1", 140)])
def test_width_at_the_limit_passes(layer, width):
    routed = Routed(width=2760)
    routed.add("A", layer, (1000, 1000, 1000 + width, 1600))
    check_widths(routed)


@pytest.mark.parametrize("layer, width", [("li1", 165), ("met1", 135)])
def test_width_5nm_under_the_limit_fails(layer, width):
    routed = Routed(width=2760)
    routed.add("A", layer, (1000, 1000, 1000 + width, 1600))
    with pytest.raises(RouteError, match="narrower than") as error:
        check_widths(routed)
    assert error.value.net == "A"


@pytest.mark.parametrize("order", [0, 1])
def test_pieces_meeting_at_a_corner_fail(order):
    routed = Routed(width=2760)
    rects = [(1000, 700, 1290, 930), (1290, 930, 1580, 1160)]
    for rect in rects[::-1] if order else rects:
        routed.add("A", "met1", rect)
    with pytest.raises(RouteError, match="met1 of A is narrower"):
        check_widths(routed)


# ----------------------------------------------------------------------------
# Holes in met1
# ----------------------------------------------------------------------------

def ring(inner_width, inner_height, others=()):
    """Net A's met1 ring, 140 nm wide, round a hole of the given size with
    its lower left corner at (1140, 1140); others are met1 of net B."""
    routed = Routed(width=4600)
    x0, y0, x1, y1 = 1000, 1000, 1140 + inner_width + 140, 1140 + inner_height + 140
    for rect in ((x0, y0, x1, 1140), (x0, y1 - 140, x1, y1), (x0, y0, 1140, y1), (x1 - 140, y0, x1, y1)):
        routed.add("A", "met1", rect)
    for rect in others:
        routed.add("B", "met1", rect)
    return routed


def holes_of(routed, net):
    from skcellsynth.route import _pieces
    return [hole.area() for hole in _pieces(routed.shapes[net], "met1").holes().each()]


def test_hole_at_the_least_area_stays():
    routed = ring(350, 400)
    assert 350 * 400 == MIN_HOLE
    fill_small_holes(routed)
    assert holes_of(routed, "A") == [MIN_HOLE]


@pytest.mark.parametrize("size", [(345, 400), (200, 155)], ids=["5nm_short", "mux2i_cmos"])
def test_hole_under_the_least_area_is_filled(size):
    routed = ring(*size)
    fill_small_holes(routed)
    assert holes_of(routed, "A") == []


def test_hole_fill_beside_another_net_raises():
    # net B's met1 inside the ring's hole would sit within spacing of it
    routed = ring(345, 400, [(1200, 1200, 1340, 1340)])
    with pytest.raises(RouteError, match="met1 hole of A") as error:
        fill_small_holes(routed)
    assert error.value.net == "A"
