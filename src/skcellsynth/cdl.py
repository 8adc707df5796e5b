# ----------------------------------------------------------------------------
# cdl.py  CDL netlist reader with connection checks
# ----------------------------------------------------------------------------
"""W and L are read in um and stored as integer nanometres. Every refusal
raises NetlistError with the file, the line where there is one, and the
reason."""

import math
import os
import re
import stat
import unicodedata
from dataclasses import dataclass, field
from pathlib import Path

import networkx

from . import fold, template
from .model import NFET, PFET, SUPPLIES, Device, Netlist, NetlistError
from .model import shown as q
from .rules import value as rv

KINDS       = {NFET: "n", PFET: "p"}
BODIES      = {"n": "VNB", "p": "VPB"}
KIND_NAMES  = {"n": "nfet", "p": "pfet"}
RAILS       = ("VPWR", "VGND")
BODY_SUPPLIES = {"VPB": "pfet", "VNB": "nfet"}
KEYS        = ("W", "L", "M")

LIBRARY_L   = rv("poly_width")               # 150
W_MIN       = fold.DEVICE_W_MIN              # n 360, p 420
GRID        = template.GRID                  # 5
ROUNDING    = 1e-9                           # um

# limits of one cell
NAME_MAX    = 64                             # characters
DEPTH_MAX   = 8                              # subcircuit levels, the top is level 1
DEVICES_MAX = 64                             # after m is expanded
FINGERS_MAX = 128

IDENTIFIER  = re.compile(r"[A-Za-z0-9_]+")
UNPRINTABLE = re.compile(r"[^\t\x20-\x7e]")
NUMBER      = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")

# limits of one file, counted before a card is read; the kit's whole
# sky130_fd_sc_hd CDL under PDK_ROOT has 1,038,807 bytes in 20,908 lines
# (wc -c and wc -l)
BYTES_MAX   = 8 * 1024 * 1024
LINES_MAX   = 100_000


@dataclass
class Instance:
    name: str
    nets: list
    subckt: str
    line: int


@dataclass
class Block:
    name: str
    ports: list
    line: int
    devices: list = field(default_factory=list)      # (Device, copies from m)
    names: set = field(default_factory=set)          # of the devices
    instances: list = field(default_factory=list)


def device_graph(netlist):
    """The netlist as a multigraph: nets are nodes, and every device is an
    edge from source to drain carrying its kind, gate net, W and L."""
    graph = networkx.MultiGraph(name=netlist.name)
    graph.add_nodes_from(netlist.ports)
    for device in netlist.devices:
        graph.add_edge(device.source, device.drain, key=device.name, kind=device.kind,
                       gate=device.gate, w=device.w, l=device.l)
    return graph


def _um(length):
    return f"{template.um(length):g}"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_cdl(path, cell=None):
    """The subcircuit named by cell, or else the only one that no other
    instantiates, flattened."""
    path = Path(path)
    lines = _lines(path, _read(path))
    cards = _cards(path, lines)
    blocks = _blocks(path, cards, len(lines))
    if not blocks:
        raise NetlistError(path, None, "no .SUBCKT in the file")

    top = _top(path, blocks, cell)
    _check_name(path, top)
    devices = _flatten(path, blocks, top)
    _check_supplies(path, devices)
    _check_bodies(path, devices)
    _check_nets(path, top, devices)
    directions = _directions(path, top, devices)
    _check_rails(path, top, devices, directions)

    return Netlist(name=top.name, ports=list(top.ports), devices=devices,
                   path=str(path), directions=directions)


def cell_name(path, cell=None):
    """The name that the file's cell has, for a build that the file was
    refused for: the views of that name must go from --out. It is cell
    when given, else the only .SUBCKT that no instance names, found by
    a lenient scan of the cards, else the file's stem."""
    if cell:
        return cell
    try:
        lines = _lines(Path(path), _read(Path(path)))
    except NetlistError:
        return Path(path).stem
    names, used, current = [], set(), None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0][0] in "*+":
            continue
        head = tokens[0].upper()
        if head == ".SUBCKT" and len(tokens) > 1:
            current = tokens[1]
            names.append(current)
        elif head == ".ENDS":
            current = None
        elif head[0] == "X":
            rest = [token for token in tokens[1:] if token != "/" and "=" not in token]
            if rest and rest[-1] != current:
                used.add(rest[-1])
    tops = [name for name in dict.fromkeys(names) if name not in used]
    return tops[0] if len(tops) == 1 else Path(path).stem


