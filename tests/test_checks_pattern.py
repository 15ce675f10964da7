import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from quickreceiver.checks import pattern

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import pattern_rows  # noqa: E402


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rows")
    pattern_rows.write_all(folder)
    return folder


def run(gds, expect):
    done = subprocess.run([sys.executable, "-m", "quickreceiver.checks.pattern", str(gds), "--expect", str(expect)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines()


def case(rows, name):
    return run(rows / f"{name}.gds", rows / f"{name}.json")


@pytest.mark.parametrize("name, read", [("match", "ABBA"), ("break", "ABAB"), ("aabb", "AABB"), ("bbaa", "BBAA")])
def test_a_row_as_declared_passes(rows, name, read):
    code, lines = case(rows, name)
    assert code == 0, lines
    assert lines[0] == f"{name} row 1 at y = 0.000 um: {read} (declared {read})"
    assert lines[-1].startswith("pattern check passed")


def test_two_swapped_fingers_fail_with_their_place_and_letters(rows):
    code, lines = case(rows, "swapped")
    assert code == 1
    assert "swapped row 1 at y = 0.000 um: BABA (declared ABBA)" in lines
    assert "swapped row 1, position 1: drawn B, declared A" in lines
    assert "swapped row 1, position 3: drawn B, declared B" not in lines
    assert lines[-1] == f"pattern check failed: 2 faults in {rows / 'swapped.gds'}"


def test_a_finger_on_no_pin_fails(rows):
    code, lines = case(rows, "no_pin")
    assert code == 1
    assert any("has gate no pin" in line for line in lines)
    assert "no_pin row 1 at y = 0.000 um: ABB? (declared ABBA)" in lines


def test_a_break_that_hides_a_wrong_order_fails(rows):
    code, lines = case(rows, "break_wrong")
    assert code == 1
    assert "break_wrong row 1, position 3: drawn A, declared B" in lines
    assert "break_wrong row 1, position 4: drawn B, declared A" in lines


@pytest.mark.parametrize("name, drawn, declared", [("aabb_as_bbaa", "AABB", "BBAA"), ("bbaa_as_aabb", "BBAA", "AABB")])
def test_unequal_rows_fail_in_both_orders(rows, name, drawn, declared):
    code, lines = case(rows, name)
    assert code == 1
    assert f"{name} row 1 at y = 0.000 um: {drawn} (declared {declared})" in lines
    assert sum("position" in line for line in lines) == 4


@pytest.mark.parametrize("name, drawn, declared", [
    ("aabb_as_aabbb", "AABB", "AABBB"),
    ("aab_as_aabb", "AAB", "AABB"),
    ("aabb_as_aab", "AABB", "AAB"),
])
def test_a_row_of_another_finger_count_fails(rows, name, drawn, declared):
    code, lines = case(rows, name)
    assert code == 1, lines
    assert f"{name} row 1 at y = 0.000 um: {drawn} (declared {declared})" in lines
    assert f"{name} row 1: {len(drawn)} fingers drawn, {len(declared)} declared" in lines
    assert not any("position" in line for line in lines)
    assert lines[-1] == f"pattern check failed: 1 faults in {rows / name}.gds"


def test_rows_are_read_from_the_bottom_up(rows):
    code, lines = case(rows, "two_rows")
    assert code == 0, lines
    assert lines[:2] == ["two_rows row 1 at y = 0.000 um: AABB (declared AABB)",
                         "two_rows row 2 at y = 6.000 um: BBAA (declared BBAA)"]
    code, lines = case(rows, "two_rows_reversed")
    assert code == 1


def test_a_missing_row_fails(rows, tmp_path):
    expect = json.loads((rows / "aabb.json").read_text())
    expect["rows"].append("BBAA")
    (tmp_path / "more.json").write_text(json.dumps(expect))
    code, lines = run(rows / "aabb.gds", tmp_path / "more.json")
    assert code == 1
    assert "aabb row 2: declared BBAA, but no such row is drawn" in lines


def test_a_missing_gds_fails(rows, tmp_path):
    code, lines = run(tmp_path / "absent.gds", rows / "match.json")
    assert code == 1
    assert lines == [f"error: {tmp_path / 'absent.gds'}: GDS missing", "pattern check failed"]


def test_an_unreadable_gds_fails(rows, tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a stream file\n")
    code, lines = run(tmp_path / "garbled.gds", rows / "match.json")
    assert code == 1
    assert "unreadable GDS" in lines[0]


@pytest.mark.parametrize("text, words", [
    (None, "declaration missing"),
    ("{", "unreadable declaration"),
    ('{"devices": {}, "rows": ["AB"]}', "no devices declared"),
    ('{"devices": {"a": {"g": "G", "d": "D", "s": "S"}}, "rows": ["a"]}', "one upper-case letter"),
    ('{"devices": {"A": {"g": "G", "d": "D"}}, "rows": ["A"]}', "with g, d and s nets"),
    ('{"devices": {"A": {"g": "G", "d": "D", "s": "S"}}, "rows": "A"}', "rows must be a list"),
    ('{"devices": {"A": {"g": "G", "d": "D", "s": "S"}}, "rows": ["AC"]}', "rows name C"),
    ('{"devices": {"A": {"g": "G", "d": "D", "s": "S"}, "B": {"g": "G", "d": "S", "s": "D"}}, "rows": ["AB"]}', "cannot be told apart"),
])
def test_a_garbled_declaration_fails(rows, tmp_path, text, words):
    expect = tmp_path / "expect.json"
    if text is not None:
        expect.write_text(text)
    code, lines = run(rows / "match.gds", expect)
    assert code == 1
    assert words in lines[0]
    assert lines[-1] == "pattern check failed"


def test_without_the_kit_the_check_fails(rows):
    done = subprocess.run([sys.executable, "-m", "quickreceiver.checks.pattern", str(rows / "match.gds"), "--expect", str(rows / "match.json")],
                          cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == "pattern check failed"


def test_the_library_rows_read_back_as_declared():
    """Every group test cell as built, against the declaration that the build wrote beside it."""
    cells = sorted((ROOT / "build" / "gds").glob("prim_group_*.pattern.json"))
    if not cells:
        pytest.fail("no prim_group_* declaration in build/gds: run make build first")
    for expect in cells:
        gds = expect.with_name(expect.name.replace(".pattern.json", ".gds"))
        lines, faults = pattern.check(gds, expect)
        assert faults == 0, lines


def test_a_swap_that_lvs_passes_fails_the_check(tmp_path):
    """The planted finger_swap, applied to a copy: LVS of the 1:1 mirror still passes, and the pattern check fails."""
    for name in ("quickreceiver", "signoff", "tests"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "finger_swap.patch")], cwd=tmp_path, check=True,
                   capture_output=True)
    subprocess.run([sys.executable, "-m", "quickreceiver.cells.primitives", "--out", "build"], cwd=tmp_path, check=True,
                   capture_output=True)

    lines, faults = pattern.check(tmp_path / "build" / "gds" / "prim_mirror_nfet_1to1.gds",
                                  tmp_path / "build" / "gds" / "prim_mirror_nfet_1to1.pattern.json")
    assert faults == 4
    assert "prim_mirror_nfet_1to1 row 1, position 2: drawn A, declared B" in lines

    configuration = (ROOT / "signoff" / "primitives.toml").read_text().split("[[corner]]")[0]
    configuration = re.sub(r"cells = \[[^\]]*\]", 'cells = ["prim_mirror_nfet_1to1"]', configuration)
    (tmp_path / "signoff" / "swap.toml").write_text(configuration)
    subprocess.run(["signoff", "run", "signoff/swap.toml", "--only", "lvs"], cwd=tmp_path, capture_output=True, text=True)
    report = json.loads((tmp_path / "build" / "signoff" / "swap" / "report.json").read_text())
    assert [item["status"] for item in report["checks"]["lvs"]["items"]] == ["pass"]
