"""The resonator's physics: the cantilever of the original paper's Table I and eq. (4), its
Butterworth-Van Dyke values with V = Vbias - Vref, the electrostatic softening, and the
fold of a held drive. SI units; a = x/D is the tip over the gap.

    coupling      eta      = eps0 H L V / D^2
    springs       k_e      = eps0 H L V^2 / D^3,  k0 = eta(2 V)^2 / Cres(2 V) + k_e(2 V)
    BVD           Rres, Lres ~ (2 V / V)^2,  Cres = eta^2 / (k0 - k_e)
    resonance     f(V)     = f_mech sqrt(1 - k_e / k0),  f(V, a) = f(V) (1 + kappa a^2)
    softening     kappa    = -(3/4) r - (15/16) r^2,  r = k_e / (k0 - k_e)
    fold          2 |A| |u| = (1 + u^2)^2,  A = 2 Q kappa a^2,  u = 2 Q (f - f0) / f0
"""
import math

K_BOLTZMANN = 1.380649e-23


# Table I of the original paper: the cantilever's width, length, height and gap
W, L, H, D = 265e-9, 14.5e-6, 580e-9, 650e-9
EPS0 = 8.8541878128e-12
C_STAT = EPS0 * H * L / D      # the plate capacitance of eq. (4), 0.115 fF
# the bench resonator at its reference bias (benches/resonator.spice)
V_BENCH = 2.0
R_RES, L_RES, C_RES = 40e6, 33e3, 0.34e-18
C_FT = 275e-18                 # plate and fringing feed-through, fixed
C_CANT = 50e-15                # cantilever to ground, fixed (in p.c_x, with the pad)


def eta(v):
    """eta = eps0 H L V / D^2 (eq. (4)): the electromechanical coupling at V = Vbias - Vref."""
    return EPS0 * H * L * v / D ** 2


def k_e(v, gap=D):
    """k_e = eps0 H L V^2 / gap^3 (= eta^2 / C_STAT at the drawn gap): the electrostatic
    spring, the slope of the plate's force eps0 H L V^2 / (2 gap^2). The paper's equations
    did not survive its text; this is recomputed from its Table I and eq. (4)."""
    return EPS0 * H * L * v ** 2 / gap ** 3


def k0():
    """k0 = eta(2 V)^2 / Cres + k_e(2 V): the mechanical spring. Table IV's Cres was taken
    at 2 V, from a spring already softened by k_e(2 V)."""
    return eta(V_BENCH) ** 2 / C_RES + k_e(V_BENCH)


def meff():
    """meff = Lres eta^2 at the bench's 2 V: the effective mass (bias-independent)."""
    return L_RES * eta(V_BENCH) ** 2


def f_mech():
    """sqrt(k0 / meff) / 2 pi: the resonance with no bias."""
    return math.sqrt(k0() / meff()) / (2 * math.pi)


def f_law(v):
    """f(V) = f_mech sqrt(1 - k_e(V)/k0): the first-order softening (the paper's section V
    reports f falling with the square of the bias)."""
    return f_mech() * math.sqrt(1 - k_e(v) / k0())


def pull_in_v():
    """V_PI = sqrt(8 k0 D^3 / (27 eps0 H L)): the parallel-plate pull-in voltage."""
    return math.sqrt(8 * k0() * D ** 3 / (27 * EPS0 * H * L))


def static_deflection(v):
    """u = x/D, the beam's rest under the bias: the stable root (u < 1/3) of
    u (1 - u)^2 = k_e(V) / (2 k0), where k0 x meets the plate's force. None past pull-in."""
    c = k_e(v) / (2 * k0())
    if c > 4 / 27:
        return None
    lo, hi = 0.0, 1 / 3
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if mid * (1 - mid) ** 2 < c:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def f_static(v):
    """The resonance with the spring taken at the deflected gap D (1 - u), which the
    first-order law leaves out; None past pull-in."""
    u = static_deflection(v)
    if u is None:
        return None
    return f_mech() * math.sqrt(max(0.0, 1 - k_e(v, D * (1 - u)) / k0()))


def bvd(v):
    """(Rres, Lres, Cres) at V: Rres = b / eta^2 with the damping b fixed, Lres = meff /
    eta^2, Cres = eta^2 / (k0 - k_e(V)); the bench's own values at 2 V."""
    e2 = (v / V_BENCH) ** 2
    return R_RES / e2, L_RES / e2, eta(v) ** 2 / (k0() - k_e(v))


def tip_m(im, v, f):
    """Tip amplitude x = |i_m| / (eta w), m: the motional current is eta dx/dt."""
    return abs(im) / (eta(v) * 2 * math.pi * f)


def q_factor(v):
    """Q = w0 Lres / Rres: the damping and the mass are fixed, so Q follows f."""
    r, l, _ = bvd(v)
    return 2 * math.pi * f_law(v) * l / r


def motional_resistance(v):
    return bvd(v)[0]


def tau_r(v):
    """2 Q / w0: the envelope's time constant (1.65 ms at 2 V)."""
    return 2 * q_factor(v) / (2 * math.pi * f_law(v))


def kappa(v, gap=D):
    """f(a)/f - 1 = kappa a^2 (a of the gap `gap`): the backbone of m x'' + k x + k2 x^2 +
    k3 x^3, kappa = 3 k3 / (8 k) g^2 - 5 k2^2 / (12 k^2) g^2, with the plate's k2 =
    -3 k_e / (2 g) and k3 = -2 k_e / g^2, k = k0 - k_e. At the drawn gap, as f_law; the
    static deflection (0.10 of the gap at 15 V) would double it there."""
    r = k_e(v, gap) / (k0() - k_e(v, gap))
    return -0.75 * r - 15.0 / 16.0 * r * r


def current_per_gap(v):
    """Im for a = 1: eta w0 D."""
    return eta(v) * 2 * math.pi * f_law(v) * D


def feedthrough_rad(v):
    """atan(w0 C_ft Rres): the feed-through's lead on the motional current at resonance."""
    return math.atan(2 * math.pi * f_law(v) * C_FT * motional_resistance(v))


def thermal_noise(v, temp):
    """sqrt(4 k T / Rres), A/rtHz: the damping's own noise at resonance."""
    return math.sqrt(4 * K_BOLTZMANN * (temp + 273.15) / motional_resistance(v))


def fold_rad(nonlinearity):
    """The resonator's phase at the fold nearest lock, for a drive held at its frequency:
    with u = 2Q (f_nco - f)/f0 and x = u + A / (1 + u^2) (A = 2 Q kappa a^2 at the peak),
    dx/du = 0 where 2 |A| |u| = (1 + u^2)^2 on the side the softening bends to. None
    where there is no fold (|A| < 8 / 3^1.5)."""
    a = abs(nonlinearity)
    if a < 8 / 3 ** 1.5:
        return None
    lo, hi = 0.0, 1 / math.sqrt(3)
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if 2 * a * mid > (1 + mid * mid) ** 2:
            hi = mid
        else:
            lo = mid
    return math.atan(0.5 * (lo + hi))
