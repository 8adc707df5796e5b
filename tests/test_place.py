# ----------------------------------------------------------------------------
# test_place.py  CP-SAT placer against plain enumeration
# ----------------------------------------------------------------------------

import itertools
import os
import subprocess
import sys
from pathlib import Path

import pytest

from skcellsynth import model
from skcellsynth.model import Finger
from skcellsynth.place import (Model, PlaceError, cost, make_placement, mirror, place, place_all, place_spread,
                               seed_placement, track_demand)

from patched import source_copy

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "place_old_cost_order.patch"


def finger(device, kind, gate, left, right, index=0):
    return Finger(device, index, kind, gate, left, right, 510 if kind == "n" else 800)


def netlist_fingers(path):
    from skcellsynth.cdl import read_cdl
    from skcellsynth.fold import fold_netlist
    return fold_netlist(read_cdl(path))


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

# only MP1 under MN1 and MP2 under MN2 lets both rows run without a break
PAIRING_CHOICE = [
    finger("MN1", "n", "G", "a", "b"),
    finger("MN2", "n", "G", "b", "c"),
    finger("MP1", "p", "G", "u", "v"),
    finger("MP2", "p", "G", "v", "w"),
    finger("MNH", "n", "H", "c", "d"),
    finger("MPH", "p", "H", "w", "s"),
]

# five columns, with C and D on the nets of the one-sided set
FIVE_COLUMNS = ONE_SIDED + [
    finger("MN4", "n", "C", "M", "VGND"),
    finger("MP4", "p", "C", "Y", "Q"),
    finger("MP5", "p", "D", "Q", "VPWR"),
]

SETS = {"one_sided": ONE_SIDED, "tg_pair": TG_PAIR, "pairing_choice": PAIRING_CHOICE,
        "five_columns": FIVE_COLUMNS}


# ----------------------------------------------------------------------------
# Plain enumeration
# ----------------------------------------------------------------------------

def every_pairing(fingers):
    """Every matching of n to p fingers on each gate, repeats kept."""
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


def strip_breaks(sequence):
    """Breaks of one strip: a finger that does not start on the net where
    the finger in the column before it ended starts a new piece. sequence
    holds (left, right) or None per column."""
    pieces, before = 0, None
    for nets in sequence:
        if nets is not None and (before is None or nets[0] != before):
            pieces += 1
        before = nets[1] if nets is not None else None
    return max(pieces - 1, 0)


def least_breaks_by_enumeration(fingers):
    """Least n plus p breaks over every pairing, order and flip. The two
    strips are flipped apart, since a flip in one never changes the other."""
    best = None
    for columns in every_pairing(fingers):
        for order in itertools.permutations(columns):
            total = 0
            for row in ("n", "p"):
                row_fingers = [column.finger(row) for column in order]
                choices = [[None] if f is None else [(f.left, f.right), (f.right, f.left)] for f in row_fingers]
                total += min(strip_breaks(sequence) for sequence in itertools.product(*choices))
            best = total if best is None else min(best, total)
    return best


def least_cost_by_enumeration(fingers):
    """Least (breaks, boundaries, pads) over every pairing, order and flip."""
    best = None
    for columns in every_pairing(fingers):
        for order in itertools.permutations(columns):
            for flips in itertools.product(itertools.product((False, True), repeat=2), repeat=len(order)):
                value = cost(make_placement(list(order), list(flips)))
                best = value if best is None else min(best, value)
    return best


def test_strip_breaks_by_hand():
    assert strip_breaks([("a", "b"), ("b", "c")]) == 0
    assert strip_breaks([("a", "b"), ("c", "d")]) == 1
    assert strip_breaks([("a", "b"), None, ("b", "c")]) == 1
    assert strip_breaks([None, ("a", "b"), None]) == 0
    assert strip_breaks([]) == 0