def _read(path):
    """The file's bytes, at most BYTES_MAX of them. Only a regular file is
    read: it is opened without waiting (a FIFO would wait for a writer)
    and checked before a byte is taken, and the read stops one byte past
    the limit, so /dev/zero or a huge file is never held whole."""
    try:
        handle = os.open(path, os.O_RDONLY | os.O_NONBLOCK | os.O_CLOEXEC)
    except OSError as error:
        raise NetlistError(path, None, f"cannot read the file ({error.strerror})") from None
    try:
        mode = os.fstat(handle).st_mode
        if not stat.S_ISREG(mode):
            raise NetlistError(path, None, f"the file is {_file_kind(mode)}, not a regular file, "
                                           f"so it is not read")
        chunks, size = [], 0
        while size <= BYTES_MAX:
            chunk = os.read(handle, min(1 << 20, BYTES_MAX + 1 - size))
            if not chunk:
                break
            chunks.append(chunk)
            size += len(chunk)
    except OSError as error:
        raise NetlistError(path, None, f"cannot read the file ({error.strerror})") from None
    finally:
        os.close(handle)
    if size > BYTES_MAX:
        raise NetlistError(path, None, f"the file is larger than the {BYTES_MAX} bytes a netlist "
                                       f"may have, so it is not read")
    return b"".join(chunks)


def _file_kind(mode):
    for test, kind in ((stat.S_ISDIR, "a directory"), (stat.S_ISFIFO, "a FIFO"),
                       (stat.S_ISCHR, "a character device"), (stat.S_ISBLK, "a block device"),
                       (stat.S_ISSOCK, "a socket")):
        if test(mode):
            return kind
    return "not a regular file"


def _lines(path, data):
    """The file's lines. Only a line feed ends a line, as it does for
    netgen, with CR LF and a lone CR taken as line ends too, so that a form
    feed or U+2028 neither hides a card in a comment nor shifts the line
    numbers. A card, unlike a comment, may hold only printable ASCII,
    spaces and tabs: any other character outside a comment is refused with
    its line."""
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise NetlistError(path, line, f"byte 0x{data[error.start]:02x} is not UTF-8 text") from None
    lines = text.replace("\r\n", "\n").replace("\r", "\n").split("\n")
    if lines[-1] == "":
        lines.pop()
    if len(lines) > LINES_MAX:
        raise NetlistError(path, LINES_MAX + 1, f"the file has more than the {LINES_MAX} lines a "
                                                f"netlist may have")
    for number, line in enumerate(lines, 1):
        if line.lstrip(" \t").startswith("*"):
            continue
        stray = UNPRINTABLE.search(line)
        if stray is not None:
            raise NetlistError(path, number, f"{_character(stray.group())} at column {stray.start() + 1} "
                                             f"outside a comment, where a card holds only printable "
                                             f"ASCII, spaces and tabs")
    return lines


def _character(character):
    code = f"U+{ord(character):04X}"
    if character == "\ufeff":
        return f"invisible character {code} (a byte order mark)"
    name = unicodedata.name(character, "")
    if unicodedata.category(character) == "Cc" or not name:
        return f"control character {code}"
    return f"character {code} ({name})"


def _syntax(path, line, reason):
    return NetlistError(path, line, f"syntax error: {reason}")


def _cards(path, lines):
    """(line, tokens) per card. A continuation's text is joined to its
    card's before the card is split, as SPICE does, so that W= at the end
    of one line and its value on the next are one parameter."""
    texts = []
    for number, raw in enumerate(lines, 1):
        text = raw.strip(" \t")
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not texts:
                raise _syntax(path, number, "continuation line with no card before it")
            texts[-1][1].append(text[1:])
            continue
        texts.append((number, [text]))
    return [(number, _tokens(" ".join(parts))) for number, parts in texts]


def _tokens(text):
    return re.sub(r"[ \t]*=[ \t]*", "=", text).split()


