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

def boundary_crowd():
    """Eight gate nets cross the middle boundary, where VGND and VPWR
    contacts close the n, p and upper p rows: five met1 tracks and two
    channel rows, seven in all."""
    gates = [f"G{i}" for i in range(8)]
    left = [unique(gate, index) for index, gate in enumerate(gates)]
    right = [unique(gate, index + 8) for index, gate in enumerate(gates)]
    left[-1] = column(gates[-1], ("a7", "VGND"), ("c7", "VPWR"), 7)
    right[0] = column(gates[0], ("VGND", "b8"), ("VPWR", "d8"), 8)
    return placement(left + right)


def gate_crowd():
    """Nine gate nets cross the gate of column 9, whose neighbours share
    uncontacted diffusion with it: the gate has the five met1 tracks and
    the n, p and upper p rows, eight in all."""
    gates = [f"G{i}" for i in range(9)]
    left = [unique(gate, index) for index, gate in enumerate(gates)]
    right = [unique(gate, index + 10) for index, gate in enumerate(gates)]
    left[-1] = column(gates[-1], ("a8", "m1"), ("c8", "q1"), 8)
    middle = column("X", ("m1", "m2"), ("q1", "q2"), 9)
    right[0] = column(gates[0], ("m2", "b10"), ("q2", "d10"), 10)
    return placement(left + [middle] + right)


def test_boundary_room_by_hand():
    room = {(kind, index): (tracks, nets) for kind, index, tracks, nets in track_room(boundary_crowd(), [])}
    tracks, nets = room["boundary", 7]
    assert tracks == 7 and len(nets) == 8
    tracks, nets = room["boundary", 6]
    assert tracks == 8 and len(nets) == 7


def test_boundary_over_its_room_is_named():
    kind, index, tracks, nets = check_room("crowd", boundary_crowd(), [])
    assert (kind, index, tracks, len(nets)) == ("boundary", 7, 7, 8)


def test_gate_over_its_room_is_named():
    room = {(kind, index): (tracks, nets) for kind, index, tracks, nets in track_room(gate_crowd(), [])}
    assert room["boundary", 8][0] == 10 and len(room["boundary", 8][1]) == 9
    assert check_room("crowd", gate_crowd(), []) == ("gate", 9, 8, set(f"G{i}" for i in range(9)))


def test_room_one_short_of_the_limit_passes():
    # drop one crossing net from each crowd: both fit
    columns = boundary_crowd().columns
    fewer = columns[:7] + columns[8:15]
    assert check_room("fits", placement(fewer), []) is None


def test_passed_over_without_a_router_run():
    from types import SimpleNamespace

    from skcellsynth import build as build_module
    from skcellsynth.route import RouteError

    netlist = SimpleNamespace(name="crowd", signal_ports=lambda: [])
    budget = build_module.Budget(3)
    with pytest.raises(RouteError, match="must cross the gate of column 9, which has 8 tracks") as error:
        build_module._compact_and_route(netlist, gate_crowd(), budget=budget)
    assert error.value.passed_over
    assert budget.used == 0