# ----------------------------------------------------------------------------
# Placer against plain enumeration
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", SETS)
def test_place_matches_enumeration(name):
    fingers = SETS[name]
    result = place(fingers)
    assert cost(result) == least_cost_by_enumeration(fingers)
    assert result.breaks == least_breaks_by_enumeration(fingers)


def test_pairing_inside_the_search():
    # the pairing MP1 under MN1 is the only one without a break
    result = place(PAIRING_CHOICE)
    assert cost(result) == (0, 0, 2)
    pairs = {(column.n.device, column.p.device) for column in result.columns}
    assert pairs == {("MN1", "MP1"), ("MN2", "MP2"), ("MNH", "MPH")}
    swapped = PAIRING_CHOICE[:2] + PAIRING_CHOICE[2:4][::-1] + PAIRING_CHOICE[4:]
    assert cost(place(swapped)) == (0, 0, 2)


def test_empty_column_cuts_its_row():
    # The n row runs a-b-c-d only with C between A and B. The p fingers of A
    # and B share v, but the empty p slot under C must still cut them.
    fingers = [
        finger("MN1", "n", "A", "a", "b"),
        finger("MP1", "p", "A", "u", "v"),
        finger("MN2", "n", "C", "b", "c"),
        finger("MN3", "n", "B", "c", "d"),
        finger("MP3", "p", "B", "v", "w"),
    ]
    assert least_cost_by_enumeration(fingers) == (1, 1, 3)
    assert cost(place(fingers)) == (1, 1, 3)


# Both A columns side by side share a pad but cut both strips at one
# boundary, (2, 1, 2). B between them cuts only the n strip, (1, 1, 3).
RANK = [
    finger("MN0", "n", "A", "b", "VGND"),
    finger("MP0", "p", "A", "VPWR", "w"),
    finger("MN1", "n", "A", "a", "c"),
    finger("MP1", "p", "A", "u", "v"),
    finger("MN2", "n", "B", "c", "VGND"),
    finger("MP2", "p", "B", "v", "u"),
]


def test_breaks_rank_before_pads():
    assert least_cost_by_enumeration(RANK) == (1, 1, 3)
    assert cost(place(RANK)) == (1, 1, 3)


def test_inverter_needs_no_break():
    result = place(netlist_fingers(CASES / "skcell7t_inv_x1.cdl"))
    assert len(result.columns) == 1
    assert cost(result) == (0, 0, 1)


def test_place_repeats_on_xor2():
    fingers = netlist_fingers(CASES / "skcell7t_xor2_tg.cdl")
    first, second = place_all(fingers), place_all(fingers)
    assert [(p.columns, p.flips) for p in first.placements] == [(p.columns, p.flips) for p in second.placements]


def test_equal_parallel_devices_are_one_class():
    # four fingers per row of one device each give one placement and its
    # mirror image, however the copies are numbered
    fingers = [finger("MN", "n", "A", *nets, index=k) for k, nets in enumerate([("VGND", "Y"), ("Y", "VGND")] * 2)]
    fingers += [finger("MP", "p", "A", *nets, index=k) for k, nets in enumerate([("VPWR", "Y"), ("Y", "VPWR")] * 2)]
    result = place_all(fingers)
    assert result.cost == (0, 0, 1)
    assert result.complete


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------

def placement_key(placement):
    return tuple((column.gate,) + tuple(
        (column.finger(row).kind, column.finger(row).w, column.finger(row).nets(flip[side]))
        if column.finger(row) else None for side, row in enumerate(("n", "p")))
        for column, flip in zip(placement.columns, placement.flips))


def test_ties_are_distinct_and_equal_in_cost():
    result = place_all(netlist_fingers(CASES / "skcell7t_xor2_tg.cdl"))
    assert result.status == "OPTIMAL"
    assert result.complete
    assert 1 < len(result.placements) <= 16
    keys = [placement_key(placement) for placement in result.placements]
    assert len(set(keys)) == len(keys)
    for placement in result.placements:
        assert cost(placement) == result.cost
        assert placement_key(mirror(placement)) not in keys[:keys.index(placement_key(placement))]


