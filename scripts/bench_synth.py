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
    """One synthesis, timed in CPU and elapsed seconds, and its report."""
    gc.collect()
    cpu_start, wall_start = time.process_time(), time.perf_counter()
    drawing, report = synthesise(path)
    cpu, wall = time.process_time() - cpu_start, time.perf_counter() - wall_start
    del drawing
    return report, cpu, wall


def exact_breaks(path):
    """The exact reference's least break count and its CPU time, or None
    for a cell without devices, which is not placed."""
    from skcellsynth.cdl import read_cdl
    from skcellsynth.fold import fold_netlist
    from skcellsynth.place_exact import fewest_breaks
    netlist = read_cdl(path)
    if not netlist.devices:
        return None, None
    fingers = fold_netlist(netlist)
    gc.collect()
    start = time.process_time()
    least = fewest_breaks(fingers)
    return least, time.process_time() - start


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
    print("one run per cell, timing skcellsynth.build.synthesise() and the exact reference, imports excluded")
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
          f"{'tried':>5} {'place s':>8} {'exact s':>8} {'cpu s':>8} {'wall s':>8}")
    for path in arguments.cdl:
        name = Path(path).stem
        try:
            least, exact_cpu = exact_breaks(path)
        except Exception as error:
            least, exact_cpu = None, None
            failures.append(f"{path}: exact reference: {type(error).__name__}: {error}")
        try:
            report, cpu, wall = measure(skcellsynth.build.synthesise, path)
        except Exception as error:
            print(f"{name:<18} {'-':>5} {'-':>5} {'-':>6} {least if least is not None else '-':>5} failed")
            failures.append(f"{path}: {type(error).__name__}: {error}")
            continue

        placed = report.get("placement", {})
        place_cpu = sum(stage["cpu_s"] for stage in report["stages"] if stage["stage"] == "place")
        if cpu >= TARGET_CPU_S:
            failures.append(f"{path}: {cpu:.3f} s cpu is over the {TARGET_CPU_S:g} s synthesis target")
        for what, seconds in (("placement", place_cpu), ("exact reference", exact_cpu)):
            if seconds is not None and seconds >= PLACE_CPU_S:
                failures.append(f"{path}: {what} took {seconds:.3f} s cpu, over {PLACE_CPU_S:g} s")
        if least is not None and placed and report["breaks"] != least:
            failures.append(f"{path}: {report['breaks']} breaks against the least {least}")
        print(f"{name:<18} {report['sites']:>5} {placed.get('lower_bound_sites', '-'):>5} {report['breaks']:>6} "
              f"{least if least is not None else '-':>5} {placed.get('status', '-'):<8} "
              f"{placed.get('ties', '-'):>4} {placed.get('routes_tried', '-'):>5} {place_cpu:>8.3f} "
              f"{exact_cpu if exact_cpu is not None else float('nan'):>8.3f} {cpu:>8.3f} {wall:>8.3f}")

    if failures:
        print()
        for failure in failures:
            print(f"error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
