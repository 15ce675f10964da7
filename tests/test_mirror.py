import statistics

import pytest

from quickreceiver import mirror, tech
from quickreceiver.studies import mismatch

SINK = {"da": "DA", "db": "DB", "s": "VSS", "b": "VSS"}


def drawn(ratio=1, patterns=None, device="nfet_01v8"):
    return mirror.mirror(device, 1.0, 0.5, ratio, SINK, patterns=patterns)


# pattern chooser

@pytest.mark.parametrize("ratio, rows", [
    (1, ("AABB", "BBAA")),
    (2, ("BBAABB", "BBAABB")),
    (3, ("BBAABBBB", "BBBBAABB")),
    (4, ("BBBBAABBBB", "BBBBAABBBB")),
])
def test_chooser_gives_even_runs_for_each_ratio(ratio, rows):
    assert mirror.choose_patterns(ratio) == rows
    for row in rows:
        runs = [len(run) for run in row.replace("AB", "A B").replace("BA", "B A").split()]
        assert all(run % 2 == 0 for run in runs)
    assert sum(row.count("B") for row in rows) == ratio * sum(row.count("A") for row in rows)


@pytest.mark.parametrize("ratio, device", [(1, "nfet_01v8"), (2, "nfet_01v8"), (4, "nfet_01v8"), (1, "pfet_01v8")])
def test_chosen_mirror_puts_both_centroids_on_one_point(ratio, device):
    part = drawn(ratio, device=device)
    (ax, ay), (bx, by) = part.facts["centroids_nm"]["A"], part.facts["centroids_nm"]["B"]
    assert abs(ax - bx) <= tech.GRID and abs(ay - by) <= tech.GRID
    assert part.facts["fingers"] == {"A": 4, "B": 4 * ratio}


def test_netlist_holds_one_line_a_finger_under_unique_names():
    names = [device.name for device in drawn(4).devices]
    assert len(names) == 20 and len(set(names)) == 20
    assert sorted(names)[:4] == ["MA_0", "MA_1", "MA_2", "MA_3"]


# centroid refusal

@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_centroids_one_grid_step_apart_pass_in_either_order(axis, first, second):
    centroids = {first: [1000.0, 2000.0], second: [1000.0, 2000.0]}
    centroids[first][axis] += tech.GRID
    mirror.check_centroids(centroids)


@pytest.mark.parametrize("axis, name", [(0, "x"), (1, "y")])
@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_centroids_just_past_one_grid_step_are_refused_in_either_order(axis, name, first, second):
    centroids = {first: [1000.0, 2000.0], second: [1000.0, 2000.0]}
    centroids[first][axis] += tech.GRID + 0.5
    with pytest.raises(ValueError, match=f"5.5 nm apart in {name}"):
        mirror.check_centroids(centroids)


def test_one_finger_of_b_moved_on_one_row_is_refused():
    with pytest.raises(ValueError, match="apart in x"):
        drawn(1, ("ABAB", "BBAA"))


def test_given_rows_with_matching_centroids_are_drawn():
    part = drawn(1, ("ABBA", "BAAB"))
    assert part.facts["patterns"] == ("ABBA", "BAAB")


# finger counts

@pytest.mark.parametrize("rows, ratio", [
    (("BBAABB", "BBAABB"), 1),      # more B than the ratio asks
    (("AABBAA", "AABBAA"), 2),      # more A than B
    (("AABB", "BBAA"), 2),          # fewer B than the ratio asks
])
def test_rows_off_the_ratio_are_refused(rows, ratio):
    with pytest.raises(ValueError, match=f"not 1:{ratio}"):
        drawn(ratio, rows)


@pytest.mark.parametrize("rows", [("AABB", "BBAABB"), ("BBAABB", "AABB")])
def test_rows_of_unequal_length_are_refused_in_either_order(rows):
    with pytest.raises(ValueError, match="differ in length"):
        drawn(1, rows)


# missing or garbled input

@pytest.mark.parametrize("ratio", [0, -1, 1.5, "4", None, True])
def test_garbled_ratio_is_refused(ratio):
    with pytest.raises(ValueError, match="whole number of fingers of B"):
        mirror.choose_patterns(ratio)
    with pytest.raises(ValueError, match="whole number of fingers of B"):
        drawn(ratio)


