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
REPEATS = 3
TARGET_CPU_S = 10.0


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
    best_cpu = best_wall = None
    sites = None
    for _ in range(REPEATS):
        gc.collect()
        cpu_start = time.process_time()
        wall_start = time.perf_counter()
        drawing, report = synthesise(path)
        cpu = time.process_time() - cpu_start
        wall = time.perf_counter() - wall_start
        del drawing

        sites = report["sites"]
        best_cpu = cpu if best_cpu is None else min(best_cpu, cpu)
        best_wall = wall if best_wall is None else min(best_wall, wall)
    return sites, best_cpu, best_wall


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
    print(f"best of {REPEATS} runs per cell, timing skcellsynth.build.synthesise() only, imports excluded")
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
    print(f"{'cell':<24} {'sites':>5} {'cpu s':>8} {'wall s':>8}  under {TARGET_CPU_S:g} s cpu")
    for path in arguments.cdl:
        try:
            sites, cpu, wall = measure(skcellsynth.build.synthesise, path)
        except Exception as error:
            print(f"{Path(path).stem:<24} {'-':>5} {'-':>8} {'-':>8}  failed")
            failures.append(f"{path}: {type(error).__name__}: {error}")
            continue

        under = cpu < TARGET_CPU_S
        if not under:
            failures.append(f"{path}: {cpu:.3f} s cpu is over the {TARGET_CPU_S:g} s target")
        print(f"{Path(path).stem:<24} {sites:>5} {cpu:>8.3f} {wall:>8.3f}  {'yes' if under else 'no'}")

    if failures:
        print()
        for failure in failures:
            print(f"error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
