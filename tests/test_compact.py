# ----------------------------------------------------------------------------
# test_compact.py  Gate, contact and pad positions at rule distances
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from skcellsynth import template as tp
from skcellsynth.cdl import read_cdl
from skcellsynth.compact import CompactionError, compact, junctions
from skcellsynth.fold import fold_netlist
from skcellsynth.model import Column, Finger, Placement
from skcellsynth.place import place
from skcellsynth.rules import value as rv

CASES = Path(__file__).parent / "cases"
SUPPLIES = ("VGND", "VPWR")
PAD_REACH = tp.PAD_HALF_X + tp.GATE_HALF - 15


def column(gate, n_nets, p_nets, n_width=tp.N_FINGER_MAX, p_width=tp.P_FINGER_MAX, index=0):
    n_finger = Finger("MN" + gate, index, "n", gate, *n_nets, n_width) if n_nets else None
    p_finger = Finger("MP" + gate, index, "p", gate, *p_nets, p_width) if p_nets else None
    return Column(gate, n_finger, p_finger)


def row_breaks(placement, row):
    """(left column, right column) of every cut between occupied columns."""
    cuts, last = [], None
    for index in range(len(placement.columns)):
        nets = placement.row_nets(index, row)
        if nets is None:
            continue
        if last is not None and (last[0] != index - 1 or last[1] != nets[0]):
            cuts.append((last[0], index))
        last = (index, nets[1])
    return cuts


# ----------------------------------------------------------------------------
# Frame checks
# ----------------------------------------------------------------------------

def check_pads(frame):
    gates = frame.gates
    for pad in frame.pads:
        own = [gates[i] for i in pad.columns]
        # a group's poly bar joins the pad to every gate between
        assert min(own) - PAD_REACH <= pad.x <= max(own) + PAD_REACH, pad
        if len(own) == 1:
            assert abs(pad.x - own[0]) <= PAD_REACH, pad
        else:
            low, high = min(own + [pad.x]) - tp.GATE_HALF, max(own + [pad.x]) + tp.GATE_HALF
            assert any(x0 <= low and x1 >= high and y0 <= tp.PAD_BOTTOM and y1 >= tp.PAD_TOP
                       for x0, y0, x1, y1 in frame.poly), pad
        for index, x in enumerate(gates):
            if index not in pad.columns:
                assert abs(pad.x - x) >= tp.PAD_TO_GATE, (pad, index)
        assert pad.x - tp.PAD_HALF_X >= tp.PAD_SIDE_CLEAR
        assert frame.width - pad.x - tp.PAD_HALF_X >= tp.PAD_SIDE_CLEAR
    ordered = sorted(pad.x for pad in frame.pads)
    for left, right in zip(ordered, ordered[1:]):
        assert right - left >= tp.PAD_PITCH


def check_pad_straps(frame):
    straps = [c for c in frame.contacts if c.key in frame.straps and c.net not in SUPPLIES]
    for pad in frame.pads:
        for contact in straps:
            if contact.net != pad.net:
                assert abs(pad.x - contact.x) >= tp.PAD_TO_STRAP, (pad, contact)


def check_contacts(frame):
    half = tp.PITCH_CONTACTED // 2
    for contact in frame.contacts:
        _, left, right = contact.key
        if left is not None:
            assert contact.x - frame.gates[left] >= half, contact
        if right is not None:
            assert frame.gates[right] - contact.x >= half, contact


def check_breaks(frame):
    for row in ("n", "p"):
        for left, right in row_breaks(frame.placement, row):
            assert frame.gates[right] - frame.gates[left] >= tp.PITCH_BREAK, (row, left, right)

        # drawn diffusion of separate runs keeps difftap.3
        pieces = sorted((rect.x0, rect.x1) for rect in frame.diffusion if rect.row == row)
        merged = [list(pieces[0])]
        for x0, x1 in pieces[1:]:
            if x0 <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], x1)
            else:
                merged.append([x0, x1])
        for before, after in zip(merged, merged[1:]):
            assert after[0] - before[1] >= rv("diff_space"), (row, before, after)
        assert len(merged) == len(row_breaks(frame.placement, row)) + 1


def check_sides(frame):
    assert frame.width % tp.SITE_WIDTH == 0
    assert frame.width - tp.SITE_WIDTH < frame.tight_width <= frame.width
    assert frame.gates[0] >= tp.SIDE_TO_GATE
    assert frame.width - frame.gates[-1] >= tp.SIDE_TO_GATE
    assert all(b - a >= tp.PITCH_SHARED for a, b in zip(frame.gates, frame.gates[1:]))
    assert all(x % tp.GRID == 0 for x in frame.gates)


def check_frame(frame):
    check_pads(frame)
    check_pad_straps(frame)
    check_contacts(frame)
    check_breaks(frame)
    check_sides(frame)


