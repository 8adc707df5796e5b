#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_synth.py  Synthesis time of each cell on one core
# ----------------------------------------------------------------------------

import os
import sys

# Thread pools are sized when numpy and OR-Tools load, so this must come first.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

import argparse
import gc
import importlib.util
import platform
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "src"
TARGET_CPU_S = 10.0
PLACE_CPU_S = 60.0


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

def child_environment():
    environment = dict(os.environ)
    if str(SOURCE) in sys.path:
        paths = [str(SOURCE)] + [path for path in environment.get("PYTHONPATH", "").split(os.pathsep) if path]
        environment["PYTHONPATH"] = os.pathsep.join(paths)
    return environment


def fresh_import_time():
    start = time.perf_counter()
    subprocess.run([sys.executable, "-c", "import skcellsynth.build"],
                   env=child_environment(), check=True, capture_output=True)
    return time.perf_counter() - start


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(synthesise, path):
    """One synthesis, timed in CPU and elapsed seconds, and its report. A
    library cell is synthesised as make builds it, with --core."""
    gc.collect()
    core = Path(path).parent.name != "regress"
    cpu_start, wall_start = time.process_time(), time.perf_counter()
    drawing, report = synthesise(path, core=core)
    cpu, wall = time.process_time() - cpu_start, time.perf_counter() - wall_start
    del drawing
    return report, cpu, wall


def placement(path):
    """The placer's result and CPU time, then the exact reference's least
    break count and CPU time, each timed alone; Nones for a cell without
    devices, which is not placed."""
    from skcellsynth.cdl import read_cdl
    from skcellsynth.fold import fold_netlist
    from skcellsynth.place import place_all
    from skcellsynth.place_exact import fewest_breaks
    netlist = read_cdl(path)
    if not netlist.devices:
        return None, None, None, None
    fingers = fold_netlist(netlist)
    gc.collect()
    start = time.process_time()
    placed = place_all(fingers)
    place_cpu = time.process_time() - start
    gc.collect()
    start = time.process_time()
    least = fewest_breaks(fingers)
    return placed, place_cpu, least, time.process_time() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench_synth.py",
                                     description="Time skcellsynth.build.synthesise on each CDL file.")
    parser.add_argument("cdl", nargs="+")
    arguments = parser.parse_args(argv)

    if importlib.util.find_spec("skcellsynth") is None:
        sys.path.insert(0, str(SOURCE))

    start = time.perf_counter()
    import skcellsynth.build
    import_s = time.perf_counter() - start

    # header
    print("skcellsynth synthesis benchmark")
    print(f"python {platform.python_version()}, one process, OMP_NUM_THREADS={os.environ['OMP_NUM_THREADS']}, "
          "one CP-SAT worker")
    print("one run per cell, timing the placer, the exact reference and skcellsynth.build.synthesise() apart, "
          "imports excluded")
    print(f"import skcellsynth.build in this process       {import_s:7.3f} s")
    try:
        print(f"interpreter start and import, fresh process   {fresh_import_time():7.3f} s")
    except (OSError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", b"") or b""
        print(f"interpreter start and import, fresh process   failed: {error} {detail.decode().strip()}")
        return 1
    print()

    # table
    failures = []
    print(f"{'cell':<18} {'sites':>5} {'bound':>5} {'breaks':>6} {'least':>5} {'status':<8} {'ties':>4} "
          f"{'routed':>5} {'place s':>8} {'exact s':>8} {'cpu s':>8} {'wall s':>8}")
    for path in arguments.cdl:
        name = Path(path).stem
        try:
            placed, place_cpu, least, exact_cpu = placement(path)
        except Exception as error:
            placed = place_cpu = least = exact_cpu = None
            failures.append(f"{path}: placement or exact reference: {type(error).__name__}: {error}")
        for what, seconds in (("placement", place_cpu), ("exact reference", exact_cpu)):
            if seconds is not None and seconds >= PLACE_CPU_S:
                failures.append(f"{path}: {what} took {seconds:.3f} s cpu, over {PLACE_CPU_S:g} s")
        if placed is not None and placed.placements[0].breaks != least:
            failures.append(f"{path}: {placed.placements[0].breaks} breaks against the least {least}")
        shown = lambda value, form: "-" if value is None else format(value, form)
        columns = (f"{shown(placed and placed.placements[0].breaks, 'd'):>6} {shown(least, 'd'):>5} "
                   f"{placed.status if placed else '-':<8} {shown(placed and len(placed.placements), 'd'):>4}")
        times = f"{shown(place_cpu, '.3f'):>8} {shown(exact_cpu, '.3f'):>8}"

        try:
            report, cpu, wall = measure(skcellsynth.build.synthesise, path)
        except Exception as error:
            print(f"{name:<18} {'-':>5} {'-':>5} {columns} {'-':>5} {times} failed")
            failures.append(f"{path}: {type(error).__name__}: {error}")
            continue
        if cpu >= TARGET_CPU_S:
            failures.append(f"{path}: {cpu:.3f} s cpu is over the {TARGET_CPU_S:g} s synthesis target")
        chosen = report.get("placement", {})
        print(f"{name:<18} {report['sites']:>5} {shown(chosen.get('lower_bound_sites'), 'd'):>5} {columns} "
              f"{shown(chosen.get('routed'), 'd'):>5} {times} {cpu:>8.3f} {wall:>8.3f}")

    if failures:
        print()
        for failure in failures:
            print(f"error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
