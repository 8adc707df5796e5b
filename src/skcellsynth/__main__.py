# ----------------------------------------------------------------------------
# __main__.py  Command line of skcellsynth
# ----------------------------------------------------------------------------
"""Only the standard library is imported at the top, so that SIGINT and
SIGTERM are the command's own (interrupt.py) before the seconds of
importing gdsfactory and OR-Tools begin."""

import argparse
import json
import sys
from pathlib import Path

from . import interrupt


def main(argv=None):
    previous = interrupt.install()
    try:
        return _command(argv)
    except interrupt.Interrupted as stop:
        # a signal before a build began, while the modules were imported
        print(f"skcellsynth: error: stopped by {stop.name} before any cell was built", file=sys.stderr)
        return stop.status
    finally:
        interrupt.restore(previous)


def _command(argv):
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

    # The netlist is read before gdsfactory is imported, so that a refused
    # netlist costs no import and writes nothing, not even gdsfactory's
    # and matplotlib's folders. Its earlier views go, as for every failure.
    from .cdl import cell_name, read_cdl
    from .files import remove_views
    from .model import NetlistError
    try:
        netlist = read_cdl(arguments.cdl, arguments.cell)
    except NetlistError as error:
        remove_views(Path(arguments.out), cell_name(arguments.cdl, arguments.cell))
        print(f"skcellsynth: error: {error}", file=sys.stderr)
        return 1

    from .build import FAILURES, build, failure, stopped
    try:
        report = build(arguments.cdl, arguments.out, arguments.core, arguments.cell, netlist)
    except FAILURES as error:
        print(f"skcellsynth: error: {failure(error, arguments.cdl, arguments.cell)}", file=sys.stderr)
        return 1
    except interrupt.Interrupted as stop:
        print(f"skcellsynth: error: {stopped(stop, arguments.cdl, arguments.cell)}", file=sys.stderr)
        return stop.status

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
    from .build import FAILURES, build, failure, stopped
    from .files import remove_views, write_text
    cdl, out, name = job
    # the cell's old views go first, so that a failed build leaves none
    try:
        with interrupt.busy():
            remove_views(Path(out), name)
            report = build(cdl, out)
            reports = Path(out) / "reports"
            reports.mkdir(parents=True, exist_ok=True)
            write_text(reports / f"{report['cell']}.json", json.dumps(report, sort_keys=True) + "\n")
    except FAILURES as error:
        return cdl, None, failure(error, cdl, name)
    except interrupt.Interrupted as stop:
        return cdl, None, stopped(stop, cdl, name)
    except Exception as error:
        # a crash of one build is reported with its place and the others go on
        import traceback
        from .model import shown
        where = traceback.extract_tb(error.__traceback__)[-1]
        return cdl, None, (f"{shown(cdl, None)}: {type(error).__name__}: {shown(error)} "
                           f"(at {Path(where.filename).name}:{where.lineno})")
    return cdl, report, None


def _cell_names(paths):
    """The cell each netlist holds, or, when it cannot be read, the name
    that cdl.cell_name finds for it (its build then fails and reports
    why)."""
    from .cdl import cell_name, read_cdl
    from .model import NetlistError
    names = {}
    for path in paths:
        try:
            names[path] = read_cdl(path).name
        except NetlistError:
            names[path] = cell_name(path)
    return names


def batch(paths, out, jobs):
    """Builds every netlist, each in a worker forked after the imports, so
    that the interpreter and gdsfactory load once. The largest netlists go
    first. Two netlists of one cell name are refused before any build, as
    one would overwrite the other. Returns 1 when any build failed."""
    import multiprocessing
    from .files import sweep_staging
    from .model import shown

    names = _cell_names(paths)
    holders = {}
    for path in paths:
        holders.setdefault(names[path], []).append(path)
    for name, held in holders.items():
        if len(held) > 1:
            print(f"skcellsynth: error: {shown(held[0], None)} and {shown(held[1], None)} both hold cell {shown(name)}, "
                  f"so one build would overwrite the other; no cell was built", file=sys.stderr)
            return 1
    sweep_staging(Path(out))
    # imported here, once, so that every forked worker has it
    from . import build  # noqa: F401

    size = lambda path: Path(path).stat().st_size if Path(path).is_file() else 0
    order = sorted(paths, key=lambda path: (-size(path), path))
    failed = done = 0
    context = multiprocessing.get_context("fork")
    try:
        with context.Pool(max(1, jobs), initializer=interrupt.install_worker, maxtasksperchild=1) as pool:
            jobs_ = [(path, out, names[path]) for path in order]
            for cdl, report, error in pool.imap_unordered(_build_one, jobs_):
                done += 1
                if error is not None:
                    failed += 1
                    print(f"skcellsynth: error: {error}", file=sys.stderr)
                    continue
                print(f"skcellsynth: {report['cell']}: {report['sites']} sites, cpu {report['cpu_s']:.3f} s",
                      file=sys.stderr)
    except interrupt.Interrupted as stop:
        # leaving the pool sends SIGTERM to its workers, which clean up
        print(f"skcellsynth: error: stopped by {stop.name} after {done} of {len(paths)} cells; "
              f"the cells not finished have no views", file=sys.stderr)
        return stop.status
    print(f"skcellsynth: {len(paths) - failed} of {len(paths)} cells built", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
