# ----------------------------------------------------------------------------
# test_taps.py  Tap pattern against OpenROAD and the latch-up limit
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from skcellsynth import template
from skcellsynth.taps import (row_distances, row_width, tap_positions,
                              worst_distance, worst_tap_distance)

FIXTURE = Path(__file__).parent / "cases" / "tap_pattern_openroad.txt"
# the pattern tests follow the fixture's one-site tap; the latch-up tests use
# skcell7t_tap as drawn
PATTERN_TAP = template.SITE_WIDTH
TAP_WIDTH = template.TAP_SITES * template.SITE_WIDTH
LIMIT = template.TAP_DISTANCE_LIMIT
DISTANCE = template.TAPCELL_DISTANCE


def nm(text):
    return round(float(text) * 1000)


def read_fixture(path):
    cases = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "case" and len(fields) == 7:
            distance, width, rows, row_width_, site, tap = fields[1:]
            cases.append({"distance": nm(distance), "width": nm(width), "rows": int(rows),
                          "row_width": nm(row_width_), "site": nm(site), "tap": nm(tap),
                          "taps": []})
        elif fields[0] == "row" and len(fields) >= 3 and cases:
            if int(fields[1]) != len(cases[-1]["taps"]):
                raise ValueError(f"{path.name}:{number}: rows out of order")
            cases[-1]["taps"].append([nm(x) for x in fields[3:]])
        else:
            raise ValueError(f"{path.name}:{number}: cannot read {line!r}")
    return cases


# ----------------------------------------------------------------------------
# Pattern against OpenROAD
# ----------------------------------------------------------------------------

def test_fixture_covers_wide_and_narrow_cores():
    cases = read_fixture(FIXTURE)
    widths = {case["width"] for case in cases if case["distance"] == DISTANCE}
    assert any(width > 2 * DISTANCE for width in widths)
    assert any(width < 2 * DISTANCE for width in widths)
    assert all(len(case["taps"]) == case["rows"] for case in cases)


@pytest.mark.parametrize("case", read_fixture(FIXTURE),
                         ids=lambda case: f"d{case['distance']}-w{case['width']}-r{case['rows']}")
def test_model_matches_openroad(case):
    assert row_width(case["width"], case["site"]) == case["row_width"]
    assert tap_positions(case["width"], case["rows"], case["distance"], case["tap"],
                         case["site"]) == case["taps"]


def test_inner_odd_rows_of_a_narrow_core_have_no_tap():
    pattern = tap_positions(25000, 5, DISTANCE, PATTERN_TAP)
    assert pattern == [[13800], [], [13800], [], [13800]]


def test_tap_that_just_fits_is_kept():
    assert tap_positions(28060, 3, DISTANCE, PATTERN_TAP)[1] == [27600]
    assert tap_positions(28059, 3, DISTANCE, PATTERN_TAP)[1] == []


# ----------------------------------------------------------------------------
# Worst distance under the exported distance
# ----------------------------------------------------------------------------

NO_TAP = pytest.mark.xfail(strict=True, reason=(
    "tapcell places no tap in a core narrower than one distance, snapped to "
    "the site, plus the tap's width (14.72 um for skcell7t_tap), so every well "
    "is left without a tap"))


def core_cases():
    for width in (10000, 20000, 25000, 27900, 28100, 40000, 60000, 100000):
        for rows in range(2, 9):
            marks = [NO_TAP] if width < DISTANCE else []
            yield pytest.param(width, rows, marks=marks, id=f"w{width}-r{rows}")


@pytest.mark.parametrize("width, rows", list(core_cases()))
def test_exported_distance_meets_limit(width, rows):
    assert worst_tap_distance(width, rows, DISTANCE, TAP_WIDTH, template.HEIGHT) <= LIMIT


def test_distance_just_past_limit_fails():
    assert worst_tap_distance(100000, 4, 15500, TAP_WIDTH, template.HEIGHT) > LIMIT


def test_hand_calculation():
    # Three rows, 20 um: the inner row has no tap of its own, so its top
    # edge at x = 0 reaches the bottom row's tap 13.8 um along and 1.5 rows up.
    expected = math.hypot(13800, 1.5 * template.HEIGHT)
    result = worst_tap_distance(20000, 3, DISTANCE, TAP_WIDTH, template.HEIGHT)
    assert expected <= result <= expected + 6


# ----------------------------------------------------------------------------
# Greatest of unequal rows, wells
# ----------------------------------------------------------------------------

def test_greatest_row_picked_in_both_orders():
    expected = math.hypot(40000 - 20000 - TAP_WIDTH, 1.5 * template.HEIGHT)

    bottom_worse = row_distances([[0], [20000]], 40000, TAP_WIDTH)
    top_worse = row_distances([[20000], [0]], 40000, TAP_WIDTH)
    assert bottom_worse[0][1] > bottom_worse[1][1]
    assert top_worse[1][1] > top_worse[0][1]

    for taps in ([[0], [20000]], [[20000], [0]]):
        assert expected <= worst_distance(taps, 40000, TAP_WIDTH) <= expected + 6


def test_nearest_tap_picked_in_either_order():
    assert row_distances([[0, 20000]], 40000, TAP_WIDTH) == \
        row_distances([[20000, 0]], 40000, TAP_WIDTH)


def test_nwell_shared_across_vpwr_only():
    substrate, nwell = zip(*row_distances([[], [], [10000], []], 20000, TAP_WIDTH))
    assert all(math.isfinite(value) for value in substrate)
    assert nwell[0] == nwell[1] == math.inf
    assert math.isfinite(nwell[2]) and math.isfinite(nwell[3])


def test_odd_top_row_has_its_own_nwell():
    substrate, nwell = zip(*row_distances([[10000], [10000], []], 20000, TAP_WIDTH))
    assert math.isfinite(substrate[2])
    assert nwell[2] == math.inf


def test_core_without_taps_is_infinite():
    assert worst_tap_distance(10000, 3, DISTANCE, TAP_WIDTH) == math.inf


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width, rows, distance", [
    (60000, 0, DISTANCE),
    (-60000, 4, DISTANCE),
    (300, 4, DISTANCE),
    (60000, 4, 0),
    (60000.0, 4, DISTANCE),
    (60000, True, DISTANCE),
])
def test_garbled_pattern_input_raises(width, rows, distance):
    with pytest.raises(ValueError):
        worst_tap_distance(width, rows, distance, TAP_WIDTH)


@pytest.mark.parametrize("taps, width", [
    ([], 20000),
    ([[19800]], 20000),
    ([[-460]], 20000),
    ([[0]], -20000),
    ([13800], 20000),
])
def test_garbled_tap_list_raises(taps, width):
    with pytest.raises(ValueError):
        row_distances(taps, width, TAP_WIDTH)

