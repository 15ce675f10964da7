import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# what the box TIA's drawn netlist is written by, which the sizing simulates
DRAWN = ["quickreceiver/cells/box_tia.py", "quickreceiver/cell.py", "quickreceiver/mosfet.py", "quickreceiver/netlist.py",
         "quickreceiver/resistor.py", "quickreceiver/capacitor.py", "quickreceiver/router.py", "quickreceiver/guard_ring.py",
         "quickreceiver/tech.py", "quickreceiver/cells/pair.py", "quickreceiver/extract.py"]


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


@pytest.fixture
def copied(tmp_path):
    """The Makefile and the sources in tmp_path, with build/sizes.json newer than every source."""
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "quickreceiver", tmp_path / "quickreceiver", ignore=shutil.ignore_patterns("__pycache__"))
    past = time.time() - 3600
    for path in (tmp_path / "quickreceiver").rglob("*.py"):
        os.utime(path, (past, past))
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "sizes.json").write_text("{}\n")
    return tmp_path


def dry_run(folder, *arguments):
    done = subprocess.run(["make", "-n", *arguments, "build/sizes.json"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_sizes_are_kept_while_no_source_changed(copied):
    assert "quickreceiver.sizing" not in dry_run(copied)


def sizing_sources():
    package = sorted((ROOT / "quickreceiver" / "sizing").glob("*.py"))
    return ["quickreceiver/spice.py"] + [str(path.relative_to(ROOT)) for path in package]


@pytest.mark.parametrize("source", DRAWN + sizing_sources())
def test_sizes_are_redone_after_a_source_changes(copied, source):
    assert "quickreceiver.sizing" in dry_run(copied, "-W", source)


@pytest.mark.parametrize("source", ["quickreceiver/studies/resistance.py", "quickreceiver/studies/supply.py",
                                    "quickreceiver/cells/primitives.py"])
def test_sizes_are_kept_after_a_study_or_test_cell_changes(copied, source):
    assert "quickreceiver.sizing" not in dry_run(copied, "-W", source)


@pytest.mark.parametrize("python, failed", [("false", True), ("true", False)])
def test_supply_study_failure_is_not_hidden_by_tee(copied, python, failed):
    done = subprocess.run(["make", "-s", "-o", "build/sizes.json", "supply", f"PYTHON={python}"], cwd=copied,
                          capture_output=True, text=True)
    assert (done.returncode != 0) == failed, done.stderr
    assert (copied / "build" / "supply.md").is_file()


@pytest.mark.parametrize("python, failed", [("false", True), ("true", False)])
def test_resistance_study_failure_is_not_hidden_by_tee(copied, tmp_path, python, failed):
    # a stand-in signoff whose extraction succeeds, so only the study decides
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "signoff").write_text("#!/bin/sh\nexit 0\n")
    (tools / "signoff").chmod(0o755)
    done = subprocess.run(["make", "-s", "-o", "build", "resistance", f"PYTHON={python}"], cwd=copied,
                          capture_output=True, text=True, env={**os.environ, "PATH": f"{tools}:{os.environ['PATH']}"})
    assert (done.returncode != 0) == failed, done.stderr
    assert (copied / "build" / "resistance.md").is_file()
