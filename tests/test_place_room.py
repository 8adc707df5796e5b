# ----------------------------------------------------------------------------
# test_place_room.py  The template's room held in the placer's model
# ----------------------------------------------------------------------------

import json
import random
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from skcellsynth.cdl import read_cdl
from skcellsynth.room import check_placement, placement_room
from skcellsynth.fold import fold_netlist
from skcellsynth.model import Column
from skcellsynth.place import Model, PlaceError, flip_choices, make_placement, place_all, solver_for

from test_room import boundary_crowd, chain, column, gate_crowd, placement

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REGRESS = CASES / "regress"
PLACEMENTS = json.loads((CASES / "room" / "placements.json").read_text())


def netlist_and_fingers(name):
    netlist = read_cdl(REGRESS / f"{name}.cdl")
    return netlist, fold_netlist(netlist)


def rebuilt(fingers, written):
    """A placement from placements.json: n label, p label, n flip, p flip
    for each column."""
    by_label = {finger.label: finger for finger in fingers}
    columns, flips = [], []
    for n_label, p_label, n_flip, p_flip in written:
        n_finger = by_label[n_label] if n_label else None
        p_finger = by_label[p_label] if p_label else None
        columns.append(Column((n_finger or p_finger).gate, n_finger, p_finger))
        flips.append((n_flip, p_flip))
    return make_placement(columns, flips)


def fingers_of(drawn):
    return [finger for entry in drawn.columns for finger in (entry.n, entry.p) if finger is not None]


def verdict(fingers, ports, drawn):
    """True when the room model takes exactly this placement."""
    layout = Model(fingers)
    layout.fix(drawn)
    layout.fit_room(ports)
    solver = solver_for(1, 20.0)
    status = solver.Solve(layout.cp)
    assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE), solver.StatusName(status)
    return status != cp_model.INFEASIBLE


def worst(drawn, ports):
    return max(len(place.nets) - place.room for place in placement_room(drawn, ports))


def lone_gate_crowd():
    """Six gate nets cross column 6, a run of its own whose end contacts
    (VGND and a, b and VPWR) close N, P and P2 beside its gate."""
    gates = [f"G{i}" for i in range(6)]
    lone = column("X", ("VGND", "a"), ("b", "VPWR"), 50)
    return placement(chain(gates, 0) + [lone] + chain(gates, 100))


# ----------------------------------------------------------------------------
# The model's verdict against check_placement, both ways
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["fa_tg_tie_1", "fa_tg_tie_2"])
def test_fa_tg_ties_refused(name):
    netlist, fingers = netlist_and_fingers("fa_tg")
    ports = netlist.signal_ports()
    drawn = rebuilt(fingers, PLACEMENTS[name])
    place = check_placement(drawn, ports)
    assert (place.kind, len(place.nets), place.room) == ("left", 7, 6)
    assert not verdict(fingers, ports, drawn)


def test_a_placement_of_the_same_breaks_that_fits_accepted():
    netlist, fingers = netlist_and_fingers("rnd_latch_fold")
    ports = netlist.signal_ports()
    drawn = rebuilt(fingers, PLACEMENTS["rnd_latch_fold_fit"])
    assert check_placement(drawn, ports) is None
    assert drawn.breaks == rebuilt(fingers, PLACEMENTS["rnd_latch_fold_over"]).breaks
    assert verdict(fingers, ports, drawn)


def test_dff_tg_at_its_room_accepted():
    netlist, fingers = netlist_and_fingers("dff_tg")
    ports = netlist.signal_ports()
    drawn = rebuilt(fingers, PLACEMENTS["dff_tg_at_room"])
    assert any(len(place.nets) == place.room == 7 for place in placement_room(drawn, ports))
    assert check_placement(drawn, ports) is None
    assert verdict(fingers, ports, drawn)


@pytest.mark.parametrize("crowd, fits", [
    (boundary_crowd(7), False),         # 7 nets for 6 right of the gate before the VGND and VPWR contacts
    (gate_crowd(8), True),              # 8 for 8 beside a gate inside a run, exactly at the room
    (gate_crowd(9), False),             # 9 for 8 there
    (lone_gate_crowd(), False),         # 6 for 5 beside a run of one column
], ids=["boundary_over", "gate_at_room", "gate_over", "lone_gate_over"])
def test_crowd_cases(crowd, fits):
    assert (check_placement(crowd, []) is None) == fits
    assert verdict(fingers_of(crowd), [], crowd) == fits


def test_group_gate_keeps_its_channel_rows_in_the_model():
    gates = [f"G{i}" for i in range(3)]
    drawn = placement(chain(gates + ["X", "X"] + gates))
    assert check_placement(drawn, []) is None
    assert verdict(fingers_of(drawn), [], drawn)


