# ----------------------------------------------------------------------------
# __main__.py  Command line of skcellsynth
# ----------------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

from . import corners
from .build import build
from .compact import CompactionError
from .draw import GridError
from .fold import FoldError
from .model import NetlistError
from .place import PlaceError
from .route import RouteError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="skcellsynth")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="synthesise one cell from its CDL")
    build_command.add_argument("cdl")
    build_command.add_argument("--out", default="build")
    build_command.add_argument("--core", action="store_true",
                               help="fail unless the placement's least cost is proved")

    corners_command = commands.add_parser("corners", help="run the library's benches at every corner")
    corners_command.add_argument("config")
    corners_command.add_argument("--corners", required=True, help="TOML file of the project's further corners")
    corners_command.add_argument("--extracted", default="build/extracted")
    corners_command.add_argument("--out", default="build/corners")
    corners_command.add_argument("--bench", action="append", help="run this bench only (repeatable)")
    corners_command.add_argument("--signoff-values", help="sign-off's spec/values.csv to compare with")
    corners_command.add_argument("--no-rows", action="store_true", help="measure without judging the rows")
    corners_command.add_argument("-j", "--jobs", type=int, default=1)

    window_command = commands.add_parser("window", help="check a lower limit against a fault's window")
    window_command.add_argument("config")
    window_command.add_argument("--row", required=True)
    window_command.add_argument("--design", required=True, help="values.csv of the design")
    window_command.add_argument("--fault", required=True, help="values.csv of the faulty copy")
    arguments = parser.parse_args(argv)

    if arguments.command == "corners":
        return _corners(arguments)
    if arguments.command == "window":
        return _window(arguments)
    try:
        report = build(arguments.cdl, arguments.out, arguments.core)
    except (NetlistError, FoldError, PlaceError, CompactionError, RouteError, GridError) as error:
        print(f"skcellsynth: error: {error}", file=sys.stderr)
        return 1

    # stage times on stderr, as the flow scripts print them
    for times in report["stages"]:
        print(f"skcellsynth: {report['cell']}: {times['stage']:<18} elapsed {times['elapsed_s']:7.3f} s"
              f"  cpu {times['cpu_s']:7.3f} s", file=sys.stderr)
    print(json.dumps(report, sort_keys=True))
    return 0


def _corners(arguments):
    try:
        config = corners.read_config(arguments.config)
        all_corners = config.corners + corners.read_corners(arguments.corners)
        values = corners.run_all(config, all_corners, arguments.extracted, arguments.out,
                                 os.environ.get("PDK_ROOT", "/opt/pdk"), arguments.bench, arguments.jobs)
        corners.write_values(Path(arguments.out) / "values.csv", values)
        differences = []
        if arguments.signoff_values:
            differences = corners.compare(config.rows, values, arguments.signoff_values)
    except corners.BenchError as error:
        print(f"skcellsynth: error: {error}", file=sys.stderr)
        return 1

    for (figure, corner), value in sorted(values.items()):
        print(f"{figure:<28} {corner:<14} {value:12.6g}")
    failed = 0
    if not arguments.no_rows:
        benches = {figure.split(".")[0] for figure, _ in values}
        rows = [row for row in config.rows if row.figure.split(".")[0] in benches]
        for row, corner, value, passed in corners.judge(rows, values):
            limit = " ".join(f"{word} {bound:g}" for word, bound in (("min", row.min), ("max", row.max))
                             if bound is not None)
            shown = "no figure" if value is None else f"{value:.6g}"
            print(f"{'pass' if passed else 'FAIL'}  {row.name:<24} {corner or '-':<14} {shown:>12}  {limit}")
            failed += not passed
    for row, corner, ours, theirs in differences:
        print(f"FAIL  {row} at {corner}: own run {ours}, sign-off {theirs:g}")
    failed += len(differences)
    return 1 if failed else 0


def _window(arguments):
    try:
        config = corners.read_config(arguments.config)
        row = next((row for row in config.rows if row.name == arguments.row), None)
        if row is None or row.min is None:
            raise corners.BenchError(f"no row {arguments.row} with a min in {arguments.config}")
        pick = lambda values: {corner: value for (figure, corner), value in values.items() if figure == row.figure}
        design = pick(corners.read_values(arguments.design))
        fault = pick(corners.read_values(arguments.fault))
        found = corners.window(design, fault)
    except corners.BenchError as error:
        print(f"skcellsynth: error: {error}", file=sys.stderr)
        return 1
    for corner in sorted(design):
        print(f"{row.figure:<28} {corner:<14} design {design[corner]:.4g}  fault {fault[corner]:.4g}")
    inside = corners.inside(found, row.min)
    print(f"window at {found['corner']}: {found['low']:.4g} to {found['high']:.4g}, middle {found['middle']:.4g}; "
          f"row {row.name} min {row.min:g} is {'inside' if inside else 'OUTSIDE'}")
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
