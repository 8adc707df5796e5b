# ----------------------------------------------------------------------------
# test_interrupts.py  SIGINT and SIGTERM sent to real builds, and stale staging
# ----------------------------------------------------------------------------
# Each build runs in its own process through tests/interrupt_driver.py,
# which marks the point where the signal is sent: as placement begins, or
# with the GDS in the staging folder, where the build then waits. The test
# polls for the mark or the staging folder, never sleeping for a guessed
# time. POLLS bounds the polling, and WAIT_S only guards against a build
# that never ends; neither decides a result that a working build reaches.

import fcntl
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from skcellsynth import interrupt
from skcellsynth.__main__ import main
from skcellsynth.files import LOCK, STAGING, sweep_staging

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
DRIVER = Path(__file__).parent / "interrupt_driver.py"
SLOW = CASES / "regress" / "xor3.cdl"      # placement takes seconds, so the signal lands in CP-SAT
QUICK = CASES / "regress" / "nand2.cdl"
POLLS = 30000                                # of 10 ms each
WAIT_S = 300
STATUS = {signal.SIGINT: 130, signal.SIGTERM: 143}


def start(tmp_path, point, *arguments):
    """The driver in a session of its own, so that a signal can go to its
    whole process group as Ctrl-C in a terminal does."""
    marks = tmp_path / "marks"
    marks.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    process = subprocess.Popen([sys.executable, str(DRIVER), str(marks), point, *map(str, arguments)],
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=environment,
                               start_new_session=True)
    return process, marks


def poll(process, found):
    for _ in range(POLLS):
        if found():
            return
        if process.poll() is not None:
            pytest.fail(f"the build ended before the point was reached: {process.communicate()}")
        time.sleep(0.01)
    os.killpg(process.pid, signal.SIGKILL)
    process.communicate()
    pytest.fail("the point was not reached within the polls")


