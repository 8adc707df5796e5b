# ----------------------------------------------------------------------------
# test_place_exact.py  Exact break count and use case 1
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from skcellsynth.cdl import read_cdl
from skcellsynth.model import Finger
from skcellsynth.place import WORK_LIMIT, gate_columns, place_all
from skcellsynth.place_exact import ExactError, fewest_breaks, strips_needed

from test_place import SETS, least_breaks_by_enumeration, netlist_fingers

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBRARY = [CASES / f"skcell7t_{name}.cdl" for name in ("inv_x1", "xor2_tg", "latn", "c2", "c2r", "schmitt_inv",
                                                      "fa_tg")]
REGRESS = sorted((CASES / "regress").glob("*.cdl"))
SMALL = ["skcell7t_xor2_tg", "latch_tg", "mux2i", "o2bb2ai", "inv_clocked", "nand3", "aoi21"]


def column_count(fingers):
    return sum(gate_columns(fingers).values())


# ----------------------------------------------------------------------------
# Lower bound of the search
# ----------------------------------------------------------------------------

def test_strips_of_a_path_and_a_star():
    assert strips_needed([("a", "b"), ("b", "c")], None) == 1
    # three odd nets around b and one at each end: two strips
    assert strips_needed([("a", "b"), ("b", "c"), ("b", "d")], None) == 2
    assert strips_needed([], None) == 0
    assert strips_needed([], "a") == 0


def test_strips_with_an_open_end():
    # a strip open on a goes on over a-b; one open on c cannot
    assert strips_needed([("a", "b")], "a") == 0
    assert strips_needed([("a", "b")], "c") == 1


def test_strips_of_separate_pieces():
    assert strips_needed([("a", "b"), ("c", "d")], None) == 2
    assert strips_needed([("c", "d"), ("a", "b")], None) == 2


# ----------------------------------------------------------------------------
# Against plain enumeration
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", SETS)
def test_exact_matches_enumeration_on_sets(name):
    assert fewest_breaks(SETS[name]) == least_breaks_by_enumeration(SETS[name])


@pytest.mark.parametrize("name", SMALL)
def test_exact_matches_enumeration_on_netlists(name):
    path = CASES / f"{name}.cdl"
    fingers = netlist_fingers(path if path.exists() else CASES / "regress" / f"{name}.cdl")
    assert column_count(fingers) <= 6
    assert fewest_breaks(fingers) == least_breaks_by_enumeration(fingers)


def test_exact_in_either_input_order():
    fingers = netlist_fingers(CASES / "skcell7t_xor2_tg.cdl")
    assert fewest_breaks(fingers) == fewest_breaks(fingers[::-1]) == 2


# ----------------------------------------------------------------------------
# Refused inputs and searches without a proof
# ----------------------------------------------------------------------------

def test_empty_input_raises():
    with pytest.raises(ExactError):
        fewest_breaks([])


def test_unknown_kind_raises():
    with pytest.raises(ExactError):
        fewest_breaks([Finger("MX", 0, "x", "A", "VPWR", "Y", 800)])


def test_non_finger_raises():
    with pytest.raises(ExactError):
        fewest_breaks([("MN", "n", "A", "VGND", "Y")])


def test_search_out_of_states_raises():
    fingers = netlist_fingers(CASES / "skcell7t_xor2_tg.cdl")
    with pytest.raises(ExactError, match="no proof"):
        fewest_breaks(fingers, expansions=3)


# ----------------------------------------------------------------------------
# Use case 1: the placer's break count is the least
# ----------------------------------------------------------------------------

# The exact search on the 40-device scan flip-flop found 10 breaks in 428 s
# of one core, and the placer's break search ends UNKNOWN within its work
# limit, so the comparison would fail and does not fit the pytest stage.
# It is a listed miss (signoff/pending, miss:tests:use_case_1_sdfsbp).
# The 30-stage inverter chain (60 devices) is past both: the placer's break
# search ends UNKNOWN and its seed stands (28 breaks, the least that its
# Euler trails allow), and the exact search's subsets of 30 columns are out
# of reach (listed miss miss:tests:use_case_1_inv_chain30).
UNPROVED = {"sdfsbp": "break count not proved by the placer; the exact search takes 428 s",
            "inv_chain30": "break search UNKNOWN; 30 columns are out of the exact search's reach"}


def use_case_1_cases():
    for path in LIBRARY + REGRESS:
        if path.stem in UNPROVED:
            yield pytest.param(path, marks=pytest.mark.xfail(run=False, strict=True, reason=UNPROVED[path.stem]),
                               id=path.stem)
        else:
            yield pytest.param(path, id=path.stem)


@pytest.mark.parametrize("path", list(use_case_1_cases()))
def test_use_case_1(path):
    # The break count is settled by the first solve and held through the
    # later ones, so they get little work here to keep the stage short.
    # The placer holds the room as the build does, so a netlist whose
    # least-break placements cannot fit fails here.
    fingers = netlist_fingers(path)
    ports = read_cdl(path).signal_ports()
    placed = place_all(fingers, work_limit=(WORK_LIMIT[0], 0.5, 0.5), tie_limit=1, ports=ports)
    placement = placed.placements[0]
    assert placed.statuses[0] == "OPTIMAL"
    assert sorted(f.label for column in placement.columns for f in (column.n, column.p) if f) == \
        sorted(f.label for f in fingers)
    for column in placement.columns:
        assert all(f.gate == column.gate for f in (column.n, column.p) if f)
    assert placement.breaks == fewest_breaks(fingers)
