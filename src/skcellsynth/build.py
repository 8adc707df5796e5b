# ----------------------------------------------------------------------------
# build.py  One cell from CDL to GDS, LEF and report
# ----------------------------------------------------------------------------

import re
import time
from pathlib import Path

from . import template as tp
from .cdl import read_cdl
from .compact import CompactionError, compact
from .draw import check_grid, fill_cell, logic_cell, tap_cell, write_gds
from .fold import fold_netlist
from .lef import write_lef
from .model import NetlistError
from .place import NAMES, PlaceError, place_all
from .route import RouteError, UnjoinedError, route

ATTEMPTS = 6
WIDENING = 115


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


def synthesise(cdl_path, core=False):
    """Returns the drawing and a report. Raises NetlistError, PlaceError or
    RouteError and writes nothing. A core cell must have a placement whose
    cost was proved least."""
    start = time.process_time()
    stages = Stages()
    netlist = read_cdl(cdl_path)
    stages.done("read")
    if not netlist.devices:
        drawing = _special_cell(netlist)
        stages.done("draw")
        report = {"cell": netlist.name, "sites": drawing.width // tp.SITE_WIDTH, "width_um": tp.um(drawing.width),
                  "devices": 0, "fingers": 0, "breaks": 0, "boundaries": 0, "pads": 0, "met1_nets": {}}
    else:
        fingers = fold_netlist(netlist)
        stages.done("fold")
        placed = place_all(fingers)
        if core and placed.status != "OPTIMAL":
            unproved = ", ".join(name for name, status in zip(NAMES, placed.statuses) if status != "OPTIMAL")
            raise PlaceError(f"{netlist.name}: the least {unproved} of this core cell was not proved "
                             f"within the work limit")
        stages.done("place")
        frame, routed, placement, choice = _narrowest(netlist, placed)
        stages.done("compact and route")
        drawing = logic_cell(frame, routed, netlist.directions)
        stages.done("draw")
        report = {"cell": netlist.name, "sites": frame.width // tp.SITE_WIDTH, "width_um": tp.um(frame.width),
                  "devices": len(netlist.devices), "fingers": len(fingers),
                  "breaks": placement.breaks, "boundaries": placement.boundaries, "pads": placement.pads,
                  "columns": [column.gate for column in placement.columns],
                  "placement": {"status": placed.status, "statuses": dict(zip(NAMES, placed.statuses)),
                                "ties": len(placed.placements), "all_ties_found": placed.complete,
                                **choice},
                  "met1_nets": drawing.report["met1_nets"]}
    drawing.ports = list(netlist.ports)
    report["cpu_s"] = round(time.process_time() - start, 3)
    report["stages"] = stages.times
    return drawing, report


def _narrowest(netlist, placed):
    """The narrowest routed cell over the tied placements. They are routed
    in order of their first compaction, the earlier one first on equal
    width, and the search stops at a placement whose first compaction is no
    narrower than the best routed cell, because routing only widens. A
    placement whose pads find no room between its straps is passed over.
    The lower bound is the least compaction with no strap in the channel."""
    ports = netlist.signal_ports()
    widths, lower, last_error = [], None, None
    for number, placement in enumerate(placed.placements):
        loose = compact(netlist.name, placement, ports, straps=set()).width
        lower = loose if lower is None else min(lower, loose)
        try:
            widths.append((compact(netlist.name, placement, ports).width, number))
        except CompactionError as error:
            last_error = error

    best, tried, routed = None, 0, 0
    for width, number in sorted(widths):
        if best is not None and width >= best[0].width:
            break
        tried += 1
        try:
            frame, wires = _compact_and_route(netlist, placed.placements[number])
        except UnjoinedError:
            raise
        except RouteError as error:
            last_error = error
            continue
        routed += 1
        if best is None or frame.width < best[0].width:
            best = (frame, wires, placed.placements[number], number)
    if best is None:
        raise last_error
    frame, wires, placement, number = best
    choice = {"chosen": number, "compacted": len(widths), "routes_tried": tried, "routed": routed,
              "lower_bound_sites": lower // tp.SITE_WIDTH, "lower_bound_width_um": tp.um(lower)}
    return frame, wires, placement, choice


def _compact_and_route(netlist, placement):
    """Pads are kept clear of every contact off the rails, so that each
    can cross the channel in li1. A net that the router still cannot
    finish raises the least pitch of the gaps around it, a fixed number of
    times. The router is deterministic, so a frame equal to the one that
    just failed is not routed again."""
    ports = netlist.signal_ports()
    extra = {}
    last_error, last_shape = None, None
    for _ in range(ATTEMPTS):
        frame = compact(netlist.name, placement, ports, extra_space=extra)
        shape = (frame.width, frame.gates, [c.x for c in frame.contacts], [p.x for p in frame.pads])
        if shape != last_shape:
            try:
                return frame, route(frame)
            except UnjoinedError:
                raise
            except RouteError as error:
                last_error, last_shape = error, shape
        touched = set().union(*(_columns_of(frame, net) for net in last_error.nets)) if last_error.nets else set()
        for index in range(len(placement.columns) - 1):
            if index in touched or index + 1 in touched or not touched:
                extra[index] = extra.get(index, 0) + WIDENING
    raise last_error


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


def build(cdl_path, out, core=False):
    drawing, report = synthesise(cdl_path, core)
    stages = Stages()
    check_grid(drawing)
    out = Path(out)
    gds = out / "gds" / f"{drawing.name}.gds"
    lef = out / "lef" / f"{drawing.name}.lef"
    for folder in (gds.parent, lef.parent):
        folder.mkdir(parents=True, exist_ok=True)
    write_gds(drawing, gds)
    lef.write_text(write_lef(drawing))
    stages.done("write")
    report["stages"] += stages.times
    return report
