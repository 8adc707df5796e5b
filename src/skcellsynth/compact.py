# ----------------------------------------------------------------------------
# compact.py  Gate, contact and pad positions at rule distances
# ----------------------------------------------------------------------------
"""Turns a placement into x positions on the 5 nm grid. Gates, diffusion
contacts and poly contact pads are tied by difference constraints, whose
least solution is found by longest paths, and the cell width is the least
whole number of sites."""

from collections import Counter
from dataclasses import dataclass, field

from . import template as tp
from .model import Placement
from .rules import value as rv

SUPPLY_RAILS = {"n": "VGND", "p": "VPWR"}
RAIL_NETS = ("VGND", "VPWR")
UNIT = tp.GRID


@dataclass
class Contact:
    x: int
    row: str              # "n" or "p"
    net: str
    key: tuple = ()       # (row, left column, right column), stable across compactions


@dataclass
class Pad:
    x: int
    net: str
    columns: list         # column indices joined by this pad's poly


@dataclass
class DiffRect:
    row: str
    x0: int
    x1: int
    y0: int
    y1: int


@dataclass
class Frame:
    name: str
    width: int
    gates: list                               # x of each column
    placement: Placement
    contacts: list = field(default_factory=list)
    pads: list = field(default_factory=list)
    diffusion: list = field(default_factory=list)
    poly: list = field(default_factory=list)  # (x0, y0, x1, y1)
    ports: list = field(default_factory=list)
    straps: set = field(default_factory=set)
    tight_width: int = 0
    critical_straps: list = field(default_factory=list)
    single_licons: set = field(default_factory=set)   # x of VPWR p contacts kept to one licon


class CompactionError(Exception):
    """A placement whose distances cannot all hold. straps names the
    straps on the cycle of distances that failed."""

    def __init__(self, message, straps=()):
        super().__init__(message)
        self.straps = list(straps)


# ----------------------------------------------------------------------------
# Difference constraints
# ----------------------------------------------------------------------------

class Differences:
    """Variables that are at least 0, tied by x[b] - x[a] >= c. The least
    solution is the longest path from the origin to every variable, found
    in at most one round per variable; a round still improving after that
    is a positive cycle, so the constraints cannot all hold."""

    def __init__(self):
        self.names = []
        self.arcs = []
        self.reason = []

    def variable(self, name):
        self.names.append(name)
        return len(self.names) - 1

    def at_least(self, b, a, length, tag=None):
        self.arcs.append((a, b, length, tag))

    def equal(self, b, a, length):
        self.arcs.append((a, b, length, None))
        self.arcs.append((b, a, -length, None))

    def solve(self):
        values = [0] * len(self.names)
        self.reason = [None] * len(self.names)
        for _ in range(len(self.names) + 1):
            changed = None
            for number, (a, b, length, _) in enumerate(self.arcs):
                if values[a] + length > values[b]:
                    values[b] = values[a] + length
                    self.reason[b] = number
                    changed = b
            if changed is None:
                return values
        self.last_changed = changed
        return None

    def tags_behind(self, variable):
        """Tags of the arcs that last raised the variable, followed back to
        the origin. Where the arcs run round a cycle, only the cycle's."""
        arcs, visited = [], {}
        while self.reason[variable] is not None and variable not in visited:
            visited[variable] = len(arcs)
            arcs.append(self.reason[variable])
            variable = self.arcs[self.reason[variable]][0]
        if variable in visited:
            arcs = arcs[visited[variable]:]
        return [self.arcs[number][3] for number in arcs if self.arcs[number][3] is not None]


# ----------------------------------------------------------------------------
# Row analysis
# ----------------------------------------------------------------------------

def net_use(placement, ports):
    """Count every terminal of every net: diffusion sides, gates and ports."""
    use = Counter()
    for index, column in enumerate(placement.columns):
        for row in ("n", "p"):
            nets = placement.row_nets(index, row)
            if nets:
                use.update(nets)
        use[column.gate] += 1
    use.update(ports)
    return use


