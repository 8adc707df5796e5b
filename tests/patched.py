# ----------------------------------------------------------------------------
# patched.py  Source copies with a deliberate test bug applied
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def source_copy(tmp_path, patch=None):
    """A copy of src/ under tmp_path, with the patch applied by GNU patch
    when one is given. Returns the copy's src folder for PYTHONPATH."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy / "src"