def excesses(fingers, ports, drawn):
    """The model's excess at every place, the placement fixed."""
    layout = Model(fingers)
    layout.fix(drawn)
    layout.hold_room(ports)
    solver = solver_for(1, 20.0)
    assert solver.Solve(layout.cp) in (cp_model.OPTIMAL, cp_model.FEASIBLE)
    return {place: excess if isinstance(excess, int) else solver.Value(excess)
            for place, excess in layout.excess.items()}


@pytest.mark.parametrize("case", ["boundary_crowd", "gate_crowd", "dff_tg_at_room", "rnd_latch_fold_over"])
def test_model_excess_is_the_count_at_every_place(case):
    if case == "boundary_crowd":
        drawn, ports = boundary_crowd(8), []
        fingers = fingers_of(drawn)
    elif case == "gate_crowd":
        drawn, ports = gate_crowd(9), []
        fingers = fingers_of(drawn)
    else:
        netlist, fingers = netlist_and_fingers("dff_tg" if case.startswith("dff") else "rnd_latch_fold")
        ports = netlist.signal_ports()
        drawn = rebuilt(fingers, PLACEMENTS[case])
    counted = {place.x: len(place.nets) - place.room for place in placement_room(drawn, ports)}
    assert excesses(fingers, ports, drawn) == counted


def moves(base, rng, count):
    found = []
    for _ in range(count):
        columns, flips = list(base.columns), list(base.flips)
        first = rng.randrange(len(columns))
        second = min(len(columns) - 1, first + rng.randint(1, 3))
        columns[first], columns[second] = columns[second], columns[first]
        flips[first], flips[second] = flips[second], flips[first]
        finger = columns[first].n
        if finger is not None and len(flip_choices(finger)) == 2 and rng.random() < 0.5:
            flips[first] = (not flips[first][0], flips[first][1])
        found.append(make_placement(columns, flips))
    return found


@pytest.mark.parametrize("name, start", [("rnd_latch_fold", "rnd_latch_fold_over"), ("dff_tg", "dff_tg_at_room")])
def test_moved_placements_agree(name, start):
    # placements a move or two from one that fits, some of which do not
    netlist, fingers = netlist_and_fingers(name)
    ports = netlist.signal_ports()
    drawn = moves(rebuilt(fingers, PLACEMENTS[start]), random.Random(7), 12)
    truth = [check_placement(each, ports) is None for each in drawn]
    assert True in truth and False in truth
    assert [verdict(fingers, ports, each) for each in drawn] == truth


# ----------------------------------------------------------------------------
# A placement over the room passed by for one of the same breaks that fits
# ----------------------------------------------------------------------------

def chosen(fingers, ports, candidates):
    """The room model's placement of least breaks when only the candidates
    are allowed, the first of them given as the hint."""
    layout = Model(fingers)
    picks = [layout.cp.NewBoolVar(f"pick_{number}") for number in range(len(candidates))]
    layout.cp.AddExactlyOne(picks)
    for pick, candidate in zip(picks, candidates):
        for index, (where, flipped) in layout.assignment(candidate).items():
            layout.cp.Add(layout.column[index] == where).OnlyEnforceIf(pick)
            if len(flip_choices(layout.fingers[index])) == 2:
                layout.cp.Add(layout.flip[index] == int(flipped)).OnlyEnforceIf(pick)
    layout.fit_room(ports)
    layout.hint(candidates[0])
    layout.cp.Minimize(layout.breaks)
    solver = solver_for(1, 20.0)
    assert solver.Solve(layout.cp) == cp_model.OPTIMAL
    return layout.read(solver)


def drawn_nets(drawn):
    """Gate and row nets of each column, which interchangeable fingers share."""
    return [(entry.gate, drawn.row_nets(index, "n"), drawn.row_nets(index, "p"))
            for index, entry in enumerate(drawn.columns)]


def same(first, second):
    return drawn_nets(first) == drawn_nets(second)


@pytest.mark.parametrize("name, over, fit, kind", [
    ("rnd_latch_fold", "rnd_latch_fold_over", "rnd_latch_fold_fit", "boundary"),
])
@pytest.mark.parametrize("over_first", [True, False], ids=["over_first", "fit_first"])
def test_one_over_passed_by(name, over, fit, kind, over_first):
    netlist, fingers = netlist_and_fingers(name)
    ports = netlist.signal_ports()
    crowded, fitting = rebuilt(fingers, PLACEMENTS[over]), rebuilt(fingers, PLACEMENTS[fit])
    assert crowded.breaks == fitting.breaks
    assert worst(crowded, ports) == 1 and check_placement(crowded, ports).kind == kind
    assert worst(fitting, ports) <= 0
    candidates = [crowded, fitting] if over_first else [fitting, crowded]
    assert same(chosen(fingers, ports, candidates), fitting)


