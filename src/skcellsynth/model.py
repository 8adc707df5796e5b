# ----------------------------------------------------------------------------
# model.py  Netlist, finger and column records shared by all stages
# ----------------------------------------------------------------------------
"""Widths are integer nanometres throughout."""

from dataclasses import dataclass, field

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


SHOWN_MAX = 80       # characters of a quoted card, name or path before it is cut


def shown(text, limit=SHOWN_MAX):
    """text as it may go into a message: every character that is not
    printable ASCII written as an escape (\\t, \\x1b, \\u2028, \\ufeff), so
    that no byte of a file reaches the terminal raw, and cut after limit
    characters with the full length given. None gives no cut."""
    text = str(text)
    escaped = []
    for character in text[:limit] if limit is not None else text:
        code = ord(character)
        if 0x20 <= code < 0x7f:
            escaped.append(character)
        elif character == "\t":
            escaped.append("\\t")
        elif code < 0x100:
            escaped.append(f"\\x{code:02x}")
        elif code < 0x10000:
            escaped.append(f"\\u{code:04x}")
        else:
            escaped.append(f"\\U{code:08x}")
    cut = f"... ({len(text)} characters)" if limit is not None and len(text) > limit else ""
    return "".join(escaped) + cut


class NetlistError(Exception):
    """A netlist that cannot be built. The message gives file, line and
    reason, or file and reason when line is None (a whole-file error).
    The path is shown escaped, as a file name may hold any byte."""

    def __init__(self, path, line, reason):
        self.path = str(path)
        self.line = line
        self.reason = reason
        where = shown(self.path, None) if line is None else f"{shown(self.path, None)}:{line}"
        super().__init__(f"{where}: {reason}")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str
    w: int
    l: int
    line: int = 0


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list
    path: str = ""
    directions: dict = field(default_factory=dict)   # port -> "input" | "output" | "inout"

    def nets(self):
        names = set()
        for device in self.devices:
            names.update((device.drain, device.gate, device.source))
        return names

    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLIES]


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str          # "n" or "p"
    gate: str
    left: str          # diffusion net on the left when not flipped
    right: str
    w: int

    @property
    def label(self):
        return f"{self.device}.{self.index}"

    def nets(self, flipped):
        return (self.right, self.left) if flipped else (self.left, self.right)


@dataclass(frozen=True)
class Column:
    gate: str
    n: Finger = None
    p: Finger = None

    def finger(self, row):
        return self.n if row == "n" else self.p


@dataclass
class Placement:
    """Column order with the flip of every finger, and its cost."""
    columns: list                  # Column, left to right
    flips: list                    # (n_flipped, p_flipped) per column
    breaks: int = 0                # diffusion breaks, n strip and p strip together
    boundaries: int = 0            # column boundaries cut in either strip
    pads: int = 0                  # poly contact pads; neighbours on one gate share one

    def row_nets(self, index, row):
        column = self.columns[index]
        finger = column.finger(row)
        if finger is None:
            return None
        flipped = self.flips[index][0 if row == "n" else 1]
        return finger.nets(flipped)


# ----------------------------------------------------------------------------
# Placement cost
# ----------------------------------------------------------------------------

def row_cuts(columns, flips, row):
    """Indices i where the row's diffusion is cut between column i and the
    next occupied column. An empty column in between always cuts."""
    side = 0 if row == "n" else 1
    cuts = []
    last_index, last_right = None, None
    for index, column in enumerate(columns):
        finger = column.finger(row)
        if finger is None:
            continue
        left, right = finger.nets(flips[index][side])
        if last_index is not None and (last_index != index - 1 or last_right != left):
            cuts.append(last_index)
        last_index, last_right = index, right
    return cuts


def pad_count(columns):
    """Poly contact pads: neighbouring columns on one gate net share one."""
    return len(columns) - sum(1 for left, right in zip(columns, columns[1:]) if left.gate == right.gate)
