import math

import pytest

from quickreceiver.sizing import paper

OMEGA = 2 * math.pi * 700e6


def test_alpha_is_one_at_b_minus_one():
    assert paper.optimum_alpha(-1.0) == pytest.approx(1.0)


def test_alpha_at_b_minus_two():
    # sqrt(2 / (2 * 3)) worked by hand
    assert paper.optimum_alpha(-2.0) == pytest.approx(0.57735, rel=1e-4)


def test_split_at_alpha_one_and_two():
    assert paper.optimum_split(300e-15, 1.0) == pytest.approx((150e-15, 150e-15), rel=1e-9, abs=0)
    assert paper.optimum_split(300e-15, 2.0) == pytest.approx((100e-15, 200e-15), rel=1e-9, abs=0)


def test_zero_of_24_with_and_without_the_direct_path():
    # paper's sum: z (B + 1) / B = p, so z = 2 p at B = -2
    assert paper.zero_for_pole(1e9, -2.0) == pytest.approx(2e9)
    assert paper.pole_for_zero(2e9, -2.0) == pytest.approx(1e9)
    # with no direct path, z = p whatever B is
    for B in (-0.5, -1.0, -3.0):
        assert paper.zero_for_pole(1e9, B, unity=0.0) == pytest.approx(1e9)


def test_zero_of_our_stage():
    assert paper.stage_zero(1e9, 1.5) == pytest.approx(1e9)
    assert paper.stage_zero(1e9, 0.2) == pytest.approx(1e9)
    for Kc in (0.0, -1.5, float("nan")):
        with pytest.raises(ValueError, match="Kc"):
            paper.stage_zero(1e9, Kc)


@pytest.mark.parametrize("B", [2.0, 0.5, 0.0])
def test_24_keeps_the_paper_sign(B):
    with pytest.raises(ValueError, match="B < 0"):
        paper.zero_for_pole(1e9, B)
    with pytest.raises(ValueError, match="B < 0"):
        paper.pole_for_zero(1e9, B)
    with pytest.raises(ValueError, match="B < 0"):
        paper.zero_for_pole(1e9, B, unity=0.0)


def test_24_refuses_a_right_half_plane_answer():
    # at B = -0.5 the paper's sum (1 + B) stays positive, so the zero would sit in the right half plane
    with pytest.raises(ValueError, match="right half plane"):
        paper.zero_for_pole(1e9, -0.5)
    with pytest.raises(ValueError, match="left-half-plane pole"):
        paper.pole_for_zero(1e9, -0.5)


def test_zero_of_24_refuses_a_cancelled_sum():
    with pytest.raises(ValueError, match="cancels"):
        paper.zero_for_pole(1e9, -1.0)


def test_zero_of_25():
    assert paper.active_inductor_zero(2000.0, 50e-15) == pytest.approx(1e10)


def test_pole_of_26():
    # A B + A + 1 = 1 at A = 4, B = -1, and 5 at B = 0
    assert paper.dominant_pole(4.0, -1.0, 1000.0, 300e-15, 100e-15, 100e-15) == pytest.approx(2e9)
    assert paper.dominant_pole(4.0, 0.0, 1000.0, 300e-15, 100e-15, 100e-15) == pytest.approx(1e10)


def test_28_becomes_31_under_29_and_30():
    L, product, cgs, alpha, B, Gf = 0.15e-6, 0.02, 60e-15, 1.5, -1.2, 1 / 1600
    gm = lambda c: 3 * product * c / (2 * L**2)
    value_28 = paper.noise_conductance_28(OMEGA, Gf, 300e-15, cgs, alpha * cgs, gm(cgs), gm(alpha * cgs), B)
    value_31 = paper.noise_conductance_31(OMEGA, Gf, L, product, 1.0, cgs, alpha, 300e-15, B)
    assert value_28 == pytest.approx(value_31, rel=1e-9, abs=0)


def test_34_is_31_at_the_split():
    L, product, alpha, B, Gf, Cd = 0.15e-6, 0.02, 0.8, -1.3, 1 / 1600, 300e-15
    at_split = paper.noise_conductance_31(OMEGA, Gf, L, product, 1.0, Cd / (alpha + 1), alpha, Cd, B)
    assert paper.minimum_noise_conductance(OMEGA, Gf, Cd, L, product, 1.0, alpha, B) == pytest.approx(at_split, rel=1e-9, abs=0)


def test_split_of_32_is_least_in_31():
    L, product, alpha, B, Gf, Cd = 0.15e-6, 0.02, 1.0, -1.0, 1 / 1600, 300e-15
    least = paper.noise_conductance_31(OMEGA, Gf, L, product, 1.0, Cd / 2, alpha, Cd, B)
    for cgs in (Cd / 2 * 0.8, Cd / 2 * 1.25):
        assert paper.noise_conductance_31(OMEGA, Gf, L, product, 1.0, cgs, alpha, Cd, B) > least


def test_alpha_is_least_in_34():
    L, product, B, Gf, Cd = 0.15e-6, 0.02, -1.5, 1 / 1600, 300e-15
    best = paper.optimum_alpha(B)
    least = paper.minimum_noise_conductance(OMEGA, Gf, Cd, L, product, 1.0, best, B)
    for alpha in (best * 0.9, best * 1.1):
        assert paper.minimum_noise_conductance(OMEGA, Gf, Cd, L, product, 1.0, alpha, B) > least


@pytest.mark.parametrize("B", [0.0, 1.3])
def test_the_paper_sign_is_kept(B):
    with pytest.raises(ValueError, match="B < 0"):
        paper.optimum_alpha(B)
    with pytest.raises(ValueError, match="B < 0"):
        paper.noise_conductance_28(OMEGA, 1e-3, 300e-15, 1e-13, 1e-13, 1e-2, 1e-2, B)
    with pytest.raises(ValueError, match="B < 0"):
        paper.minimum_noise_conductance(OMEGA, 1e-3, 300e-15, 0.15e-6, 0.02, 1.0, 1.0, B)


def test_positive_b_in_26_is_refused():
    with pytest.raises(ValueError, match="B <= 0"):
        paper.dominant_pole(4.0, 1.3, 1000.0, 300e-15, 1e-13, 1e-13)


@pytest.mark.parametrize("B", [float("nan"), "minus one", None])
def test_garbled_b_is_refused(B):
    with pytest.raises(ValueError):
        paper.optimum_alpha(B)
