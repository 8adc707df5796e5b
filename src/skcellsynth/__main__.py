# ----------------------------------------------------------------------------
# __main__.py  Command line of skcellsynth
# ----------------------------------------------------------------------------

import argparse
import json
import sys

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
    arguments = parser.parse_args(argv)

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


if __name__ == "__main__":
    sys.exit(main())
