# ----------------------------------------------------------------------------
# patched.py  Project copies with a deliberate test bug applied
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def project_copy(tmp_path, patch=None, paths=("src",)):
    """A copy of the given paths of the project under tmp_path, with the
    patch applied by GNU patch when one is given. Returns the copy's root."""
    copy = tmp_path / "copy"
    for path in paths:
        if (ROOT / path).is_dir():
            shutil.copytree(ROOT / path, copy / path, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
        else:
            (copy / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / path, copy / path)
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


def source_copy(tmp_path, patch=None):
    """The copy's src folder, for PYTHONPATH."""
    return project_copy(tmp_path, patch) / "src"
