# ----------------------------------------------------------------------------
# test_place_room.py  The template's room held in the placer's model
# ----------------------------------------------------------------------------

import json
import random
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from skcellsynth.cdl import read_cdl
from skcellsynth.compact import check_room, track_room
from skcellsynth.fold import fold_netlist
from skcellsynth.model import Column
from skcellsynth.place import Model, PlaceError, flip_choices, make_placement, place_all, solver_for

from test_room import boundary_crowd, chain, column, gate_crowd, lone_gate_crowd, placement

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
    return max(len(nets) - tracks for _, _, tracks, nets in track_room(drawn, ports))


# ----------------------------------------------------------------------------
# The model's verdict against check_room, both ways
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["fa_tg_tie_1", "fa_tg_tie_2"])
def test_fa_tg_ties_refused(name):
    netlist, fingers = netlist_and_fingers("fa_tg")
    ports = netlist.signal_ports()
    drawn = rebuilt(fingers, PLACEMENTS[name])
    kind, _, tracks, nets = check_room(drawn, ports)
    assert (kind, tracks, len(nets)) == ("gate", 5, 6)
    assert not verdict(fingers, ports, drawn)


def test_fa_tg_fitting_placement_of_the_same_breaks_accepted():
    netlist, fingers = netlist_and_fingers("fa_tg")
    ports = netlist.signal_ports()
    drawn = rebuilt(fingers, PLACEMENTS["fa_tg_fit"])
    assert check_room(drawn, ports) is None
    assert drawn.breaks == rebuilt(fingers, PLACEMENTS["fa_tg_tie_1"]).breaks == 6
    assert verdict(fingers, ports, drawn)


def test_dff_tg_at_its_room_accepted():
    netlist, fingers = netlist_and_fingers("dff_tg")
    ports = netlist.signal_ports()
    drawn = rebuilt(fingers, PLACEMENTS["dff_tg_at_room"])
    assert any(len(nets) == tracks == 7 for _, _, tracks, nets in track_room(drawn, ports))
    assert check_room(drawn, ports) is None
    assert verdict(fingers, ports, drawn)


@pytest.mark.parametrize("crowd, fits", [
    (boundary_crowd(), False),          # 8 nets for 7 tracks at a boundary
    (boundary_crowd(7), True),          # 7 for 7, exactly at the room
    (gate_crowd(), False),              # 9 for 8 at a gate inside a run
    (lone_gate_crowd(), False),         # 6 for 5 at a run of one column
], ids=["boundary_over", "boundary_at_room", "gate_over", "lone_gate_over"])
def test_crowd_cases(crowd, fits):
    assert (check_room(crowd, []) is None) == fits
    assert verdict(fingers_of(crowd), [], crowd) == fits


def test_group_gate_keeps_its_channel_rows_in_the_model():
    gates = [f"G{i}" for i in range(3)]
    drawn = placement(chain(gates + ["X", "X"] + gates))
    assert check_room(drawn, []) is None
    assert verdict(fingers_of(drawn), [], drawn)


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


@pytest.mark.parametrize("name, start", [("fa_tg", "fa_tg_fit"), ("dff_tg", "dff_tg_at_room")])
def test_moved_placements_agree(name, start):
    # placements a move or two from one that fits, some of which do not
    netlist, fingers = netlist_and_fingers(name)
    ports = netlist.signal_ports()
    drawn = moves(rebuilt(fingers, PLACEMENTS[start]), random.Random(7), 12)
    truth = [check_room(each, ports) is None for each in drawn]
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
    ("fa_tg", "fa_tg_tie_1", "fa_tg_fit", "gate"),
    ("rnd_latch_fold", "rnd_latch_fold_over", "rnd_latch_fold_fit", "boundary"),
])
@pytest.mark.parametrize("over_first", [True, False], ids=["over_first", "fit_first"])
def test_one_over_passed_by(name, over, fit, kind, over_first):
    netlist, fingers = netlist_and_fingers(name)
    ports = netlist.signal_ports()
    crowded, fitting = rebuilt(fingers, PLACEMENTS[over]), rebuilt(fingers, PLACEMENTS[fit])
    assert crowded.breaks == fitting.breaks
    assert worst(crowded, ports) == 1 and check_room(crowded, ports)[0] == kind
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
                                         r"not proved; the placement of least excess has \d+ nets \(.*\) to cross "
                                         r"the (gate of column \d+|boundary between columns \d+ and \d+), which has "
                                         r"\d+ tracks") as error:
        place_all(fingers, work_limit=(30.0, 0.5, 0.5), tie_limit=1, ports=ports, room_work=0.01)
    kind, index, tracks, nets = error.value.worst
    assert len(nets) > tracks
    assert check_room(error.value.placement, ports) is not None
    largest = max(len(crossing) - room for _, _, room, crossing in track_room(error.value.placement, ports))
    assert len(nets) - tracks == largest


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


@pytest.mark.parametrize("order", ["boundary_first", "gate_first"])
def test_worst_place_is_the_larger_excess_in_either_order(order):
    from skcellsynth.place import worst_place
    wide, narrow = boundary_crowd(9), lone_gate_crowd()      # 9 for 7 at a boundary, 6 for 5 at a gate
    pair = (wide, narrow) if order == "boundary_first" else (narrow, wide)
    kind, _, tracks, nets = worst_place(crowds_side_by_side(*pair), [])
    assert (kind, tracks, len(nets)) == ("boundary", 7, 9)


def test_worst_place_on_equal_excess_is_the_first():
    from skcellsynth.place import worst_place
    drawn = crowds_side_by_side(boundary_crowd(8), boundary_crowd(8))
    kind, index, tracks, nets = worst_place(drawn, [])
    assert (kind, index, tracks, len(nets)) == ("boundary", 7, 7, 8)