def _blocks(path, cards, last_line):
    blocks = {}
    current = None
    for line, tokens in cards:
        head = tokens[0].upper()

        # subcircuit boundaries
        if head == ".SUBCKT":
            if current is not None:
                raise NetlistError(path, line, f"missing .ENDS: .SUBCKT {q(current.name)} "
                                               f"(line {current.line}) is still open")
            current = _subckt(path, line, tokens, blocks)
            blocks[current.name] = current
        elif head == ".ENDS":
            if current is None:
                raise _syntax(path, line, ".ENDS with no open .SUBCKT")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != current.name):
                raise _syntax(path, line, f".ENDS does not close .SUBCKT {q(current.name)}")
            current = None

        # devices and instances
        elif head[0] in "MX":
            if current is None:
                raise _syntax(path, line, f"{q(tokens[0])} lies outside a .SUBCKT")
            if head[0] == "M":
                _add_device(current, _device(path, line, tokens), path, line)
            else:
                current.instances.append(_instance(path, line, tokens))
        else:
            raise _syntax(path, line, f"unknown card {q(tokens[0])}")

    if current is not None:
        raise NetlistError(path, last_line, f"missing .ENDS for .SUBCKT {q(current.name)} "
                                            f"(line {current.line})")
    return blocks


def _subckt(path, line, tokens, blocks):
    if len(tokens) < 2:
        raise _syntax(path, line, ".SUBCKT has no name")
    name, ports = tokens[1], tokens[2:]
    if name in blocks:
        raise _syntax(path, line, f".SUBCKT {q(name)} is defined twice")
    for index, port in enumerate(ports):
        if "=" in port:
            raise _syntax(path, line, f"unknown key in {q(port)}, .SUBCKT takes no parameters")
        if port in ports[:index]:
            raise _syntax(path, line, f"port {q(port)} is listed twice")
    return Block(name=name, ports=ports, line=line)


def _add_device(block, card, path, line):
    name = card[0].name
    if name in block.names:
        raise _syntax(path, line, f"device name {q(name)} is used twice")
    block.names.add(name)
    block.devices.append(card)


# ----------------------------------------------------------------------------
# Top subcircuit
# ----------------------------------------------------------------------------

def _top(path, blocks, cell):
    if cell is not None:
        if cell not in blocks:
            raise NetlistError(path, None, f"no .SUBCKT {q(cell)} in the file")
        return blocks[cell]

    used = {instance.subckt for block in blocks.values() for instance in block.instances
            if instance.subckt != block.name}
    tops = [block for block in blocks.values() if block.name not in used]
    if not tops:
        first = next(iter(blocks.values()))
        raise NetlistError(path, first.line, "every subcircuit is instantiated by another, "
                                             "so none of them is the top one")
    if len(tops) > 1:
        named = " and ".join(f"{q(block.name)} (line {block.line})" for block in tops[:2])
        more = f" and {len(tops) - 2} more" if len(tops) > 2 else ""
        raise NetlistError(path, tops[1].line, f"{named}{more} are instantiated by no other "
                                               f"subcircuit, so the cell must be named with --cell")
    return tops[0]


def _check_name(path, block):
    # the name becomes the GDS and LEF file names
    name = block.name
    if len(name) > NAME_MAX:
        raise NetlistError(path, block.line, f".SUBCKT {name[:16]}...: the cell name has "
                                             f"{len(name)} characters, more than the "
                                             f"{NAME_MAX} allowed")
    if not IDENTIFIER.fullmatch(name):
        raise NetlistError(path, block.line, f".SUBCKT {q(name)}: the cell name must be a plain "
                                             f"identifier (letters, digits and underscores), "
                                             f"since it names the GDS and LEF files")


# ----------------------------------------------------------------------------
# Device cards
# ----------------------------------------------------------------------------

def _number(path, line, key, text):
    """A decimal number, with an optional u after W and L. The pattern is
    matched before float(), which alone would also take 0.5_1, nan, inf
    and 0x1p-1, forms that no SPICE reader accepts."""
    body = text[:-1] if key.upper() != "M" and text[-1:] in ("u", "U") else text
    number = float(body) if NUMBER.fullmatch(body) else math.nan
    if not math.isfinite(number):
        raise _syntax(path, line, f"cannot read {q(key)}={q(text)} as a number")
    return number


