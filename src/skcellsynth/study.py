# ----------------------------------------------------------------------------
# study.py  Exact routing study on the router's grid
# ----------------------------------------------------------------------------
"""One CP-SAT model answers whether a compacted frame can be routed at all
on the grid that route.py negotiates on. A net may use the elements that
the router allows it, and each link it uses brings its elements. A
single-commodity flow from one terminal, the rail for a supply, reaches
every other terminal and, for a port, one pin crossing whose keepout the
net then holds. A rail is one shape, so its nodes meet in a free hub.

Two nets never use elements closer than the layer's spacing, and no two
mcons of any nets come closer than ct.2, as check_mcons demands. The rule
is laid on cliques of mutually conflicting elements, which is exact
because every conflicting pair lies in some clique. Two more constraints
hold for every routing without loose wires and only cut the search: a wire
ends on a terminal or on the pin, and a net without a rail crosses every
column gap between its terminals.

A routing that the solver finds is drawn by route._result and walked by
route.check_joined, as the router's is, so "routed" makes the same claim
as a routed frame of the build. The study is not a stage of the build."""

import argparse
import math
import sys
import time
from collections import deque
from dataclasses import dataclass

import numpy
from ortools.sat.python import cp_model

from . import interrupt
from . import route
from . import template as tp

WORK         = 120.0      # CP-SAT deterministic seconds of one frame
SEED         = 1
BOOLEANS_MAX = 400_000    # larger models are refused, not solved

ROUTED     = "routed"
UNROUTABLE = "proved unroutable"
UNKNOWN    = "unknown"
CLEANUP    = "routed on the grid, but the clean-up failed"
UNJOINED   = "routed on the grid, but the connection check failed"
REFUSED    = "refused"


@dataclass
class Study:
    answer: str
    nets: int
    elements: int
    booleans: int
    work: float = 0.0             # deterministic seconds
    wall: float = 0.0             # seconds of the solve
    routed: route.Routed = None


# ----------------------------------------------------------------------------
# Model shape
# ----------------------------------------------------------------------------

@dataclass
class NetPlan:
    net: str
    root: int                     # node, or hub above the grid's nodes
    sinks: list                   # nodes and hubs, one unit of flow each
    hubs: dict                    # hub -> nodes of its rail terminal
    links: numpy.ndarray          # usable links
    pins: list                    # usable pin nodes, ports only
    elements: numpy.ndarray       # elements the net may use
    demand: int                   # units leaving the root
    cuts: list                    # column gaps the net must cross
    blocked: bool = False         # a terminal the net may not use


