# ----------------------------------------------------------------------------
# test_build.py  Command line builds, refusals and written views
# ----------------------------------------------------------------------------

import filecmp
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from skcellsynth import template as tp
from skcellsynth.__main__ import main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BAD = sorted((CASES / "bad").glob("*.cdl"))
CELLS = ["skcell7t_xor2_tg", "skcell7t_inv_x1", "skcell7t_tap", "skcell7t_fill_x1", "skcell7t_fill_x2"]
TWICE = ["skcell7t_xor2_tg", "skcell7t_inv_x1", "skcell7t_tap"]
REPORT_FIELDS = {"cell", "sites", "width_um", "breaks", "boundaries", "pads", "met1_nets", "cpu_s", "stages"}
PLACEMENT_FIELDS = {"status", "statuses", "ties", "all_ties_found", "least_breaks", "least_breaks_any", "chosen",
                    "compacted", "routes_tried", "routed", "router_runs", "demand", "spread", "spread_chosen", "lower_bound_sites",
                    "lower_bound_width_um", "cuts"}
LOGIC_STAGES = ["read", "fold", "place", "compact and route", "draw", "write"]
CLASSES = {"skcell7t_tap": "CORE WELLTAP", "skcell7t_fill_x1": "CORE SPACER", "skcell7t_fill_x2": "CORE SPACER",
           "skcell7t_xor2_tg": "CORE", "skcell7t_inv_x1": "CORE"}


def command_line(*arguments):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "src"), environment.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "skcellsynth", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def subckt_ports(path):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper() == ".SUBCKT":
            return fields[2:]
    raise AssertionError(f"{path.name} has no .SUBCKT line")


def untouched(folder):
    return not folder.exists() or not any(folder.iterdir())


def check_refusal(path, code, stderr):
    assert code == 1
    assert "Traceback" not in stderr
    assert len(stderr.splitlines()) == 1, stderr
    match = re.search(re.escape(str(path)) + r":(\d+):", stderr)
    if match is None:
        # a whole-file refusal names the file and no line
        assert stderr.startswith(f"skcellsynth: error: {path}: "), stderr
        return None
    return int(match.group(1))


