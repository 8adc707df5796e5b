# ----------------------------------------------------------------------------
# make_placements.py  Writes placements.json, the placements of the room tests
# ----------------------------------------------------------------------------
"""Run from the repository root: .venv/bin/python tests/cases/room/make_placements.py

placements.json holds, for regression netlists, placements written as one
entry per column: the n finger's label, the p finger's label (or null) and
their flips. They are found once here, since the placer's runs that give
them take minutes:
- fa_tg_tie_1, fa_tg_tie_2: the placements of least cost without the room
  (place_all with no ports, the core work limits), each 6 nets for 5 tracks
  at one gate;
- fa_tg_fit: place_all with the room on fa_tg, the same break count;
- rnd_latch_fold_over, rnd_latch_fold_fit: two placements of one break
  count, one a track over the room at one boundary and nowhere else, one
  that fits, from moves of the placer's ties (swaps of nearby columns and
  flips, random.Random(5));
- dff_tg_at_room: a dff_tg placement that fits with 7 nets at a place of 7
  tracks, from the same moves.
"""

import json
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "src"))

from skcellsynth.cdl import read_cdl                              # noqa: E402
from skcellsynth.compact import track_room                        # noqa: E402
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
    return [(kind, len(nets) - tracks, len(nets), tracks) for kind, _, tracks, nets in track_room(placement, ports)]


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
    out["fa_tg_fit"] = written(place_all(fingers, tie_limit=1, ports=netlist.signal_ports()).placements[0])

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
                 and any(excess == 0 and count == 7 for _, excess, count, _ in excesses(placement, ports)))
    out["dff_tg_at_room"] = written(exact)

    target = Path(__file__).with_name("placements.json")
    target.write_text(json.dumps(out, indent=1) + "\n")


if __name__ == "__main__":
    main()