def test_tie_limit_holds():
    result = place_all(netlist_fingers(CASES / "skcell7t_xor2_tg.cdl"), tie_limit=2)
    assert len(result.placements) == 2
    assert not result.complete


def test_inverter_has_two_ties():
    # the four flips of one column are two placements and their mirrors
    result = place_all(netlist_fingers(CASES / "skcell7t_inv_x1.cdl"))
    assert len(result.placements) == 2
    assert result.complete


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_empty_input_raises():
    with pytest.raises(PlaceError):
        place([])


def test_unknown_kind_raises():
    with pytest.raises(PlaceError, match="kind"):
        place([finger("MN", "n", "A", "VGND", "Y"), finger("MX", "x", "A", "VPWR", "Y")])


def test_non_finger_raises():
    with pytest.raises(PlaceError):
        place([("MN", "n", "A", "VGND", "Y")])


def test_solver_without_work_keeps_the_seed():
    # no search finds anything, so the better Euler trail seed stands,
    # unproved: here the one whose second row is flipped for least cuts
    placed = place_all(TG_PAIR, work_limit=(0.0, 0.0, 0.0), tie_limit=1)
    assert placed.statuses == ["UNKNOWN"] * 3
    assert placed.status == "FEASIBLE"
    seed = min(seed_placement(TG_PAIR), seed_placement(TG_PAIR, least=True), key=cost)
    assert cost(seed) < cost(seed_placement(TG_PAIR))
    assert cost(placed.placements[0]) == cost(seed)
    assert placed.placements[0].columns == seed.columns


# ----------------------------------------------------------------------------
# Terms of the model against the drawn counts
# ----------------------------------------------------------------------------

def term_counterexample(fingers, exact):
    """Whether CP-SAT finds a solution whose pad or join literals differ
    from the drawn adjacency, that is a term that is not the drawn count."""
    from ortools.sat.python import cp_model
    layout = Model(fingers)
    if exact:
        layout.make_exact()
    wrong = []
    for first, second, literal in layout.pad_parts:
        missed = layout.cp.NewBoolVar("")
        layout.cp.AddBoolAnd([layout.beside(first, second), literal.Not()]).OnlyEnforceIf(missed)
        wrong.append(missed)
    for first, own, second, next_flip, join in layout.join_parts:
        missed = layout.cp.NewBoolVar("")
        layout.cp.AddBoolAnd([layout.beside(first, second), layout._flip_is(first, own),
                              layout._flip_is(second, next_flip), join.Not()]).OnlyEnforceIf(missed)
        wrong.append(missed)
    layout.cp.AddBoolOr(wrong)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.max_deterministic_time = 10.0
    status = solver.Solve(layout.cp)
    assert status in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE), solver.StatusName(status)
    return status != cp_model.INFEASIBLE


@pytest.mark.parametrize("name", ["xor3", "nand3b"])
def test_terms_are_the_drawn_counts_for_ties(name):
    # a tie held at the least term once came back with one pad fewer than
    # the term (xor3: (2, 1, 12) against (2, 1, 13)), because a literal for
    # a shared pad could stay false; the ties' model admits no such solution
    fingers = netlist_fingers(CASES / "regress" / f"{name}.cdl")
    assert term_counterexample(fingers, exact=True) is False


def test_terms_without_the_exact_clauses_can_differ():
    fingers = netlist_fingers(CASES / "regress" / "nand3b.cdl")
    assert term_counterexample(fingers, exact=False) is True


def test_ties_of_xor3_all_cost_the_least():
    fingers = netlist_fingers(CASES / "regress" / "xor3.cdl")
    placed = place_all(fingers, work_limit=(10.0, 0.5, 0.5), tie_limit=4, tie_work=0.5)
    assert len(placed.placements) >= 2
    assert all(cost(tie) == placed.cost for tie in placed.placements)


# ----------------------------------------------------------------------------
# Spread placements
# ----------------------------------------------------------------------------

