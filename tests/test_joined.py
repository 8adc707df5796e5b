# ----------------------------------------------------------------------------
# test_joined.py  Router connection check and its planted fault
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from skcellsynth.build import _compact_and_route
from skcellsynth.cdl import read_cdl
from skcellsynth.fold import fold_netlist
from skcellsynth.place import place
from skcellsynth.route import Routed, UnjoinedError, check_joined, shorted, unreached

from patched import source_copy

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "route_drops_wire.patch"

TERMINALS = [("li1", (0, 0, 170, 170), "first"), ("li1", (800, 0, 970, 170), "second")]


def li1_bar(x0, x1):
    return ("li1", (x0, 0, x1, 170))


# ----------------------------------------------------------------------------
# Walk of one net
# ----------------------------------------------------------------------------

def test_one_bar_joins_both_terminals():
    assert unreached([li1_bar(0, 970)], TERMINALS) == []


@pytest.mark.parametrize("gap, joined", [(0, True), (5, False)])
def test_abutting_bars_join_and_a_gap_does_not(gap, joined):
    shapes = [li1_bar(0, 400), li1_bar(400 + gap, 970)]
    assert (unreached(shapes, TERMINALS) == []) is joined
    assert (unreached(shapes[::-1], TERMINALS) == []) is joined


def test_kissing_corners_do_not_join():
    shapes = [("li1", (0, 0, 400, 170)), ("li1", (400, 170, 600, 340)), ("li1", (600, 0, 970, 170))]
    assert unreached(shapes, TERMINALS) == ["second"]


@pytest.mark.parametrize("mcon, joined", [((330, 0, 500, 170), True), ((330, 400, 500, 570), False)])
def test_mcon_joins_li1_to_met1(mcon, joined):
    # li1 stubs under each terminal, met1 from the first stub to the second
    shapes = [li1_bar(0, 500), li1_bar(700, 970), ("met1", (300, -30, 1000, 200)), ("mcon", (800, 0, 970, 170))]
    shapes.append(("mcon", mcon))
    assert (unreached(shapes, TERMINALS) == []) is joined


def test_met1_alone_does_not_reach_an_li1_terminal():
    shapes = [li1_bar(0, 170), ("met1", (0, 0, 970, 170))]
    assert unreached(shapes, TERMINALS) == ["second"]


@pytest.mark.parametrize("order", [0, 1])
def test_walk_names_every_missing_terminal(order):
    terminals = TERMINALS + [("li1", (1600, 0, 1770, 170), "third")]
    if order:
        terminals = [terminals[0]] + terminals[:0:-1]
    missing = unreached([li1_bar(0, 170)], terminals)
    assert sorted(missing) == ["second", "third"]


def test_net_without_shapes_reaches_nothing():
    assert unreached([], TERMINALS) == ["first", "second"]


# ----------------------------------------------------------------------------
# Shorts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("nets", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("gap, short", [(0, True), (5, False)])
def test_shorted_at_the_limit(nets, gap, short):
    routed = Routed(width=2000)
    routed.add(nets[0], "li1", (0, 0, 400, 170))
    routed.add(nets[1], "li1", (400 + gap, 0, 800, 170))
    assert shorted(routed) == ([("a", "b")] if short else [])


# ----------------------------------------------------------------------------
# Routed cell
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter():
    netlist = read_cdl(CASES / "skcell7t_inv_x1.cdl")
    return _compact_and_route(netlist, place(fold_netlist(netlist)))


def without(routed, net, layer):
    """A copy of the routed shapes with one net's shapes on one layer gone."""
    copy = Routed(width=routed.width, pins=dict(routed.pins))
    for name, shapes in routed.shapes.items():
        for shape_layer, rect in shapes:
            if not (name == net and shape_layer == layer):
                copy.add(name, shape_layer, rect)
    return copy


def test_routed_inverter_is_joined(inverter):
    frame, routed = inverter
    check_joined(frame, routed)


@pytest.mark.parametrize("net", ["A", "Y", "VGND"])
def test_lost_li1_is_named(inverter, net):
    frame, routed = inverter
    with pytest.raises(UnjoinedError) as error:
        check_joined(frame, without(routed, net, "li1"))
    assert error.value.nets == {net}
    assert f"net {net} " in str(error.value)


def test_touching_nets_are_named(inverter):
    frame, routed = inverter
    copy = without(routed, "", "")
    y_box = next(rect for layer, rect in routed.shapes["Y"] if layer == "li1")
    copy.add("A", "li1", y_box)
    with pytest.raises(UnjoinedError) as error:
        check_joined(frame, copy)
    assert "nets A and Y touch" in str(error.value)


# ----------------------------------------------------------------------------
# Planted fault: a router that drops a wire
# ----------------------------------------------------------------------------

def build_copy(tmp_path, patch):
    """Build skcell7t_inv_x1 with a copy of the sources, patched or not."""
    environment = dict(os.environ, PYTHONPATH=str(source_copy(tmp_path, FAULT if patch else None)))
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "skcellsynth", "build", str(CASES / "skcell7t_inv_x1.cdl"),
                             "--out", str(out)], cwd=tmp_path, env=environment, capture_output=True, text=True)
    return result, out


def test_fault_patch_says_it_is_deliberate():
    assert "deliberate test bug" in FAULT.read_text().splitlines()[0].lower()


def test_dropped_wire_stops_the_build(tmp_path):
    result, out = build_copy(tmp_path, patch=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "net Y does not reach" in result.stderr
    assert not out.exists()


def test_unpatched_copy_builds(tmp_path):
    result, out = build_copy(tmp_path, patch=False)
    assert result.returncode == 0, result.stderr
    assert (out / "gds" / "skcell7t_inv_x1.gds").exists()
