# ----------------------------------------------------------------------------
# files.py  The --out folder: staging folders, stale ones, a cell's old views
# ----------------------------------------------------------------------------
"""Views are written to a staging folder inside --out and moved into gds/
and lef/ when both are complete. Each staging folder .views-XXXXXXXX has a
lock file .views-XXXXXXXX.lock beside it, made first and held with flock
for as long as the folder lives. The kernel lets the lock go when its
process ends, however it ends, so a folder whose lock can be taken (or
that has no lock file) was left by a build that was killed, and the next
build into the same --out removes it. A live build's folder is never
touched, so two builds into one --out stay safe.

Only the standard library is imported, so that the command line can clean
up after a netlist it refused without loading gdsfactory."""

import errno
import fcntl
import os
import re
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path

from .interrupt import deferred

STAGING    = ".views-"
LOCK       = ".lock"
ATTEMPTS   = 8                               # staging folders tried, each swept away before its lock
IDENTIFIER = re.compile(r"[A-Za-z0-9_]+")    # as a cell name is read (cdl.py)


def view_paths(out, name):
    """The files that a build of cell name writes into out."""
    return [out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef", out / "reports" / f"{name}.json"]


def remove_views(out, name):
    """Removes the views of cell name from out, so that a failed build
    leaves no earlier ones that pass for its output. A name that is not a
    plain identifier names no view, and a view that is a folder is left,
    since a build never writes one. Nothing is raised, as the build that
    calls this has already failed or is about to write the views again."""
    if not name or not IDENTIFIER.fullmatch(name):
        return
    for path in view_paths(Path(out), name):
        try:
            if path.is_symlink() or path.is_file():
                path.unlink()
        except OSError:
            continue


def write_text(path, text):
    """Path.write_text, with the file named in the error when the write
    itself fails (a full disk), which Python names only for open()."""
    try:
        Path(path).write_text(text)
    except OSError as error:
        raise OSError(error.errno, error.strerror, str(path)) from None


# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------

def make_folders(folder):
    """Makes folder and its missing parents, and returns the ones made,
    innermost first. A dangling symbolic link on the way is named with its
    target, as mkdir would only say that the link exists."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise NotADirectoryError(errno.ENOTDIR, os.strerror(errno.ENOTDIR), str(folder))
    missing = []
    path = folder
    while not path.exists():
        if path.is_symlink():
            raise FileNotFoundError(errno.ENOENT, f"a symbolic link to {os.readlink(path)}, "
                                                  f"which does not exist", str(path))
        missing.append(path)
        path = path.parent
    made = []
    for path in reversed(missing):
        try:
            path.mkdir()
        except FileExistsError:
            # another worker of the batch made it first
            if not path.is_dir():
                raise
            continue
        made.insert(0, path)
    return made


def remove_folders(folders):
    for folder in folders:
        try:
            folder.rmdir()
        except OSError:
            return


# ----------------------------------------------------------------------------
# Staging
# ----------------------------------------------------------------------------

def _lock_of(folder):
    return folder.with_name(folder.name + LOCK)


@contextmanager
def staging(out):
    """A new staging folder in out, removed with its lock file on the way
    out. A signal is held back while the pair is made and while it is
    removed, and the removal runs whatever part of the pair was made, so
    that an interrupt leaves neither."""
    out = Path(out)
    made = {}
    try:
        with deferred():
            _make_staging(out, made)
        yield made["folder"]
    finally:
        with deferred():
            if "folder" in made:
                shutil.rmtree(made["folder"], ignore_errors=True)
            if "lock" in made:
                made["lock"].unlink(missing_ok=True)
            if "handle" in made:
                os.close(made["handle"])


def _make_staging(out, made):
    """Makes the lock file, takes its lock and then makes the folder,
    entering each into made as soon as it exists."""
    for _ in range(ATTEMPTS):
        try:
            handle, name = tempfile.mkstemp(prefix=STAGING, suffix=LOCK, dir=out)
        except OSError as error:
            raise OSError(error.errno, error.strerror, str(out)) from None
        made.update(handle=handle, lock=Path(name))
        fcntl.flock(handle, fcntl.LOCK_EX)
        # a sweep can take the lock between mkstemp and flock, and then
        # removes the file: this one is no longer the lock of anything
        if os.fstat(handle).st_nlink == 0:
            os.close(made.pop("handle"))
            made.pop("lock")
            continue
        folder = made["lock"].with_name(made["lock"].name[:-len(LOCK)])
        try:
            folder.mkdir()
        except FileExistsError:
            made.pop("lock").unlink(missing_ok=True)
            os.close(made.pop("handle"))
            continue
        except OSError as error:
            raise OSError(error.errno, error.strerror, str(folder)) from None
        made["folder"] = folder
        return
    raise OSError(errno.EAGAIN, f"no staging folder after {ATTEMPTS} tries", str(out))


def sweep_staging(out):
    """Removes the staging folders in out that no live build holds, and
    returns them. A lock that is taken belongs to a live build and is
    passed over."""
    out = Path(out)
    if not out.is_dir():
        return []
    removed = []
    for lock in sorted(out.glob(STAGING + "*" + LOCK)):
        try:
            handle = os.open(lock, os.O_RDONLY | os.O_NOFOLLOW)
        except OSError:
            continue
        try:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                continue
            if os.fstat(handle).st_nlink == 0:
                continue
            folder = lock.with_name(lock.name[:-len(LOCK)])
            shutil.rmtree(folder, ignore_errors=True)
            lock.unlink(missing_ok=True)
            removed.append(folder)
        finally:
            os.close(handle)
    # a folder without its lock file: from a build killed in an earlier
    # version, which made none, or from a sweep killed half way
    for folder in sorted(out.glob(STAGING + "*")):
        if folder.name.endswith(LOCK) or folder.is_symlink() or not folder.is_dir():
            continue
        if not _lock_of(folder).exists():
            shutil.rmtree(folder, ignore_errors=True)
            removed.append(folder)
    return removed
