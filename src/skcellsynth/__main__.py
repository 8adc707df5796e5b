# ----------------------------------------------------------------------------
# __main__.py  Command line of skcellsynth
# ----------------------------------------------------------------------------

import argparse
import json
import sys

from .build import build
from .compact import CompactionError
from .fold import FoldError
from .model import NetlistError
from .route import RouteError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="skcellsynth")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="synthesise one cell from its CDL")
    build_command.add_argument("cdl")
    build_command.add_argument("--out", default="build")
    arguments = parser.parse_args(argv)

    try:
        report = build(arguments.cdl, arguments.out)
    except (NetlistError, FoldError, CompactionError, RouteError) as error:
        print(f"skcellsynth: error: {error}", file=sys.stderr)
        return 1
    print(json.dumps(report, sort_keys=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
