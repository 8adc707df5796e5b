# ----------------------------------------------------------------------------
# test_room.py  Room for crossing nets on the grid and in placement
# ----------------------------------------------------------------------------

import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from skcellsynth import room
from skcellsynth import template as tp
from skcellsynth.cdl import read_cdl
from skcellsynth.compact import compact_with_straps
from skcellsynth.fold import fold_netlist
from skcellsynth.model import Column, Finger, Placement
from skcellsynth.place import make_placement

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLACEMENTS = json.loads((CASES / "room" / "placements.json").read_text())


def column(gate, n_nets, p_nets, index=0):
    n_finger = Finger("MN" + gate + str(index), index, "n", gate, *n_nets, tp.N_FINGER_MAX) if n_nets else None
    p_finger = Finger("MP" + gate + str(index), index, "p", gate, *p_nets, tp.P_FINGER_MAX) if p_nets else None
    return Column(gate, n_finger, p_finger)


def placement(columns):
    return Placement(columns, [(False, False)] * len(columns))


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
    a shared VPWR contact close N, P and P2, leaving the five met1 tracks
    and the two channel rows."""
    gates = [f"G{i}" for i in range(count)]
    left = chain(gates, 0, n_ends=("e0", "VGND"), p_ends=("f0", "VPWR"))
    right = chain(gates, 100, n_ends=("VGND", "e1"), p_ends=("VPWR", "f1"))
    return placement(left + right)


def gate_crowd(count=9):
    """count gate nets cross the lone gate X inside one run, whose
    junctions are not contacted: its sides have the five met1 tracks and
    N, P and P2, eight in all, since its pad holds the channel rows."""
    gates = [f"G{i}" for i in range(count)]
    return placement(chain(gates + ["X"] + gates))


def places_of(drawn, ports=()):
    return {(place.kind, place.index): place for place in room.placement_room(drawn, list(ports))}


# ----------------------------------------------------------------------------
# The matching
# ----------------------------------------------------------------------------

OPEN = {node: None for node in room.LI_CROSSING + room.MET1_TRACKS}


def owners(**closed):
    found = dict(OPEN)
    found.update(closed)
    return found


def test_own_nodes_serve_their_net_once():
    # A owns N, P and P2: a plain count gives it three nodes, the matching one
    found = owners(N="A", P="A", P2="A", R1=room.CLOSED, PAD=room.CLOSED, R2=room.CLOSED)
    assert room.match(["A", "B"], found) == (6, 8)


def test_channel_rows_serve_two_nets():
    assert room.match(["A"], owners())[0] == 5 + 3 + 2
    assert room.match(["A"], owners(PAD="B"))[0] == 5 + 3 + 2          # R1 and R2 clear each other
    assert room.match(["A"], owners(R1="B", R2="B"))[0] == 5 + 3 + 1   # PAD alone serves one
    assert room.match(["A"], owners(R1="B", PAD="B", R2="B"))[0] == 5 + 3


def test_a_node_closed_by_two_nets_serves_neither():
    found = owners(N=room.CLOSED)
    assert room.match(["A"], found)[0] == room.match(["A"], owners(N="B"))[0] == 5 + 2 + 2


def test_closed_by_a_net_that_does_not_cross_serves_none():
    assert room.match(["A"], owners(N="VGND"))[0] == 5 + 2 + 2
    assert room.match(["A"], owners(N="A"))[0] == 5 + 2 + 2 + 1


@pytest.mark.parametrize("count, short", [(9, 0), (10, 1)], ids=["at_its_count", "one_over"])
def test_place_at_its_count_and_one_over(count, short):
    # N is VGND's; the five tracks, P, P2 and the two channel rows are open
    found = owners(N="VGND")
    nets = [f"G{i}" for i in range(count)]
    place = room.Place("x", 0, 0, nets, found, *room.match(nets, found))
    assert place.room == 9 and place.short == short


# ----------------------------------------------------------------------------
# On a placement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count, short", [(7, False), (8, True)], ids=["at_its_room", "one_over"])
def test_boundary_crowd(count, short):
    place = places_of(boundary_crowd(count))["boundary", count - 1]
    assert place.owners["N"] == "VGND" and place.owners["P"] == place.owners["P2"] == "VPWR"
    assert place.room == 7 and len(place.nets) == count and bool(place.short) == short


@pytest.mark.parametrize("count, short", [(8, False), (9, True)], ids=["at_its_room", "one_over"])
def test_gate_crowd(count, short):
    found = places_of(gate_crowd(count))
    for kind in ("left", "right"):
        place = found[kind, count]
        assert place.room == 8 and len(place.nets) == count and bool(place.short) == short
    assert (room.check_placement(gate_crowd(count), []) is not None) == short


def test_end_contacts_close_their_rows_beside_the_gate():
    # a run of one column, X, whose end contacts are VGND and a, b and VPWR
    gates = [f"G{i}" for i in range(6)]
    lone = column("X", ("VGND", "a"), ("b", "VPWR"), 50)
    found = places_of(placement(chain(gates, 0) + [lone] + chain(gates, 100)))
    for kind in ("left", "right"):
        place = found[kind, 6]
        assert place.owners["N"] == place.owners["P"] == room.CLOSED and place.owners["P2"] == "VPWR"
        assert place.room == 5 and len(place.nets) == 6


def test_a_group_pad_lies_by_its_first_gate():
    gates = [f"G{i}" for i in range(3)]
    found = places_of(placement(chain(gates + ["X", "X"] + gates)))
    assert found["left", 3].owners["R1"] == found["right", 3].owners["R1"] == "X"
    assert found["boundary", 3].owners["R1"] == "X"
    assert found["left", 4].owners["R1"] is None and found["right", 4].owners["R1"] is None


def test_rails_never_cross():
    columns = [column("A", ("VGND", "x"), ("VPWR", "y")), column("B", ("u", "v"), ("s", "t"), 1),
               column("C", ("VGND", "z"), ("VPWR", "w"), 2)]
    assert all(not ({"VGND", "VPWR"} & set(place.nets)) for place in room.placement_room(placement(columns), []))


# ----------------------------------------------------------------------------
# On the frame of skcell7t_fa_tg chosen at commit 141759f
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def adder():
    netlist = read_cdl(CASES / "skcell7t_fa_tg.cdl")
    by_label = {finger.label: finger for finger in fold_netlist(netlist)}
    columns, flips = [], []
    for n_label, p_label, n_flip, p_flip in PLACEMENTS["skcell7t_fa_tg_141759f"]:
        n_finger, p_finger = by_label.get(n_label), by_label.get(p_label)
        columns.append(Column((n_finger or p_finger).gate, n_finger, p_finger))
        flips.append((n_flip, p_flip))
    drawn = make_placement(columns, flips)
    ports = netlist.signal_ports()
    frame = compact_with_straps(netlist.name, drawn, ports)
    return SimpleNamespace(placement=drawn, ports=ports, frame=frame,
                           places={place.x: place for place in room.frame_room(frame)})


EIGHT = ["A", "AN", "CIN", "CINB", "KN", "SN", "X", "XN"]


def test_adder_frame_is_its_lower_bound(adder):
    assert adder.frame.width == 20 * tp.SITE_WIDTH


def test_adder_eight_nets_for_five_nodes(adder):
    # the KN and CINB n contacts close N, the VPWR p contact with its second
    # licon P and P2, and the X and CIN pads the channel rows
    place = adder.places[3795]
    assert place.nets == EIGHT
    assert place.owners["N"] == place.owners["R1"] == place.owners["PAD"] == place.owners["R2"] == room.CLOSED
    assert place.owners["P"] == place.owners["P2"] == "VPWR"
    assert place.room == 5 and place.short == 3


def test_adder_nine_by_a_plain_count_seven_by_the_matching(adder):
    place = adder.places[3910]
    assert place.nets == EIGHT
    assert place.owners["N"] == "CINB" and place.owners["R1"] == "CIN"
    assert place.plain == 9 and place.room == 7 and place.short == 1


def test_adder_places_in_the_placement_model(adder):
    # both xs lie right of the gate of column 5 (X at 3.70 um); the model
    # counts there what no widening moves off: CINB's and KN's contacts
    # 0.215 um either side of the gate close N, VPWR's P and P2, X's own
    # pad the channel rows. The CIN pad that also closes them at 3.795 um
    # in the unwidened frame is what widening can move
    assert room.model_place(adder.frame, 3795) == room.model_place(adder.frame, 3910) == ("right", 5)
    place = places_of(adder.placement, adder.ports)["right", 5]
    assert place.nets == EIGHT
    assert place.owners["N"] == room.CLOSED and place.owners["R1"] == "X"
    assert place.plain == 8 and place.room == 6 and place.short == 2


def test_adder_single_licon_charged_to_vpwr(adder):
    # with one licon, the VPWR contact at 3.915 um frees P2 by its shape,
    # but XN's and CINB's p contacts at 3.130 and 4.345 um hold its row P
    # to 3.470 to 4.005 um, so its climb to the rail takes P2 at 3.795 um
    frame = adder.frame
    frame.single_licons = {3915}
    try:
        places = {place.x: place for place in room.frame_room(frame)}
        assert places[3795].owners["P2"] == "VPWR" and places[3795].room == 5
        # far from the window the climb leaves P2 alone
        assert places[2990].owners["P2"] != "VPWR"
    finally:
        frame.single_licons = set()


def test_adder_is_short_where_the_frame_is(adder):
    short = room.short_places(list(adder.places.values()))
    assert len(short) == 9
    assert short[0].x == 3795 and short[0].short == 3
    assert room.check_placement(adder.placement, adder.ports) is not None


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_a_frame_without_columns_is_refused():
    frame = SimpleNamespace(width=0, gates=[], contacts=[], pads=[], single_licons=set())
    with pytest.raises((ValueError, IndexError, AttributeError)):
        room.frame_room(frame)