# ----------------------------------------------------------------------------
# The placer with the room (use case 1 in tests/test_place_exact.py holds
# the placer's break count within the room to the exact least)
# ----------------------------------------------------------------------------

def test_no_fitting_placement_found_names_the_place_and_says_it_ran_out():
    # fa_tg's least-break placement over all placements does not fit, and
    # a search of fitting ones with almost no work finds none: the message
    # says that none fits is not proved and names the worst place of the
    # placement of least excess
    netlist, fingers = netlist_and_fingers("fa_tg")
    ports = netlist.signal_ports()
    with pytest.raises(PlaceError, match=r"no placement fits the template's room: the search ran out of work "
                                         r"\(0\.01 deterministic seconds\) before finding one, so none fits is "
                                         r"not proved; in the placement of least excess \d+ nets \(.*\) must cross "
                                         r"the (left side of the gate of column \d+|right side of the gate of column "
                                         r"\d+|boundary between columns \d+ and \d+), where the nodes serve \d+") \
            as error:
        place_all(fingers, work_limit=(30.0, 0.5, 0.5), tie_limit=1, ports=ports, room_work=0.01)
    place = error.value.worst
    assert place.short > 0
    assert check_placement(error.value.placement, ports) is not None
    assert len(place.nets) - place.room == worst(error.value.placement, ports)


# ----------------------------------------------------------------------------
# The proof rule: unproved tie-breakers of core cells stand in the pending list
# ----------------------------------------------------------------------------

CORE = ["skcell7t_inv_x1", "skcell7t_inv_x4", "skcell7t_buf_x2", "skcell7t_xor2_tg", "skcell7t_latn",
        "skcell7t_c2", "skcell7t_c2r", "skcell7t_schmitt_inv", "skcell7t_tiehi", "skcell7t_tielo"]


@pytest.mark.parametrize("cell", CORE)
def test_unproved_tie_breakers_of_core_cells_are_pending(cell):
    # make cells writes the reports before pytest runs (make test)
    report_path = ROOT / "build" / "reports" / f"{cell}.json"
    assert report_path.is_file(), f"{report_path} is missing; run make cells first"
    report = json.loads(report_path.read_text())
    statuses = report["placement"]["statuses"]
    assert statuses["diffusion breaks"] == "OPTIMAL"
    unproved = [name for name, status in statuses.items() if status != "OPTIMAL"]
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    rows = [line for line in pending if line.startswith(f"miss:place:{cell} ")]
    if unproved:
        assert rows and all(name in rows[0] for name in unproved), f"{cell}: {', '.join(unproved)} not proved " \
                                                                   f"least and no pending row says so"
    else:
        assert not rows, f"{cell}: every term is proved, and the pending row should go"


# ----------------------------------------------------------------------------
# The worst place named
# ----------------------------------------------------------------------------

def crowds_side_by_side(first, second):
    """Two crowd placements in one, their nets kept apart by a prefix."""
    def renamed(drawn, prefix):
        def finger(old):
            if old is None:
                return None
            name = lambda net: net if net in ("VGND", "VPWR") else prefix + net
            return type(old)(prefix + old.device, old.index, old.kind, name(old.gate), name(old.left),
                             name(old.right), old.w)
        return [Column(prefix + entry.gate, finger(entry.n), finger(entry.p)) for entry in drawn.columns]
    return placement(renamed(first, "a_") + renamed(second, "b_"))


@pytest.mark.parametrize("order", ["wide_first", "narrow_first"])
def test_worst_place_is_the_larger_excess_in_either_order(order):
    from skcellsynth.place import worst_place
    wide, narrow = boundary_crowd(9), lone_gate_crowd()      # 8 for 5 left of a gate, 6 for 5
    pair = (wide, narrow) if order == "wide_first" else (narrow, wide)
    place = worst_place(crowds_side_by_side(*pair), [])
    assert (place.kind, place.room, len(place.nets)) == ("left", 5, 8)


def test_worst_place_on_equal_excess_is_the_first():
    from skcellsynth.place import worst_place
    drawn = crowds_side_by_side(boundary_crowd(8), boundary_crowd(8))
    place = worst_place(drawn, [])
    assert (place.kind, place.index, place.room, len(place.nets)) == ("left", 7, 5, 7)