def _device(path, line, tokens):
    """One device and its copy count. The copies are made while flattening,
    after the limits of the cell are checked."""
    name = tokens[0]
    positional = []
    values = {}
    for token in tokens[1:]:
        if "=" not in token:
            if values:
                raise _syntax(path, line, f"{q(name)}: terminal or model {q(token)} after the parameters")
            positional.append(token)
            continue
        key, _, text = token.partition("=")
        if key.upper() not in KEYS:
            raise _syntax(path, line, f"{q(name)}: unknown key {q(key)}")
        if key.upper() in values:
            raise _syntax(path, line, f"{q(name)}: key {q(key)} is given twice")
        if not text:
            raise _syntax(path, line, f"{q(name)}: {q(key)} has no value")
        values[key.upper()] = _number(path, line, key, text)

    # terminals and parameters
    if len(positional) < 5:
        raise _syntax(path, line, f"{q(name)}: missing terminals, a device needs drain, "
                                  f"gate, source, body and model")
    if len(positional) > 5:
        raise _syntax(path, line, f"{q(name)}: {len(positional)} terminals and model, 5 expected")
    for key in ("W", "L"):
        if key not in values:
            raise _syntax(path, line, f"{q(name)}: missing {q(key)}")
    copies = values.get("M", 1.0)
    if copies < 1 or not copies.is_integer():
        raise _syntax(path, line, f"{q(name)}: m={copies:g} is not a whole number of at least 1")

    drain, gate, source, body, model_name = positional
    kind = KINDS.get(model_name.lower())
    if kind is None:
        raise NetlistError(path, line, f"{q(name)}: device model {q(model_name)} is not {NFET} or {PFET}")

    # length and width
    l_um, w_um = values["L"], values["W"]
    if abs(l_um - LIBRARY_L / 1000) > ROUNDING:
        raise NetlistError(path, line, f"{q(name)}: L = {l_um:g} um, the library's L is "
                                       f"{_um(LIBRARY_L)} um")
    if w_um < W_MIN[kind] / 1000 - ROUNDING:
        raise NetlistError(path, line, f"{q(name)}: W = {w_um:g} um is {fold.narrow_reason(kind)}")
    # The count comes first, so that a huge W never builds its finger
    # list. The first test also keeps W * 1000 finite for round().
    if w_um * 1000 > (FINGERS_MAX + 1) * fold.STRIP_MAX[kind]:
        raise NetlistError(path, line, f"{q(name)}: W = {w_um:g} um folds into more than the "
                                       f"{FINGERS_MAX} fingers a cell may hold")
    w = round(w_um * 1000)
    fingers = fold.finger_count(kind, w)
    if fingers > FINGERS_MAX:
        raise NetlistError(path, line, f"{q(name)}: W = {w_um:g} um folds into {fingers} fingers, "
                                       f"more than the {FINGERS_MAX} a cell may hold")
    step = GRID / 1000
    if abs(w_um - round(w_um / step) * step) > ROUNDING:
        raise NetlistError(path, line, f"{q(name)}: W = {w_um:g} um is off the {step:g} um grid")
    try:
        fold.finger_widths(kind, w)
    except fold.FoldError as error:
        raise NetlistError(path, line, f"{q(name)}: {error.reason}") from None

    device = Device(name=name, kind=kind, drain=drain, gate=gate, source=source, body=body,
                    w=w, l=round(l_um * 1000), line=line)
    return device, int(copies)


