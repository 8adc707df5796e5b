# ----------------------------------------------------------------------------
# test_route.py  Router spacing model and routed xor2_tg shapes
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import klayout.db as kdb
import numpy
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
ROOT_FLOW = Path(__file__).resolve().parent.parent / "flow"
LAYERS = ("li1", "met1", "mcon")
MCON = rv("mcon_size")


def box(x0, y0, width, height):
    return (x0, y0, x0 + width, y0 + height)


def clearance(a, b):
    """Distance between two rectangles as the decks measure it, Euclidean
    across a corner; negative for overlapping rectangles."""
    dx = max(b[0] - a[2], a[0] - b[2])
    dy = max(b[1] - a[3], a[1] - b[3])
    if dx > 0 and dy > 0:
        return (dx * dx + dy * dy) ** 0.5
    return max(dx, dy)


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
@pytest.mark.parametrize("swap", [False, True])
def test_apart_across_a_corner_is_euclidean(layer, swap):
    space = SPACE[layer]
    a = box(0, 0, 170, 170)

    # 5 nm short on both axes still clears the rule across the corner
    gap = space - 5
    b = box(170 + gap, 170 + gap, 170, 170)
    assert apart(*((b, a) if swap else (a, b)), space)

    # the least x gap for a y gap of 110, on either side of the limit
    for dy, dx in ((110, 85), (110, 90)):
        b = box(170 + dx, 170 + dy, 170, 170)
        expected = dx * dx + dy * dy >= space * space
        assert apart(*((b, a) if swap else (a, b)), space) is expected

    # full spacing on one axis is enough, whatever the other axis
    for dx, dy in ((space, 5), (5, space), (space, -100), (-100, space)):
        b = box(170 + dx, 170 + dy, 170, 170)
        assert apart(*((b, a) if swap else (a, b)), space)


def test_apart_across_a_corner_at_the_met1_limit():
    # 0.085 um and 0.11 um make 0.139 um, 0.09 um and 0.11 um make 0.142 um
    a = box(0, 0, 290, 230)
    assert not apart(a, box(290 + 85, 230 + 110, 290, 230), SPACE["met1"])
    assert apart(a, box(290 + 90, 230 + 110, 290, 230), SPACE["met1"])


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
        assert y in (510, 850, 1190, 1530, 1870), port
        li1 = [rect for layer, rect in routed.shapes[port] if layer == "li1"]
        half_li = rv("li_width") // 2
        assert inside((x - half_li, y - half_li, x + half_li, y + half_li), li1), port

        # the via pad that the block's router would use keeps clear of
        # every other net's met1
        via_pad = (x - half_x, y - half_y, x + half_x, y + half_y)
        for net, rect in every_met1:
            if net != port:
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


# ----------------------------------------------------------------------------
# Routing model of the block's met1 tracks
# ----------------------------------------------------------------------------

def lone_pad_frame(pad_x, width=6 * tp.SITE_WIDTH):
    """A frame with one poly contact pad of net G and nothing else."""
    from skcellsynth.compact import Frame, Pad
    from skcellsynth.model import Placement
    return Frame(name="lone_pad", width=width, gates=[pad_x], placement=Placement([], []),
                 pads=[Pad(x=pad_x, net="G", columns=[0])], ports=["A"])


def owners(frame):
    grid = route.Grid(frame)
    fixed = route.fixed_shapes(grid)
    nets = sorted({net for net, _, _ in fixed} | {"A"})
    return grid, nets, route.owners_of(grid, fixed, nets)


@pytest.mark.parametrize("offset, closed", [(335, True), (340, False), (-335, True), (-340, False)])
def test_pin_crossing_beside_a_pad(offset, closed):
    # the pin crossing at x = 1.61 um on the 0.85 um row, with net G's pad
    # 0.335 or 0.34 um to one side: li1 of the two keeps 0.165 or 0.17 um
    pin_x = tp.PIN_X0 + 3 * tp.SITE_WIDTH
    grid, nets, owned = owners(lone_pad_frame(pin_x - offset))
    node = grid.nodes["li1", pin_x, "R1"]
    assert node in grid.pin_keepout
    element = grid.node_element[node]
    assert bool(owned[element, nets.index("G")]) is closed
    assert not owned[element, nets.index("A")]


@pytest.mark.parametrize("dx, clash", [(375, True), (380, False), (-375, True), (-380, False)])
def test_via_pads_on_neighbouring_tracks(dx, clash):
    lower = route.Grid.via_pad(1000, 850)
    upper = route.Grid.via_pad(1000 + dx, 1190)
    assert apart(lower, upper, SPACE["met1"]) is not clash
    assert apart(upper, lower, SPACE["met1"]) is not clash
    boxes = numpy.array([upper])
    assert bool(route.too_close(boxes, lower, SPACE["met1"])[0]) is clash


