"""The paper's algebra, Sections II and III, in its own symbols and signs."""

import math


def _paper_sign(B):
    if not isinstance(B, (int, float)) or math.isnan(B):
        raise ValueError(f"B must be a number, got {B!r}")
    if B >= 0:
        raise ValueError(f"B = {B}, but the paper writes the compensation gain as -B with B < 0 (Section III.A)")


def _positive(**named):
    for name, number in named.items():
        if not isinstance(number, (int, float)) or math.isnan(number) or number <= 0:
            raise ValueError(f"{name} must be a positive number, got {number!r}")


def _weighted_zero(p, gain, unity):
    if gain + unity == 0:
        raise ValueError(f"gain {gain} with a direct path of weight {unity} cancels the sum, so (24) places no zero")
    zero = p * gain / (gain + unity)
    if zero <= 0:
        raise ValueError(f"gain {gain} with a direct path of weight {unity} puts the zero in the right half plane")
    return zero


def zero_for_pole(p, B, unity=1.0):
    """Equation (24), z (B + unity) / B = p, solved for z. unity is the weight of the direct path, 1 in the paper."""
    _paper_sign(B)
    _positive(p=p)
    return _weighted_zero(p, B, unity)


def pole_for_zero(z, B, unity=1.0):
    """Equation (24) as written: the pole that a zero z cancels."""
    _paper_sign(B)
    _positive(z=z)
    pole = z * (B + unity) / B
    if pole <= 0:
        raise ValueError(f"B = {B} with a direct path of weight {unity} gives no left-half-plane pole for z = {z:g}")
    return pole


def stage_zero(p, Kc):
    """(24) for our compensation stage, which has no direct path and a positive gain Kc = gm,c / gm,1, so z = p."""
    _positive(p=p, Kc=Kc)
    return _weighted_zero(p, Kc, 0.0)


def active_inductor_zero(Rg, Cgs1):
    """Equation (25): the zero of M1 with Rg from its gate, 1 / (Rg Cgs,1), in rad/s."""
    _positive(Rg=Rg, Cgs1=Cgs1)
    return 1.0 / (Rg * Cgs1)


def dominant_pole(A, B, Rf, C, C_Ma, C_Mb):
    """Equation (26): (A B + A + 1) / (Rf (C + C_Ma + C_Mb)), in rad/s. B = 0 is the loop with no compensation gain inside it."""
    _positive(A=A, Rf=Rf, C=C)
    if B > 0:
        raise ValueError(f"B = {B}, but the paper writes the compensation gain as -B with B <= 0 (Section III.A)")
    if C_Ma < 0 or C_Mb < 0:
        raise ValueError("device capacitances can't be negative")
    gain = A * B + A + 1
    if gain <= 0:
        raise ValueError(f"A B + A + 1 = {gain:.3g} puts the pole in the right half plane")
    return gain / (Rf * (C + C_Ma + C_Mb))


def noise_conductance_28(omega, Gf, Cd, Cgs_Ma, Cgs_Mb, gm_Ma, gm_Mb, B):
    """Equation (28): S(i_eq) / 4kT, in siemens."""
    _paper_sign(B)
    _positive(omega=omega, Cd=Cd, Cgs_Ma=Cgs_Ma, Cgs_Mb=Cgs_Mb, gm_Ma=gm_Ma, gm_Mb=gm_Mb)
    total = Cd + Cgs_Ma + Cgs_Mb
    return Gf + (2.0 / 3.0) * omega**2 * total**2 * (-B / ((1 - B) * gm_Ma) + 2.0 / ((1 - B) ** 2 * gm_Mb))


def noise_conductance_31(omega, Gf, L, mobility, overdrive, Cgs_Ma, alpha, Cd, B):
    """Equation (31): (28) with the long-channel (29) and (30), and Cgs,Mb = alpha Cgs,Ma."""
    _paper_sign(B)
    _positive(omega=omega, L=L, mobility=mobility, overdrive=overdrive, Cgs_Ma=Cgs_Ma, alpha=alpha, Cd=Cd)
    scale = 4 * L**2 * omega**2 / (9 * (1 - B) * mobility * overdrive)
    return Gf + scale * (-B / Cgs_Ma + 2.0 / (alpha * (1 - B) * Cgs_Ma)) * ((alpha + 1) * Cgs_Ma + Cd) ** 2


def optimum_split(Cd, alpha):
    """Equations (32) and (33): the Cgs of Ma and of Mb that make (31) least."""
    _positive(Cd=Cd, alpha=alpha)
    return Cd / (alpha + 1), alpha * Cd / (alpha + 1)


def optimum_alpha(B):
    """The alpha at which (34) is least, sqrt(2 / (-B (1 - B)))."""
    _paper_sign(B)
    return math.sqrt(2.0 / (-B * (1 - B)))


def minimum_noise_conductance(omega, Gf, Cd, L, mobility, overdrive, alpha, B):
    """Equation (34): (31) at the split of (32) and (33)."""
    _paper_sign(B)
    _positive(omega=omega, Cd=Cd, L=L, mobility=mobility, overdrive=overdrive, alpha=alpha)
    return Gf + 16 * Cd * L**2 * omega**2 * (alpha + 1) / (9 * (1 - B) * mobility * overdrive) * (-B + 2.0 / (alpha * (1 - B)))


def mobility_overdrive(gm, Cgs, L):
    """mu_n Delta that (29) and (30) give for a measured gm and Cgs: gm / Cgs = 3 mu_n Delta / (2 L^2)."""
    _positive(gm=gm, Cgs=Cgs, L=L)
    return 2.0 * L**2 * gm / (3.0 * Cgs)