def _instance(path, line, tokens):
    name = tokens[0]
    rest = [token for token in tokens[1:] if token != "/"]
    for token in rest:
        if "=" in token:
            raise _syntax(path, line, f"{q(name)}: unknown key in {q(token)}, instances take no parameters")
    if not rest:
        raise _syntax(path, line, f"{q(name)}: missing subcircuit name")
    return Instance(name=name, nets=rest[:-1], subckt=rest[-1], line=line)


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def _flatten(path, blocks, top):
    """Devices of the top subcircuit and of the subcircuits it reaches, with
    m expanded. Each count is checked before the copies are made."""
    devices, fingers = [], 0
    owners = {port: ((), port) for port in top.ports}
    checked = set()
    holding = _holding(blocks)
    walked = {}

    def visit(block, mapping, instances, stack):
        nonlocal fingers
        if block.name not in checked:
            _check_block_ports(path, block)
            checked.add(block.name)
        prefix = "".join(name + "_" for name in instances)

        # A net inside an instance takes the instance name as a prefix,
        # which can meet a net of that name outside it. Such a clash would
        # join two nets, so it is refused.
        def net(local, line):
            if local in mapping:
                return mapping[local]
            name = prefix + local
            owner = owners.setdefault(name, (instances, local))
            if owner != (instances, local):
                raise NetlistError(path, line, f"net {_scoped(instances, local)} and net "
                                               f"{_scoped(*owner)} both become {q(name)} after "
                                               f"flattening")
            return name

        # devices, counted before their copies are made
        for device, copies in block.devices:
            name = prefix + device.name
            given = f" (m={copies})" if copies > 1 else ""
            if len(devices) + copies > DEVICES_MAX:
                raise NetlistError(path, device.line, f"{q(name)}{given}: the cell would hold "
                                                      f"{len(devices) + copies} devices, more "
                                                      f"than the {DEVICES_MAX} allowed")
            fingers += fold.finger_count(device.kind, device.w) * copies
            if fingers > FINGERS_MAX:
                raise NetlistError(path, device.line, f"{q(name)}{given}: the cell would hold "
                                                      f"{fingers} fingers, more than the "
                                                      f"{FINGERS_MAX} allowed")
            terminals = {terminal: net(getattr(device, terminal), device.line)
                         for terminal in ("drain", "gate", "source", "body")}
            for copy in range(1, copies + 1):
                devices.append(Device(name=name if copy == 1 else f"{name}_m{copy}",
                                      kind=device.kind, w=device.w, l=device.l,
                                      line=device.line, **terminals))

        # instances
        for instance in block.instances:
            child = blocks.get(instance.subckt)
            if child is None:
                raise _syntax(path, instance.line, f"{q(instance.name)}: unknown subcircuit "
                                                   f"{q(instance.subckt)}")
            if child.name in stack:
                raise _syntax(path, instance.line, f"{q(instance.name)}: subcircuit {q(child.name)} "
                                                   f"instantiates itself")
            if len(instance.nets) != len(child.ports):
                raise _syntax(path, instance.line, f"{q(instance.name)}: {len(instance.nets)} nets "
                                                   f"for the {len(child.ports)} ports of {q(child.name)}")
            level = len(stack) + 1
            if level > DEPTH_MAX:
                raise NetlistError(path, instance.line, f"{q(instance.name)}: subcircuit {q(child.name)} "
                                                        f"would be level {level} of the hierarchy, "
                                                        f"deeper than the {DEPTH_MAX} levels allowed "
                                                        f"(the top subcircuit is level 1)")
            nets = [net(local, instance.line) for local in instance.nets]

            # A subcircuit without devices adds nothing, so it is walked
            # only for its checks, and again only at a deeper level. Many
            # instances of it would otherwise multiply at every level.
            if child.name not in holding:
                if walked.get(child.name, 0) >= level:
                    continue
                walked[child.name] = level
            visit(child, dict(zip(child.ports, nets)), instances + (instance.name,),
                  stack + [child.name])

    visit(top, {}, (), [top.name])

    seen = set()
    for device in devices:
        if device.name in seen:
            raise _syntax(path, device.line, f"device name {q(device.name)} occurs twice "
                                             f"after flattening")
        seen.add(device.name)
    return devices


def _holding(blocks):
    """Names of the subcircuits that hold a device or reach one."""
    parents = {}
    for block in blocks.values():
        for instance in block.instances:
            parents.setdefault(instance.subckt, set()).add(block.name)
    holding = {name for name, block in blocks.items() if block.devices}
    frontier = list(holding)
    while frontier:
        for parent in parents.get(frontier.pop(), ()):
            if parent not in holding:
                holding.add(parent)
                frontier.append(parent)
    return holding


def _scoped(instances, local):
    return f"{q(local)} of {q('/'.join(instances))}" if instances else q(local)


# ----------------------------------------------------------------------------
# Connection checks
# ----------------------------------------------------------------------------

def _check_block_ports(path, block):
    used = set()
    for device, _ in block.devices:
        for terminal in (device.drain, device.gate, device.source, device.body):
            used.add(terminal)
            if terminal in SUPPLIES and terminal not in block.ports:
                raise NetlistError(path, device.line, f"{q(device.name)}: supply net {q(terminal)} "
                                                      f"is not a port of {q(block.name)}")
    for instance in block.instances:
        for terminal in instance.nets:
            used.add(terminal)
            if terminal in SUPPLIES and terminal not in block.ports:
                raise NetlistError(path, instance.line, f"{q(instance.name)}: supply net "
                                                        f"{q(terminal)} is not a port of {q(block.name)}")

    for port in block.ports:
        if port not in SUPPLIES and port not in used:
            raise NetlistError(path, block.line, f"port {q(port)} of {q(block.name)} is not "
                                                 f"connected to any device")


def _check_supplies(path, devices):
    """Each supply in its role only, whatever the port list says: VPB and
    VNB are bodies and nothing else, VPWR and VGND are never bodies (see
    _check_bodies), and no channel joins VPWR to VGND, which would make one
    supply the output of the other."""
    for device in devices:
        for terminal in ("drain", "gate", "source"):
            net = getattr(device, terminal)
            if net in BODY_SUPPLIES:
                raise NetlistError(path, device.line, f"{q(device.name)}: {net} is the "
                                                      f"{BODY_SUPPLIES[net]} body supply and may "
                                                      f"only be a body terminal, not the {q(terminal)}")
        if {device.drain, device.source} == set(RAILS):
            raise NetlistError(path, device.line, f"{q(device.name)}: the channel joins VPWR to VGND, "
                                                  f"so one supply would be an output")


