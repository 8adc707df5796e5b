# ----------------------------------------------------------------------------
# fold.py  Folding of wide devices into fingers
# ----------------------------------------------------------------------------
"""Widths in nanometres. A device wider than its strip is split into
n = ceil(W / W_max) fingers, each between FINGER_MIN and the strip maximum."""

from . import template
from .model import Finger
from .rules import name as rule_name
from .rules import value as rv

STRIP_MAX = {kind: high for kind, (_, high) in template.FOLD_RANGE.items()}
KIND_NAME = {"n": "nfet", "p": "pfet"}

# Only an nfet may be drawn below the smallest model bin, and only under
# areaid.standardc. A pfet keeps the bin as its floor.
DEVICE_W_MIN = {"n": rv("stdcell_nfet_w_min"), "p": rv("model_w_min")}


class FoldError(Exception):
    """A width that cannot be split into legal fingers."""

    def __init__(self, reason):
        self.reason = reason
        super().__init__(reason)


def _um(length):
    return f"{template.um(length):g}"


def _strip_max(kind):
    if kind not in STRIP_MAX:
        raise FoldError(f"device kind {kind!r} is neither 'n' nor 'p'")
    return STRIP_MAX[kind]


def narrow_reason(kind):
    """Why a width below the floor of its kind cannot be built."""
    least = _um(DEVICE_W_MIN[kind])
    if kind == "n":
        return f"below the least width of {least} um for an nfet under areaid.standardc"
    return (f"below the least width of {least} um for a pfet, because the kit's models "
            f"have no pfet_01v8 bin below {least} um at L = {_um(rv('poly_width'))} um "
            f"and the diffusion contact enclosure ({rule_name('diff_licon_enc')}, "
            f"{rule_name('diff_licon_enc_dir')}) does not fit")


# ----------------------------------------------------------------------------
# Gaps
# ----------------------------------------------------------------------------

def gaps(kind):
    """Open intervals (lo, hi) of totals with no legal folding."""
    largest = _strip_max(kind)
    least = template.FINGER_MIN
    result = []
    count = 1
    while count * largest < (count + 1) * least:
        result.append((count * largest, (count + 1) * least))
        count += 1
    return result


def allowed_ranges(kind):
    """Text of the totals that fold, for error messages."""
    parts = []
    start = None
    for lo, hi in gaps(kind):
        parts.append(f"at most {_um(lo)} um" if start is None else f"{_um(start)} to {_um(lo)} um")
        start = hi
    if start is None:
        return "any width"
    return ", ".join(parts) + f" or at least {_um(start)} um"


# ----------------------------------------------------------------------------
# Finger widths
# ----------------------------------------------------------------------------

def finger_count(kind, w):
    largest = _strip_max(kind)
    return max(1, -(-w // largest))


def finger_widths(kind, w):
    largest = _strip_max(kind)
    least = template.FINGER_MIN
    grid = template.GRID
    name = KIND_NAME[kind]

    if not isinstance(w, int) or w <= 0:
        raise FoldError(f"{name} W = {w!r} nm is not a positive whole number of nanometres")
    if w % grid:
        raise FoldError(f"{name} W = {w} nm is off the {grid} nm grid")
    if w < DEVICE_W_MIN[kind]:
        raise FoldError(f"{name} W = {_um(w)} um is {narrow_reason(kind)}")

    # single finger
    if w <= largest:
        return [w]

    count = finger_count(kind, w)
    if w < count * least:
        raise FoldError(
            f"{name} W = {_um(w)} um lies in a folding gap: {count} fingers would be "
            f"{w / count / 1000:.4g} um, below {_um(least)} um. Fingers must lie in "
            f"{_um(least)} to {_um(largest)} um, so the total must be "
            f"{allowed_ranges(kind)}")

    # equal fingers, rounded half up to the grid
    step = count * grid
    nearest = (2 * w + step) // (2 * step) * grid
    if abs(count * nearest - w) <= template.W_TOLERANCE * w:
        return [nearest] * count

    # The last finger takes the remainder. Near the least finger only the
    # lower grid value keeps it legal, near the largest only the upper one.
    lower = w // step * grid
    for width in (lower, lower + grid):
        last = w - (count - 1) * width
        if least <= width <= largest and least <= last <= largest:
            return [width] * (count - 1) + [last]

    raise FoldError(
        f"{name} W = {_um(w)} um cannot be split into {count} fingers on the "
        f"{grid} nm grid within {_um(least)} to {_um(largest)} um")


# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------

def fold(device):
    fingers = []
    for index, width in enumerate(finger_widths(device.kind, device.w)):
        # neighbouring fingers share a diffusion net
        if index % 2 == 0:
            left, right = device.source, device.drain
        else:
            left, right = device.drain, device.source
        fingers.append(Finger(device=device.name, index=index, kind=device.kind,
                              gate=device.gate, left=left, right=right, w=width))
    return fingers


def fold_netlist(netlist):
    fingers = []
    for device in netlist.devices:
        fingers.extend(fold(device))
    return fingers
