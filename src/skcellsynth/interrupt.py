# ----------------------------------------------------------------------------
# interrupt.py  SIGINT and SIGTERM, taken by the command and not by OR-Tools
# ----------------------------------------------------------------------------
"""The command installs handlers that raise Interrupted in the main thread,
so that every clean-up on the way out runs and the command ends with one
line and status 128 + the signal's number.

Python runs a signal handler only when the main thread is back in Python
code. CP-SAT's Solve holds the main thread in C++ for as long as its work
limit allows, so a watcher thread reads the signal numbers that Python's
own C-level handler writes to the wakeup pipe and stops every search that
is running. Solve then returns at once and the handler raises before its
result is read. CP-SAT's own catch of SIGINT is turned off in every solver
(solver_for in place.py), since it would end the search as if the work
limit were reached and let the command go on with a cut-short placement."""

import os
import signal
import threading
from contextlib import contextmanager

SIGNALS = (signal.SIGINT, signal.SIGTERM)
NAMES   = {signal.SIGINT: "SIGINT", signal.SIGTERM: "SIGTERM"}

_solvers = set()
_lock = threading.Lock()
_received = []
_state = {"depth": 0, "raised": False, "pid": None, "idle_exit": False, "busy": False}


class Interrupted(BaseException):
    """A BaseException, so that no `except Exception` of a stage takes it."""

    def __init__(self, signum):
        self.signum = signum
        super().__init__(signum)

    @property
    def status(self):
        return 128 + self.signum

    @property
    def name(self):
        return NAMES.get(self.signum, f"signal {self.signum}")


def _handler(signum, frame):
    # A worker of a batch that holds no build has nothing to clean up and
    # ends quietly: multiprocessing ends a process on SystemExit without a
    # traceback, and the exception lets go of the pool's queue lock that
    # the worker may hold (os._exit would keep it, and the pool would wait
    # for it for ever as it terminates).
    # A process forked by the pool that has not yet run install_worker
    # still has the parent's pid here, and no build either.
    if (_state["idle_exit"] and not _state["busy"]) or _state["pid"] not in (None, os.getpid()):
        raise SystemExit(128 + signum)
    # only the first signal raises, so that a second one cannot cut
    # short the clean-up that the first one started
    _received.append(signum)
    _raise()


def _raise():
    if _received and not _state["raised"] and _state["depth"] == 0:
        _state["raised"] = True
        raise Interrupted(_received[0])


@contextmanager
def deferred():
    """Holds a signal back until the block has run, for the few steps
    that must be done whole (a staging folder and its lock are made or
    removed together). The signal is raised as the block ends, unless an
    exception is already on its way out."""
    _state["depth"] += 1
    try:
        yield
    finally:
        _state["depth"] -= 1
    _raise()


WATCHED = (signal.SIGINT, signal.SIGTERM)


def _watch(descriptor):
    # The watcher blocks the signals it watches for, so that the kernel
    # gives them to the main thread: a main thread blocked in a lock (a
    # batch worker waiting on the pool's queue as the pool ends) wakes
    # only if the signal comes to it, and a signal taken by this thread
    # would leave it blocked for ever.
    signal.pthread_sigmask(signal.SIG_BLOCK, WATCHED)
    while True:
        try:
            data = os.read(descriptor, 64)
        except OSError:
            return
        if not data:
            return
        with _lock:
            for solver in list(_solvers):
                solver.StopSearch()


def install():
    """Called from the main thread of the command, and of each worker of a
    batch, before anything slow. A forked worker gets a pipe and a watcher
    of its own, since the parent's thread does not survive the fork.
    Returns the handlers replaced."""
    _received.clear()
    _state.update(depth=0, raised=False)
    previous = {signum: signal.signal(signum, _handler) for signum in SIGNALS}
    if _state.get("pid") == os.getpid():
        # called again in one process (main() run by a test)
        return previous
    _state["pid"] = os.getpid()
    read_end, write_end = os.pipe()
    os.set_blocking(write_end, False)
    signal.set_wakeup_fd(write_end, warn_on_full_buffer=False)
    threading.Thread(target=_watch, args=(read_end,), daemon=True, name="interrupt-watch").start()
    return previous


def restore(previous):
    """Gives the signals back to the handlers that install() replaced, for
    a caller that goes on after main() (a test)."""
    for signum, handler in previous.items():
        signal.signal(signum, handler)


def install_worker():
    """install() for a worker of a batch, which ends at once on a signal
    that comes while it holds no build (see busy and _handler)."""
    _state["idle_exit"] = True
    install()


@contextmanager
def busy():
    """Marks the block in which a worker holds a build, so that a signal
    raises Interrupted there and the build cleans up."""
    _state["busy"] = True
    try:
        yield
    finally:
        _state["busy"] = False


def received():
    """The first signal taken since install(), or None."""
    return _received[0] if _received else None


@contextmanager
def solving(solver):
    """Holds solver in the set that the watcher stops, while its Solve
    runs. A signal that comes before the search begins needs no stop: the
    main thread is still in Python then, and the handler raises there."""
    with _lock:
        _solvers.add(solver)
    try:
        yield solver
    finally:
        with _lock:
            _solvers.discard(solver)
