# ----------------------------------------------------------------------------
# test_room.py  Demand for horizontal tracks and the room for it
# ----------------------------------------------------------------------------

import pytest

from skcellsynth import template as tp
from skcellsynth.compact import check_room, crossing_nets, demand, track_room
from skcellsynth.model import Column, Finger, Placement


def column(gate, n_nets, p_nets, index=0):
    n_finger = Finger("MN" + gate + str(index), index, "n", gate, *n_nets, tp.N_FINGER_MAX) if n_nets else None
    p_finger = Finger("MP" + gate + str(index), index, "p", gate, *p_nets, tp.P_FINGER_MAX) if p_nets else None
    return Column(gate, n_finger, p_finger)


def placement(columns):
    return Placement(columns, [(False, False)] * len(columns))


def unique(gate, index):
    """A column whose diffusion nets appear nowhere else."""
    return column(gate, (f"a{index}", f"b{index}"), (f"c{index}", f"d{index}"), index)


# ----------------------------------------------------------------------------
# Demand
# ----------------------------------------------------------------------------

def test_crossing_by_hand():
    # G spans columns 0 to 2; Y sits at the shared junction of columns 1
    # and 2 and in column 0, so it crosses boundary 0 only
    columns = [column("G", ("Y", "VGND"), None), column("H", ("VGND", "Y"), None, 1),
               column("G", ("Y", "Z"), None, 2)]
    crossing = crossing_nets(placement(columns))
    assert crossing == [{"G", "Y"}, {"G"}]


def test_pad_group_joins_across_its_boundary():
    columns = [unique("G", 0), unique("G", 1), unique("H", 2), unique("G", 3)]
    crossing = crossing_nets(placement(columns))
    assert "G" not in crossing[0]
    assert "G" in crossing[1] and "G" in crossing[2]


@pytest.mark.parametrize("reverse", [False, True])
def test_demand_is_the_largest_in_either_order(reverse):
    # boundary demands 1, 2, 3, 1, 0, or mirrored 0, 1, 3, 2, 1
    columns = [unique("A", 0), unique("B", 1), unique("C", 2), unique("B", 3), unique("C", 4), unique("A", 5),
               unique("E", 6)]
    expected = [1, 2, 3, 2, 1, 0]
    if reverse:
        columns, expected = columns[::-1], expected[::-1]
    counts = [len(nets) for nets in crossing_nets(placement(columns))]
    assert counts == expected
    assert demand(placement(columns)) == 3


def test_rails_never_cross():
    columns = [column("A", ("VGND", "x"), ("VPWR", "y")), unique("B", 1), column("C", ("VGND", "z"), ("VPWR", "w"), 2)]
    assert all(not ({"VGND", "VPWR"} & nets) for nets in crossing_nets(placement(columns)))


# ----------------------------------------------------------------------------
# Room
# ----------------------------------------------------------------------------

def chain(gates, first=0, n_ends=None, p_ends=None):
    """Columns on one diffusion run per row whose inner junction nets join
    two fingers only, so only the run's ends are contacted."""
    count = len(gates)
    n_nets = [f"n{first + i}" for i in range(count + 1)]
    p_nets = [f"p{first + i}" for i in range(count + 1)]
    if n_ends:
        n_nets[0], n_nets[-1] = n_ends
    if p_ends:
        p_nets[0], p_nets[-1] = p_ends
    return [column(gate, (n_nets[i], n_nets[i + 1]), (p_nets[i], p_nets[i + 1]), first + i)
            for i, gate in enumerate(gates)]


def boundary_crowd(count=8):
    """count gate nets cross the middle boundary, where a shared VGND and
    a shared VPWR contact close the n, p and upper p rows: five met1
    tracks and two channel rows, seven in all."""
    gates = [f"G{i}" for i in range(count)]
    left = chain(gates, 0, n_ends=("e0", "VGND"), p_ends=("f0", "VPWR"))
    right = chain(gates, 100, n_ends=("VGND", "e1"), p_ends=("VPWR", "f1"))
    return placement(left + right)


def gate_crowd():
    """Nine gate nets cross the gate of column 9 inside one run: the gate
    has the five met1 tracks and the n, p and upper p rows, eight in all,
    and the boundaries beside it have ten."""
    gates = [f"G{i}" for i in range(9)]
    return placement(chain(gates + ["X"] + gates))


def lone_gate_crowd():
    """Six gate nets cross column 6, a run of its own whose end contacts
    (VGND and a, b and VPWR) close the n, p and upper p rows there: five
    tracks."""
    gates = [f"G{i}" for i in range(6)]
    lone = column("X", ("VGND", "a"), ("b", "VPWR"), 50)
    return placement(chain(gates, 0) + [lone] + chain(gates, 100))


def test_boundary_room_by_hand():
    room = {(kind, index): (tracks, nets) for kind, index, tracks, nets in track_room(boundary_crowd(), [])}
    tracks, nets = room["boundary", 7]
    assert tracks == 7 and len(nets) == 8
    tracks, nets = room["boundary", 6]
    assert tracks == 10 and len(nets) == 7
    tracks, nets = room["gate", 7]
    assert tracks == 8 and len(nets) == 7


def test_boundary_over_its_room_is_named():
    kind, index, tracks, nets = check_room(boundary_crowd(), [])
    assert (kind, index, tracks, len(nets)) == ("boundary", 7, 7, 8)


def test_room_one_short_of_the_limit_passes():
    assert check_room(boundary_crowd(7), []) is None


def test_gate_over_its_room_is_named():
    room = {(kind, index): (tracks, nets) for kind, index, tracks, nets in track_room(gate_crowd(), [])}
    assert room["boundary", 8][0] == 10 and len(room["boundary", 8][1]) == 9
    assert check_room(gate_crowd(), []) == ("gate", 9, 8, set(f"G{i}" for i in range(9)))


def test_end_contacts_close_the_rows_at_their_gate():
    room = {(kind, index): (tracks, nets) for kind, index, tracks, nets in track_room(lone_gate_crowd(), [])}
    assert room["gate", 6] == (5, set(f"G{i}" for i in range(6)))
    assert check_room(lone_gate_crowd(), [])[:3] == ("gate", 6, 5)


def test_group_gate_keeps_the_channel_rows():
    # the two X columns share one pad; the room at each of their gates
    # counts the channel rows, since the pad may lie at the other gate
    gates = [f"G{i}" for i in range(3)]
    columns = chain(gates + ["X", "X"] + gates)
    room = {(kind, index): tracks for kind, index, tracks, _ in track_room(placement(columns), [])}
    assert room["gate", 3] == room["gate", 4] == 10
    assert room["gate", 2] == 8


def test_passed_over_without_a_router_run():
    from types import SimpleNamespace

    from skcellsynth import build as build_module
    from skcellsynth.route import RouteError

    netlist = SimpleNamespace(name="crowd", signal_ports=lambda: [])
    budget = build_module.Budget(3)
    with pytest.raises(RouteError, match="9 nets .* must cross the gate of column 9, which has 8 tracks") as error:
        build_module._compact_and_route(netlist, gate_crowd(), budget=budget)
    assert error.value.passed_over
    assert budget.used == 0