def test_track_demand_by_hand():
    # nand3b's least-break placement nests N0 inside N1; at its middle gate
    # N0, N1, Y, AN, B and C all have terminals on both sides
    fingers = netlist_fingers(CASES / "regress" / "nand3b.cdl")
    placement = place(fingers)
    assert [column.gate for column in placement.columns] in (["C", "B", "AN", "AN", "B", "C", "A_N"],
                                                             ["A_N", "C", "B", "AN", "AN", "B", "C"])
    assert track_demand(placement) == 6


@pytest.mark.parametrize("extra", [0, 1, 2])
def test_spread_keeps_its_break_limit(extra):
    fingers = netlist_fingers(CASES / "regress" / "nand3b.cdl")
    least = place(fingers).breaks
    placed = place_spread(fingers, least - 2 + extra)
    assert all(tie.breaks <= least + extra for tie in placed.placements)
    assert placed.demand == track_demand(placed.placements[0])


def test_spread_without_work_keeps_the_seed_or_finds_nothing():
    fingers = netlist_fingers(CASES / "regress" / "nand3b.cdl")
    seed = seed_placement(fingers)
    kept = place_spread(fingers, seed.breaks, work_limit=(0.0, 0.0, 0.0, 0.0), tie_limit=1)
    assert kept.statuses == ["UNKNOWN"] * 4
    assert [cost(tie) for tie in kept.placements] == [cost(seed)]
    # with the seed over the break limit there is nothing to keep
    none = place_spread(fingers, seed.breaks - 3, work_limit=(0.0, 0.0, 0.0, 0.0), tie_limit=1)
    assert none.placements == [] and none.status == "UNKNOWN"


def solve_demand(fingers, placement=None, other_than=None):
    """The least of the model's demand term and the placement found, over
    every placement or with every finger held where placement has it;
    other_than keeps the term off one value. None when no solution is
    left."""
    from ortools.sat.python import cp_model
    layout = Model(fingers)
    if placement is not None:
        for index, (column, flipped) in layout.assignment(placement).items():
            layout.cp.Add(layout.column[index] == column)
            layout.cp.Add(layout._flip_is(index, True) == int(flipped))
    demand = layout.demand()
    if other_than is not None:
        layout.cp.Add(demand != other_than)
    layout.cp.Minimize(demand)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.max_deterministic_time = 10.0
    status = solver.Solve(layout.cp)
    if status == cp_model.INFEASIBLE:
        return None
    assert status == cp_model.OPTIMAL
    return round(solver.ObjectiveValue()), layout.read(solver)


@pytest.mark.parametrize("name", ["nand3b", "rnd_2_2", "a41oi"])
def test_demand_term_is_the_drawn_demand(name):
    # at its least the model's demand is the track demand of the placement
    # it gives, and held to a tie of least breaks it can take no value but
    # that tie's
    fingers = netlist_fingers(CASES / "regress" / f"{name}.cdl")
    value, placement = solve_demand(fingers)
    assert value == track_demand(placement)
    for tie in place_all(fingers, tie_limit=4).placements:
        assert solve_demand(fingers, tie)[0] == track_demand(tie)
        assert solve_demand(fingers, tie, other_than=track_demand(tie)) is None


def test_spread_lowers_the_demand():
    fingers = netlist_fingers(CASES / "regress" / "nand3b.cdl")
    least = place_all(fingers)
    spread = place_spread(fingers, least.cost[0])
    assert spread.demand < min(track_demand(tie) for tie in least.placements)
    assert spread.statuses[0] == "OPTIMAL"
    assert all(track_demand(tie) == spread.demand for tie in spread.placements)


# ----------------------------------------------------------------------------
# Planted fault: the old cost order
# ----------------------------------------------------------------------------

def test_fault_patch_says_it_is_deliberate():
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0].lower()


