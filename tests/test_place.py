# ----------------------------------------------------------------------------
# test_place.py  CP-SAT placer against the exhaustive reference
# ----------------------------------------------------------------------------

import itertools
from pathlib import Path

import pytest

from skcellsynth import model
from skcellsynth.model import Finger
from skcellsynth.place import PlaceError, cheapest, pairings, place, place_columns
from skcellsynth.place_exact import exact_columns, place_exact

CASES = Path(__file__).parent / "cases"


def finger(device, kind, gate, left, right, index=0):
    return Finger(device, index, kind, gate, left, right, 510 if kind == "n" else 800)


def cost(placement):
    return placement.breaks, placement.pads, placement.row_breaks


# ----------------------------------------------------------------------------
# Finger sets
# ----------------------------------------------------------------------------

# two n fingers on A against one p finger, so one column is n only
ONE_SIDED = [
    finger("MN1", "n", "A", "VGND", "M"),
    finger("MN2", "n", "A", "M", "Y"),
    finger("MP1", "p", "A", "VPWR", "Y"),
    finger("MN3", "n", "B", "Y", "VGND"),
    finger("MP2", "p", "B", "VPWR", "Y"),
]

# inverter for AN, a transmission-gate pair onto Y and an output inverter
TG_PAIR = [
    finger("MNI", "n", "A", "VGND", "AN"),
    finger("MPI", "p", "A", "VPWR", "AN"),
    finger("MNT", "n", "A", "X", "Y"),
    finger("MPT", "p", "AN", "X", "Y"),
    finger("MNU", "n", "AN", "Y", "W"),
    finger("MPU", "p", "A", "Y", "W"),
    finger("MNO", "n", "Y", "VGND", "Z"),
    finger("MPO", "p", "Y", "VPWR", "Z"),
]

# Only MP1 under MN1 and MP2 under MN2 lets both rows run without a break
PAIRING_CHOICE = [
    finger("MN1", "n", "G", "a", "b"),
    finger("MN2", "n", "G", "b", "c"),
    finger("MP1", "p", "G", "u", "v"),
    finger("MP2", "p", "G", "v", "w"),
    finger("MNH", "n", "H", "c", "d"),
    finger("MPH", "p", "H", "w", "s"),
]


def netlist_fingers(name):
    from skcellsynth.cdl import read_cdl
    from skcellsynth.fold import fold_netlist
    return fold_netlist(read_cdl(CASES / f"{name}.cdl"))


# ----------------------------------------------------------------------------
# Brute force reference
# ----------------------------------------------------------------------------

def every_pairing(fingers):
    """All matchings of n to p fingers per gate, without removing repeats."""
    gates = list(dict.fromkeys(f.gate for f in fingers))
    per_gate = []
    for gate in gates:
        n_side = [f for f in fingers if f.gate == gate and f.kind == "n"]
        p_side = [f for f in fingers if f.gate == gate and f.kind == "p"]
        size = max(len(n_side), len(p_side))
        n_side += [None] * (size - len(n_side))
        p_side += [None] * (size - len(p_side))
        per_gate.append([[model.Column(gate, n, p) for n, p in zip(n_side, order)]
                         for order in itertools.permutations(p_side)])
    return [sum(choice, []) for choice in itertools.product(*per_gate)]


def brute_force(fingers):
    best = None
    for columns in every_pairing(fingers):
        for order in itertools.permutations(columns):
            for flips in itertools.product(itertools.product((False, True), repeat=2),
                                           repeat=len(order)):
                value = model.placement_cost(list(order), list(flips))
                best = value if best is None else min(best, value)
    return best


# five columns, with C and D on the nets of the one-sided set
FIVE_COLUMNS = ONE_SIDED + [
    finger("MN4", "n", "C", "M", "VGND"),
    finger("MP4", "p", "C", "Y", "Q"),
    finger("MP5", "p", "D", "Q", "VPWR"),
]


@pytest.mark.parametrize("fingers", [ONE_SIDED, TG_PAIR, PAIRING_CHOICE, FIVE_COLUMNS],
                         ids=["one_sided", "tg_pair", "pairing_choice", "five_columns"])
