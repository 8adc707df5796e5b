# ----------------------------------------------------------------------------
# test_cuts.py  Short frames widened, and contested places cut in placement
# ----------------------------------------------------------------------------

import functools
import random
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from skcellsynth import build, place, room
from skcellsynth import template as tp
from skcellsynth.cdl import read_cdl
from skcellsynth.compact import compact, compact_with_straps
from skcellsynth.fold import fold_netlist
from skcellsynth.model import Column
from skcellsynth.place import Model, PlaceError, cut_forbids, make_placement, place_all, seed_placement, solver_for
from skcellsynth.route import RouteError

from test_place_room import moves

ROOT = Path(__file__).resolve().parent.parent
REGRESS = ROOT / "tests" / "cases" / "regress"


def netlist_and_fingers(name):
    netlist = read_cdl(REGRESS / f"{name}.cdl")
    return netlist, fold_netlist(netlist)


def rebuilt(fingers, written):
    by_label = {finger.label: finger for finger in fingers}
    columns, flips = [], []
    for n_label, p_label, n_flip, p_flip in written:
        n_finger, p_finger = by_label.get(n_label), by_label.get(p_label)
        columns.append(Column((n_finger or p_finger).gate, n_finger, p_finger))
        flips.append((n_flip, p_flip))
    return make_placement(columns, flips)


# nor4 as place_all lists it second: one x of its unwidened frame is short
NOR4_SHORT = [[None, "MP1.0", False, True], [None, "MP2.0", False, True], [None, "MP3.0", False, True],
              ["MN3.0", "MP3.1", True, True], ["MN2.0", "MP2.1", False, True], ["MN1.0", "MP1.1", True, True],
              ["MN0.0", "MP0.0", False, False], [None, "MP0.1", False, False]]


def cut_at(placement, ports, where):
    return build._cut(placement, _Failure(where), ports)


class _Failure(Exception):
    def __init__(self, where):
        super().__init__(f"contested at {where}")
        self.cut_place = where


# ----------------------------------------------------------------------------
# A frame short of nodes
# ----------------------------------------------------------------------------

def test_short_unwidened_and_fitting_within_the_cap_is_kept(monkeypatch):
    netlist, fingers = netlist_and_fingers("nor4")
    ports = netlist.signal_ports()
    drawn = rebuilt(fingers, NOR4_SHORT)
    unwidened = compact_with_straps(netlist.name, drawn, ports)
    assert room.short_places(room.frame_room(unwidened))
    assert room.check_placement(drawn, ports) is None

    routed_frames = []
    real_route = build.route

    def counted(frame):
        routed_frames.append(frame)
        return real_route(frame)

    monkeypatch.setattr(build, "route", counted)
    lower = compact(netlist.name, drawn, ports, straps=set()).width
    frame, _ = build._compact_and_route(netlist, drawn, budget=build.Budget(8),
                                        cap=lower + build.ROOM_CAP * tp.SITE_WIDTH)
    assert frame.width > unwidened.width
    # every frame that reached the router was counted first
    assert routed_frames and all(not room.short_places(room.frame_room(each)) for each in routed_frames)


def test_short_at_its_cap_is_passed_over_with_its_places():
    netlist, fingers = netlist_and_fingers("nor4")
    ports = netlist.signal_ports()
    drawn = rebuilt(fingers, NOR4_SHORT)
    unwidened = compact_with_straps(netlist.name, drawn, ports)
    budget = build.Budget(8)
    with pytest.raises(RouteError, match=r"at 9 sites, the most this placement may take, 1 places are short "
                                         r"of nodes; at the worst, \d+ nets \(.*\) must cross x = [\d.]+ um, "
                                         r"where the nodes serve \d+") as error:
        build._compact_and_route(netlist, drawn, budget=budget, cap=unwidened.width)
    assert error.value.passed_over and budget.used == 0
    assert error.value.cut_place[0] in ("boundary", "left", "right")


@pytest.mark.parametrize("widenings, routes", [(1, False), (2, True)], ids=["past_the_limit", "at_the_limit"])
def test_widenings_for_room_are_counted(monkeypatch, widenings, routes):
    # nor4's one short place clears after its second widening
    netlist, fingers = netlist_and_fingers("nor4")
    ports = netlist.signal_ports()
    drawn = rebuilt(fingers, NOR4_SHORT)
    monkeypatch.setattr(build, "ROOM_WIDENINGS", widenings)
    budget = build.Budget(8)
    if routes:
        build._compact_and_route(netlist, drawn, budget=budget, cap=None)
        return
    with pytest.raises(RouteError, match=r"after 1 widenings, at \d+ sites, 1 places are short of nodes") as error:
        build._compact_and_route(netlist, drawn, budget=budget, cap=None)
    assert error.value.passed_over


# c3 a few moves from its seed: one x is short, and the VPWR contact at
# the end of column 6 can keep one licon there, since its row P leaves it
# a way to the rail
C3_LICON = [["MNY.0", "MPY.0", True, False], ["MNK3.0", None, False, False], ["MNK2.0", "MPK2.0", False, False],
            ["MNK1.0", "MPK1.0", False, False], ["MNC.0", "MPC.0", True, True], [None, "MPA.1", False, True],
            ["MNA.0", "MPA.0", True, True], ["MNB.0", "MPB.0", True, True], [None, "MPB.1", False, True],
            [None, "MPC.1", False, True]]