class Plan:
    """Which elements, links and pins each net may use, and the cliques of
    the spacing rule, before any solver variable is made."""

    def __init__(self, frame, grid=None, closed=None):
        self.frame = frame
        self.grid = grid = grid if grid is not None else route.Grid(frame)
        self.fixed = route.fixed_shapes(grid)
        terminals = route.net_terminals(grid)
        nets = sorted(set(terminals) | {net for net, _, _ in self.fixed})
        owners = route.owners_of(grid, self.fixed, nets)
        owned = owners.sum(axis=1)
        ports = set(frame.ports)

        # link() adds each edge pair, a -> b then b -> a
        tails = numpy.zeros(len(grid.edge_elements), dtype=numpy.int64)
        heads = numpy.zeros(len(grid.edge_elements), dtype=numpy.int64)
        for start, edges in enumerate(grid.edges):
            for end, number in edges:
                tails[number], heads[number] = start, end
        if len(tails) % 2 or (tails[0::2] != heads[1::2]).any() or (heads[0::2] != tails[1::2]).any():
            raise RuntimeError(f"{frame.name}: the grid's edges do not come in pairs")
        self.link_nodes = numpy.stack([tails[0::2], heads[0::2]], axis=1)
        self.link_elements = [tuple(sorted(set(grid.edge_elements[2 * i]) | set(grid.edge_elements[2 * i + 1])))
                              for i in range(len(self.link_nodes))]
        flat = numpy.array([e for elements in self.link_elements for e in elements], dtype=numpy.int64)
        flat_link = numpy.repeat(numpy.arange(len(self.link_elements)),
                                 [len(elements) for elements in self.link_elements])
        starts = numpy.cumsum([0] + [len(elements) for elements in self.link_elements[:-1]])

        node_element = numpy.array(grid.node_element, dtype=numpy.int64)
        gap = {x: number for number, x in enumerate(grid.xs)}
        self.link_cut = numpy.full(len(self.link_nodes), -1)
        for i, (a, b) in enumerate(self.link_nodes):
            left, right = sorted((gap[grid.node_keys[a][1]], gap[grid.node_keys[b][1]]))
            if right == left + 1:
                self.link_cut[i] = left
        pin_nodes = sorted(grid.pin_keepout)
        hub = len(grid.node_keys)
        self.nets = []
        for net in sorted(terminals):
            k = nets.index(net)
            forbidden = owned - owners[:, k] > 0
            if closed and net in closed:
                forbidden[numpy.fromiter(closed[net], dtype=numpy.int64)] = True
            links = numpy.nonzero(~numpy.logical_or.reduceat(forbidden[flat], starts))[0]

            # terminals and rail hubs
            blocked = False
            points, hubs = [], {}
            for nodes in terminals[net]:
                open_nodes = [node for node in nodes if not forbidden[node_element[node]]]
                if len(nodes) == 1:
                    blocked |= not open_nodes
                    points.append(nodes[0])
                else:
                    hubs[hub] = open_nodes
                    points.append(hub)
                    hub += 1
            # The hub is a supply's root, because the rail joins every contact
            # that reaches it anywhere.
            points = list(dict.fromkeys(sorted(hubs) + points))
            root, sinks = points[0], points[1:]
            pins = []
            if net in ports:
                pins = [node for node in pin_nodes if not forbidden[node_element[node]]
                        and not forbidden[grid.pin_keepout[node]]]
            demand = len(sinks) + (1 if net in ports else 0)

            elements = set()
            if demand:
                elements.update(flat[numpy.isin(flat_link, links)].tolist())
                elements.update(int(node_element[node]) for node in pins)
                elements.update(grid.pin_keepout[node] for node in pins)
            elements.update(int(node_element[point]) for point in points if point < len(grid.node_keys))
            elements = numpy.array(sorted(e for e in elements if not forbidden[e]), dtype=numpy.int64)

            # column gaps to cross
            cuts = []
            if not hubs and demand:
                spread = [grid.node_keys[point][1] for point in points]
                cuts = [cut for cut, (left, right) in enumerate(zip(grid.xs, grid.xs[1:]))
                        if min(spread) <= left and right <= max(spread)]
            self.nets.append(NetPlan(net, root, sinks, hubs, links if demand else links[:0], pins, elements,
                                     demand, cuts, blocked))

        self.present = numpy.zeros((len(grid.elements), len(self.nets)), dtype=bool)
        for column, net_plan in enumerate(self.nets):
            self.present[net_plan.elements, column] = True
        self.flat, self.flat_link = flat, flat_link
        self.cliques, self.literals, self.booleans = None, None, None

    def least_booleans(self):
        return sum(len(net_plan.links) + len(net_plan.pins) for net_plan in self.nets)

    def prepare(self):
        """Finds the cliques that two or more nets could share, and for
        each net the literal of every element in them: the one link or pin
        that uses the element, or else an element variable that they imply
        (forced where the element is a terminal)."""
        grid = self.grid
        cliques = spacing_cliques(grid, self.present)
        mcon = route.LAYER_CODE["mcon"]
        self.mcon_cliques = [clique for clique in cliques if grid.layer[clique[0]] == mcon]
        self.cliques = [clique for clique in cliques
                        if grid.layer[clique[0]] != mcon and self.present[clique].any(axis=0).sum() > 1]
        self.literals = []
        for column, net_plan in enumerate(self.nets):
            spaced = set()
            for clique in self.cliques + self.mcon_cliques:
                spaced.update(e for e in clique if self.present[e, column])
            users = {}
            chosen = numpy.isin(self.flat_link, net_plan.links)
            for e, i in zip(self.flat[chosen].tolist(), self.flat_link[chosen].tolist()):
                if e in spaced:
                    users.setdefault(e, []).append(("link", i))
            for node in net_plan.pins:
                for e in (grid.node_element[node], grid.pin_keepout[node]):
                    if e in spaced:
                        users.setdefault(e, []).append(("pin", node))
            forced = {grid.node_element[point] for point in [net_plan.root] + net_plan.sinks
                      if point < len(grid.node_keys)}
            literals = {}
            for e in sorted(spaced):
                found = list(dict.fromkeys(users.get(e, [])))
                if e in forced:
                    literals[e] = ("forced", e, ())
                elif len(found) == 1:
                    literals[e] = found[0]
                else:
                    literals[e] = ("element", e, tuple(found))
            self.literals.append(literals)

        # flows of one unit are Booleans too
        self.booleans = self.least_booleans()
        self.booleans += sum(2 * (len(net_plan.links) + sum(len(nodes) for nodes in net_plan.hubs.values()))
                             for net_plan in self.nets if net_plan.demand == 1)
        self.booleans += sum(1 for literals in self.literals for key in literals.values()
                             if key[0] in ("forced", "element"))
        for clique in self.cliques:
            for literals in self.literals:
                if len({literals[e] for e in clique if e in literals}) > 1:
                    self.booleans += 1