def test_exact_matches_brute_force(fingers):
    columns = pairings(fingers)[0]
    assert 3 <= len(columns) <= 5
    result = place_exact(fingers)
    assert cost(result) == brute_force(fingers)
    assert cost(result) == model.placement_cost(result.columns, result.flips)


def test_empty_column_cuts_its_row():
    # The n row runs a-b-c-d only with C between A and B. The p fingers of A
    # and B share v, but the empty p row under C must still cut them.
    fingers = [
        finger("MN1", "n", "A", "a", "b"),
        finger("MP1", "p", "A", "u", "v"),
        finger("MN2", "n", "C", "b", "c"),
        finger("MN3", "n", "B", "c", "d"),
        finger("MP3", "p", "B", "v", "w"),
    ]
    # one boundary cut, three pads on three gate nets, one row cut
    assert brute_force(fingers) == (1, 3, 1)
    assert cost(place_exact(fingers)) == (1, 3, 1)
    assert cost(place(fingers)) == (1, 3, 1)


# ----------------------------------------------------------------------------
# Placer against the reference
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [ONE_SIDED, TG_PAIR, PAIRING_CHOICE],
                         ids=["one_sided", "tg_pair", "pairing_choice"])
def test_place_matches_exact_on_small_sets(fingers):
    result = place(fingers)
    assert cost(result) == cost(place_exact(fingers))
    assert cost(result) == model.placement_cost(result.columns, result.flips)


@pytest.mark.parametrize("name", ["skcell7t_inv_x1", "skcell7t_xor2_tg"])
def test_place_matches_exact_on_netlists(name):
    fingers = netlist_fingers(name)
    result, reference = place(fingers), place_exact(fingers)
    assert result.breaks == reference.breaks
    assert result.row_breaks == reference.row_breaks
    assert sorted(f.label for c in result.columns for f in (c.n, c.p) if f) == \
        sorted(f.label for f in fingers)


def test_inverter_needs_no_break():
    result = place(netlist_fingers("skcell7t_inv_x1"))
    assert len(result.columns) == 1
    assert cost(result) == (0, 1, 0)


def test_place_repeats_on_xor2():
    fingers = netlist_fingers("skcell7t_xor2_tg")
    first, second = place(fingers), place(fingers)
    assert first.columns == second.columns
    assert first.flips == second.flips
    assert cost(first) == cost(second)


# ----------------------------------------------------------------------------
# Pairing
# ----------------------------------------------------------------------------

def test_tg_pair_gives_two_full_columns():
    fingers = [
        finger("MN1", "n", "A", "X", "Y"),
        finger("MP1", "p", "A_N", "X", "Y"),
        finger("MN2", "n", "A_N", "X", "Y"),
        finger("MP2", "p", "A", "X", "Y"),
    ]
    assert len(pairings(fingers)) == 1
    result = place(fingers)
    assert sorted(column.gate for column in result.columns) == ["A", "A_N"]
    for column in result.columns:
        assert column.n is not None and column.p is not None
        assert column.n.gate == column.p.gate == column.gate


def test_pairings_of_one_sided_gate():
    options = pairings(ONE_SIDED)
    assert len(options) == 2
    for columns in options:
        assert [c.gate for c in columns] == ["A", "A", "B"]
        assert sum(1 for c in columns if c.p is None) == 1


def test_pairings_drop_repeats_of_one_device():
    # four fingers per row, one device per row, give exactly one pairing
    fingers = [finger("MN", "n", "A", *nets, index=k)
               for k, nets in enumerate([("VGND", "Y"), ("Y", "VGND")] * 2)]
    fingers += [finger("MP", "p", "A", *nets, index=k)
                for k, nets in enumerate([("VPWR", "Y"), ("Y", "VPWR")] * 2)]
    options = pairings(fingers)
    assert len(options) == 1
    assert len(options[0]) == 4
    assert cost(place(fingers)) == cost(place_exact(fingers)) == (0, 1, 0)


