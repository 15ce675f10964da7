import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_signoff_missing_from_path_fails(tmp_path):
    # PATH holds make alone, so the signoff command can't be found
    (tmp_path / "make").symlink_to(shutil.which("make"))
    done = subprocess.run(["make", "-s", "signoff"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PATH": str(tmp_path)})
    assert done.returncode != 0
    assert "signoff is not on PATH" in done.stderr


@pytest.mark.parametrize("failing, code", [("", 0), ("primitives", 2), ("box_tia", 2), ("primitives box_tia", 2)])
def test_signoff_runs_every_configuration(tmp_path, failing, code):
    # a stand-in signoff that logs its arguments and fails on the configurations named
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "signoff"
    stand_in.write_text(f'#!/bin/sh\necho "$*" >> {tmp_path / "calls"}\n'
                        f'for name in {failing}; do [ "$2" = "signoff/$name.toml" ] && exit 1; done\nexit 0\n')
    stand_in.chmod(0o755)
    done = subprocess.run(["make", "-s", "signoff"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PATH": f"{tools}:{os.environ['PATH']}"})
    assert done.returncode == code, done.stderr
    assert (tmp_path / "calls").read_text().splitlines() == ["run signoff/primitives.toml", "run signoff/box_tia.toml"]

