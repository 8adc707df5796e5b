# ----------------------------------------------------------------------------
# corners.py  Library benches at the project's own corners
# ----------------------------------------------------------------------------
"""Runs the sign-off configuration's benches on the extracted netlists at
every sign-off corner and at the project's further corners, and holds the
printed figures to the configuration's specification rows there too."""

import csv
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

MODELS    = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TOLERANCE = 0.01     # relative, own figure against sign-off's at a shared corner
NUMBER    = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    corners: tuple = ()


@dataclass
class Config:
    cells: list
    benches: dict          # name -> deck path
    rows: list
    corners: list


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}")


def _corner(entry, where):
    try:
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{where}: corner needs name, process, vdd and temp ({error})")
    if corner.process not in PROCESSES:
        raise BenchError(f"{where}: corner {corner.name} has unknown process {corner.process!r}")
    return corner


def read_config(path, root="."):
    """The sign-off configuration with its included files."""
    root = Path(root)
    data = _read_toml(root / path)
    merged = {"corner": [], "bench": [], "spec": [], "cells": []}
    for include in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        part = _read_toml(root / include)
        for key in ("corner", "bench", "spec"):
            merged[key] += part.get(key, [])
    for key in ("corner", "bench", "spec"):
        merged[key] += data.get(key, [])
    cells = data.get("library", {}).get("cells", [])

    benches = {}
    for entry in merged["bench"]:
        if "name" not in entry or "deck" not in entry:
            raise BenchError(f"{path}: a bench needs a name and a deck")
        benches[entry["name"]] = Path(root / entry["deck"])
    rows = []
    for entry in merged["spec"]:
        if "name" not in entry or "figure" not in entry or ("min" not in entry and "max" not in entry):
            raise BenchError(f"{path}: a spec row needs a name, a figure and a min or max")
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                        tuple(entry.get("corners", ()))))
    corners = [_corner(entry, path) for entry in merged["corner"]]
    return Config(cells, benches, rows, corners)


def read_corners(path):
    corners = [_corner(entry, path) for entry in _read_toml(path).get("corner", [])]
    if not corners:
        raise BenchError(f"{path}: no corner")
    return corners


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def measures(text):
    """Names of the figures that a deck prints, in order."""
    names = [match.group(1) for match in re.finditer(r"^\s*\.meas\w*\s+\w+\s+(\w+)", text, re.M | re.I)]
    if not names:
        raise BenchError("the deck prints no figure (.meas)")
    return names


def instances(text, cells):
    """Library cells that a deck instantiates."""
    used = set()
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and len(words) > 1:
            if words[-1] in cells:
                used.add(words[-1])
    return used


