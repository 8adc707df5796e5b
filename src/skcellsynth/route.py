# ----------------------------------------------------------------------------
# route.py  li1-first maze router with met1 as second layer
# ----------------------------------------------------------------------------
"""Routes on a grid whose columns are the contact, pad, gate and pin x
positions and whose rows are the template's li1 rows. Every node and edge
carries its drawn rectangle, and a step is taken only where that rectangle
keeps the layer's spacing to every other net's shapes."""

import heapq

import klayout.db as kdb
from dataclasses import dataclass, field

from . import template as tp
from .rules import value as rv

SPACE = {"li1": rv("li_space"), "met1": rv("met1_space"), "mcon": rv("mcon_space")}
HALF_LI = rv("li_width") // 2                                          # 85
VIA_HALF_X = rv("mcon_size") // 2 + rv("met1_mcon_enc_dir")            # 145
VIA_HALF_Y = rv("mcon_size") // 2 + rv("met1_mcon_enc")                # 115
HALF_M1 = rv("met1_width") // 2                                        # 70
MCON_HALF = rv("mcon_size") // 2

LI_ROWS = ("VGND", "N", "R1", "PAD", "R2", "P", "VPWR")
ROW_Y = {"VGND": 0, "N": tp.ROW_N, "R1": tp.ROW_1, "PAD": tp.ROW_PAD, "R2": tp.ROW_2,
         "P": tp.ROW_P, "VPWR": tp.HEIGHT}
M1_ROWS = ("M1", "V1", "V2", "M3", "M4")
M1_Y = {"M1": 510, "V1": tp.ROW_1, "V2": tp.ROW_2, "M3": 1530, "M4": 1870}
VIA_ROWS = {"V1": "R1", "V2": "R2"}

MET1_COST = 3
VIA_COST = 1500
ITERATIONS = 8


class RouteError(Exception):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


@dataclass
class Routed:
    width: int
    shapes: dict = field(default_factory=dict)       # net -> list of (layer, rect)
    pins: dict = field(default_factory=dict)         # port -> (x, y) pin crossing
    met1_nets: dict = field(default_factory=dict)    # net -> met1 area in nm2

    def add(self, net, layer, rect):
        self.shapes.setdefault(net, []).append((layer, rect))


# ----------------------------------------------------------------------------
# Rectangle helpers
# ----------------------------------------------------------------------------

def gaps(a, b):
    return max(a[0] - b[2], b[0] - a[2]), max(a[1] - b[3], b[1] - a[3])


def joined(a, b):
    dx, dy = gaps(a, b)
    return (dx < 0 and dy <= 0) or (dy < 0 and dx <= 0)


def apart(a, b, space):
    dx, dy = gaps(a, b)
    return max(dx, dy) >= space


def span(a, b):
    return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