@pytest.mark.parametrize("rows", [("AABB",), "AABB", ("AABB", "BBAA", "AABB"), ("AAXB", "BBAA"), ("aabb", "bbaa"),
                                  ("", ""), ("AABB", None), ("AAAA", "AAAA")])
def test_garbled_pattern_is_refused(rows):
    with pytest.raises(ValueError):
        drawn(1, rows)


@pytest.mark.parametrize("missing", ["da", "db", "s", "b"])
def test_missing_net_is_refused(missing):
    nets = {key: value for key, value in SINK.items() if key != missing}
    with pytest.raises(ValueError, match="nets must map da, db, s and b"):
        mirror.mirror("nfet_01v8", 1.0, 0.5, 1, nets)


def test_model_that_we_do_not_draw_is_refused():
    with pytest.raises(ValueError, match="not a transistor that we draw"):
        drawn(1, device="nokit_nfet")


# mismatch estimate against a schematic Monte Carlo

def test_estimate_of_the_1to1_nfet_mirror_against_60_bare_pairs(tmp_path):
    # The cell's own size at 50 uA; 60 samples hold sigma to about 9 %, so a factor of 2 cannot pass.
    found = mismatch.estimate("nfet_01v8", 2.5, 3.5, 4, 4, tmp_path / "op")
    errors = mismatch.monte_carlo("nfet_01v8", 2.5, 3.5, 4, 4, tmp_path / "mc", seeds=(1, 2, 3))
    assert len(errors) == 60
    assert statistics.stdev(errors) == pytest.approx(found.sigma_pct, rel=0.25)
    assert found.three_sigma_pct < 2.0


def test_finger_threshold_sigma_is_the_kit_slope_with_its_geometry_factor():
    factor = (0.008 * 8 / 3.5 + 0.992) * (0.035 * 7 / 2.5 + 0.965) * (0.001 * 56 / (2.5 * 3.5) + 0.999)
    assert mismatch.vth_sigma("nfet_01v8", 2.5, 3.5) == pytest.approx(3.356e-3 * factor / 8.75 ** 0.5, rel=1e-9)
    assert mismatch.vth_sigma("pfet_01v8", 5.0, 2.0) == pytest.approx(5.856e-3 / 10 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("fingers_a, fingers_b", [(0, 4), (4, 0), (2.5, 4), (4, None)])
def test_garbled_finger_count_is_refused(tmp_path, fingers_a, fingers_b):
    with pytest.raises(mismatch.MismatchError, match="finger counts"):
        mismatch.estimate("nfet_01v8", 2.5, 3.5, fingers_a, fingers_b, tmp_path)


def test_device_without_a_model_is_refused():
    with pytest.raises(mismatch.MismatchError, match="nokit"):
        mismatch.vth_sigma("nokit", 2.5, 3.5)


def test_mismatch_left_off_fails(tmp_path, monkeypatch):
    # every sample nominal, as when the switch is not set
    monkeypatch.setattr(mismatch, "with_mismatch", lambda deck, seed: deck)
    with pytest.raises(mismatch.MismatchError, match="mismatch was not on"):
        mismatch.monte_carlo("nfet_01v8", 2.5, 3.5, 4, 4, tmp_path, seeds=(1,))


def test_per_bin_deck_loads_the_older_library_instead():
    deck = mismatch.pair_deck("nfet_01v8", 2.5, 3.5, 4, 4, 50e-6, pairs=1, per_bin=True)
    assert "libs.tech/ngspice/sky130.lib.spice tt" in deck
    assert "continuous" not in deck


def test_per_bin_library_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="per-bin model library is missing"):
        mismatch.pair_deck("nfet_01v8", 2.5, 3.5, 4, 4, 50e-6, per_bin=True)


@pytest.mark.parametrize("arguments", [["nfet_01v8", "2.5", "3.5", "4", "4", "--corner", "nokit"],
                                       ["nfet_01v8", "2.5", "3.5", "4", "0"]])
def test_study_with_a_garbled_argument_fails(tmp_path, arguments, capsys):
    assert mismatch.main(arguments + ["--samples", "20", "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("mismatch: ")