def breaks_with_copy(tmp_path, patch):
    source = source_copy(tmp_path, FAULT if patch else None)
    script = ("import sys\n"
              "from skcellsynth.cdl import read_cdl\n"
              "from skcellsynth.fold import fold_netlist\n"
              "from skcellsynth.place import place\n"
              "from skcellsynth.place_exact import fewest_breaks\n"
              "fingers = fold_netlist(read_cdl(sys.argv[1]))\n"
              "print(place(fingers).breaks, fewest_breaks(fingers))\n")
    environment = dict(os.environ, PYTHONPATH=str(source))
    result = subprocess.run([sys.executable, "-c", script, str(CASES / "skcell7t_xor2_tg.cdl")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return tuple(int(field) for field in result.stdout.split())


def test_old_cost_order_fails_use_case_1(tmp_path):
    placed, least = breaks_with_copy(tmp_path, patch=True)
    assert least == 2
    assert placed > least


def test_unpatched_copy_meets_use_case_1(tmp_path):
    placed, least = breaks_with_copy(tmp_path, patch=False)
    assert placed == least == 2


# ----------------------------------------------------------------------------
# Flips of the seed's second row
# ----------------------------------------------------------------------------

def _cuts_of(fingers, flips):
    from skcellsynth.model import Column
    columns = [Column(finger.gate if finger else "G", finger, None) for finger in fingers]
    return len(model_row_cuts(columns, [(flip, False) for flip in flips]))


def model_row_cuts(columns, flips):
    from skcellsynth.model import row_cuts
    return row_cuts(columns, flips, "n")


def test_row_flips_turn_the_earlier_finger_too():
    # a greedy pass keeps the first finger as drawn (VPWR|N1) and cuts
    # before VPWR|N2; the least turns the first to N1|VPWR
    from skcellsynth.model import Finger
    from skcellsynth.place import row_flips
    row = [Finger("MP0", 0, "n", "A", "VPWR", "N1", 800), Finger("MP1", 0, "n", "N1", "VPWR", "N2", 800)]
    assert row_flips(row) == [True, False]
    assert _cuts_of(row, row_flips(row)) == 0
    assert _cuts_of(row[::-1], row_flips(row[::-1])) == 0


def test_row_flips_count_a_gap_as_a_cut():
    # across the empty column b meets b, yet the strip is cut there; only
    # the second finger turned (c|b) lets the third abut, one cut in all
    from skcellsynth.model import Finger
    from skcellsynth.place import row_flips
    row = [Finger("M0", 0, "n", "G", "a", "b", 500), None, Finger("M1", 0, "n", "G", "b", "c", 500),
           Finger("M2", 0, "n", "G", "b", "d", 500)]
    assert _cuts_of(row, row_flips(row)) == 1


@pytest.mark.parametrize("seed", range(6))
def test_row_flips_match_every_flip_tried(seed):
    import random
    from skcellsynth.model import Finger
    from skcellsynth.place import flip_choices, row_flips
    rng = random.Random(seed)
    nets = ["a", "b", "c", "VPWR"]
    row = [None if rng.random() < 0.15 else Finger(f"M{i}", 0, "n", "G", rng.choice(nets), rng.choice(nets), 500)
           for i in range(7)]
    choices = [flip_choices(finger) if finger else (False,) for finger in row]
    least = min(_cuts_of(row, list(flips)) for flips in itertools.product(*choices))
    assert _cuts_of(row, row_flips(row)) == least


def test_search_without_a_placement_keeps_the_better_seed():
    # with almost no work the break search finds nothing; the greedy seed
    # of the 12-stage chain has 16 breaks and the seed of least flips 10,
    # the least (five cuts a row)
    from skcellsynth.place import place_all, seed_placement
    fingers = netlist_fingers(CASES / "regress" / "inv_chain12.cdl")
    assert seed_placement(fingers).breaks == 16
    assert seed_placement(fingers, least=True).breaks == 10
    placed = place_all(fingers, work_limit=(0.0001, 0.0001, 0.0001), tie_limit=1)
    assert placed.statuses[0] == "UNKNOWN"
    assert placed.cost[0] == 10