def spacing_cliques(grid, present):
    """Cliques of the conflict graph that cover every pair of conflicting
    elements that two different nets could use, an element with itself
    included where two nets could use it, and on mcon every pair of
    distinct elements. Each uncovered pair in turn grows a clique, taking
    the other elements in order of their distance from the middle of the
    pair's gap."""
    count = present.sum(axis=1)
    single = numpy.where(count == 1, present.argmax(axis=1), -1)
    first = numpy.concatenate([numpy.full(len(c), e) for e, c in enumerate(grid.conflicts)])
    second = numpy.concatenate(grid.conflicts)
    keep = (first <= second) & (count[first] > 0) & (count[second] > 0)
    first, second = first[keep], second[keep]
    same = first == second
    contested = numpy.where(same, count[first] > 1,
                            (count[first] > 1) | (count[second] > 1) | (single[first] != single[second])
                            | (grid.layer[first] == route.LAYER_CODE["mcon"]))
    first, second = first[contested], second[contested]
    order = numpy.lexsort((second, first))
    first, second = first[order], second[order]

    neighbours = [set(c.tolist()) for c in grid.conflicts]
    boxes = grid.boxes
    size = len(grid.elements)
    covered, cliques = set(), []
    for e, f in zip(first.tolist(), second.tolist()):
        if e * size + f in covered:
            continue
        # twice the middle of the gap, against boxes at twice their size
        centre_x = max(boxes[e, 0], boxes[f, 0]) + min(boxes[e, 2], boxes[f, 2])
        centre_y = max(boxes[e, 1], boxes[f, 1]) + min(boxes[e, 3], boxes[f, 3])
        candidates = numpy.array(sorted(g for g in neighbours[e] & neighbours[f] if count[g] and g not in (e, f)),
                                 dtype=numpy.int64)
        members = [e] if e == f else [e, f]
        if len(candidates):
            near = boxes[candidates] * 2
            dx = numpy.maximum(numpy.maximum(near[:, 0] - centre_x, centre_x - near[:, 2]), 0)
            dy = numpy.maximum(numpy.maximum(near[:, 1] - centre_y, centre_y - near[:, 3]), 0)
            for g in candidates[numpy.lexsort((candidates, dx * dx + dy * dy))].tolist():
                if all(g in neighbours[member] for member in members):
                    members.append(g)
        members.sort()
        for index, a in enumerate(members):
            for b in members[index:]:
                covered.add(a * size + b)
        cliques.append(members)
    return cliques


# ----------------------------------------------------------------------------
# Solver model
# ----------------------------------------------------------------------------

