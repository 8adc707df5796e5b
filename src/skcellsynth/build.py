# ----------------------------------------------------------------------------
# build.py  One cell from CDL to GDS, LEF and report
# ----------------------------------------------------------------------------

import errno
import os
import re
import time
from pathlib import Path

from . import template as tp
from .cdl import cell_name, read_cdl
from .compact import CompactionError, compact, compact_with_straps, strap_candidates
from .draw import GridError, check_grid, check_licons, fill_cell, logic_cell, tap_cell, write_gds
from .files import make_folders, remove_folders, remove_views, staging, sweep_staging, write_text
from .fold import FoldError, fold_netlist
from .interrupt import Interrupted
from .lef import write_lef
from .model import NetlistError, shown
from .place import (NAMES, OTHER_EXCESS_WORK, OTHER_ROOM_WORK, OTHER_TIE_WORK, OTHER_TIES, OTHER_WORK, PlaceError,
                    place_all, place_spread)
from .place import track_demand as demand
from .room import frame_room, model_place, placement_room, short_places, single_licons
from .route import RouteError, UnjoinedError, route

ATTEMPTS   = 6       # frames routed for one placement
WIDENING   = 115     # nm of a gap's first widening, doubled each time
WIDENINGS  = 4       # compactions for each frame routed, at most
ROOM_WIDENINGS = 6   # compactions that widen a frame short of nodes, at most
LICON_STEPS = 2      # compactions counted again after second licons are dropped
ROUTE_RUNS = 36      # router runs for one cell over all its tied placements
ROOM_CAP   = 4       # sites over the lower bound that a frame short of nodes may grow to
CUTS       = 4       # placements cut at their most contested place and placed again
OTHER_RUNS = 16      # the same for a cell that need not be core
SPREAD_DEMAND = 6    # least tie demand at which spread placements are routed first

STAGE_ERRORS = (FoldError, PlaceError, CompactionError, RouteError, GridError)
FAILURES     = (NetlistError, OSError) + STAGE_ERRORS


class Stages:
    """Elapsed and CPU seconds of each stage, in the order they ran."""

    def __init__(self):
        self.times = []
        self._mark = (time.perf_counter(), time.process_time())

    def done(self, name):
        wall, cpu = time.perf_counter(), time.process_time()
        self.times.append({"stage": name, "elapsed_s": round(wall - self._mark[0], 3),
                           "cpu_s": round(cpu - self._mark[1], 3)})
        self._mark = (wall, cpu)


def synthesise(cdl_path, core=False, cell=None, netlist=None):
    """Returns the drawing and a report, and writes nothing. Raises
    NetlistError, or one of STAGE_ERRORS or Interrupted marked with the
    file and the cell. A core cell must have a placement whose break
    count was proved least among the placements that fit the room.
    netlist is the file as read_cdl gave it, when the caller has read it
    already."""
    start = time.process_time()
    stages = Stages()
    if netlist is None:
        netlist = read_cdl(cdl_path, cell)
    stages.done("read")
    try:
        drawing, report = _draw(netlist, core, stages)
    except STAGE_ERRORS + (Interrupted,) as error:
        _mark(error, cdl_path, netlist.name)
        raise
    drawing.ports = list(netlist.ports)
    report["cpu_s"] = round(time.process_time() - start, 3)
    report["stages"] = stages.times
    return drawing, report


def synthesise_netlist(netlist, core=False):
    """The drawing and report of a netlist that was not read from a file,
    past the reader's checks, for tests of the later stages."""
    drawing, report = _draw(netlist, core, Stages())
    drawing.ports = list(netlist.ports)
    return drawing, report