# ----------------------------------------------------------------------------
# xor2_tg
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def xor2():
    netlist = read_cdl(CASES / "skcell7t_xor2_tg.cdl")
    placement = place(fold_netlist(netlist))
    return netlist, placement


@pytest.fixture(scope="module")
def xor2_frame(xor2):
    netlist, placement = xor2
    return compact(netlist.name, placement, netlist.signal_ports(), straps=None)


@pytest.fixture(scope="module")
def xor2_loose(xor2):
    netlist, placement = xor2
    return compact(netlist.name, placement, netlist.signal_ports(), straps=set())


def test_one_contact_per_column(xor2_frame):
    columns = xor2_frame.placement.columns
    gated = {}
    for index, col in enumerate(columns):
        if col.n is not None and col.n.device in ("MNT1", "MNT2"):
            gated[col.gate] = index
    assert sorted(gated) == ["A", "AN"]

    found = {}
    for gate, index in gated.items():
        pads = [pad for pad in xor2_frame.pads if index in pad.columns]
        assert len(pads) == 1, gate
        assert pads[0].net == gate
        found[gate] = pads[0]
    assert found["A"] is not found["AN"]
    assert abs(found["A"].x - found["AN"].x) >= tp.PAD_PITCH


def test_xor2_frame_distances(xor2_frame):
    assert xor2_frame.straps
    check_frame(xor2_frame)


def test_xor2_loose_frame_distances(xor2_loose):
    assert xor2_loose.straps == set()
    check_frame(xor2_loose)


def test_no_straps_no_wider(xor2_frame, xor2_loose):
    assert xor2_loose.width <= xor2_frame.width
    assert xor2_loose.tight_width <= xor2_frame.tight_width


# ----------------------------------------------------------------------------
# Widening and least width
# ----------------------------------------------------------------------------

def spacing(frame):
    return [b - a for a, b in zip(frame.gates, frame.gates[1:])]


@pytest.mark.parametrize("boundary, other", [(0, 1), (1, 0)])
def test_extra_space_widens_its_boundary(xor2, xor2_loose, boundary, other):
    netlist, placement = xor2
    extra = 700
    frame = compact(netlist.name, placement, netlist.signal_ports(), straps=set(), extra_space={boundary: extra})
    base = spacing(xor2_loose)
    assert base[boundary] < tp.PITCH_SHARED + extra
    assert spacing(frame)[boundary] == tp.PITCH_SHARED + extra
    assert spacing(frame)[other] == base[other]
    check_frame(frame)


def test_extra_space_boundaries_differ(xor2):
    netlist, placement = xor2
    first = compact(netlist.name, placement, netlist.signal_ports(), straps=set(), extra_space={0: 700})
    second = compact(netlist.name, placement, netlist.signal_ports(), straps=set(), extra_space={1: 700})
    assert first.gates != second.gates
    assert spacing(first)[0] > spacing(second)[0]
    assert spacing(second)[1] > spacing(first)[1]


def test_extra_space_below_break_pitch_changes_nothing(xor2, xor2_loose):
    # boundary 1 is a diffusion break, already wider than 0.36 + 0.5 um
    netlist, placement = xor2
    frame = compact(netlist.name, placement, netlist.signal_ports(), straps=set(), extra_space={1: 500})
    assert spacing(xor2_loose)[1] == tp.PITCH_BREAK
    assert frame.gates == xor2_loose.gates
    assert frame.width == xor2_loose.width


@pytest.mark.parametrize("extra_sites", [-1, 1])
def test_min_sites_takes_the_greater(xor2, xor2_loose, extra_sites):
    netlist, placement = xor2
    sites = xor2_loose.width // tp.SITE_WIDTH + extra_sites
    frame = compact(netlist.name, placement, netlist.signal_ports(), straps=set(), min_sites=sites)
    assert frame.width == max(xor2_loose.width, sites * tp.SITE_WIDTH)
    check_frame(frame)


# ----------------------------------------------------------------------------
# Junctions of unequal fingers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("left_width, right_width", [(510, 420), (420, 510)])
def test_unequal_fingers_share_diffusion(left_width, right_width):
    placement = Placement([column("A", ("VGND", "X"), ("VPWR", "X"), n_width=left_width),
                           column("B", ("X", "VGND"), ("X", "VPWR"), n_width=right_width)],
                          [(False, False), (False, False)])
    frame = compact("pair", placement, ["A", "B"])
    check_frame(frame)
    left, right = [rect for rect in frame.diffusion if rect.row == "n"]
    gate_left, gate_right = frame.gates
    narrow, wide = (right, left) if left_width > right_width else (left, right)

    # the narrower finger runs up to the wider finger's gate
    if narrow is right:
        assert right.x0 == gate_left + tp.GATE_HALF
        assert left.x1 <= gate_right - tp.GATE_HALF - rv("poly_diff_space")
    else:
        assert left.x1 == gate_right - tp.GATE_HALF
        assert right.x0 >= gate_left + tp.GATE_HALF + rv("poly_diff_space")
    assert wide.y1 - wide.y0 == max(left_width, right_width)
    assert narrow.y1 - narrow.y0 == min(left_width, right_width)

    # one piece of diffusion under the shared junction
    assert left.x1 > right.x0

    # the step of the wider finger lies poly.7 (0.25 um) past its own gate
    assert gate_right - gate_left == 475
    if narrow is right:
        assert left.x1 - (gate_left + tp.GATE_HALF) == 250
    else:
        assert (gate_right - tp.GATE_HALF) - right.x0 == 250


