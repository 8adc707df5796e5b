# ----------------------------------------------------------------------------
# test_study.py  Exact routing study on small frames
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from skcellsynth import route, study
from skcellsynth.cdl import read_cdl
from skcellsynth.compact import compact_with_straps
from skcellsynth.fold import fold_netlist
from skcellsynth.place import place_all, seed_placement

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INV = CASES / "study" / "inv.cdl"


def frame_of(path, seeded=False):
    netlist = read_cdl(path)
    fingers = fold_netlist(netlist)
    ports = netlist.signal_ports()
    placement = seed_placement(fingers) if seeded else place_all(fingers, ports=ports).placements[0]
    return compact_with_straps(netlist.name, placement, ports)


def command(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "skcellsynth.study", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT, timeout=120)


@pytest.fixture(scope="module")
def buffer():
    frame = frame_of(CASES / "skcell7t_buf_x2.cdl")
    return frame, route.Grid(frame)


# ----------------------------------------------------------------------------
# Answers
# ----------------------------------------------------------------------------

def test_inverter_routes_and_its_wires_join():
    frame = frame_of(INV)
    found = study.study(frame, work=10.0)
    assert found.answer == study.ROUTED
    assert found.work > 0 and found.booleans > 0
    route.check_joined(frame, found.routed)
    assert set(found.routed.pins) == {"A", "Y"}


def test_counted_booleans_are_the_models():
    plan = study.Plan(frame_of(INV))
    plan.prepare()
    model = study.Model(plan)
    booleans = sum(1 for variable in model.cp.proto.variables if list(variable.domain) == [0, 1])
    assert plan.booleans == booleans


def crossing_closed(frame, grid):
    """Every node at the middle gate is closed to every net except met1 on
    T3, so X_N, whose poly contact lies left of that gate and whose
    contacts lie right of it, must cross on that one node."""
    x = frame.gates[1]
    spans = {net: [c.x for c in frame.contacts if c.net == net] + [p.x for p in frame.pads if p.net == net]
             for net in ("X_N", "A")}
    assert min(spans["X_N"]) < x < max(spans["X_N"]) and min(spans["A"]) > x
    kept = grid.nodes["met1", x, "T3"]
    at_gate = {grid.node_element[node] for node, key in enumerate(grid.node_keys) if key[1] == x and node != kept}
    return {net: set(at_gate) for net in ("A", "X", "X_N", "VGND", "VPWR")}, x, kept


def test_buffer_crossing_on_one_node_routes(buffer):
    # the frame with the one node left still routes while A may take a
    # pin on the right of the gate, next to its poly contact
    frame, grid = buffer
    closed, _, _ = crossing_closed(frame, grid)
    assert study.study(frame, work=20.0, closed=closed, grid=grid).answer == study.ROUTED


def test_two_nets_on_one_node_are_proved_unroutable(buffer):
    # A's pin keepouts right of the gate are closed too, so A, whose poly
    # contact lies right of the gate, must cross on the same node as X_N;
    # one node cannot hold two nets
    frame, grid = buffer
    closed, x, kept = crossing_closed(frame, grid)
    closed["A"] |= {keepout for node, keepout in grid.pin_keepout.items() if grid.node_keys[node][1] > x}
    plan = study.Plan(frame, grid, closed)
    for net_plan in plan.nets:
        if net_plan.net in ("A", "X_N"):
            assert grid.node_element[kept] in net_plan.elements
            assert not net_plan.blocked
    found = study.study(frame, work=20.0, closed=closed, grid=grid)
    assert found.answer == study.UNROUTABLE
    assert found.routed is None


def test_dense_frame_with_tiny_work_is_unknown():
    frame = frame_of(CASES / "regress" / "mux2i.cdl", seeded=True)
    found = study.study(frame, work=0.001)
    assert found.answer == study.UNKNOWN
    assert found.routed is None


def test_model_over_the_limit_is_refused(monkeypatch):
    monkeypatch.setattr(study, "BOOLEANS_MAX", 100)
    found = study.study(frame_of(INV), work=10.0)
    assert found.answer.startswith(f"{study.REFUSED}: the model needs")
    assert found.work == 0 and found.routed is None


@pytest.mark.parametrize("work", [0, -1.0, float("nan"), "1"])
def test_work_must_be_a_positive_number(work):
    with pytest.raises(ValueError):
        study.study(None, work=work)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_prints_one_line_per_frame():
    run = command(INV, "--work", "10")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) >= 1
    assert all(line.startswith("placement ") and f"  {study.ROUTED}  " in line for line in lines)


@pytest.mark.parametrize("arguments, status", [
    (["tests/cases/study/missing.cdl"], 1),
    ([INV, "--work", "ten"], 2),
    ([INV, "--work", "0"], 2),
    ([INV, "--workers", "0"], 2),
    ([INV, "--widen", "wide"], 2),
    ([], 2),
])
def test_command_refuses_bad_input_in_one_line(arguments, status):
    run = command(*arguments)
    assert run.returncode == status
    assert run.stdout == ""
    assert len(run.stderr.splitlines()) == 1
    assert run.stderr.startswith("skcellsynth.study: error: ")
    assert "Traceback" not in run.stderr


def test_frames_of_a_build_are_studied_beside_the_count():
    run = command(INV, "--work", "10", "--build")
    assert run.returncode == 0, run.stderr
    assert "inv: built at 3 sites" in run.stderr
    lines = run.stdout.splitlines()
    assert lines and lines[0].startswith("placement  0  first")
    # a frame that the count finds short is never called routed
    for line in lines:
        short = int(line.split("short places")[1].split()[0])
        assert not (short and f"  {study.ROUTED}  " in line)