def _check_bodies(path, devices):
    for device in devices:
        expected = BODIES[device.kind]
        if device.body != expected:
            kind = KIND_NAMES[device.kind]
            raise NetlistError(path, device.line, f"{q(device.name)}: body terminal is "
                                                  f"{q(device.body)}, but every {kind} body "
                                                  f"must be {expected}")


def _check_nets(path, cell, devices):
    touches = {}
    for device in devices:
        for terminal, net in (("drain", device.drain), ("gate", device.gate),
                              ("source", device.source)):
            touches.setdefault(net, []).append((device, terminal))

    for net, connections in touches.items():
        if net in cell.ports:
            continue
        first = connections[0][0]
        if len({device.name for device, _ in connections}) == 1:
            raise NetlistError(path, first.line, f"dangling net {q(net)}: it reaches only "
                                                 f"device {q(first.name)}")
        if all(terminal == "gate" for _, terminal in connections):
            raise NetlistError(path, first.line, f"dangling net {q(net)}: it reaches only "
                                                 f"gates, so nothing drives it")


# ----------------------------------------------------------------------------
# Port directions
# ----------------------------------------------------------------------------

def _channel_reach(devices, rail, kind):
    """Nets joined to a rail through channels of one device kind."""
    reached = set()
    frontier = [rail]
    while frontier:
        net = frontier.pop()
        for device in devices:
            if device.kind != kind or net not in (device.drain, device.source):
                continue
            other = device.source if device.drain == net else device.drain
            if other in RAILS or other in reached:
                continue
            reached.add(other)
            frontier.append(other)
    return reached


def _rails_from(port, devices, closed=()):
    """VPWR and VGND as far as channels lead from the port, through any net
    but a supply or one in closed."""
    reached, seen, frontier = set(), {port}, [port]
    while frontier:
        net = frontier.pop()
        for device in devices:
            if net not in (device.drain, device.source) or device.drain == device.source:
                continue
            other = device.source if device.drain == net else device.drain
            if other in RAILS:
                reached.add(other)
            elif other not in seen and other not in SUPPLIES and other not in closed:
                seen.add(other)
                frontier.append(other)
    return reached


def _directions(path, cell, devices):
    # A net with a p path to VPWR and an n path to VGND is a stage output.
    # Paths through such nets are pass paths, so they do not restore a port.
    outputs = (_channel_reach(devices, "VPWR", "p")
               & _channel_reach(devices, "VGND", "n"))

    directions = {}
    for port in cell.ports:
        if port in SUPPLIES:
            directions[port] = "inout"
            continue

        on_gate = any(device.gate == port for device in devices)
        on_diffusion = [device for device in devices if port in (device.drain, device.source)]
        if not on_gate and not on_diffusion:
            raise NetlistError(path, cell.line, f"port {q(port)} of {q(cell.name)} is not "
                                                f"connected to any device")
        if not on_diffusion:
            directions[port] = "input"
        elif _rails_from(port, devices, set(cell.ports) | outputs):
            directions[port] = "output"
        elif on_gate:
            raise NetlistError(path, on_diffusion[0].line,
                               f"input port {q(port)} drives gates and also reaches the "
                               f"diffusion of pass device {q(on_diffusion[0].name)}, but every "
                               f"input must drive gates only")
        else:
            names = ", ".join(device.name for device in on_diffusion)
            raise NetlistError(path, on_diffusion[0].line,
                               f"port {q(port)} reaches only sources and drains of pass "
                               f"devices ({q(names)}), so it is neither an input nor a "
                               f"restored output")
    return directions


def _check_rails(path, cell, devices, directions):
    # The tie cells have no input and drive one rail only by design.
    if "input" not in directions.values():
        return
    for port in cell.ports:
        if directions[port] != "output":
            continue
        reached = _rails_from(port, devices)
        for rail in RAILS:
            if rail not in reached:
                first = next(device for device in devices if port in (device.drain, device.source))
                other = next(other for other in RAILS if other != rail)
                raise NetlistError(path, first.line, f"output port {q(port)} has a channel path to "
                                                     f"{other} but none to {rail}, so it is "
                                                     f"never driven to {rail}")
