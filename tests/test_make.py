import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_signoff_missing_from_path_fails(tmp_path):
    # PATH holds make alone, so the signoff command can't be found
    (tmp_path / "make").symlink_to(shutil.which("make"))
    done = subprocess.run(["make", "-s", "signoff"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PATH": str(tmp_path)})
    assert done.returncode != 0
    assert "signoff is not on PATH" in done.stderr
