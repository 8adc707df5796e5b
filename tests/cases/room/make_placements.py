# ----------------------------------------------------------------------------
# make_placements.py  Writes placements.json, the placements of the room tests
# ----------------------------------------------------------------------------
"""Run from the repository root: .venv/bin/python tests/cases/room/make_placements.py

placements.json holds placements written as one entry per column: the n
finger's label, the p finger's label (or null) and their flips. They are
found once here, since the placer's runs that give them take minutes:
- fa_tg_tie_1, fa_tg_tie_2: fa_tg's placements of least cost without the
  room (place_all with no ports, the core work limits);
- skcell7t_fa_tg_141759f: the placement of skcell7t_fa_tg that place_all
  chose at commit 141759f, with the room count of that commit, written
  here as it was found; its unwidened frame is 20 sites wide;
- rnd_latch_fold_over, rnd_latch_fold_fit: two placements of one break
  count, one a net over its room (room.placement_room) at one boundary and
  nowhere else, one that fits, from moves of the placer's ties (swaps of
  nearby columns and flips, random.Random(5));
- dff_tg_at_room: a dff_tg placement that fits with 7 nets or more at a
  place of exactly that room, from the same moves.
"""

import json
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from skcellsynth.cdl import read_cdl                              # noqa: E402
from skcellsynth.room import placement_room                     # noqa: E402
from skcellsynth.fold import fold_netlist                         # noqa: E402
from skcellsynth.place import flip_choices, make_placement, place_all  # noqa: E402

REGRESS = ROOT / "tests" / "cases" / "regress"


def written(placement):
    return [[column.n.label if column.n else None, column.p.label if column.p else None,
             bool(flip[0]), bool(flip[1])] for column, flip in zip(placement.columns, placement.flips)]


def moves(base, rng, count):
    found = []
    for _ in range(count):
        columns, flips = list(base.columns), list(base.flips)
        for _ in range(rng.randint(1, 2)):
            first = rng.randrange(len(columns))
            second = min(len(columns) - 1, first + rng.randint(1, 3))
            columns[first], columns[second] = columns[second], columns[first]
            flips[first], flips[second] = flips[second], flips[first]
            if rng.random() < 0.5:
                side = rng.randrange(2)
                finger = columns[first].finger("np"[side])
                if finger is not None and len(flip_choices(finger)) == 2:
                    flip = list(flips[first])
                    flip[side] = not flip[side]
                    flips[first] = tuple(flip)
        found.append(make_placement(columns, flips))
    return found


def excesses(placement, ports):
    return [(place.kind, len(place.nets) - place.room, len(place.nets), place.room)
            for place in placement_room(placement, ports)]


# skcell7t_fa_tg as place_all chose it at commit 141759f
ADDER_141759F = [
    ["MNA.0", "MPA.0", True, True], ["MNCO.0", "MPCO.0", False, False], ["MNXN.0", None, False, False],
    ["MNS0.0", "MPS1.0", True, True], ["MNS1.0", "MPS0.0", False, False], ["MNP.0", "MPXN.0", False, True],
    ["MNC.0", "MPC.0", True, False], [None, "MPP.0", False, True], ["MNG1.0", "MPK1.0", True, True],
    ["MNG2.0", "MPK2.0", True, True], ["MNB.0", "MPB.0", False, False], ["MNX1.0", "MPX0.0", True, True],
    ["MNX0.0", "MPX1.0", False, False], ["MNBB.0", "MPBB.0", True, True], ["MNSO.0", "MPSO.0", False, False],
]


def candidates(name):
    netlist = read_cdl(REGRESS / f"{name}.cdl")
    fingers = fold_netlist(netlist)
    ports = netlist.signal_ports()
    base = place_all(fingers, work_limit=(5, 1, 1), tie_limit=4, tie_work=0.5).placements
    rng = random.Random(5)
    found = list(base)
    for placement in base:
        found += moves(placement, rng, 150)
    return found, ports


def main():
    out = {"generator": "tests/cases/room/make_placements.py; do not edit by hand"}

    netlist = read_cdl(REGRESS / "fa_tg.cdl")
    fingers = fold_netlist(netlist)
    ties = place_all(fingers).placements
    out["fa_tg_tie_1"], out["fa_tg_tie_2"] = written(ties[0]), written(ties[1])
    out["skcell7t_fa_tg_141759f"] = ADDER_141759F

    found, ports = candidates("rnd_latch_fold")
    over = [placement for placement in found
            if sorted(excess for kind, excess, _, _ in excesses(placement, ports) if excess > 0) == [1]
            and any(kind == "boundary" and excess == 1 for kind, excess, _, _ in excesses(placement, ports))]
    breaks = over[0].breaks
    fit = next(placement for placement in found if placement.breaks == breaks
               and all(excess <= 0 for _, excess, _, _ in excesses(placement, ports)))
    out["rnd_latch_fold_over"], out["rnd_latch_fold_fit"] = written(over[0]), written(fit)

    found, ports = candidates("dff_tg")
    exact = next(placement for placement in found
                 if all(excess <= 0 for _, excess, _, _ in excesses(placement, ports))
                 and any(excess == 0 and count >= 7 for _, excess, count, _ in excesses(placement, ports)))
    out["dff_tg_at_room"] = written(exact)

    target = Path(__file__).with_name("placements.json")
    target.write_text(json.dumps(out, indent=1) + "\n")


if __name__ == "__main__":
    main()