def _draw(netlist, core, stages):
    if not netlist.devices:
        drawing = _special_cell(netlist)
        stages.done("draw")
        report = {"cell": netlist.name, "sites": drawing.width // tp.SITE_WIDTH, "width_um": tp.um(drawing.width),
                  "devices": 0, "fingers": 0, "breaks": 0, "boundaries": 0, "pads": 0, "met1_nets": {}}
    else:
        fingers = fold_netlist(netlist)
        stages.done("fold")
        ports = netlist.signal_ports()
        budget = Budget(ROUTE_RUNS if core else OTHER_RUNS)
        cuts, least = [], None
        while True:
            try:
                placed = _placed(netlist, fingers, ports, core, cuts, least)
            except PlaceError as error:
                if not cuts:
                    raise
                raise PlaceError(f"{netlist.name}: no placement of {least} {NAMES[0]} is left that fits and is not "
                                 f"cut ({error}); the cuts: {_cut_names(cuts)}; the last cut because "
                                 f"{cuts[-1]['reason']}") from None
            if least is None:
                stages.done("place")
            # a cell that need not be core may trade breaks for track demand
            spread = None if core or cuts else (lambda: place_spread(fingers, placed.cost[0]).placements)
            try:
                frame, routed, placement, choice = _narrowest(netlist, placed, spread, budget)
            except (RouteError, CompactionError) as error:
                found = getattr(error, "cuts", [])
                if not found or len(cuts) == CUTS or budget.left == 0:
                    if cuts:
                        error.args = (f"{error}; after {len(cuts)} cuts ({_cut_names(cuts)})",)
                    raise
                cuts.append(_cut(*found[0], ports))
                least = placed.cost[0]
                continue
            break
        choice["cuts"] = [_cut_name(cut) for cut in cuts]
        stages.done("compact and route")
        drawing = logic_cell(frame, routed, netlist.directions)
        stages.done("draw")
        report = {"cell": netlist.name, "sites": frame.width // tp.SITE_WIDTH, "width_um": tp.um(frame.width),
                  "devices": len(netlist.devices), "fingers": len(fingers),
                  "breaks": placement.breaks, "boundaries": placement.boundaries, "pads": placement.pads,
                  "columns": [column.gate for column in placement.columns],
                  "placement": {"status": placed.status, "statuses": dict(zip(NAMES, placed.statuses)),
                                "ties": len(placed.placements), "all_ties_found": placed.complete,
                                "least_breaks": placed.cost[0], "least_breaks_any": placed.least_any,
                                **choice},
                  "met1_nets": drawing.report["met1_nets"]}
    return drawing, report


class Budget:
    """Router runs left for one cell."""

    def __init__(self, runs):
        self.left = runs
        self.used = 0

    def take(self):
        if self.left == 0:
            return False
        self.left -= 1
        self.used += 1
        return True


def _placed(netlist, fingers, ports, core, cuts, least):
    """The placements of least cost with the cuts held, the break count
    held at least where cuts were made: a cell's break count never rises
    above the least that its first search found. The proof rule: a core
    cell's least break count among the placements that fit the room is
    proved; cut boundaries and pads break ties, and their status goes in
    the report."""
    if core:
        placed = place_all(fingers, ports=ports, cuts=cuts, breaks=least)
    else:
        placed = place_all(fingers, work_limit=OTHER_WORK, tie_limit=OTHER_TIES, tie_work=OTHER_TIE_WORK,
                           ports=ports, room_work=OTHER_ROOM_WORK, excess_work=OTHER_EXCESS_WORK,
                           cuts=cuts, breaks=least)
    if core and placed.statuses[0] != "OPTIMAL":
        raise PlaceError(f"{netlist.name}: the least {NAMES[0]} among the placements that fit the room of "
                         f"this core cell was not proved within the work limit")
    return placed


def _cut(placement, error, ports):
    """The cut that forbids a placement's arrangement at its most contested
    place: the columns on either side of it, each as its gate and the nets
    of its two diffusions, and the nets that cross there. offset is the
    place's quarter-column position from the first of those columns."""
    kind, index = error.cut_place
    count = len(placement.columns)
    if kind == "boundary":
        first, offset = index, 4
        window = [index, index + 1]
    elif kind == "right":
        first, offset = index, 3
        window = [index, index + 1] if index + 1 < count else [index]
    else:
        first, offset = (index - 1, 5) if index > 0 else (index, 1)
        window = [first, index] if index > 0 else [index]
    place = next(place for place in placement_room(placement, ports)
                 if (place.kind, place.index) == (kind, index))
    columns = [(placement.columns[column].gate, placement.row_nets(column, "n"), placement.row_nets(column, "p"))
               for column in window]
    return {"kind": kind, "index": index, "columns": columns, "offset": offset, "nets": place.nets,
            "reason": str(error)}


def _cut_name(cut):
    gates = " and ".join(gate for gate, _, _ in cut["columns"])
    return f"columns of {gates} with {', '.join(cut['nets'])} crossing"


def _cut_names(cuts):
    return "; ".join(_cut_name(cut) for cut in cuts)