def row_runs(placement, row):
    """Lists of (column index, left net, right net) that share diffusion."""
    runs, run = [], []
    for index in range(len(placement.columns)):
        nets = placement.row_nets(index, row)
        if nets is None:
            continue
        if run and (run[-1][0] != index - 1 or run[-1][2] != nets[0]):
            runs.append(run)
            run = []
        run.append((index, nets[0], nets[1]))
    if run:
        runs.append(run)
    return runs


def junctions(placement, ports):
    """Every diffusion junction as (row, left column or None, right column or
    None, net, contacted)."""
    use = net_use(placement, ports)
    found = []
    for row in ("n", "p"):
        for run in row_runs(placement, row):
            first, last = run[0], run[-1]
            found.append((row, None, first[0], first[1], True))
            for (left, _, net), (right, _, _) in zip(run, run[1:]):
                # Only a net that joins these two fingers and nothing else
                # goes without a contact. A rail always leaves the cell.
                contacted = net in RAIL_NETS or net in ports or use[net] > 2
                found.append((row, left, right, net, contacted))
            found.append((row, last[0], None, last[2], True))
    return found


def pad_groups(placement):
    """Neighbouring columns on one gate net share a pad."""
    groups = []
    for index, column in enumerate(placement.columns):
        if groups and placement.columns[groups[-1][-1]].gate == column.gate and groups[-1][-1] == index - 1:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


# ----------------------------------------------------------------------------
# Compaction
# ----------------------------------------------------------------------------

