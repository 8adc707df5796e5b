# ----------------------------------------------------------------------------
# __main__.py  Command line of skcellsynth
# ----------------------------------------------------------------------------

import argparse
import json
import multiprocessing
import sys
import traceback
from pathlib import Path

from .build import FAILURES, build, failure
from .cdl import read_cdl


def main(argv=None):
    parser = argparse.ArgumentParser(prog="skcellsynth")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="synthesise one cell from its CDL")
    build_command.add_argument("cdl")
    build_command.add_argument("--out", default="build")
    build_command.add_argument("--core", action="store_true",
                               help="fail unless the placement's least cost is proved")
    build_command.add_argument("--cell", help="the top subcircuit, when no single one is top")
    batch_command = commands.add_parser("batch", help="synthesise many cells in worker processes")
    batch_command.add_argument("cdl", nargs="+")
    batch_command.add_argument("--out", default="build")
    batch_command.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    if arguments.command == "batch":
        return batch(arguments.cdl, arguments.out, arguments.jobs)

    try:
        report = build(arguments.cdl, arguments.out, arguments.core, arguments.cell)
    except FAILURES as error:
        print(f"skcellsynth: error: {failure(error, arguments.cdl, arguments.cell)}", file=sys.stderr)
        return 1

    # stage times on stderr, as the flow scripts print them
    for times in report["stages"]:
        print(f"skcellsynth: {report['cell']}: {times['stage']:<18} elapsed {times['elapsed_s']:7.3f} s"
              f"  cpu {times['cpu_s']:7.3f} s", file=sys.stderr)
    print(json.dumps(report, sort_keys=True))
    return 0


# ----------------------------------------------------------------------------
# Many cells
# ----------------------------------------------------------------------------

def _build_one(job):
    cdl, out = job
    # the cell's old views go first, so that a failed build leaves none
    try:
        name = read_cdl(cdl).name
    except Exception:
        # the build below fails the same way and reports it
        name = Path(cdl).stem
    reports = Path(out) / "reports"
    try:
        for stale in (Path(out) / "gds" / f"{name}.gds", Path(out) / "lef" / f"{name}.lef",
                      reports / f"{name}.json"):
            stale.unlink(missing_ok=True)
        report = build(cdl, out)
        reports.mkdir(parents=True, exist_ok=True)
        (reports / f"{report['cell']}.json").write_text(json.dumps(report, sort_keys=True) + "\n")
    except FAILURES as error:
        return cdl, None, failure(error, cdl, name)
    except Exception as error:
        # a crash of one build is reported with its place and the others go on
        where = traceback.extract_tb(error.__traceback__)[-1]
        return cdl, None, (f"{cdl}: {type(error).__name__}: {error} "
                           f"(at {Path(where.filename).name}:{where.lineno})")
    return cdl, report, None


def batch(paths, out, jobs):
    """Builds every netlist, each in a worker forked after the imports, so
    that the interpreter and gdsfactory load once. The largest netlists go
    first. Returns 1 when any build failed."""
    size = lambda path: Path(path).stat().st_size if Path(path).is_file() else 0
    order = sorted(paths, key=lambda path: (-size(path), path))
    failed = 0
    context = multiprocessing.get_context("fork")
    with context.Pool(max(1, jobs), maxtasksperchild=1) as pool:
        for cdl, report, error in pool.imap_unordered(_build_one, [(path, out) for path in order]):
            if error is not None:
                failed += 1
                print(f"skcellsynth: error: {error}", file=sys.stderr)
                continue
            print(f"skcellsynth: {report['cell']}: {report['sites']} sites, cpu {report['cpu_s']:.3f} s",
                  file=sys.stderr)
    print(f"skcellsynth: {len(paths) - failed} of {len(paths)} cells built", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
