# ----------------------------------------------------------------------------
# test_cells.py  Folded and tie cells of the library
# ----------------------------------------------------------------------------

from collections import Counter
from pathlib import Path

import pytest

from skcellsynth import template as tp
from skcellsynth.build import synthesise
from skcellsynth.cdl import read_cdl
from skcellsynth.fold import fold_netlist

CASES = Path(__file__).parent / "cases"

# Fingers of each device, from W over the strip's largest finger (0.51 um n,
# 0.805 um p), rounded up: 2.04 / 0.51, 3.22 / 0.805, 1.02 / 0.51, 1.61 / 0.805.
FINGERS = {
    "skcell7t_inv_x4": {"MN0": 4, "MP0": 4},
    "skcell7t_buf_x2": {"MN0": 1, "MP0": 1, "MN1": 2, "MP1": 2},
    "skcell7t_tiehi":  {"MN0": 1, "MP0": 1},
    "skcell7t_tielo":  {"MN0": 1, "MP0": 1},
}

# sites, beside the kit's inv_4 (5), buf_2 (4) and conb_1 (3)
SITES = {"skcell7t_inv_x4": 5, "skcell7t_buf_x2": 4, "skcell7t_tiehi": 3, "skcell7t_tielo": 3}

# drawn finger heights, nm
STRIP = {"n": (235, 745), "p": (1340, 2145)}


@pytest.fixture(scope="module", params=sorted(FINGERS))
def built(request):
    return request.param, *synthesise(CASES / f"{request.param}.cdl", core=True)


def gates_over(drawing, row):
    """Poly strips that cross a diffusion of the row, one per finger."""
    low, high = STRIP[row]
    diffusion = [rect for layer, rect, _ in drawing.shapes if layer == "diff" and low <= rect[1] < high]
    count = 0
    for layer, (x0, y0, x1, y1), _ in drawing.shapes:
        if layer != "poly" or x1 - x0 != 150:
            continue
        count += sum(x0 > d[0] and x1 < d[2] and y0 < d[1] and y1 > d[3] for d in diffusion)
    return count


def test_finger_count_per_device(built):
    name, drawing, report = built
    expected = FINGERS[name]
    per_device = Counter(finger.device for finger in fold_netlist(read_cdl(CASES / f"{name}.cdl")))
    assert dict(per_device) == expected
    assert report["fingers"] == sum(expected.values())


def test_drawn_gates_match_fingers(built):
    name, drawing, report = built
    expected = FINGERS[name]
    assert gates_over(drawing, "n") == sum(count for device, count in expected.items() if device.startswith("MN"))
    assert gates_over(drawing, "p") == sum(count for device, count in expected.items() if device.startswith("MP"))


def test_fingers_fit_their_strip(built):
    name, drawing, report = built
    for layer, (x0, y0, x1, y1), _ in drawing.shapes:
        if layer == "diff":
            assert any(low <= y0 and y1 <= high for low, high in STRIP.values()), (name, y0, y1)


def test_width_in_sites(built):
    name, drawing, report = built
    assert report["sites"] == SITES[name]
    assert drawing.width == SITES[name] * tp.SITE_WIDTH