def finish(process):
    try:
        return process.communicate(timeout=WAIT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        pytest.fail(f"the build did not end within {WAIT_S} s of the signal")


def idle_worker(pid):
    """Whether a worker of the batch waits for a task: its main thread is
    blocked reading the pool's task pipe, with the queue's lock held."""
    # a worker that replaces one is forked by the pool's worker thread,
    # so the children of every thread are read
    try:
        children = [child for task in Path(f"/proc/{pid}/task").iterdir()
                    for child in (task / "children").read_text().split()]
        return any(Path(f"/proc/{child}/wchan").read_text() in ("pipe_read", "anon_pipe_read")
                   for child in children)
    except OSError:
        return False


def staged(out):
    return sorted(path.name for path in out.glob(STAGING + "*")) if out.exists() else []


def everything(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")) if folder.exists() else []


# ----------------------------------------------------------------------------
# Signals during a build
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("signum", [signal.SIGINT, signal.SIGTERM])
def test_signal_during_placement(tmp_path, signum):
    out = tmp_path / "out"
    process, marks = start(tmp_path, "placement", "build", SLOW, "--out", out)
    poll(process, lambda: (marks / "placing").exists())
    process.send_signal(signum)
    stdout, stderr = finish(process)
    assert process.returncode == STATUS[signum], stderr
    name = "SIGINT" if signum == signal.SIGINT else "SIGTERM"
    assert stderr.splitlines() == [f"skcellsynth: error: {SLOW}: xor3: stopped by {name}; no view of the "
                                   f"cell is left in the output folder"]
    assert stdout == ""
    # the placement was cut short and its result never used
    assert not (marks / "placed").exists()
    assert everything(out) == []


@pytest.mark.parametrize("signum", [signal.SIGINT, signal.SIGTERM])
def test_signal_while_the_views_are_written(tmp_path, signum):
    out = tmp_path / "out"
    process, marks = start(tmp_path, "views", "build", QUICK, "--out", out)
    poll(process, lambda: any(out.glob(STAGING + "*/nand2.gds")))
    process.send_signal(signum)
    stdout, stderr = finish(process)
    assert process.returncode == STATUS[signum], stderr
    assert len(stderr.splitlines()) == 1 and "nand2: stopped by SIG" in stderr
    assert staged(out) == []
    assert everything(out) == []


def test_sigkill_leaves_staging_that_the_next_build_removes(tmp_path, capsys):
    out = tmp_path / "out"
    process, marks = start(tmp_path, "views", "build", QUICK, "--out", out)
    poll(process, lambda: any(out.glob(STAGING + "*/nand2.gds")))
    process.send_signal(signal.SIGKILL)
    finish(process)
    left = staged(out)
    assert len(left) == 2 and left[1] == left[0] + LOCK
    assert main(["build", str(QUICK), "--out", str(out)]) == 0
    capsys.readouterr()
    assert everything(out) == ["gds", "gds/nand2.gds", "lef", "lef/nand2.lef"]


@pytest.mark.parametrize("signum,group", [(signal.SIGTERM, False), (signal.SIGINT, True)])
def test_signal_to_a_batch(tmp_path, signum, group):
    # SIGTERM to the parent reaches the workers from the pool; SIGINT to
    # the group reaches each of them at once, an idle one too, which must
    # let go of the pool's queue lock as it ends. QUICK is built first and
    # its worker's place taken by an idle one.
    out = tmp_path / "out"
    process, marks = start(tmp_path, "placement", "batch", QUICK, SLOW, "--out", out, "--jobs", "2")
    poll(process, lambda: (marks / "placing").exists() and any(out.glob("reports/nand2.json"))
         and idle_worker(process.pid))
    (os.killpg if group else os.kill)(process.pid, signum)
    stdout, stderr = finish(process)
    assert process.returncode == STATUS[signum], stderr
    name = "SIGINT" if signum == signal.SIGINT else "SIGTERM"
    assert stderr.splitlines()[-1].startswith(f"skcellsynth: error: stopped by {name} after ")
    assert "Traceback" not in stderr
    assert staged(out) == []
    assert not list(out.glob("gds/xor3.gds"))


# ----------------------------------------------------------------------------
# Stale staging folders
# ----------------------------------------------------------------------------

def test_sweep_removes_only_what_no_live_build_holds(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    for name in ("dead", "live", "old"):
        (out / f"{STAGING}{name}").mkdir()
        (out / f"{STAGING}{name}" / "cell.gds").write_text("half")
    # a killed build's lock, free; a live build's lock, held here; and a
    # folder of an earlier version, which made no lock
    (out / f"{STAGING}dead{LOCK}").write_text("")
    held = os.open(out / f"{STAGING}live{LOCK}", os.O_CREAT | os.O_RDWR)
    try:
        fcntl.flock(held, fcntl.LOCK_EX)
        removed = sweep_staging(out)
        assert sorted(path.name for path in removed) == [f"{STAGING}dead", f"{STAGING}old"]
        assert staged(out) == [f"{STAGING}live", f"{STAGING}live{LOCK}"]
    finally:
        os.close(held)
    assert sorted(path.name for path in sweep_staging(out)) == [f"{STAGING}live"]
    assert staged(out) == []


def test_sweep_of_a_missing_folder(tmp_path):
    assert sweep_staging(tmp_path / "none") == []


# ----------------------------------------------------------------------------
# A signal held back
# ----------------------------------------------------------------------------

@pytest.fixture
def clean_state():
    yield
    interrupt._received.clear()
    interrupt._state.update(depth=0, raised=False)


def test_deferred_raises_at_its_end(clean_state):
    reached = []
    with pytest.raises(interrupt.Interrupted) as info:
        with interrupt.deferred():
            interrupt._handler(signal.SIGTERM, None)
            reached.append("end of block")
    assert reached == ["end of block"]
    assert info.value.status == 143 and info.value.name == "SIGTERM"


def test_only_the_first_signal_raises(clean_state):
    with pytest.raises(interrupt.Interrupted) as info:
        interrupt._handler(signal.SIGINT, None)
    assert info.value.status == 130
    interrupt._handler(signal.SIGTERM, None)
    assert interrupt.received() == signal.SIGINT


@pytest.mark.parametrize("where", ["mkstemp", "flock"])
def test_signal_while_the_staging_folder_is_made(tmp_path, monkeypatch, clean_state, where):
    # The signal comes as the lock file has just been made, before the
    # caller has its name, or between the lock and the folder; neither
    # is left, and the block never runs.
    from skcellsynth import files
    real = getattr(files.tempfile, where) if where == "mkstemp" else files.fcntl.flock

    def signalled(*arguments, **keywords):
        result = real(*arguments, **keywords)
        interrupt._handler(signal.SIGTERM, None)
        return result

    monkeypatch.setattr(files.tempfile if where == "mkstemp" else files.fcntl, where, signalled)
    with pytest.raises(interrupt.Interrupted):
        with files.staging(tmp_path):
            pytest.fail("the block ran after the signal")
    assert list(tmp_path.iterdir()) == []


def test_every_placement_search_can_be_stopped(monkeypatch):
    # each CP-SAT search of the placer runs inside interrupt.solving, where
    # the watcher can stop it, and with CP-SAT's own catch of SIGINT off
    from contextlib import contextmanager
    from ortools.sat.python import cp_model
    from skcellsynth import place
    from skcellsynth.cdl import read_cdl
    from skcellsynth.fold import fold_netlist

    held, solves, loose = [], [], []

    @contextmanager
    def solving(solver):
        held.append(solver)
        try:
            yield solver
        finally:
            held.remove(solver)

    real_solve = cp_model.CpSolver.solve

    def solve(self, *arguments, **keywords):
        solves.append(self)
        if self not in held or self.parameters.catch_sigint_signal:
            loose.append(self)
        return real_solve(self, *arguments, **keywords)

    monkeypatch.setattr(place, "solving", solving)
    monkeypatch.setattr(cp_model.CpSolver, "solve", solve)
    fingers = fold_netlist(read_cdl(CASES / "regress" / "nand3b.cdl"))
    placed = place.place_all(fingers, work_limit=(1, 1, 1), tie_limit=3, tie_work=0.5)
    place.place_spread(fingers, placed.cost[0])
    assert len(solves) >= 6
    assert loose == []


def test_a_signal_stops_the_running_search(clean_state):
    # A search with far more work than it gets to do runs in the main
    # thread. A second thread polls the main thread's frame until it is
    # inside CP-SAT's solve and sends SIGTERM; the watcher must then stop
    # the search (StopSearch is counted), and the handler raises as solve
    # returns. Without the watcher the search would run its whole work
    # limit of 5 and then raise, with no StopSearch.
    import threading
    from ortools.sat.python import cp_model
    from skcellsynth.place import solver_for

    model = cp_model.CpModel()
    values = [model.NewIntVar(0, 80, f"x{index}") for index in range(80)]
    model.AddAllDifferent(values)
    for left, right in zip(values, values[1:]):
        model.Add(left != right + 1)
    model.Maximize(sum((index % 7) * value for index, value in enumerate(values)))
    solver = solver_for(seed=1, work_limit=5.0)
    stops = []
    real_stop = solver.StopSearch

    def stop_search():
        stops.append(threading.current_thread().name)
        real_stop()

    solver.StopSearch = stop_search
    main_thread = threading.get_ident()

    def send():
        for _ in range(POLLS):
            frame = sys._current_frames().get(main_thread)
            if frame is not None and frame.f_code.co_name == "solve" and "cp_model" in frame.f_code.co_filename:
                os.kill(os.getpid(), signal.SIGTERM)
                return
            time.sleep(0.001)

    previous = interrupt.install()
    sender = threading.Thread(target=send)
    try:
        with pytest.raises(interrupt.Interrupted):
            with interrupt.solving(solver):
                sender.start()
                solver.solve(model)
                # the handler may run a few steps after solve returns
                [index for index in range(1000)]
    finally:
        sender.join()
        interrupt.restore(previous)
    assert interrupt.received() == signal.SIGTERM
    assert stops == ["interrupt-watch"]


# ----------------------------------------------------------------------------
# Signals go to the main thread
# ----------------------------------------------------------------------------

MASKS = r"""
import threading
from skcellsynth import interrupt
interrupt.install()
watcher = next(thread for thread in threading.enumerate() if thread.name == "interrupt-watch")
while watcher.native_id is None:
    pass
import time
time.sleep(0.2)
def blocked(tid):
    for line in open(f"/proc/self/task/{tid}/status"):
        if line.startswith("SigBlk:"):
            return int(line.split()[1], 16)
print(blocked(watcher.native_id), blocked(threading.main_thread().native_id))
"""


def test_the_watcher_blocks_the_signals_it_watches():
    # a batch worker whose main thread waits on the pool's queue lock as
    # the pool ends wakes only if SIGTERM comes to that thread; taken by
    # the watcher, it left the worker and the batch waiting for ever
    result = subprocess.run([sys.executable, "-c", MASKS], capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert result.returncode == 0, result.stderr
    watcher, main = (int(value) for value in result.stdout.split())
    for signum in (signal.SIGINT, signal.SIGTERM):
        assert watcher & (1 << (signum - 1))
        assert not main & (1 << (signum - 1))


LOCKED = r"""
import multiprocessing, os, signal, sys, time
from skcellsynth import interrupt
lock = multiprocessing.get_context("fork").Lock()
lock.acquire()
def wait():
    interrupt.install_worker()
    lock.acquire()
worker = multiprocessing.get_context("fork").Process(target=wait)
worker.start()
time.sleep(1.0)
os.kill(worker.pid, signal.SIGTERM)
worker.join(20)
print(worker.exitcode)
"""


def test_a_worker_waiting_on_a_lock_ends_on_sigterm():
    result = subprocess.run([sys.executable, "-c", LOCKED], capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["143"]