@pytest.mark.parametrize("left_width, right_width, pitch", [(510, 510, 360), (510, 505, 475), (505, 510, 475),
                                                            (420, 420, 360)])
def test_width_step_pitch(left_width, right_width, pitch):
    # X and P join only the two fingers, so equal widths keep the 0.36 um pitch
    placement = Placement([column("A", ("VGND", "X"), ("VPWR", "P"), n_width=left_width),
                           column("B", ("X", "Y"), ("P", "Y"), n_width=right_width)],
                          [(False, False), (False, False)])
    frame = compact("step", placement, ["A", "B", "Y"], straps=set())
    check_frame(frame)
    assert frame.gates[1] - frame.gates[0] == pitch


# ----------------------------------------------------------------------------
# Contacts on shared diffusion
# ----------------------------------------------------------------------------

SIGNALS = ["A", "B", "Y"]


def series_stack():
    """Gates A and B in series in both rows, joined by N1 and P1."""
    return Placement([column("A", ("VGND", "N1"), ("VPWR", "P1")),
                      column("B", ("N1", "Y"), ("P1", "Y"))],
                     [(False, False), (False, False)])


def shared_supply():
    """Gates A and B with the rail between them in both rows."""
    return Placement([column("A", ("Y", "VGND"), ("Y", "VPWR")),
                      column("B", ("VGND", "Y"), ("VPWR", "Y"))],
                     [(False, False), (False, False)])


def middle_junctions(placement, ports):
    """(net, contacted) of the junction between columns 0 and 1, per row."""
    found = {(row, left, right): (net, contacted)
             for row, left, right, net, contacted in junctions(placement, ports)}
    return found[("n", 0, 1)], found[("p", 0, 1)]


def test_net_of_two_fingers_only_is_not_contacted():
    assert middle_junctions(series_stack(), SIGNALS) == (("N1", False), ("P1", False))


def test_port_net_is_contacted():
    n_junction, p_junction = middle_junctions(series_stack(), SIGNALS + ["N1"])
    assert n_junction == ("N1", True)
    assert p_junction == ("P1", False)


def test_net_on_a_gate_is_contacted():
    # N1 also drives the gate of a third column, P1 stays internal
    placement = Placement(series_stack().columns + [column("N1", ("Y", "VGND"), ("Y", "VPWR"))],
                          [(False, False)] * 3)
    assert middle_junctions(placement, SIGNALS) == (("N1", True), ("P1", False))


def test_supply_between_two_fingers_is_contacted():
    # The build passes signal ports only. A rail between two fingers must
    # still get its contact, or that junction never reaches the rail and LVS fails.
    assert middle_junctions(shared_supply(), SIGNALS) == (("VGND", True), ("VPWR", True))


def test_uncontacted_pitch():
    frame = compact("stack", series_stack(), SIGNALS, straps=set())
    assert frame.gates[1] - frame.gates[0] == 360
    assert frame.tight_width == 1310
    assert not [contact for contact in frame.contacts if contact.key[1:] == (0, 1)]
    check_frame(frame)


@pytest.mark.parametrize("placement, ports", [
    (series_stack(), SIGNALS + ["N1"]),
    (series_stack(), SIGNALS + ["P1"]),
    (shared_supply(), SIGNALS),
], ids=["n_port", "p_port", "supply"])
def test_contacted_pitch(placement, ports):
    frame = compact("stack", placement, ports, straps=set())
    assert frame.gates[1] - frame.gates[0] == 430
    assert frame.tight_width == 1380
    assert [contact for contact in frame.contacts if contact.key[1:] == (0, 1)]
    check_frame(frame)


# ----------------------------------------------------------------------------
# Pads of multi-column groups
# ----------------------------------------------------------------------------

def test_inverter_x4_frame():
    # one pad for the four A columns
    columns, flips = [], []
    for index in range(4):
        columns.append(column("A", ("VGND", "Y"), ("VPWR", "Y"), index=index))
        flips.append((index % 2 == 1, index % 2 == 1))
    frame = compact("inv4", Placement(columns, flips), ["A", "Y"])
    assert [len(pad.columns) for pad in frame.pads] == [4]
    check_frame(frame)