def test_pairings_keep_distinct_devices():
    assert len(pairings(PAIRING_CHOICE)) == 2


# ----------------------------------------------------------------------------
# Choice of the best pairing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True], ids=["best_first", "best_second"])
def test_best_pairing_in_either_order(swap):
    fingers = list(PAIRING_CHOICE)
    if swap:
        fingers[2], fingers[3] = fingers[3], fingers[2]
    options = pairings(fingers)
    costs = [cost(exact_columns(columns)) for columns in options]
    best_index = 1 if swap else 0
    assert costs[best_index] == (0, 2, 0)
    assert costs[1 - best_index] > costs[best_index]

    assert cost(place(fingers)) == (0, 2, 0)
    assert cost(place_exact(fingers)) == (0, 2, 0)
    assert set(place(fingers).columns) == set(options[best_index])


def placement(breaks, pads, row_breaks, gate):
    return model.Placement([model.Column(gate)], [(False, False)], breaks, row_breaks, pads)


@pytest.mark.parametrize("values", [[(1, 1, 1), (2, 2, 2)], [(2, 2, 2), (1, 1, 1)],
                                    [(1, 2, 1), (1, 1, 1)], [(1, 1, 1), (1, 1, 2)]])
def test_cheapest_in_either_order(values):
    candidates = [placement(*value, str(i)) for i, value in enumerate(values)]
    assert cost(cheapest(candidates)) == min(values)


def test_cheapest_keeps_first_on_tie():
    candidates = [placement(1, 1, 1, "first"), placement(1, 1, 1, "second")]
    assert cheapest(candidates).columns[0].gate == "first"


def test_boundaries_rank_before_pads_and_row_breaks():
    candidates = [placement(2, 1, 1, "two_boundaries"), placement(1, 3, 2, "one_boundary")]
    assert cheapest(candidates).columns[0].gate == "one_boundary"
    assert cheapest(candidates[::-1]).columns[0].gate == "one_boundary"


def test_pads_rank_before_row_breaks():
    candidates = [placement(2, 6, 2, "six_pads"), placement(2, 5, 3, "five_pads")]
    assert cheapest(candidates).columns[0].gate == "five_pads"
    assert cheapest(candidates[::-1]).columns[0].gate == "five_pads"


def test_neighbours_on_one_gate_share_a_pad():
    columns = [model.Column("A"), model.Column("A"), model.Column("B"), model.Column("A")]
    assert model.pad_count(columns) == 3
    assert model.pad_count(columns[::-1]) == 3
    assert model.pad_count(columns[:2]) == 1


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("placer", [place, place_exact, pairings])
def test_empty_input_raises(placer):
    with pytest.raises(PlaceError):
        placer([])


@pytest.mark.parametrize("placer", [place, place_exact, pairings])
def test_unknown_kind_raises(placer):
    with pytest.raises(PlaceError, match="kind"):
        placer([finger("MN", "n", "A", "VGND", "Y"), finger("MX", "x", "A", "VPWR", "Y")])


@pytest.mark.parametrize("placer", [place, place_exact])
def test_non_finger_raises(placer):
    with pytest.raises(PlaceError):
        placer([("MN", "n", "A", "VGND", "Y")])


def test_cheapest_of_nothing_raises():
    with pytest.raises(PlaceError):
        cheapest([])


def test_solver_without_work_raises():
    with pytest.raises(PlaceError, match="status"):
        place_columns(pairings(TG_PAIR)[0], work_limit=0.0)


@pytest.mark.parametrize("second_width, count", [(510, 1), (505, 2)])
def test_pairings_merge_equal_parallel_devices(second_width, count):
    # MN0 and its m copy MN0_m2 are interchangeable; a device 5 nm narrower is not
    fingers = [Finger("MN0", 0, "n", "A", "VGND", "Y", 510),
               Finger("MN0_m2", 0, "n", "A", "VGND", "Y", second_width),
               Finger("MP0", 0, "p", "A", "VPWR", "Y", 800)]
    assert len(pairings(fingers)) == count
    assert len(pairings(fingers[::-1])) == count