def deck(bench, corner, netlists, pdk_root):
    """The bench under a header that fixes models, temperature, seed and
    supply, as sign-off's own runs do. The bench's title line stays first."""
    lines = bench.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a deck starts with its title line")
    header = [lines[0],
              f".lib {Path(pdk_root) / MODELS} {corner.process}",
              ".option seed=1",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    header += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    return "\n".join(header + lines[1:]) + "\n"


def figures(log, names):
    """Figures from an ngspice log. A figure that is missing, failed or
    not a number fails the run."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
        if not found:
            raise BenchError(f"{name}: not printed")
        text = found[-1]
        if not re.fullmatch(NUMBER, text):
            raise BenchError(f"{name}: {text!r} is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise BenchError(f"{name}: {text}")
        values[name] = value
    return values


def run(name, deck_path, corner, netlist_folder, cells, folder, pdk_root):
    bench = Path(deck_path).read_text()
    used = sorted(instances(bench, cells))
    if not used:
        raise BenchError(f"{name}: the deck instantiates no library cell")
    netlists = [Path(netlist_folder) / f"{cell}.spice" for cell in used]
    for netlist in netlists:
        if not netlist.is_file():
            raise BenchError(f"{name}: no extracted netlist {netlist}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(bench, corner, netlists, pdk_root))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=1800)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} at {corner.name}: ngspice ran out of time")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        error = next((line for line in log.splitlines() if line.strip().startswith("Error")), "exit status")
        raise BenchError(f"{name} at {corner.name}: {error.strip()}")
    try:
        return figures(log, measures(bench))
    except BenchError as error:
        raise BenchError(f"{name} at {corner.name}: {error}")


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def judge(rows, values):
    """Each row at each corner where its figure was run. values maps
    (BENCH.NAME, corner) to a number. A row with no value fails."""
    results = []
    for row in rows:
        corners = sorted({corner for figure, corner in values if figure == row.figure})
        if row.corners:
            corners = [corner for corner in corners if corner in row.corners]
        if not corners:
            results.append((row, None, None, False))
        for corner in corners:
            value = values[(row.figure, corner)]
            passed = (row.min is None or value >= row.min) and (row.max is None or value <= row.max)
            results.append((row, corner, value, passed))
    return results


def compare(rows, values, signoff_csv, tolerance=TOLERANCE):
    """Differences between own figures and sign-off's spec/values.csv at
    the corners both ran. A sign-off row with no own figure is a miss."""
    figure_of = {row.name: row.figure for row in rows}
    try:
        with open(signoff_csv, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise BenchError(f"{signoff_csv}: no such file")
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise BenchError(f"{signoff_csv}: no rows with row, where and value")
    differences, compared = [], 0
    for record in records:
        figure = figure_of.get(record["row"])
        if figure is None:
            continue
        try:
            theirs = float(record["value"])
        except ValueError:
            raise BenchError(f"{signoff_csv}: {record['row']} at {record['where']}: {record['value']!r}")
        ours = values.get((figure, record["where"]))
        if ours is None:
            differences.append((record["row"], record["where"], None, theirs))
            continue
        compared += 1
        if abs(ours - theirs) > tolerance * abs(theirs):
            differences.append((record["row"], record["where"], ours, theirs))
    if not compared:
        raise BenchError(f"{signoff_csv}: no row of this configuration to compare")
    return differences


def window(design, fault):
    """The window for a lower limit on a figure that a fault lowers. The
    worst corner is the one with the least design value, and the window
    runs from the fault's value there to the design's. Both maps are
    corner -> value over the same corners."""
    if not design or set(design) != set(fault):
        raise BenchError("design and fault figures must cover the same corners")
    worst = min(sorted(design), key=lambda corner: design[corner])
    low, high = fault[worst], design[worst]
    if low >= high:
        raise BenchError(f"at {worst} the fault gives {low:g}, not below the design's {high:g}")
    return {"corner": worst, "low": low, "high": high, "middle": (low + high) / 2}


def inside(found, limit):
    """A lower limit that the design meets and the fault misses."""
    return found["low"] < limit <= found["high"]


# ----------------------------------------------------------------------------
# Figure files
# ----------------------------------------------------------------------------

def write_values(path, values):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "corner", "value"])
        for (figure, corner), value in sorted(values.items()):
            writer.writerow([figure, corner, f"{value:.6g}"])


def read_values(path):
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file")
    values = {}
    for record in records:
        try:
            values[(record["figure"], record["corner"])] = float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}: unreadable record {record}")
    if not values:
        raise BenchError(f"{path}: no figure")
    return values


def run_all(config, corners, netlist_folder, out, pdk_root, benches=None, jobs=1):
    """Every bench at every corner, one ngspice run per folder and thread."""
    names = benches or sorted(config.benches)
    for name in names:
        if name not in config.benches:
            raise BenchError(f"no bench {name} in the configuration")
    tasks = [(name, corner) for name in names for corner in corners]

    def one(task):
        name, corner = task
        folder = Path(out) / name / corner.name
        return task, run(name, config.benches[name], corner, netlist_folder, config.cells, folder, pdk_root)

    values = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (name, corner), found in pool.map(one, tasks):
            for figure, value in found.items():
                values[(f"{name}.{figure}", corner.name)] = value
    return values