def _narrowest(netlist, placed, spread=None, budget=None):
    """The narrowest routed cell over the tied placements. They are routed
    in order of their track demand, then of their first compaction, each
    first in its unwidened frame. A tie that compacts no narrower than the
    best routed so far is not routed. The placements that spread() returns,
    which trade breaks for fewer crossing nets, join the ties in that order
    when the ties' least demand is SPREAD_DEMAND or more, and are routed
    after them when no tie routes at its lower bound. The placements that
    failed are then routed again in widened frames while the cell's router
    runs last. A tie whose frame is still short of nodes at the lower bound
    plus ROOM_CAP sites is passed over. When none routes, the error lists
    the ties that were short at their cap or still contested, for a cut.
    The lower bound is the least compaction of the ties with no strap in
    the channel."""
    ports = netlist.signal_ports()
    candidates, errors = [], []
    lower = None

    def compacted(placements, bound):
        nonlocal lower
        entries = []
        for placement in placements:
            number = len(candidates)
            candidates.append(placement)
            if bound:
                loose = compact(netlist.name, placement, ports, straps=set()).width
                lower = loose if lower is None else min(lower, loose)
            try:
                width = compact_with_straps(netlist.name, placement, ports).width
            except CompactionError as error:
                errors.append(error)
                continue
            entries.append((demand(placement), width, number))
        return sorted(entries)

    budget = budget or Budget(ROUTE_RUNS)
    best, tried, failed = None, set(), []
    cuttable = {}
    routed = 0

    def route_each(entries, attempts):
        nonlocal best, routed
        for _, width, number, *before in entries:
            if best is not None and width >= best[0].width:
                continue
            if budget.left == 0:
                break
            tried.add(number)
            try:
                frame, wires = _compact_and_route(netlist, candidates[number], attempts, budget,
                                                  before[0] if before else None,
                                                  None if best is None else best[0].width,
                                                  None if lower is None else lower + ROOM_CAP * tp.SITE_WIDTH)
            except UnjoinedError:
                raise
            except (RouteError, CompactionError) as error:
                # a frame whose straps cannot come back is a failed tie too
                errors.append(error)
                if getattr(error, "cut_place", None) is not None:
                    cuttable[number] = error
                if attempts == 1 and not getattr(error, "passed_over", True):
                    failed.append((demand(candidates[number]), width, number, error))
                continue
            cuttable.pop(number, None)
            routed += 1
            if best is None or frame.width < best[0].width:
                best = (frame, wires, candidates[number], number)

    ties = compacted(placed.placements, bound=True)
    spread_count = 0
    early = spread is not None and ties and min(entry[0] for entry in ties) >= SPREAD_DEMAND
    if early:
        extra = spread()
        spread_count = len(extra)
        ties = sorted(ties + compacted(extra, bound=False))
    route_each(ties, 1)
    if spread is not None and not early and (best is None or lower is None or best[0].width > lower):
        extra = spread()
        spread_count = len(extra)
        route_each(compacted(extra, bound=False), 1)
    route_each(sorted(failed, key=lambda entry: entry[:3]), ATTEMPTS)
    if best is None:
        error = errors[-1]
        # the placement to cut: the first tie that was short at its cap or
        # still contested on the widest frame tried
        error.cuts = [(candidates[number], cuttable[number]) for number in sorted(cuttable)]
        raise error
    frame, wires, placement, number = best
    choice = {"chosen": number, "compacted": len(candidates), "routes_tried": len(tried), "routed": routed,
              "router_runs": budget.used, "demand": demand(placement), "spread": spread_count,
              "spread_chosen": number >= len(placed.placements),
              "lower_bound_sites": lower // tp.SITE_WIDTH, "lower_bound_width_um": tp.um(lower)}
    return frame, wires, placement, choice


def _compact_and_route(netlist, placement, attempts=ATTEMPTS, budget=None, failed=None, limit=None, cap=None):
    """Every compacted frame is counted first (room.frame_room). A frame
    with a place short of nodes is widened beside its short places, with no
    router run, until none is short; at cap (a width in nm) the placement
    is passed over, and the error names the places and the place for a
    cut. A frame that fails to route gets back the straps dropped next to
    the places where the router ran out of room, or else is widened there,
    up to a fixed number of frames or until the cell's router runs are
    spent. Widening stops at a frame as wide as limit, the width already
    routed with another placement. The router is deterministic, so a frame
    equal to the one that just failed is not routed again, nor the frame
    that failed holds. Such a frame does not count as one of the
    attempts."""
    ports = netlist.signal_ports()
    extra, keep, returned, widenings, room_widenings = {}, set(), set(), 0, 0
    singles, refused = set(), set()
    last_error = failed
    last_shape = getattr(failed, "shape", None)
    routed = 0 if failed is None else 1
    for step in range(attempts * WIDENINGS + ROOM_WIDENINGS + LICON_STEPS):
        if routed == attempts:
            break
        try:
            frame = compact_with_straps(netlist.name, placement, ports, extra_space=extra, keep=keep)
        except CompactionError:
            # the straps brought back cannot all fit: widen instead, and
            # never ask for them again
            keep -= returned
            refused |= returned
            frame = compact_with_straps(netlist.name, placement, ports, extra_space=extra, keep=keep)
        frame.single_licons = {contact.x for contact in frame.contacts if contact.key in singles}
        shape = (frame.width, frame.gates, [c.x for c in frame.contacts], [p.x for p in frame.pads],
                 sorted(frame.single_licons))
        if limit is not None and frame.width >= limit:
            break

        # short of nodes: a second licon dropped where that frees the node,
        # else widened there, never routed
        short = short_places(frame_room(frame))
        if short and single_licons(frame, short) - singles:
            singles |= single_licons(frame, short)
            continue
        if short:
            if (cap is not None and frame.width >= cap) or room_widenings == ROOM_WIDENINGS:
                raise _short_error(netlist, frame, short, room_widenings == ROOM_WIDENINGS and
                                   (cap is None or frame.width < cap))
            room_widenings += 1
            for index in _beside(frame, [place.x for place in short]):
                extra[index] = extra.get(index, 0) + WIDENING * 2 ** (room_widenings - 1)
            continue

        if shape != last_shape:
            if budget is not None and not budget.take():
                break
            routed += 1
            try:
                return frame, route(frame)
            except UnjoinedError:
                raise
            except RouteError as error:
                error.shape = shape
                error.width = frame.width
                places = [_router_place(frame, where) for where, _ in error.places]
                error.cut_place = places[0] if places else None
                last_error, last_shape = error, shape
        # straps dropped next to the failure come back first, then the gap
        # there grows
        boundaries = _boundaries_to_widen(frame, last_error)
        returned = {key for key in strap_candidates(placement, ports) - frame.straps - keep - refused
                    if any(column in (index, index + 1) for index in boundaries for column in key[1:])}
        if returned:
            keep |= returned
            continue
        # each widening of a frame doubles the one before
        widenings += 1
        for index in boundaries:
            extra[index] = extra.get(index, 0) + WIDENING * 2 ** (widenings - 1)
    if last_error is None:
        raise RouteError(f"{netlist.name}: no router run left for this cell")
    raise last_error


def _short_error(netlist, frame, short, out_of_widenings):
    """The error of a placement whose frame is still short of nodes at its
    cap, or after its last widening for room: the worst place named, the
    number of short places, and the place of placement_room that a cut
    forbids."""
    worst = short[0]
    kind, index = model_place(frame, worst.x)
    sites = frame.width // tp.SITE_WIDTH
    where = (f"after {ROOM_WIDENINGS} widenings, at {sites} sites" if out_of_widenings
             else f"at {sites} sites, the most this placement may take")
    error = RouteError(f"{netlist.name}: {where}, {len(short)} places are short of nodes; at the worst, "
                       f"{worst.describe()}",
                       nets=worst.nets, where=("boundary", index) if kind == "boundary" else None)
    error.passed_over = True
    error.short = short
    error.cut_place = (kind, index)
    error.width = frame.width
    return error


def _beside(frame, xs):
    """The column boundaries on either side of each x."""
    found = set()
    last = len(frame.gates) - 2
    for x in xs:
        right = next((index for index, gate in enumerate(frame.gates) if gate >= x), len(frame.gates))
        found.update(index for index in (right - 1, right) if 0 <= index <= last)
    return sorted(found)


def _router_place(frame, where):
    """A place where the router left contested elements, as a place of
    placement_room."""
    kind, key = where
    if kind == "boundary":
        return ("boundary", key)
    return model_place(frame, key)


def _boundaries_to_widen(frame, error):
    """The column boundaries beside every place where the router left a
    contested element, or around the unfinished nets when the error names
    no place."""
    count = len(frame.gates) - 1
    if error.places:
        found = set()
        for (kind, key), _ in error.places:
            if kind == "boundary":
                found.add(key)
            else:
                pad = next(pad for pad in frame.pads if pad.x == key)
                found.update(index for index in (pad.columns[0] - 1, pad.columns[-1]) if 0 <= index < count)
        return sorted(found)
    touched = set().union(*(_columns_of(frame, net) for net in error.nets)) if error.nets else set()
    return [index for index in range(count) if index in touched or index + 1 in touched or not touched]


def _columns_of(frame, net):
    placement = frame.placement
    touched = set()
    for index, column in enumerate(placement.columns):
        nets = set()
        for row in ("n", "p"):
            pair = placement.row_nets(index, row)
            if pair:
                nets.update(pair)
        if net == column.gate or net in nets:
            touched.add(index)
    return touched


def _special_cell(netlist):
    """Cells without devices: the tap has only the rail ports, a filler has
    all four supplies and takes its width from the _xN suffix of its name."""
    ports = set(netlist.ports)
    if ports == {"VGND", "VPWR"}:
        return tap_cell(netlist.name)
    match = re.search(r"_x(\d+)$", netlist.name)
    if ports == {"VGND", "VPWR", "VPB", "VNB"} and match:
        return fill_cell(netlist.name, int(match.group(1)))
    raise NetlistError(netlist.path, 1, "a cell without devices must be a tap (ports VGND VPWR) "
                                         "or a filler named ..._xN with the four supply ports")


def build(cdl_path, out, core=False, cell=None, netlist=None):
    """Synthesises the cell and writes its GDS and LEF into out. Staging
    folders that killed builds left in out go first. A build that fails or
    is interrupted removes the cell's earlier views from out, so that none
    passes for its output; the cell is the one read, or else the one that
    cdl.cell_name finds."""
    out = Path(out)
    sweep_staging(out)
    try:
        drawing, report = synthesise(cdl_path, core, cell, netlist)
        stages = Stages()
        try:
            check_grid(drawing)
            check_licons(drawing)
            _write_views(drawing, out)
        except (GridError, OSError, Interrupted) as error:
            _mark(error, cdl_path, drawing.name)
            raise
    except BaseException as error:
        remove_views(out, getattr(error, "cell", None) or cell_name(cdl_path, cell))
        raise
    stages.done("write")
    report["stages"] += stages.times
    return report


# ----------------------------------------------------------------------------
# Views on disk
# ----------------------------------------------------------------------------

def _write_views(drawing, out):
    """GDS and LEF are written to a staging folder inside out (files.py),
    so that moving them into out/gds and out/lef is a rename on one file
    system. They are moved only when both are complete, and a failure or
    an interrupt takes away whatever this build made."""
    made = make_folders(out)
    moved = []
    try:
        with staging(out) as folder:
            gds = folder / f"{drawing.name}.gds"
            try:
                write_gds(drawing, gds)
            except RuntimeError as error:
                # klayout reports a failed write as RuntimeError, with the
                # system's error number inside its text (errno=28 for a
                # full disk)
                code = re.search(r"errno=(\d+)", str(error))
                if code is not None:
                    raise OSError(int(code.group(1)), os.strerror(int(code.group(1))), str(gds)) from None
                raise OSError(errno.EIO, str(error), str(gds)) from None
            lef = folder / f"{drawing.name}.lef"
            write_text(lef, write_lef(drawing))

            targets = [(gds, out / "gds"), (lef, out / "lef")]
            for _, place in targets:
                made[:0] = make_folders(place)
            for view, place in targets:
                os.replace(view, place / view.name)
                moved.append(place / view.name)
    except BaseException:
        for path in moved:
            path.unlink(missing_ok=True)
        remove_folders(made)
        raise


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def _mark(error, cdl_path, cell):
    error.cdl, error.cell = str(cdl_path), cell


def failure(error, cdl_path=None, cell=None):
    """The one line of a failed build: FILE:LINE: reason for a netlist,
    FILE: CELL: reason for every later stage. cdl_path and cell stand in
    for an error raised before the netlist was read."""
    if isinstance(error, NetlistError):
        return str(error)
    path, cell = getattr(error, "cdl", cdl_path), getattr(error, "cell", cell)
    path = shown(path, None) if path else path
    if isinstance(error, OSError) and error.strerror:
        target = error.filename2 or error.filename
        reason = f"cannot write {shown(target, None)} ({error.strerror})" if target else error.strerror
    else:
        reason = str(error) or type(error).__name__
    # most stage messages begin with the cell already
    if cell and reason.startswith(f"{cell}: "):
        reason = reason[len(cell) + 2:]
    return ": ".join(str(part) for part in (path, cell, reason) if part)


def stopped(stop, cdl_path, cell=None):
    """The one line of a build stopped by a signal."""
    path, cell = getattr(stop, "cdl", cdl_path), getattr(stop, "cell", cell)
    where = ": ".join(part for part in (shown(path, None), cell) if part)
    return f"{where}: stopped by {stop.name}; no view of the cell is left in the output folder"