class Grid:
    def __init__(self, frame):
        self.frame = frame
        self.width = frame.width
        self.contacts = {(c.x, c.row): c for c in frame.contacts}
        self.pads = {p.x: p for p in frame.pads}
        pins = [tp.PIN_X0 + tp.SITE_WIDTH * i for i in range(frame.width // tp.SITE_WIDTH)]
        self.pin_xs = pins
        xs = set(pins) | set(frame.gates) | {c.x for c in frame.contacts} | set(self.pads)
        self.xs = sorted(x for x in xs if HALF_LI + 85 <= x <= frame.width - HALF_LI - 85)

    def second_licon(self, x):
        contact = self.contacts.get((x, "p"))
        if contact is None:
            return False
        top_needed = tp.ROW_P_SECOND + 85 + rv("diff_licon_enc")
        covering = [d for d in self.frame.diffusion
                    if d.row == "p" and d.x0 <= x - 125 and d.x1 >= x + 125]
        return any(d.y1 >= top_needed for d in covering)

    def li_node(self, x, row):
        if row == "N":
            if (x, "n") in self.contacts:
                return (x - HALF_LI, tp.ROW_N - 85 - 80, x + HALF_LI, tp.ROW_N + 85 + 80)
        if row == "P":
            if (x, "p") in self.contacts:
                top = tp.ROW_P_SECOND + 85 + 80 if self.second_licon(x) else tp.ROW_P + 85 + 80
                return (x - HALF_LI, tp.ROW_P - 85 - 80, x + HALF_LI, top)
        if row == "PAD" and x in self.pads:
            return (x - HALF_LI, tp.PCON_BOTTOM - 80, x + HALF_LI, tp.PCON_TOP + 80)
        if row in ("VGND", "VPWR"):
            y = ROW_Y[row]
            return (x - HALF_LI, y - HALF_LI, x + HALF_LI, y + HALF_LI)
        y = ROW_Y[row]
        return (x - HALF_LI, y - HALF_LI, x + HALF_LI, y + HALF_LI)

    def m1_node(self, x, row):
        y = M1_Y[row]
        if row in VIA_ROWS:
            return (x - VIA_HALF_X, y - VIA_HALF_Y, x + VIA_HALF_X, y + VIA_HALF_Y)
        return (x - HALF_M1, y - HALF_M1, x + HALF_M1, y + HALF_M1)

    def node_rect(self, node):
        layer, x, row = node
        return self.li_node(x, row) if layer == "li1" else self.m1_node(x, row)

    def neighbours(self, node):
        """(next node, step rectangles as (layer, rect), cost)."""
        layer, x, row = node
        index = self.xs.index(x)
        rows = LI_ROWS if layer == "li1" else M1_ROWS
        here = self.node_rect(node)
        found = []

        # along the row
        if row not in ("VGND", "VPWR"):
            for step in (-1, 1):
                j = index + step
                if 0 <= j < len(self.xs):
                    other = (layer, self.xs[j], row)
                    band = self._band(layer, row, x, self.xs[j])
                    cost = abs(self.xs[j] - x) * (1 if layer == "li1" else MET1_COST)
                    found.append((other, [(layer, band), (layer, self.node_rect(other))], cost))

        # across rows
        r = rows.index(row)
        for step in (-1, 1):
            k = r + step
            if 0 <= k < len(rows):
                other = (layer, x, rows[k])
                there = self.node_rect(other)
                half = HALF_LI if layer == "li1" else HALF_M1
                bar = (x - half, min(here[1], there[1]), x + half, max(here[3], there[3]))
                cost = abs(there[1] - here[1]) * (1 if layer == "li1" else MET1_COST)
                found.append((other, [(layer, bar), (layer, there)], cost))

        # between layers
        if layer == "li1" and row in ("R1", "R2"):
            m1row = "V1" if row == "R1" else "V2"
            other = ("met1", x, m1row)
            found.append((other, [("mcon", self.mcon(x, row)), ("met1", self.node_rect(other))], VIA_COST))
        if layer == "met1" and row in VIA_ROWS:
            other = ("li1", x, VIA_ROWS[row])
            found.append((other, [("mcon", self.mcon(x, VIA_ROWS[row])), ("li1", self.node_rect(other))], VIA_COST))
        return found

    def mcon(self, x, row):
        y = ROW_Y[row]
        return (x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)

    def _band(self, layer, row, x0, x1):
        lo, hi = min(x0, x1), max(x0, x1)
        if layer == "li1":
            y = ROW_Y[row]
            return (lo - HALF_LI, y - HALF_LI, hi + HALF_LI, y + HALF_LI)
        y = M1_Y[row]
        half = VIA_HALF_Y if row in VIA_ROWS else HALF_M1
        return (lo - HALF_M1, y - half, hi + HALF_M1, y + half)


# ----------------------------------------------------------------------------
# Occupancy
# ----------------------------------------------------------------------------

class Occupancy:
    def __init__(self):
        self.shapes = {"li1": [], "met1": [], "mcon": []}

    def add(self, net, layer, rect):
        self.shapes[layer].append((net, rect))

    def remove_net(self, net, keep):
        for layer in self.shapes:
            self.shapes[layer] = [(owner, rect) for owner, rect in self.shapes[layer]
                                  if owner != net or (layer, rect) in keep]

    def legal(self, net, layer, rect):
        space = SPACE[layer]
        for owner, other in self.shapes[layer]:
            if layer == "mcon":
                if other != rect and not apart(rect, other, space):
                    return False
            elif owner != net and not apart(rect, other, space):
                return False
        return True


# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------

def route(frame):
    grid = Grid(frame)
    fixed = fixed_shapes(grid)
    terminals = net_terminals(grid)
    signal_nets = sorted((net for net in terminals if net not in ("VGND", "VPWR")),
                         key=lambda net: (-len(terminals[net]), net))
    order = ["VGND", "VPWR"] + signal_nets
    order = [net for net in order if net in terminals]

    failed = None
    for _ in range(ITERATIONS):
        occupancy = Occupancy()
        for net, layer, rect in fixed:
            occupancy.add(net, layer, rect)
        result = Routed(width=frame.width)
        failed = None
        for net in order:
            try:
                path_shapes, pin = route_net(grid, occupancy, net, terminals[net], net in frame.ports)
            except RouteError as error:
                failed = error
                break
            for layer, rect in path_shapes:
                result.add(net, layer, rect)
            if pin:
                result.pins[net] = pin
        if failed is None:
            break
        order.remove(failed.net)
        order.insert(2, failed.net)
    if failed is not None:
        raise failed

    for net, layer, rect in fixed:
        result.add(net, layer, rect)
    fill_notches(result)
    check_mcons(result)
    for net, shapes in result.shapes.items():
        area = sum((r[2] - r[0]) * (r[3] - r[1]) for layer, r in shapes if layer == "met1")
        if area and net not in ("VGND", "VPWR"):
            result.met1_nets[net] = area
    return result


def fixed_shapes(grid):
    frame = grid.frame
    shapes = []
    for contact in frame.contacts:
        row = "N" if contact.row == "n" else "P"
        shapes.append((contact.net, "li1", grid.li_node(contact.x, row)))
    for pad in frame.pads:
        shapes.append((pad.net, "li1", grid.li_node(pad.x, "PAD")))
    width = frame.width
    shapes.append(("VGND", "li1", (0, -HALF_LI, width, HALF_LI)))
    shapes.append(("VPWR", "li1", (0, tp.HEIGHT - HALF_LI, width, tp.HEIGHT + HALF_LI)))
    half_rail = tp.MET1_RAIL_WIDTH // 2
    shapes.append(("VGND", "met1", (0, -half_rail, width, half_rail)))
    shapes.append(("VPWR", "met1", (0, tp.HEIGHT - half_rail, width, tp.HEIGHT + half_rail)))
    for x in grid.pin_xs:
        for y, net in ((0, "VGND"), (tp.HEIGHT, "VPWR")):
            shapes.append((net, "mcon", (x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)))
    return shapes


def net_terminals(grid):
    """Each terminal is a list of nodes, any one of which connects it."""
    frame = grid.frame
    terminals = {}
    for contact in frame.contacts:
        row = "N" if contact.row == "n" else "P"
        terminals.setdefault(contact.net, []).append([("li1", contact.x, row)])
    for pad in frame.pads:
        terminals.setdefault(pad.net, []).append([("li1", pad.x, "PAD")])
    for net, row in (("VGND", "VGND"), ("VPWR", "VPWR")):
        if net in terminals:
            terminals[net].append([("li1", x, row) for x in grid.xs])
    return terminals


def route_net(grid, occupancy, net, terminals, is_port):
    tree = set(terminals[0])
    shapes = []
    remaining = [list(t) for t in terminals[1:]]
    while remaining:
        targets = {node: i for i, t in enumerate(remaining) for node in t}
        path = search(grid, occupancy, net, tree, targets)
        if path is None:
            raise RouteError(f"{grid.frame.name}: net {net} could not be routed", net)
        nodes, steps = path
        reached = targets[nodes[-1]]
        tree.update(nodes)
        tree.update(remaining[reached])
        for layer, rect in steps:
            occupancy.add(net, layer, rect)
            shapes.append((layer, rect))
        remaining.pop(reached)

    pin = None
    if is_port:
        pin, steps = connect_pin(grid, occupancy, net, tree)
        for layer, rect in steps:
            occupancy.add(net, layer, rect)
            shapes.append((layer, rect))
    return shapes, pin


def connect_pin(grid, occupancy, net, tree):
    """Reach a pin crossing on the 0.85 or 1.19 row and keep met1 clear
    around it, so the block's router can drop its own via there."""
    targets = {}
    for x in grid.pin_xs:
        if x not in grid.xs:
            continue
        for row in ("R1", "R2"):
            keepout = pin_keepout(x, row)
            if all(apart(keepout, rect, SPACE["met1"]) for owner, rect in occupancy.shapes["met1"]):
                targets[("li1", x, row)] = 0
    if not targets:
        raise RouteError(f"{grid.frame.name}: no free pin crossing for {net}", net)
    path = search(grid, occupancy, net, tree, targets)
    if path is None:
        raise RouteError(f"{grid.frame.name}: net {net} cannot reach a pin crossing", net)
    nodes, steps = path
    x, row = nodes[-1][1], nodes[-1][2]
    steps = list(steps) + [("li1", grid.li_node(x, row))]
    occupancy.add("__pin__" + net, "met1", pin_keepout(x, row))
    return (x, ROW_Y[row]), steps


def pin_keepout(x, row):
    y = ROW_Y[row]
    return (x - VIA_HALF_X, y - VIA_HALF_Y, x + VIA_HALF_X, y + VIA_HALF_Y)


def search(grid, occupancy, net, sources, targets):
    """Dijkstra from every node of the tree to the nearest target node."""
    legal_cache = {}

    def legal(layer, rect):
        key = (layer, rect)
        if key not in legal_cache:
            legal_cache[key] = occupancy.legal(net, layer, rect)
        return legal_cache[key]

    best = {}
    heap = []
    for node in sorted(sources):
        best[node] = 0
        heapq.heappush(heap, (0, node))
    previous = {}
    for node in sorted(sources):
        if node in targets:
            return [node], []
    while heap:
        cost, node = heapq.heappop(heap)
        if cost > best.get(node, float("inf")):
            continue
        if node in targets:
            nodes, steps = [node], []
            while node in previous:
                node, step = previous[node]
                nodes.append(node)
                steps.extend(step)
            return list(reversed(nodes)), steps
        for other, step, step_cost in grid.neighbours(node):
            if not all(legal(layer, rect) for layer, rect in step):
                continue
            total = cost + step_cost
            if total < best.get(other, float("inf")):
                best[other] = total
                previous[other] = (node, step)
                heapq.heappush(heap, (total, other))
    return None


# ----------------------------------------------------------------------------
# Clean-up
# ----------------------------------------------------------------------------

def fill_notches(result):
    """Close gaps below the spacing inside one net's merged shapes; such a
    gap is a notch to the DRC decks. A fill must stay clear of other nets."""
    for layer in ("li1", "met1"):
        space = SPACE[layer]
        for net, shapes in result.shapes.items():
            region = kdb.Region()
            for l, rect in shapes:
                if l == layer:
                    region.insert(kdb.Box(*rect))
            region.merge()
            for _ in range(3):
                pairs = region.space_check(space)
                if pairs.is_empty():
                    break
                for pair in pairs.each():
                    box = pair.bbox()
                    fill = (box.left, box.bottom, box.right, box.top)
                    for other, other_shapes in result.shapes.items():
                        if other == net:
                            continue
                        for l, rect in other_shapes:
                            if l == layer and not apart(fill, rect, space):
                                raise RouteError(f"notch on {net} ({layer}) cannot be filled", net)
                    shapes.append((layer, fill))
                    region.insert(box)
                region.merge()
            else:
                raise RouteError(f"notch on {net} ({layer}) remains after filling", net)


def check_mcons(result):
    every = [(net, rect) for net, shapes in result.shapes.items() for l, rect in shapes if l == "mcon"]
    every = sorted(set(every))
    for i, (net, a) in enumerate(every):
        for other, b in every[i + 1:]:
            if a != b and not apart(a, b, SPACE["mcon"]):
                raise RouteError(f"mcon of {net} and {other} closer than ct.2", net)