class Model:
    def __init__(self, plan):
        self.plan = plan
        self.cp = cp = cp_model.CpModel()
        self.link_used, self.pin_used, self.literals = [], [], []
        for net_plan, keys in zip(plan.nets, plan.literals):
            links = {int(i): cp.new_bool_var("") for i in net_plan.links}
            pins = {node: cp.new_bool_var("") for node in net_plan.pins}
            literals = {}
            for e, key in keys.items():
                kind = key[0]
                if kind == "link":
                    literals[e] = links[key[1]]
                elif kind == "pin":
                    literals[e] = pins[key[1]]
                else:
                    literals[e] = cp.new_bool_var("")
                    if kind == "forced":
                        cp.add_bool_or([literals[e]])
                    for user_kind, user in key[2]:
                        cp.add_implication(links[user] if user_kind == "link" else pins[user], literals[e])
            self.link_used.append(links)
            self.pin_used.append(pins)
            self.literals.append(literals)
            if net_plan.blocked:
                cp.add_bool_or([])
                continue
            if not net_plan.demand:
                continue

            # no loose wire ends
            ends = {net_plan.root, *net_plan.sinks}
            for nodes in net_plan.hubs.values():
                ends.update(nodes)
            touching = {}
            for i, used in links.items():
                for node in plan.link_nodes[i]:
                    touching.setdefault(int(node), []).append(used)
            for node, around in touching.items():
                if node in ends:
                    continue
                way_on = [pins[node]] if node in pins else []
                for used in around:
                    cp.add_bool_or([~used] + [other for other in around if other is not used] + way_on)

            crossing = {}
            for i, used in links.items():
                crossing.setdefault(int(plan.link_cut[i]), []).append(used)
            for cut in net_plan.cuts:
                cp.add_bool_or(crossing.get(cut, []))
            if pins:
                cp.add_exactly_one(pins.values())

            # flow on used links and hubs
            demand = net_plan.demand
            inflow, outflow = {}, {}
            for i, used in links.items():
                a, b = (int(node) for node in plan.link_nodes[i])
                forward, backward = cp.new_int_var(0, demand, ""), cp.new_int_var(0, demand, "")
                cp.add(forward + backward <= demand * used)
                cp.add(forward + backward >= used)
                outflow.setdefault(a, []).append(forward)
                inflow.setdefault(b, []).append(forward)
                outflow.setdefault(b, []).append(backward)
                inflow.setdefault(a, []).append(backward)
            for hub, nodes in net_plan.hubs.items():
                for node in nodes:
                    down, up = cp.new_int_var(0, demand, ""), cp.new_int_var(0, demand, "")
                    outflow.setdefault(hub, []).append(down)
                    inflow.setdefault(node, []).append(down)
                    outflow.setdefault(node, []).append(up)
                    inflow.setdefault(hub, []).append(up)
            absorbed = {point: 1 for point in net_plan.sinks}
            absorbed[net_plan.root] = -demand
            for point in sorted(set(inflow) | set(outflow) | set(absorbed) | set(pins)):
                balance = (cp_model.LinearExpr.sum(inflow.get(point, []))
                           - cp_model.LinearExpr.sum(outflow.get(point, [])))
                if point in pins:
                    balance -= pins[point]
                cp.add(balance == absorbed.get(point, 0))

        # one net to a clique
        for clique in plan.cliques:
            holders = []
            for literals in self.literals:
                group = list({id(literals[e]): literals[e] for e in clique if e in literals}.values())
                if len(group) == 1:
                    holders.append(group[0])
                elif group:
                    holder = cp.new_bool_var("")
                    for literal in group:
                        cp.add_implication(literal, holder)
                    holders.append(holder)
            cp.add_at_most_one(holders)

        # ct.2 within one net too
        for clique in plan.mcon_cliques:
            group = {id(literals[e]): literals[e] for literals in self.literals for e in clique if e in literals}
            cp.add_at_most_one(group.values())


# ----------------------------------------------------------------------------
# Routing from a solution
# ----------------------------------------------------------------------------

def _net_paths(plan, model, solver):
    """Each net's elements and pin from the used links, kept to the tree
    that joins its terminals and pin. A link that carries no terminal's
    flow is dropped, and so is a loop, so the drawn routing is a subset of
    the solver's and keeps its spacing."""
    grid = plan.grid
    paths, pins = {}, {}
    for net_plan, links, pin_used in zip(plan.nets, model.link_used, model.pin_used):
        root = net_plan.root
        if not net_plan.demand:
            paths[net_plan.net] = [grid.node_element[root]] if root < len(grid.node_keys) else []
            continue
        around = {}
        for i, used in links.items():
            if solver.boolean_value(used):
                a, b = (int(node) for node in plan.link_nodes[i])
                around.setdefault(a, []).append((b, i))
                around.setdefault(b, []).append((a, i))
        for hub, nodes in net_plan.hubs.items():
            for node in nodes:
                around.setdefault(hub, []).append((node, None))
                around.setdefault(node, []).append((hub, None))
        needed = set(net_plan.sinks)
        pin = next((node for node, used in pin_used.items() if solver.boolean_value(used)), None)
        if pin is not None:
            needed.add(pin)
            _, x, row = grid.node_keys[pin]
            pins[net_plan.net] = (x, int(row[1:]) if row.startswith("Q") else route.ROW_Y[row])

        parent, order, queue = {root: None}, [], deque([root])
        while queue:
            point = queue.popleft()
            order.append(point)
            for other, link in around.get(point, []):
                if other not in parent:
                    parent[other] = (point, link)
                    queue.append(other)
        wanted = set()
        for point in reversed(order):
            if point in needed or point in wanted:
                wanted.add(point)
                if parent[point] is not None:
                    wanted.add(parent[point][0])
        elements = [grid.node_element[root]] if root < len(grid.node_keys) else []
        for point in order:
            if point in wanted and parent[point] is not None and parent[point][1] is not None:
                elements.extend(plan.link_elements[parent[point][1]])
        paths[net_plan.net] = elements
    return paths, pins