def compact(name, placement, ports, extra_space=None, min_sites=0, straps=None):
    """extra_space maps a column boundary index to nm added between the
    two gates; the router asks for it when a channel is too crowded.
    straps names the contacts, as (row, left column, right column), whose
    li1 crosses the channel; by default every contact off the rails."""
    extra_space = extra_space or {}
    if not placement.columns or len(placement.flips) != len(placement.columns):
        raise CompactionError(f"{name}: the placement has no columns or a flip missing")
    units = lambda length: -(-length // UNIT)
    model = Differences()
    count = len(placement.columns)

    origin = model.variable("origin")
    gates = [model.variable(f"g{i}") for i in range(count)]
    right_edge = model.variable("width")

    # gate to gate
    for index in range(count - 1):
        model.at_least(gates[index + 1], gates[index], units(tp.PITCH_SHARED + extra_space.get(index, 0)))

    # diffusion junctions and contacts
    found = junctions(placement, ports)
    contact_vars = []
    for row, left, right, net, contacted in found:
        if left is not None and right is not None:
            if contacted:
                x = model.variable(f"c{row}{left}")
                model.at_least(x, gates[left], units(tp.PITCH_CONTACTED // 2))
                model.at_least(gates[right], x, units(tp.PITCH_CONTACTED // 2))
                contact_vars.append((x, row, net, left, right))
            else:
                model.at_least(gates[right], gates[left], units(tp.PITCH_SHARED))
        elif left is None:
            x = model.variable(f"s{row}{right}")
            model.equal(gates[right], x, units(tp.PITCH_CONTACTED // 2))
            model.at_least(x, origin, units(tp.SIDE_TO_GATE - tp.PITCH_CONTACTED // 2))
            contact_vars.append((x, row, net, None, right))
        else:
            x = model.variable(f"e{row}{left}")
            model.equal(x, gates[left], units(tp.PITCH_CONTACTED // 2))
            model.at_least(right_edge, x, units(tp.SIDE_TO_GATE - tp.PITCH_CONTACTED // 2))
            contact_vars.append((x, row, net, left, None))

    # width steps on shared diffusion
    for row in ("n", "p"):
        for run in row_runs(placement, row):
            for (left, _, _), (right, _, _) in zip(run, run[1:]):
                if placement.columns[left].finger(row).w != placement.columns[right].finger(row).w:
                    model.at_least(gates[right], gates[left], units(tp.PITCH_STEP))

    # diffusion breaks within a row
    for row in ("n", "p"):
        runs = row_runs(placement, row)
        for before, after in zip(runs, runs[1:]):
            model.at_least(gates[after[0][0]], gates[before[-1][0]], units(tp.PITCH_BREAK))

    # side clearance of every gate, also for columns with one device
    model.at_least(gates[0], origin, units(tp.SIDE_TO_GATE))
    model.at_least(right_edge, gates[-1], units(tp.SIDE_TO_GATE))

    # poly contact pads
    groups = pad_groups(placement)
    strap_contacts = [item for item in contact_vars if item[2] not in SUPPLY_RAILS.values()
                      and (straps is None or (item[1], item[3], item[4]) in straps)]
    pad_vars = []
    for number, group in enumerate(groups):
        gate_net = placement.columns[group[0]].gate
        pad = model.variable(f"p{number}")
        # the pad must overlap its gate strip
        reach = units(tp.PAD_HALF_X + tp.GATE_HALF - 15)
        model.at_least(pad, gates[group[0]], -reach)
        model.at_least(gates[group[-1]], pad, -reach)
        if group[0] > 0:
            model.at_least(pad, gates[group[0] - 1], units(tp.PAD_TO_GATE))
        if group[-1] < count - 1:
            model.at_least(gates[group[-1] + 1], pad, units(tp.PAD_TO_GATE))
        model.at_least(pad, origin, units(tp.PAD_HALF_X + tp.PAD_SIDE_CLEAR))
        model.at_least(right_edge, pad, units(tp.PAD_HALF_X + tp.PAD_SIDE_CLEAR))
        for x, row, net, left, right in strap_contacts:
            if net == gate_net:
                continue
            # a strap inside a group of columns is passed on its right
            key = (row, left, right)
            if left is not None and left >= group[0]:
                model.at_least(x, pad, units(tp.PAD_TO_STRAP), key)
            elif right is not None and right <= group[0]:
                model.at_least(pad, x, units(tp.PAD_TO_STRAP), key)
        pad_vars.append((pad, gate_net, group))
    for (first, _, _), (second, _, _) in zip(pad_vars, pad_vars[1:]):
        model.at_least(second, first, units(tp.PAD_PITCH))

    model.at_least(right_edge, origin, units(min_sites * tp.SITE_WIDTH))
    solution = model.solve()
    if solution is None:
        raise CompactionError(f"{name}: the compaction's distances cannot all hold; a poly contact pad "
                              f"finds no room between the li1 straps around it",
                              model.tags_behind(model.last_changed))

    value = lambda var: solution[var] * UNIT
    tight = value(right_edge)
    width = tp.sites_for(tight) * tp.SITE_WIDTH
    shift = ((width - tight) // 2) // UNIT * UNIT

    frame = Frame(name=name, width=width, gates=[value(g) + shift for g in gates],
                  placement=placement, ports=list(ports), tight_width=tight)
    for x, row, net, left, right in contact_vars:
        frame.contacts.append(Contact(x=value(x) + shift, row=row, net=net, key=(row, left, right)))
    for pad, gate_net, group in pad_vars:
        frame.pads.append(Pad(x=value(pad) + shift, net=gate_net, columns=group))
    frame.straps = {(item[1], item[3], item[4]) for item in strap_contacts}
    frame.critical_straps = model.tags_behind(right_edge)
    _diffusion(frame)
    _poly(frame)
    return frame


def strap_candidates(placement, ports):
    return {(row, left, right) for row, left, right, net, contacted in junctions(placement, ports)
            if contacted and net not in RAIL_NETS}


def compact_with_straps(name, placement, ports, extra_space=None, keep=frozenset()):
    """Every contact off the rails crosses the channel as an li1 strap,
    except where a strap costs width: a strap on the chain of distances
    that sets the width, or on a cycle of distances that cannot hold, is
    dropped, one at a time, and its net crosses in met1 instead. Straps in
    keep are never dropped. The narrowest frame is kept, the first on
    equal width."""
    candidates = strap_candidates(placement, ports)
    straps = set(candidates)
    loose = compact(name, placement, ports, extra_space=extra_space, straps=candidates & set(keep))
    best, error = None, None
    for _ in range(len(candidates) + 1):
        try:
            frame = compact(name, placement, ports, extra_space=extra_space, straps=straps)
        except CompactionError as failure:
            error = failure
            dropped = sorted((key for key in failure.straps if key in straps and key not in keep), key=_strap_order)
        else:
            if best is None or frame.width < best.width:
                best = frame
            if frame.width <= loose.width:
                break
            dropped = sorted((key for key in frame.critical_straps if key in straps and key not in keep),
                             key=_strap_order)
        if not dropped:
            break
        straps = straps - {dropped[0]}
    if best is None:
        raise error
    return best


def _strap_order(key):
    row, left, right = key
    return row, -1 if left is None else left, -1 if right is None else right


# ----------------------------------------------------------------------------
# Diffusion and poly shapes
# ----------------------------------------------------------------------------

def _row_y(row, w):
    if row == "n":
        return tp.N_BOTTOM, tp.N_BOTTOM + w
    return tp.P_BOTTOM, tp.P_BOTTOM + w


def _diffusion(frame):
    placement = frame.placement
    for row in ("n", "p"):
        for run in row_runs(placement, row):
            for position, (index, _, _) in enumerate(run):
                finger = placement.columns[index].finger(row)
                gate = frame.gates[index]
                y0, y1 = _row_y(row, finger.w)
                if position == 0:
                    x0 = gate - tp.CONTACTED_END
                else:
                    neighbour = run[position - 1][0]
                    x0 = _junction_edge(frame, row, neighbour, index, finger.w, side="left")
                if position == len(run) - 1:
                    x1 = gate + tp.CONTACTED_END
                else:
                    neighbour = run[position + 1][0]
                    x1 = _junction_edge(frame, row, index, neighbour, finger.w, side="right")
                frame.diffusion.append(DiffRect(row, x0, x1, y0, y1))


def _junction_edge(frame, row, left, right, w, side):
    """A wider finger stops 0.075 um short of a narrower neighbour's gate
    (poly.4); the narrower one runs up to the wider one's gate."""
    placement = frame.placement
    left_w = placement.columns[left].finger(row).w
    right_w = placement.columns[right].finger(row).w
    clear = tp.GATE_HALF + rv("poly_diff_space")
    if side == "right":
        if w <= right_w:
            return frame.gates[right] - tp.GATE_HALF
        return frame.gates[right] - clear
    if w <= left_w:
        return frame.gates[left] + tp.GATE_HALF
    return frame.gates[left] + clear


def _poly(frame):
    placement = frame.placement
    for index, column in enumerate(placement.columns):
        gate = frame.gates[index]
        bottom = tp.N_BOTTOM - 130 if column.n is not None else tp.PAD_BOTTOM
        if column.p is not None:
            top = tp.P_BOTTOM + column.p.w + 130
        else:
            top = tp.PAD_TOP
        frame.poly.append((gate - tp.GATE_HALF, bottom, gate + tp.GATE_HALF, top))
    for pad in frame.pads:
        frame.poly.append((pad.x - tp.PAD_HALF_X, tp.PAD_BOTTOM, pad.x + tp.PAD_HALF_X, tp.PAD_TOP))
        xs = [frame.gates[i] for i in pad.columns] + [pad.x]
        if len(xs) > 2:
            frame.poly.append((min(xs) - tp.GATE_HALF, tp.PAD_BOTTOM, max(xs) + tp.GATE_HALF, tp.PAD_TOP))
