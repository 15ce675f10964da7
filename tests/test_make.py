import os
import shutil
import subprocess
import time
import tomllib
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
    package = sorted(path for path in (ROOT / "quickreceiver" / "sizing").glob("*.py") if path.name != "photocurrent.py")
    return ["quickreceiver/spice.py"] + [str(path.relative_to(ROOT)) for path in package]


@pytest.mark.parametrize("source", DRAWN + sizing_sources())
def test_sizes_are_redone_after_a_source_changes(copied, source):
    assert "quickreceiver.sizing" in dry_run(copied, "-W", source)


@pytest.mark.parametrize("source", ["quickreceiver/studies/resistance.py", "quickreceiver/studies/supply.py",
                                    "quickreceiver/cells/primitives.py", "quickreceiver/checks/guard_ring.py",
                                    "quickreceiver/checks/mim.py", "quickreceiver/checks/pattern.py", "quickreceiver/mirror.py",
                                    "quickreceiver/sizing/photocurrent.py", "quickreceiver/cells/photocurrent.py"])
def test_sizes_are_kept_after_a_study_test_cell_or_check_changes(copied, source):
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


def photocurrent_dry_run(folder):
    done = subprocess.run(["make", "-n", "photocurrent"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_photocurrent_rebuilds_a_netlist_older_than_the_sizes(copied):
    netlist = copied / "build" / "spice" / "box_tia.spice"
    netlist.parent.mkdir()
    netlist.write_text("* stale\n")
    past = time.time() - 1800
    os.utime(netlist, (past, past))
    assert "quickreceiver.build --sizes build/sizes.json" in photocurrent_dry_run(copied)


def test_photocurrent_rebuilds_a_missing_netlist(copied):
    assert "quickreceiver.build --sizes build/sizes.json" in photocurrent_dry_run(copied)


def test_photocurrent_keeps_a_netlist_newer_than_its_sources(copied):
    netlist = copied / "build" / "spice" / "box_tia.spice"
    netlist.parent.mkdir()
    netlist.write_text("* fresh\n")
    commands = photocurrent_dry_run(copied)
    assert "quickreceiver.build" not in commands
    assert "quickreceiver.sizing.photocurrent" in commands


def test_photocurrent_rebuilds_the_netlist_as_the_build_writes_it(copied):
    rebuilt = [line for line in photocurrent_dry_run(copied).splitlines() if "quickreceiver.build" in line]
    done = subprocess.run(["make", "-n", "build"], cwd=copied, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert rebuilt == [line for line in done.stdout.splitlines() if "quickreceiver.build" in line]


@pytest.mark.parametrize("python, failed", [("false", True), ("true", False)])
def test_photocurrent_failure_is_not_hidden_by_tee(copied, python, failed):
    done = subprocess.run(["make", "-s", "-o", "build/sizes.json", "-o", "build/spice/box_tia.spice", "photocurrent", f"PYTHON={python}"],
                          cwd=copied, capture_output=True, text=True)
    assert (done.returncode != 0) == failed, done.stderr
    assert (copied / "build" / "photocurrent.txt").is_file()


@pytest.mark.parametrize("source", ["quickreceiver/cells/box_tia.py", "quickreceiver/build.py", "quickreceiver/router.py"])
def test_photocurrent_rebuilds_the_netlist_after_its_code_changes(copied, source):
    netlist = copied / "build" / "spice" / "box_tia.spice"
    netlist.parent.mkdir()
    netlist.write_text("* fresh\n")
    done = subprocess.run(["make", "-n", "-o", "build/sizes.json", "-W", source, "photocurrent"], cwd=copied,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "quickreceiver.build --sizes build/sizes.json" in done.stdout


def guard_command(folder):
    done = subprocess.run(["make", "-n", "check-guard"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return [line for line in done.stdout.splitlines() if "quickreceiver.checks.guard_ring" in line][0].split()


def test_check_guard_takes_every_transistor_cell(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    (tmp_path / "signoff").mkdir()
    configuration = (ROOT / "signoff" / "primitives.toml").read_text()
    # a transistor test cell added to the library is checked too
    (tmp_path / "signoff" / "primitives.toml").write_text(configuration.replace('cells = [', 'cells = ["prim_pfet_added", ', 1))
    cells = tomllib.loads(configuration)["library"]["cells"]
    gds = [word for word in guard_command(tmp_path) if word.endswith(".gds")]
    transistors = sorted(cell for cell in cells if cell.startswith(("prim_nfet_", "prim_pfet_", "prim_group_", "prim_mirror_")))
    assert gds == ["build/gds/box_tia.gds", "build/gds/tia_single.gds"] + [f"build/gds/{cell}.gds" for cell in sorted(transistors + ["prim_pfet_added"])]
    assert transistors and not [word for word in gds if "prim_res_" in word or "prim_cap_" in word]


def test_check_guard_without_the_configuration_fails(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    done = subprocess.run(["make", "check-guard"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no prim_nfet_*, prim_pfet_*, prim_group_* or prim_mirror_* cell found in signoff/primitives.toml" in done.stderr


def test_check_pattern_takes_every_group_and_mirror_cell(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    (tmp_path / "signoff").mkdir()
    configuration = (ROOT / "signoff" / "primitives.toml").read_text()
    (tmp_path / "signoff" / "primitives.toml").write_text(configuration.replace('cells = [', 'cells = ["prim_mirror_added", ', 1))
    cells = tomllib.loads(configuration)["library"]["cells"]
    matched = sorted(cell for cell in cells if cell.startswith(("prim_group_", "prim_mirror_"))) + ["prim_mirror_added"]
    done = subprocess.run(["make", "-n", "check-pattern"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "for cell in " + " ".join(sorted(matched)) + ";" in done.stdout
    assert [cell for cell in matched if cell.startswith("prim_group_")]


def test_check_pattern_checks_every_cell_and_fails_after_one_fails(tmp_path):
    # a stand-in Python that logs the GDS it is given and fails on the ABBA row
    stand_in = tmp_path / "python"
    stand_in.write_text(f'#!/bin/sh\necho "$3" >> {tmp_path / "calls"}\ncase "$3" in *abba*) exit 1;; esac\nexit 0\n')
    stand_in.chmod(0o755)
    done = subprocess.run(["make", "-s", "check-pattern", f"PYTHON={stand_in}"], cwd=ROOT, capture_output=True, text=True)
    cells = sorted(cell for cell in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["library"]["cells"]
                   if cell.startswith(("prim_group_", "prim_mirror_")))
    assert done.returncode != 0
    assert (tmp_path / "calls").read_text().splitlines() == [f"build/gds/{cell}.gds" for cell in cells]


def test_check_pattern_without_the_configuration_fails(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    done = subprocess.run(["make", "check-pattern"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no prim_group_* or prim_mirror_* cell found in signoff/primitives.toml" in done.stderr
