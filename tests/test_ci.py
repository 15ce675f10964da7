import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_missing_debian_packages_are_installed_before_the_tool_check(tmp_path):
    # a clone whose PATH has no make, patch or python3, and a stand-in apt-get that logs its calls
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "run", tmp_path / ".ci" / "run")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("dirname", "cat", "env"):
        (tools / name).symlink_to(shutil.which(name))
    log = tmp_path / "calls"
    for name in ("apt-get", "sudo"):
        stand_in = tools / name
        stand_in.write_text(f'#!/bin/sh\necho "{name} $*" >> {log}\n' + ('exec "$@"\n' if name == "sudo" else ""))
        stand_in.chmod(0o755)

    done = subprocess.run([shutil.which("bash"), str(tmp_path / ".ci" / "run")], capture_output=True, text=True,
                          env={"PATH": str(tools), "HOME": str(tmp_path)})

    calls = [line.split() for line in log.read_text().splitlines() if line.startswith("apt-get")]
    assert calls[0] == ["apt-get", "update"]
    assert calls[1][:2] == ["apt-get", "install"]
    assert {"make", "patch", "python3", "python3-venv"} <= set(calls[1])
    # the stand-in installs nothing, so the check of the machine's tools still stops the run
    assert done.returncode == 1
    assert "missing on PATH" in done.stderr
    assert "ngspice" in done.stderr