def test_group_pad_keeps_clear_of_inner_straps():
    placement = Placement([column("B", ("VGND", "Y"), ("VPWR", "Y")),
                           column("A", ("Y", "Z"), ("Y", "Z")),
                           column("A", ("Z", "Y"), ("Z", "Y"), index=1),
                           column("C", ("Y", "VGND"), ("Y", "VPWR"))],
                          [(False, False)] * 4)
    frame = compact("group", placement, ["A", "B", "C", "Y", "Z"])
    inner = [c for c in frame.contacts if c.key[1:] == (1, 2)]
    assert inner and all(c.key in frame.straps for c in inner)
    check_pad_straps(frame)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

def test_empty_placement_raises():
    with pytest.raises(CompactionError):
        compact("empty", Placement([], []), [])


def test_short_flip_list_raises(xor2):
    _, placement = xor2
    garbled = Placement(list(placement.columns), list(placement.flips[:-1]))
    with pytest.raises(CompactionError):
        compact("garbled", garbled, ["A", "B", "Y"])


# ----------------------------------------------------------------------------
# Difference constraints
# ----------------------------------------------------------------------------

def test_least_solution_by_hand():
    # b >= a + 3, c >= b + 4, c >= a + 9, a >= 2: least a, b, c = 2, 5, 11
    from skcellsynth.compact import Differences
    model = Differences()
    origin, a, b, c = (model.variable(name) for name in ("origin", "a", "b", "c"))
    model.at_least(a, origin, 2)
    model.at_least(b, a, 3, "ab")
    model.at_least(c, b, 4, "bc")
    model.at_least(c, a, 9, "ac")
    assert model.solve() == [0, 2, 5, 11]
    assert model.tags_behind(c) == ["ac"]


@pytest.mark.parametrize("first", ["bc", "ac"])
def test_critical_chain_is_the_longer_in_either_order(first):
    from skcellsynth.compact import Differences
    model = Differences()
    origin, a, b, c = (model.variable(name) for name in ("origin", "a", "b", "c"))
    arcs = {"bc": lambda: model.at_least(c, b, 7, "bc"), "ac": lambda: model.at_least(c, a, 9, "ac")}
    model.at_least(b, a, 3, "ab")
    arcs[first]()
    arcs["ac" if first == "bc" else "bc"]()
    assert model.solve()[c] == 10
    assert model.tags_behind(c) == ["bc", "ab"]


def test_positive_cycle_has_no_solution_and_names_its_arcs():
    from skcellsynth.compact import Differences
    model = Differences()
    origin, a, b = (model.variable(name) for name in ("origin", "a", "b"))
    model.at_least(a, origin, 1, "start")
    model.at_least(b, a, 5, "up")
    model.at_least(a, b, -4, "down")
    assert model.solve() is None
    assert sorted(model.tags_behind(model.last_changed)) == ["down", "up"]


def test_zero_cycle_is_feasible():
    from skcellsynth.compact import Differences
    model = Differences()
    origin, a, b = (model.variable(name) for name in ("origin", "a", "b"))
    model.equal(b, a, 5)
    assert model.solve() == [0, 0, 5]


# ----------------------------------------------------------------------------
# Straps that cost width
# ----------------------------------------------------------------------------

def regress_placement(name):
    netlist = read_cdl(CASES / "regress" / f"{name}.cdl")
    return netlist, place(fold_netlist(netlist))


def test_straps_that_cannot_fit_are_dropped():
    from skcellsynth.compact import compact_with_straps
    netlist, placement = regress_placement("c2_balanced")
    ports = netlist.signal_ports()
    with pytest.raises(CompactionError) as error:
        compact(netlist.name, placement, ports)
    assert error.value.straps
    frame = compact_with_straps(netlist.name, placement, ports)
    check_frame(frame)
    loose = compact(netlist.name, placement, ports, straps=set())
    assert frame.width >= loose.width
    assert frame.straps


def test_strap_choice_is_never_wider(xor2):
    from skcellsynth.compact import compact_with_straps
    netlist, placement = xor2
    ports = netlist.signal_ports()
    every = compact(netlist.name, placement, ports)
    chosen = compact_with_straps(netlist.name, placement, ports)
    loose = compact(netlist.name, placement, ports, straps=set())
    check_frame(chosen)
    assert loose.width <= chosen.width <= every.width


def test_kept_straps_stay(xor2):
    from skcellsynth.compact import compact_with_straps, strap_candidates
    netlist, placement = xor2
    ports = netlist.signal_ports()
    every = strap_candidates(placement, ports)
    frame = compact_with_straps(netlist.name, placement, ports, keep=every)
    assert frame.straps == every
    assert frame.width == compact(netlist.name, placement, ports).width