# ----------------------------------------------------------------------------
# Study of one frame
# ----------------------------------------------------------------------------

def study(frame, work=WORK, workers=1, seed=SEED, closed=None, grid=None):
    """The answer for one frame, with the work it took. closed maps a net
    to further elements of the grid (route.Grid(frame), or grid) that it
    may not use."""
    if not (isinstance(work, (int, float)) and math.isfinite(work) and work > 0):
        raise ValueError(f"the work limit must be a positive number of deterministic seconds, not {work!r}")
    plan = Plan(frame, grid, closed)
    nets, elements = len(plan.nets), len(plan.grid.elements)
    booleans = plan.least_booleans()
    if booleans <= BOOLEANS_MAX:
        plan.prepare()
        booleans = plan.booleans
    if booleans > BOOLEANS_MAX:
        return Study(f"{REFUSED}: the model needs {booleans} booleans or more, over the limit of {BOOLEANS_MAX}",
                     nets, elements, booleans)

    model = Model(plan)
    solver = cp_model.CpSolver()
    solver.parameters.max_deterministic_time = work
    solver.parameters.random_seed = seed
    solver.parameters.num_workers = workers
    # Presolve's probing is off: on the first frames of mux2i and
    # skcell7t_xor2_tg the answer took about three and five times the work
    # with it.
    solver.parameters.cp_model_probing_level = 0
    # the command takes SIGINT itself (interrupt.py)
    solver.parameters.catch_sigint_signal = False
    with interrupt.solving(solver):
        status = solver.solve(model.cp)
    spent = dict(nets=nets, elements=elements, booleans=booleans,
                 work=solver.response_proto.deterministic_time, wall=solver.wall_time)
    if status == cp_model.INFEASIBLE:
        return Study(UNROUTABLE, **spent)
    if status == cp_model.UNKNOWN:
        return Study(UNKNOWN, **spent)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise RuntimeError(f"{frame.name}: CP-SAT returned {solver.status_name(status)} for the routing model")

    paths, pins = _net_paths(plan, model, solver)
    try:
        result = route._result(plan.grid, plan.fixed, paths, pins, 0)
    except route.RouteError as error:
        return Study(f"{CLEANUP}: {error}", **spent)
    try:
        route.check_joined(frame, result)
    except route.UnjoinedError as error:
        return Study(f"{UNJOINED}: {error}", **spent)
    return Study(ROUTED, routed=result, **spent)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

PROG = "skcellsynth.study"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{PROG}: error: {message}", file=sys.stderr)
        sys.exit(2)


def _work(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number of deterministic seconds: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"must be a positive number of deterministic seconds: {text!r}")
    return value


def _count(least):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"must be {least} or more: {text!r}")
        return value
    return parse


def line(number, widen, frame, result):
    if isinstance(widen, str):
        kind = widen
    else:
        kind = f"widened {widen} nm" if widen else "unwidened"
    from .room import frame_room, short_places
    short = len(short_places(frame_room(frame)))
    return (f"placement {number:2d}  {kind:<17}  {frame.width // tp.SITE_WIDTH:3d} sites  {result.nets:3d} nets  "
            f"{result.elements:6d} elements  {result.booleans:7d} booleans  short places {short:2d}  "
            f"{result.answer}  deterministic {result.work:.3f} s  wall {result.wall:.1f} s")


