# ----------------------------------------------------------------------------
# interrupt_driver.py  The command line with marks at the points a signal is sent
# ----------------------------------------------------------------------------
"""python tests/interrupt_driver.py MARKS POINT ARGUMENTS...

Runs skcellsynth's command line with ARGUMENTS in this process, after
wrapping two functions of the build so that a test can send a signal at a
known point without sleeping:

- placement: the file MARKS/placing is made as place_all begins, and
  MARKS/placed when it returns;
- views: the GDS is written into the staging folder, MARKS/writing is made,
  and the build then waits there until a signal ends it, so that the test
  finds the staging folder by polling for it.

The wrappers are test code; the product has no switch for them."""

import sys
import time
from pathlib import Path

from skcellsynth import build as build_module
from skcellsynth.__main__ import main

marks, point, arguments = Path(sys.argv[1]), sys.argv[2], sys.argv[3:]
real_place_all, real_write_gds = build_module.place_all, build_module.write_gds


def place_all(*positional, **keywords):
    (marks / "placing").touch()
    placed = real_place_all(*positional, **keywords)
    (marks / "placed").touch()
    return placed


def write_gds(drawing, path):
    real_write_gds(drawing, path)
    (marks / "writing").touch()
    while point == "views":
        # each return from sleep lets Python run the signal's handler
        time.sleep(0.01)


build_module.place_all, build_module.write_gds = place_all, write_gds
sys.exit(main(arguments))