def test_pad_via_takes_both_tracks():
    pad_x = 1380
    grid = route.Grid(lone_pad_frame(pad_x))
    via = grid.node_element[grid.nodes["met1", pad_x, route.PAD_VIA]]
    assert grid.elements[via] == ("met1", (pad_x - 145, 905, pad_x + 145, 1135))
    near = set(grid.conflicts[via].tolist())
    checked = 0
    for track in ("T2", "T3"):
        for x in grid.xs:
            element = grid.node_element[grid.nodes["met1", x, track]]
            _, (x0, _, x1, _) = grid.elements[element]
            gap = max(x0 - (pad_x + 145), (pad_x - 145) - x1)
            assert (element in near) is (gap < SPACE["met1"]), (track, x)
            checked += 1
    assert checked

    # a wire of another net may end 0.285 um from the via's centre, not 0.28
    for track_y in (850, 1190):
        for end, clash in ((pad_x + 280, True), (pad_x + 285, False)):
            wire = (end, track_y - 70, end + 1000, track_y + 70)
            assert apart(grid.elements[via][1], wire, SPACE["met1"]) is not clash


def test_pad_via_joins_both_tracks_of_its_own_net():
    pad_x = 1380
    grid = route.Grid(lone_pad_frame(pad_x))
    via = grid.nodes["met1", pad_x, route.PAD_VIA]
    reached = {grid.node_keys[other] for other, _ in grid.edges[via]}
    assert reached == {("li1", pad_x, "PAD"), ("met1", pad_x, "T2"), ("met1", pad_x, "T3")}


def test_met1_tracks_are_the_blocks():
    assert tuple(route.M1_Y[track] for track in route.M1_ROWS) == (510, 850, 1190, 1530, 1870)
    tracks = (ROOT_FLOW / "tracks.info").read_text()
    assert "met1 Y 0.17 0.34" in tracks


# ----------------------------------------------------------------------------
# Path traces and rows out of order
# ----------------------------------------------------------------------------

class FakeGrid:
    def __init__(self):
        self.frame = type("F", (), {"name": "fake"})()
        self.node_keys = [("li1", 0, "N"), ("li1", 0, "R1"), ("li1", 0, "R2")]
        self.edge_elements = [(1,), (2,), (0,)]


def test_trace_meeting_a_node_twice_names_the_net():
    previous = {2: (1, 1), 1: (0, 0), 0: (2, 2)}
    with pytest.raises(RouteError, match="net Q ") as error:
        route._trace(2, previous, FakeGrid(), "Q")
    assert error.value.net == "Q"


def test_trace_of_a_plain_path():
    previous = {2: (1, 1), 1: (0, 0)}
    nodes, steps = route._trace(2, previous, FakeGrid(), "Q")
    assert nodes == [0, 1, 2]
    assert steps == [2, 1]


def test_search_ends_on_negative_steps():
    # every node is expanded once, so even a grid with negative step costs
    # ends; the trace of a cycle then stops with the net named
    grid = FakeGrid()
    grid.edges = [[(1, 0)], [(2, 1), (0, 2)], [(1, 1), (0, 2)]]
    costs = [1.0, -5.0, -5.0]
    with pytest.raises(RouteError, match="net Q costs less than nothing") as error:
        route.search(grid, costs, {0}, {2: 0.0}, "Q")
    assert error.value.net == "Q"


def test_search_refuses_parallel_edges():
    # a step is traced back to its edge by its two nodes, so two edges
    # between one pair of nodes would be confused
    grid = FakeGrid()
    grid.edges = [[(1, 0), (1, 1)], [(0, 0), (0, 1), (2, 2)], [(1, 2)]]
    with pytest.raises(RouteError, match="two edges join nodes 0 and 1"):
        route.search(grid, [5.0, 1.0, 1.0], {0}, {2: 0.0}, "Q")


ROW_FAULT = Path(__file__).parent / "faults" / "template_row_2_low.patch"


def test_row_fault_patch_says_it_is_deliberate():
    assert "deliberate test bug" in ROW_FAULT.read_text().splitlines()[0].lower()


def test_rows_out_of_order_end(tmp_path):
    """A copy with the 1.19 um li1 row moved to 0.595 um once grew without
    end in a path trace. Its build must now end, with a layout or a named
    error, within a fixed memory and time."""
    import os
    import resource
    import subprocess
    import sys

    from patched import source_copy

    def limit():
        resource.setrlimit(resource.RLIMIT_AS, (3 << 30, 3 << 30))

    environment = dict(os.environ, PYTHONPATH=str(source_copy(tmp_path, ROW_FAULT)))
    result = subprocess.run([sys.executable, "-m", "skcellsynth", "build", str(CASES / "skcell7t_xor2_tg.cdl"),
                             "--out", str(tmp_path / "out")], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=300, preexec_fn=limit)
    assert result.returncode in (0, 1), result.stderr[-2000:]
    if result.returncode:
        assert re.search(r"skcellsynth: error: .*net \S+", result.stderr), result.stderr[-2000:]