def test_a_second_licon_dropped_where_it_frees_the_node():
    netlist, fingers = netlist_and_fingers("c3")
    frame = compact_with_straps(netlist.name, rebuilt(fingers, C3_LICON), netlist.signal_ports())
    short = room.short_places(room.frame_room(frame))
    assert len(short) == 1
    keys = room.single_licons(frame, short)
    assert keys == {("p", 6, None)}
    frame.single_licons = {contact.x for contact in frame.contacts if contact.key in keys}
    assert not room.short_places(room.frame_room(frame))


def test_a_second_licon_kept_where_its_row_leaves_no_exit():
    # nor4's VPWR contact 0.1 um from the short place lies between two p
    # contacts of other nets, so one licon would free nothing
    netlist, fingers = netlist_and_fingers("nor4")
    frame = compact_with_straps(netlist.name, rebuilt(fingers, NOR4_SHORT), netlist.signal_ports())
    short = room.short_places(room.frame_room(frame))
    assert any(contact.net == "VPWR" and contact.row == "p" and abs(contact.x - short[0].x) < room.EXIT_CLEAR
               for contact in frame.contacts)
    assert room.single_licons(frame, short) == set()


# ----------------------------------------------------------------------------
# Cuts in the placer's model
# ----------------------------------------------------------------------------

def allowed(fingers, ports, cut, drawn):
    layout = Model(fingers)
    layout.fix(drawn)
    layout.forbid(ports, cut)
    status = solver_for(1, 20.0).Solve(layout.cp)
    assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE)
    return status != cp_model.INFEASIBLE


@pytest.mark.parametrize("kind", ["boundary", "left", "right"])
def test_the_model_forbids_exactly_what_the_cut_names(kind):
    netlist, fingers = netlist_and_fingers("o211ai")
    ports = netlist.signal_ports()
    base = seed_placement(fingers)
    cut = cut_at(base, ports, (kind, 2))
    assert cut_forbids(cut, base, ports) and not allowed(fingers, ports, cut, base)
    drawn = moves(base, random.Random(3), 16)
    truth = [not cut_forbids(cut, each, ports) for each in drawn]
    assert True in truth and False in truth
    assert [allowed(fingers, ports, cut, each) for each in drawn] == truth


def test_every_least_placement_cut_leaves_none(monkeypatch):
    # nand2 is cut at its only boundary, over and over: the placer never
    # answers with a placement of more breaks
    netlist, fingers = netlist_and_fingers("nand2")
    ports = netlist.signal_ports()
    least = place_all(fingers, ports=ports).cost[0]
    cuts = []
    for _ in range(8):
        try:
            found = place_all(fingers, ports=ports, cuts=cuts, breaks=least)
        except PlaceError:
            break
        assert found.cost[0] == least
        cuts.append(cut_at(found.placements[0], ports, ("boundary", 0)))
    else:
        pytest.fail("the cuts never used up nand2's least-break placements")
    assert cuts


# ----------------------------------------------------------------------------
# Cuts in the build
# ----------------------------------------------------------------------------

@pytest.fixture
def strict(monkeypatch):
    """No widening for room, and one placement a search, so that a short
    unwidened frame is cut at once."""
    monkeypatch.setattr(build, "ROOM_CAP", 0)
    monkeypatch.setattr(build, "place_all", functools.partial(place.place_all, tie_limit=1))


def test_first_placement_cut_and_the_second_routes(strict):
    drawing, report = build.synthesise(REGRESS / "o211ai.cdl", core=True)
    chosen = report["placement"]
    assert len(chosen["cuts"]) == 1
    assert report["breaks"] == chosen["least_breaks"] == chosen["least_breaks_any"]


@pytest.mark.parametrize("limit, builds", [(1, False), (2, True)], ids=["past_the_limit", "at_the_limit"])
def test_cut_limit(strict, monkeypatch, limit, builds):
    # schmitt_buf takes two cuts before a placement routes
    monkeypatch.setattr(build, "CUTS", limit)
    if builds:
        _, report = build.synthesise(REGRESS / "schmitt_buf.cdl", core=True)
        assert len(report["placement"]["cuts"]) == 2
        return
    with pytest.raises(RouteError, match=r"after 1 cuts \(columns of .* crossing\)") as error:
        build.synthesise(REGRESS / "schmitt_buf.cdl", core=True)
    assert "must cross" in str(error.value) or "contested" in str(error.value)


def test_core_cell_with_every_least_placement_cut_fails(monkeypatch):
    # every frame fails at its first boundary, so the cuts use up nand2's
    # least-break placements, and the build fails instead of taking more
    def failing(netlist, placed, spread=None, budget=None):
        error = RouteError(f"{netlist.name}: contested at the boundary between columns 0 and 1")
        error.cut_place = ("boundary", 0)
        error.cuts = [(placed.placements[0], error)]
        raise error

    monkeypatch.setattr(build, "_narrowest", failing)
    monkeypatch.setattr(build, "CUTS", 16)
    with pytest.raises(PlaceError, match=r"nand2: no placement of 0 diffusion breaks is left that fits and is "
                                         r"not cut .*; the cuts: columns of"):
        build.synthesise(REGRESS / "nand2.cdl", core=True)