def build_frames(cdl, cell):
    """The frames that a --core build of the cell counted, by placement in
    the order tried: its first frame and the widest that reached the
    router, or the widest counted where none did. The build's own result
    goes to standard error."""
    from . import build
    tried, routed = {}, {}
    count, route_frame = build.frame_room, build.route

    def counted(frame):
        tried.setdefault(id(frame.placement), (frame.placement, []))[1].append(frame)
        return count(frame)

    def routing(frame):
        routed.setdefault(id(frame.placement), []).append(frame)
        return route_frame(frame)

    build.frame_room, build.route = counted, routing
    try:
        _, report = build.synthesise(cdl, core=True, cell=cell)
        outcome = f"built at {report['sites']} sites"
    except build.FAILURES as error:
        outcome = f"not built: {build.failure(error)}"
    finally:
        build.frame_room, build.route = count, route_frame
    frames = []
    for key, (placement, counted_frames) in tried.items():
        last = max(routed.get(key, counted_frames), key=lambda frame: frame.width)
        frames.append((counted_frames[0], last))
    return outcome, frames


def main(argv=None):
    parser = Parser(prog=PROG, description="Exact CP-SAT routing study of a cell's compacted frames")
    parser.add_argument("cdl")
    parser.add_argument("--cell", help="the top subcircuit, when no single one is top")
    parser.add_argument("--work", type=_work, default=WORK, help="CP-SAT deterministic seconds for each frame")
    parser.add_argument("--workers", type=_count(1), default=1, help="CP-SAT workers")
    parser.add_argument("--widen", type=_count(0), default=0,
                        help="also study each placement with every boundary widened by this many nm")
    parser.add_argument("--build", action="store_true",
                        help="study the frames that a --core build tried: each placement's first frame "
                             "and the widest that reached the router")
    arguments = parser.parse_args(argv)
    previous = interrupt.install()
    try:
        return _run(arguments)
    except interrupt.Interrupted as stop:
        print(f"{PROG}: error: stopped by {stop.name}", file=sys.stderr)
        return stop.status
    finally:
        interrupt.restore(previous)


def _run(arguments):
    from .cdl import read_cdl
    from .compact import CompactionError, compact_with_straps
    from .fold import FoldError, fold_netlist
    from .model import NetlistError
    from .place import PlaceError, place_all

    try:
        netlist = read_cdl(arguments.cdl, arguments.cell)
    except NetlistError as error:
        print(f"{PROG}: error: {error}", file=sys.stderr)
        return 1
    if not netlist.devices:
        print(f"{PROG}: error: {netlist.name} has no devices, so it has nothing to route", file=sys.stderr)
        return 1
    try:
        fingers = fold_netlist(netlist)
    except FoldError as error:
        print(f"{PROG}: error: {netlist.name}: {error}", file=sys.stderr)
        return 1

    ports = netlist.signal_ports()
    start = time.process_time()
    if arguments.build:
        outcome, frames = build_frames(arguments.cdl, arguments.cell)
        print(f"{PROG}: {netlist.name}: {outcome}, cpu {time.process_time() - start:.1f} s", file=sys.stderr)
        for number, (first, last) in enumerate(frames):
            print(line(number, "first", first, study(first, arguments.work, arguments.workers)), flush=True)
            if last is not first:
                print(line(number, "widest tried", last, study(last, arguments.work, arguments.workers)),
                      flush=True)
        return 0
    try:
        placed = place_all(fingers, ports=ports)
    except PlaceError as error:
        print(f"{PROG}: error: {netlist.name}: {error}", file=sys.stderr)
        return 1
    print(f"{PROG}: {netlist.name}: tied placements {len(placed.placements)}, status {placed.status}, "
          f"cpu {time.process_time() - start:.1f} s", file=sys.stderr)

    widenings = [0, arguments.widen] if arguments.widen else [0]
    for number, placement in enumerate(placed.placements):
        for widen in widenings:
            extra = {boundary: widen for boundary in range(len(placement.columns) - 1)} if widen else None
            try:
                frame = compact_with_straps(netlist.name, placement, ports, extra_space=extra)
            except CompactionError as error:
                kind = f"widened {widen} nm" if widen else "unwidened"
                print(f"placement {number:2d}  {kind:<17}  not compacted: {error}", flush=True)
                continue
            print(line(number, widen, frame, study(frame, arguments.work, arguments.workers)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