# ----------------------------------------------------------------------------
# Builds through the command line
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every command line run of this module, started together because each
    process spends most of its time importing gdsfactory."""
    base = tmp_path_factory.mktemp("build")
    jobs = {}
    for cell in CELLS:
        for copy in range(2 if cell in TWICE else 1):
            out = base / f"{cell}_{copy}"
            jobs[(cell, copy)] = (["build", CASES / f"{cell}.cdl", "--core", "--out", out], out)
    jobs[("bad", 0)] = (["build", BAD[0], "--out", base / "bad"], base / "bad")
    missing = base / "absent" / "skcell7t_none.cdl"
    jobs[("missing", 0)] = (["build", missing, "--out", base / "missing"], base / "missing")
    escaped = base / "escaped" / "a" / "b" / "out"
    jobs[("escaped", 0)] = (["build", CASES / "bad" / "escaped_cell.cdl", "--out", escaped], base / "escaped")

    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), len(os.sched_getaffinity(0))))) as pool:
        futures = {key: pool.submit(command_line, *arguments) for key, (arguments, _) in jobs.items()}
        return {key: (futures[key].result(), jobs[key][1], jobs[key][0][1]) for key in jobs}


def built(runs, cell, copy=0):
    result, out, _ = runs[(cell, copy)]
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout), out


def lef_text(out, cell):
    return (out / "lef" / f"{cell}.lef").read_text()


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_bad_cases_present():
    assert len(BAD) >= 20


@pytest.mark.parametrize("path", BAD, ids=[path.stem for path in BAD])
def test_bad_netlist_refused(path, tmp_path, capsys):
    # the same entry point as the command line, run in this process
    out = tmp_path / "out"
    code = main(["build", str(path), "--out", str(out)])
    captured = capsys.readouterr()
    line = check_refusal(path, code, captured.err)
    assert line is None or 1 <= line <= len(path.read_text().splitlines())
    assert captured.out == ""
    assert untouched(out)


def test_bad_netlist_refused_by_command_line(runs):
    result, out, path = runs[("bad", 0)]
    check_refusal(path, result.returncode, result.stderr)
    assert result.stdout == ""
    assert untouched(out)


def test_escaped_cell_refused_by_command_line(runs):
    result, base, path = runs[("escaped", 0)]
    assert check_refusal(path, result.returncode, result.stderr) == 5
    assert "plain identifier" in result.stderr
    assert not base.exists()


def test_missing_file_refused(runs, tmp_path, capsys):
    result, out, path = runs[("missing", 0)]
    check_refusal(path, result.returncode, result.stderr)
    assert untouched(out)

    missing = tmp_path / "skcell7t_none.cdl"
    code = main(["build", str(missing), "--out", str(tmp_path / "out")])
    check_refusal(missing, code, capsys.readouterr().err)
    assert untouched(tmp_path / "out")


# ----------------------------------------------------------------------------
# Repeatability
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", TWICE)
def test_rebuild_is_identical(runs, cell):
    _, first = built(runs, cell, 0)
    _, second = built(runs, cell, 1)
    for view in (f"gds/{cell}.gds", f"lef/{cell}.lef"):
        assert (first / view).stat().st_size > 0
        assert filecmp.cmp(first / view, second / view, shallow=False), view


def test_same_cell_twice_in_one_process(tmp_path):
    from skcellsynth.build import build

    for out in ("first", "second"):
        build(CASES / "skcell7t_inv_x1.cdl", tmp_path / out)
    view = "gds/skcell7t_inv_x1.gds"
    assert filecmp.cmp(tmp_path / "first" / view, tmp_path / "second" / view, shallow=False)


# ----------------------------------------------------------------------------
# LEF and report
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_lef_macro(runs, cell):
    report, out = built(runs, cell)
    text = lef_text(out, cell)

    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    assert size
    assert float(size.group(1)) == pytest.approx(report["width_um"], abs=1e-9)
    assert float(size.group(2)) == pytest.approx(2.38, abs=1e-9)
    assert round(report["width_um"] * 1000) == report["sites"] * tp.SITE_WIDTH
    assert re.search(r"^\s*SITE skcell7t_site ;", text, re.M)
    assert re.findall(r"^\s*CLASS (.+?) ;", text, re.M) == [CLASSES[cell]]

    pins = re.findall(r"^  PIN (\S+)", text, re.M)
    assert pins == subckt_ports(CASES / f"{cell}.cdl")


def test_tap_is_two_sites(runs):
    report, out = built(runs, "skcell7t_tap")
    assert report["sites"] == 2
    assert "SIZE 0.920 BY 2.380 ;" in lef_text(out, "skcell7t_tap")


@pytest.mark.parametrize("cell", CELLS)
def test_report_fields(runs, cell):
    report, _ = built(runs, cell)
    assert REPORT_FIELDS <= set(report)
    assert report["cell"] == cell
    assert isinstance(report["met1_nets"], dict)
    assert report["cpu_s"] >= 0


def test_inverter_report(runs):
    report, _ = built(runs, "skcell7t_inv_x1")
    assert report["sites"] == 3
    assert report["met1_nets"] == {}
    assert report["breaks"] == 0
    assert set(report["placement"]) == PLACEMENT_FIELDS
    assert report["placement"]["status"] == "OPTIMAL"
    assert report["placement"]["lower_bound_sites"] <= report["sites"]


def test_xor2_report(runs):
    report, _ = built(runs, "skcell7t_xor2_tg")
    placement = report["placement"]
    assert report["breaks"] == placement["least_breaks"] == 2
    # a core cell keeps the least break count and takes no spread placement
    assert placement["spread"] == 0 and placement["spread_chosen"] is False
    assert placement["routed"] <= placement["routes_tried"] <= placement["compacted"] <= placement["ties"] <= 16
    assert placement["lower_bound_sites"] <= report["sites"]


@pytest.mark.parametrize("cell, stages", [("skcell7t_inv_x1", LOGIC_STAGES), ("skcell7t_tap", ["read", "draw", "write"])])
def test_stage_times(runs, cell, stages):
    report, _ = built(runs, cell)
    assert [times["stage"] for times in report["stages"]] == stages
    for times in report["stages"]:
        assert set(times) == {"stage", "elapsed_s", "cpu_s"}
        assert times["elapsed_s"] >= 0 and times["cpu_s"] >= 0
    result, _, _ = runs[(cell, 0)]
    printed = re.findall(rf"^skcellsynth: {cell}: (.+?)\s+elapsed", result.stderr, re.M)
    assert printed == stages


# ----------------------------------------------------------------------------
# Widening after a failed route
# ----------------------------------------------------------------------------

def test_failed_frame_is_not_routed_again(monkeypatch):
    from skcellsynth import build as build_module
    from skcellsynth.cdl import read_cdl
    from skcellsynth.fold import fold_netlist
    from skcellsynth.place import place
    from skcellsynth.route import RouteError

    netlist = read_cdl(CASES / "skcell7t_xor2_tg.cdl")
    placement = place(fold_netlist(netlist))
    frames = []

    def always_failing(frame):
        frames.append(frame)
        raise RouteError(f"planted failure {len(frames)}", net="Z")

    monkeypatch.setattr(build_module, "route", always_failing)
    with pytest.raises(RouteError, match=r"planted failure \d+$") as error:
        build_module._compact_and_route(netlist, placement)
    assert str(error.value) == f"planted failure {len(frames)}"

    # every frame routed differs from the one before, and none is narrower
    assert 2 <= len(frames) <= build_module.ATTEMPTS
    shapes = [(f.width, f.gates, [c.x for c in f.contacts], [p.x for p in f.pads]) for f in frames]
    for before, after in zip(shapes, shapes[1:]):
        assert after != before
    for before, after in zip(frames, frames[1:]):
        assert after.gates[-1] - after.gates[0] >= before.gates[-1] - before.gates[0]


def widening_stubs(monkeypatch, hold):
    """route always fails; compact ignores the widening on the calls that
    hold() picks, which gives the frame of the call before."""
    from skcellsynth import build as build_module
    from skcellsynth.route import RouteError

    real_compact = build_module.compact_with_straps
    calls, routed, last = [], [], {}

    def compact(name, placement, ports, extra_space=None, **keywords):
        calls.append(dict(extra_space or {}))
        if hold(len(calls)) and "frame" in last:
            return last["frame"]
        last["frame"] = real_compact(name, placement, ports, extra_space=extra_space, **keywords)
        return last["frame"]

    def route(frame):
        routed.append(frame)
        raise RouteError(f"planted failure {len(routed)}", net="Z")

    monkeypatch.setattr(build_module, "compact_with_straps", compact)
    monkeypatch.setattr(build_module, "route", route)
    return calls, routed


def xor2_placement():
    from skcellsynth.cdl import read_cdl
    from skcellsynth.fold import fold_netlist
    from skcellsynth.place import place

    netlist = read_cdl(CASES / "skcell7t_xor2_tg.cdl")
    return netlist, place(fold_netlist(netlist))


def test_unchanged_frame_is_not_an_attempt(monkeypatch):
    from skcellsynth import build as build_module
    from skcellsynth.route import RouteError

    netlist, placement = xor2_placement()
    calls, routed = widening_stubs(monkeypatch, hold=lambda call: call % 2 == 0)
    with pytest.raises(RouteError):
        build_module._compact_and_route(netlist, placement)
    assert len(routed) == build_module.ATTEMPTS
    assert len(calls) >= 2 * build_module.ATTEMPTS - 1


@pytest.mark.parametrize("margin", [0, 5], ids=["at_the_limit", "past_the_limit"])
def test_widening_stops_at_the_width_already_routed(monkeypatch, margin):
    # a frame as wide as the limit is not routed, one narrower is
    from skcellsynth import build as build_module
    from skcellsynth.route import RouteError

    netlist, placement = xor2_placement()
    _, routed = widening_stubs(monkeypatch, hold=lambda call: False)
    with pytest.raises(RouteError):
        build_module._compact_and_route(netlist, placement)
    widths = [frame.width for frame in routed]
    assert len(set(widths)) >= 2
    limit = sorted(set(widths))[1] + margin

    _, limited = widening_stubs(monkeypatch, hold=lambda call: False)
    with pytest.raises(RouteError, match="planted failure"):
        build_module._compact_and_route(netlist, placement, limit=limit)
    assert all(frame.width < limit for frame in limited)
    assert [frame.width for frame in limited] == [width for width in widths if width < limit][:len(limited)]
    assert len(limited) == sum(1 for width in widths if width < limit)


def test_widening_that_never_moves_ends(monkeypatch):
    from skcellsynth import build as build_module
    from skcellsynth.route import RouteError

    netlist, placement = xor2_placement()
    calls, routed = widening_stubs(monkeypatch, hold=lambda call: True)
    with pytest.raises(RouteError):
        build_module._compact_and_route(netlist, placement)
    assert len(routed) == 1
    assert len(calls) == build_module.ATTEMPTS * build_module.WIDENINGS + build_module.ROOM_WIDENINGS + \
        build_module.LICON_STEPS


# ----------------------------------------------------------------------------
# Regression set
# ----------------------------------------------------------------------------

def test_batch_builds_the_rest_when_one_fails(tmp_path):
    out = tmp_path / "out"
    stale = [out / "gds" / "wrong_model.gds", out / "lef" / "wrong_model.lef", out / "reports" / "wrong_model.json"]
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale")
    missing = tmp_path / "no_such_cell.cdl"
    result = command_line("batch", CASES / "bad" / "wrong_model.cdl", missing, CASES / "skcell7t_inv_x1.cdl",
                          "--out", out, "--jobs", 2)
    assert result.returncode == 1, result.stderr
    assert "1 of 3 cells built" in result.stderr
    assert str(missing) in result.stderr
    assert not any(path.exists() for path in stale)
    report = json.loads((out / "reports" / "skcell7t_inv_x1.json").read_text())
    assert report["sites"] == 3
    assert (out / "gds" / "skcell7t_inv_x1.gds").exists() and (out / "lef" / "skcell7t_inv_x1.lef").exists()


def test_batch_reports_a_crash_and_goes_on(monkeypatch, tmp_path):
    from skcellsynth import __main__ as command
    from skcellsynth import build as build_module

    def crash(cdl, out):
        raise KeyError("planted")

    monkeypatch.setattr(build_module, "build", crash)
    cdl, report, error = command._build_one((str(CASES / "skcell7t_inv_x1.cdl"), str(tmp_path),
                                             "skcell7t_inv_x1"))
    assert report is None
    assert "skcell7t_inv_x1.cdl: KeyError: 'planted'" in error


def test_batch_of_good_cells_passes(tmp_path):
    result = command_line("batch", CASES / "skcell7t_inv_x1.cdl", CASES / "skcell7t_tap.cdl", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "2 of 2 cells built" in result.stderr
    # the pool ends its idle workers with SIGTERM, quietly
    assert "Traceback" not in result.stderr


def test_every_regression_netlist_is_signed_off():
    # make regress builds every file, so a file missing from the sign-off
    # list would be built and never judged
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "regress.toml").read_text())
    listed = set(config["library"]["cells"])
    files = {path.stem for path in (CASES / "regress").glob("*.cdl")}
    assert len(files) >= 15
    assert listed == files
    assert config["library"]["tap"] == "skcell7t_tap"
    assert [cell["name"] for cell in config["cell"]] == ["skcell7t_tap"]


# ----------------------------------------------------------------------------
# Choice among tied placements
# ----------------------------------------------------------------------------

class Stub:
    """A placement that compacts to a given width and routes to another,
    or fails to route when routed_width is None."""

    def __init__(self, name, first_width, routed_width, loose_width=None, demand=0):
        self.name = name
        self.first_width = first_width
        self.routed_width = routed_width
        self.loose_width = loose_width or first_width
        self.demand = demand


def narrowest(monkeypatch, stubs, runs=None, spread=None):
    from types import SimpleNamespace

    from skcellsynth import build as build_module
    from skcellsynth.place import Placed
    from skcellsynth.route import RouteError

    routed = []

    def fake_compact(name, placement, ports, straps=None, **_):
        return SimpleNamespace(width=placement.loose_width if straps == set() else placement.first_width)

    def fake_route(netlist, placement, attempts, budget, failed=None, limit=None, cap=None):
        # an unwidened frame routes at the first compaction or not at all
        assert budget.take()
        routed.append((placement.name, attempts))
        if placement.routed_width is None or (attempts == 1 and placement.routed_width > placement.first_width):
            raise RouteError(f"{placement.name} does not route", net="Y")
        return SimpleNamespace(width=placement.routed_width), []

    monkeypatch.setattr(build_module, "compact", fake_compact)
    monkeypatch.setattr(build_module, "compact_with_straps", fake_compact)
    monkeypatch.setattr(build_module, "demand", lambda placement: placement.demand)
    monkeypatch.setattr(build_module, "_compact_and_route", fake_route)
    if runs is not None:
        monkeypatch.setattr(build_module, "ROUTE_RUNS", runs)
    netlist = SimpleNamespace(name="stub", signal_ports=lambda: ["A", "Y"])
    placed = Placed(list(stubs), "OPTIMAL", (0, 0, 1), True, ["OPTIMAL"] * 3)
    calls = []

    def spread_call():
        calls.append(1)
        return list(spread)

    result = build_module._narrowest(netlist, placed, None if spread is None else spread_call)
    if spread is not None:
        routed.append(("spread calls", len(calls)))
    return result, routed


@pytest.mark.parametrize("reverse", [False, True], ids=["narrow_second", "narrow_first"])
def test_narrowest_routed_tie_is_kept(monkeypatch, reverse):
    # a compacts narrower but routes wider than b
    stubs = [Stub("a", 2300, 3220), Stub("b", 2760, 2760)]
    (frame, _, placement, choice), routed = narrowest(monkeypatch, stubs[::-1] if reverse else stubs)
    assert placement.name == "b"
    assert frame.width == 2760
    assert routed == [("a", 1), ("b", 1), ("a", build_module_attempts())]
    assert choice["routes_tried"] == choice["routed"] == 2
    assert choice["router_runs"] == 3


def build_module_attempts():
    from skcellsynth import build as build_module
    return build_module.ATTEMPTS


def test_widened_tie_narrower_than_the_first_routed(monkeypatch):
    # a fails unwidened and routes widened at 2530, under b's 2760
    (frame, _, placement, _), _ = narrowest(monkeypatch, [Stub("a", 2300, 2530), Stub("b", 2760, 2760)])
    assert placement.name == "a"
    assert frame.width == 2530


def test_router_runs_are_limited(monkeypatch):
    from skcellsynth.route import RouteError
    stubs = [Stub(name, 2300, None) for name in "abcd"]
    with pytest.raises(RouteError):
        narrowest(monkeypatch, stubs, runs=3)
    (_, _, placement, choice), routed = narrowest(monkeypatch, stubs[:2] + [Stub("e", 2760, 2760)], runs=3)
    assert placement.name == "e"
    assert choice["router_runs"] == 3
    assert [name for name, _ in routed] == ["a", "b", "e"]


def test_equal_width_keeps_the_first(monkeypatch):
    (_, _, placement, choice), routed = narrowest(monkeypatch, [Stub("a", 2760, 2760), Stub("b", 2760, 2760)])
    assert placement.name == "a"
    assert routed == [("a", 1)]


def test_no_narrower_tie_is_not_routed(monkeypatch):
    # b and d compact no narrower than c routes, so they are never routed;
    # a routes widened at 2760, which is no better than c
    stubs = [Stub("a", 2300, 2760), Stub("b", 2760, 2760), Stub("c", 2300, 2300), Stub("d", 2300, None)]
    (_, _, placement, choice), routed = narrowest(monkeypatch, stubs)
    assert placement.name == "c"
    assert routed == [("a", 1), ("c", 1)]
    assert choice["routes_tried"] == 2 and choice["routed"] == 1


def test_lower_bound_is_the_least_loose_width(monkeypatch):
    stubs = [Stub("a", 2760, 2760, loose_width=1840), Stub("b", 2760, 2760, loose_width=2300)]
    (_, _, _, choice), _ = narrowest(monkeypatch, stubs)
    assert choice["lower_bound_sites"] == 4
    (_, _, _, choice), _ = narrowest(monkeypatch, stubs[::-1])
    assert choice["lower_bound_sites"] == 4


@pytest.mark.parametrize("reverse", [False, True], ids=["low_demand_second", "low_demand_first"])
def test_ties_are_routed_in_order_of_demand(monkeypatch, reverse):
    # y asks for fewer horizontal tracks and goes first; x is narrower and
    # is routed after it
    stubs = [Stub("x", 2300, 2300, demand=3), Stub("y", 2760, 2760, demand=1)]
    (frame, _, placement, _), routed = narrowest(monkeypatch, stubs[::-1] if reverse else stubs)
    assert routed == [("y", 1), ("x", 1)]
    assert placement.name == "x" and frame.width == 2300


def test_spread_routes_when_no_tie_does(monkeypatch):
    # the tie fails in every frame, so the spread placement is taken
    (frame, _, placement, choice), routed = narrowest(monkeypatch, [Stub("a", 2300, None, demand=2)],
                                                      spread=[Stub("s", 2760, 2760, demand=1)])
    assert placement.name == "s" and frame.width == 2760
    assert routed == [("a", 1), ("s", 1), ("a", build_module_attempts()), ("spread calls", 1)]
    assert choice["spread"] == 1 and choice["spread_chosen"] is True
    assert choice["lower_bound_sites"] == 5


def test_spread_is_not_placed_when_a_tie_routes_at_its_bound(monkeypatch):
    (_, _, placement, choice), routed = narrowest(monkeypatch, [Stub("a", 2300, 2300, demand=3)],
                                                  spread=[Stub("s", 2300, 2300, demand=1)])
    assert placement.name == "a"
    assert routed == [("a", 1), ("spread calls", 0)]
    assert choice["spread"] == 0 and choice["spread_chosen"] is False


def test_narrower_tie_beats_a_routed_spread(monkeypatch):
    # the tie routes widened at 2530 and the spread placement at 2760
    (_, _, placement, choice), routed = narrowest(monkeypatch, [Stub("a", 2300, 2530, demand=2)],
                                                  spread=[Stub("s", 2760, 2760, demand=1)])
    assert placement.name == "a"
    assert routed == [("a", 1), ("s", 1), ("a", build_module_attempts()), ("spread calls", 1)]
    assert choice["spread_chosen"] is False


@pytest.mark.parametrize("tie_demand, first", [(5, "a"), (6, "s")], ids=["under", "at_the_limit"])
def test_crowded_ties_route_after_the_spread(monkeypatch, tie_demand, first):
    # ties whose least demand reaches SPREAD_DEMAND wait behind the spread
    # placements; one under it goes first
    from skcellsynth import build as build_module
    assert build_module.SPREAD_DEMAND == 6
    stubs = [Stub("a", 2300, 2300, demand=tie_demand), Stub("b", 2300, 2300, demand=tie_demand + 1)]
    (_, _, placement, _), routed = narrowest(monkeypatch, stubs, spread=[Stub("s", 2300, 2300, demand=2)])
    assert routed[0] == (first, 1)
    assert placement.name == first


def test_no_tie_routes_raises(monkeypatch):
    from skcellsynth.route import RouteError
    with pytest.raises(RouteError, match="b does not route"):
        narrowest(monkeypatch, [Stub("a", 2300, None), Stub("b", 2760, None)])


# ----------------------------------------------------------------------------
# Proof of the placement
# ----------------------------------------------------------------------------

def unproved(monkeypatch, term=1):
    from skcellsynth import build as build_module
    real = build_module.place_all

    def place_all(fingers, **limits):
        placed = real(fingers, **limits)
        placed.statuses[term] = "FEASIBLE"
        placed.status = "FEASIBLE"
        return placed

    monkeypatch.setattr(build_module, "place_all", place_all)
    return build_module


def test_core_cell_with_unproved_breaks_is_refused(monkeypatch):
    from skcellsynth.place import PlaceError
    build_module = unproved(monkeypatch, term=0)
    with pytest.raises(PlaceError, match="the least diffusion breaks among the placements that fit the room of "
                                         "this core cell was not proved"):
        build_module.synthesise(CASES / "skcell7t_inv_x1.cdl", core=True)


@pytest.mark.parametrize("term, name", [(1, "cut boundaries"), (2, "poly contact pads")])
def test_core_cell_with_an_unproved_tie_breaker_is_built_and_marked(monkeypatch, term, name):
    # the proof rule asks for the break count only; the tie-breakers'
    # status goes in the report, and signoff/pending lists it
    build_module = unproved(monkeypatch, term=term)
    _, report = build_module.synthesise(CASES / "skcell7t_inv_x1.cdl", core=True)
    assert report["placement"]["statuses"][name] == "FEASIBLE"
    assert report["placement"]["statuses"]["diffusion breaks"] == "OPTIMAL"


def test_unproved_placement_is_marked(monkeypatch):
    build_module = unproved(monkeypatch)
    _, report = build_module.synthesise(CASES / "skcell7t_inv_x1.cdl")
    assert report["placement"]["status"] == "FEASIBLE"
    assert report["placement"]["statuses"]["cut boundaries"] == "FEASIBLE"


def test_a_strap_that_cannot_come_back_is_asked_for_once(monkeypatch):
    # every compaction that keeps a strap fails: the straps are refused
    # once and the frame then widens, so the router gets every attempt
    from skcellsynth import build as build_module
    from skcellsynth.compact import CompactionError
    from skcellsynth.route import RouteError

    netlist, placement = xor2_placement()
    real_compact = build_module.compact_with_straps
    asked, routed = [], []

    def compact(name, placement, ports, extra_space=None, keep=frozenset(), **keywords):
        if keep:
            asked.append(frozenset(keep))
            raise CompactionError("planted: the straps do not fit")
        return real_compact(name, placement, ports, extra_space=extra_space, **keywords)

    def route(frame):
        routed.append(frame)
        error = RouteError(f"planted failure {len(routed)}", net="Z", where=("boundary", 1))
        raise error

    monkeypatch.setattr(build_module, "compact_with_straps", compact)
    monkeypatch.setattr(build_module, "route", route)
    with pytest.raises(RouteError, match="planted failure"):
        build_module._compact_and_route(netlist, placement)
    assert len(routed) == build_module.ATTEMPTS
    assert len(asked) == len(set(asked))
