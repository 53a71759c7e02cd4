"""The read-out's behavioural model (use case 4), in the form of its equations.

Every parameter is a figure of one block, simulated alone at one corner by the model bench
(benches/model.py) on that block's extraction; none is taken from the whole read-out's
response, which the bench only compares with. Units are SI (A, V, F, S, Hz); s = j 2 pi f.

    current gain    G(f)  = M N (1 + eps) X(f) P(f) Q(f) O(f)
    M4              gm4'  = gm4 / (1 + gds4 r_d)   (d moves r_d a unit of its current)
    x loop          X(f)  = 1 / (1 + s C_x / (gm4' (n + A(f))))
    error amplifier A(f)  = A0 (1 + s/wza) / ((1 + s/wa)(1 + s/wa2)(1 + s/wa3))
    mirrors         P(f), Q(f) = (1 + s/wz) / (1 + s/(q w0) + (s/w0)^2)   (unity at DC)
    output          O(f)  = (1 + s R_L C_L) / (1 + s R_L (C_L + C_z))
    input impedance Zin(f) = 1 / (gm4' (n + A(f)) + s C_x)
    transimpedance  Zt(f) = R_L G(f) / (1 + s R_L (C_L + C_z))
    input noise     i_n^2 = (i_bias^2 + i_pm^2)/|M' X P|^2 + i_nm^2/|M' N' X P Q|^2
                            + |e_ea s C_x A / (n + A)|^2
    distortion      y(t)  = A cos(w t) + sum_k A |h_k(A)| cos(k w t + phi_k), with
                    h_k(A) = a_k (A/A1)^(k-1) + b_k (A/A1)^(k+1) for each mirror (the terms
                    of a polynomial a x^k + b x^(k+2)), a_k and b_k from its runs at A1 and
                    A2; clipped where Ix passes +I_r/M' (the second mirror's bias runs out)
                    or +I1 (M4's own bias runs out); THD from its harmonics
    full scale      A_fs = min(A at THD = -40 dB, 0.9 I_r/M')
    dynamic range   DR = 20 log10((A_fs/sqrt(2)) / (i_n sqrt(B))),  B = 1 kHz

M' = M (1 + eps_p) and N' = N (1 + eps_n) are the mirrors' DC ratios as simulated, so
M N (1 + eps) = M' N'.
"""
import math
from dataclasses import dataclass, asdict, fields

import numpy as np
from scipy.optimize import least_squares


@dataclass
class Params:
    """One corner's block figures (the bench that measures each is named beside it). No
    field has a default: a figure the bench did not give is no figure."""
    corner: str
    m_ratio: float       # pmirror: i(r)/i(d) at 10 kHz                     (pmirror AC)
    n_ratio: float       # nmirror: i(z)/i(r) at 10 kHz, z at AC ground     (nmirror AC)
    pm: tuple            # pmirror's (w0, q, wz) in rad/s                   (pmirror AC fit)
    nm: tuple            # nmirror's (w0, q, wz)                            (nmirror AC fit)
    a0: float            # error amplifier's DC gain                        (EA AC)
    wa: float            # its dominant pole, rad/s                         (EA AC fit)
    wa2: float           # its second pole, rad/s                           (EA AC fit)
    wa3: float           # its third pole, rad/s                            (EA AC fit)
    wza: float           # its zero, rad/s (far out of band when it has none)  (EA AC fit)
    gm4: float           # M4's gm at 10 uA                                 (M4 DC sweep)
    n4: float            # M4's slope factor, gms/gm                        (M4 DC sweep)
    gds4: float          # M4's output conductance                          (M4 DC sweep)
    r_d: float           # d's resistance, the pmirror's input at 10 kHz    (pmirror AC)
    c_x: float           # all capacitance on x: pad, cantilever, M4, EA input, I1
    r_l: float           # the load, zret to z                              (nmirror op)
    c_z: float           # the mirror's own capacitance at z                (nmirror AC)
    c_l: float           # the next stage (the specification's 2 pF)
    i1: float            # I1                                               (bias op)
    i_r: float           # second mirror's bias, I_MAS + M' I1 - K Iref     (bias op)
    in_bias: float       # noise densities at 1.5 MHz, A/rtHz: M I1 - K at r  (bias .noise)
    in_pm: float         # pmirror's output at r, input driven ideally      (pmirror .noise)
    in_nm: float         # nmirror's output at z                            (nmirror .noise)
    en_ea: float         # EA's input-referred voltage noise, V/rtHz        (EA .noise)
    a_dist: float        # amplitudes (Ix-referred) of the distortion runs, A1
    a_dist2: float       # and A2 (0: one run only)
    h_pm: tuple          # pmirror's complex h_k/h_1, k = 2..5, at A1       (transient)
    h_nm: tuple          # nmirror's, at M' A1                              (transient)
    h_pm2: tuple         # the same at A2                                   (transient)
    h_nm2: tuple
    extra: dict          # the bench's side figures, not used by the equations

    def as_dict(self):
        d = asdict(self)
        for k in ("h_pm", "h_nm", "h_pm2", "h_nm2"):
            d[k] = [[z.real, z.imag] for z in getattr(self, k)]
        return d

    @classmethod
    def from_dict(cls, d):
        """Params from as_dict's form; ValueError unless d holds exactly the fields."""
        names = [f.name for f in fields(cls)]
        missing = [k for k in names if k not in d]
        extra = [k for k in d if k not in names]
        if missing or extra:
            raise ValueError("fields differ from the model's: "
                             + "; ".join(([f"missing {', '.join(missing)}"] if missing else [])
                                         + ([f"unknown {', '.join(extra)}"] if extra else [])))
        d = dict(d)
        for k in ("h_pm", "h_nm", "h_pm2", "h_nm2"):
            d[k] = tuple(complex(a, b) for a, b in d[k])
        for k in ("pm", "nm"):
            d[k] = tuple(d[k])
        return cls(**d)


def _s(f):
    return 2j * math.pi * np.asarray(f, dtype=float)


def ea_gain(f, p):
    """A(f) = A0 (1 + s/wza) / ((1 + s/wa)(1 + s/wa2)(1 + s/wa3)): the error amplifier,
    inn to out, loaded by M4's gate (A0, the poles and the zero from the EA's AC run)."""
    return _ea(f, p.a0, p.wa, p.wa2, p.wa3, p.wza)


def _ea(f, a0, wa, wa2, wa3, wza):
    s = _s(f)
    return a0 * (1 + s / wza) / ((1 + s / wa) * (1 + s / wa2) * (1 + s / wa3))


def mirror(f, w0, q, wz):
    """H(f) = (1 + s/wz) / (1 + s/(q w0) + (s/w0)^2), unity at DC: a mirror's gate line
    driven in its local loop (w0, q, wz fitted to the mirror's own AC run)."""
    s = _s(f)
    return (1 + s / wz) / (1 + s / (q * w0) + (s / w0) ** 2)


def m4_gm(p):
    """gm4' = gm4 / (1 + gds4 r_d): M4's gate-to-drain transconductance in the read-out.
    Its current moves d by r_d per ampere, and gds4 gives part of that back (about 5 %)."""
    return p.gm4 / (1 + p.gds4 * p.r_d)


def x_loop(f, p):
    """X(f) = 1 / (1 + s C_x / (gm4' (n + A(f)))): the share of Ix that M4 carries. The
    loop holds x, so Ix goes through M4 but for what C_x takes; near the loop's unity gain
    (C_x against gm4' A) it rises a little before it falls (design review, smaller points)."""
    return 1.0 / (1.0 + _s(f) * p.c_x / (m4_gm(p) * (p.n4 + ea_gain(f, p))))


def output(f, p):
    """O(f) = (1 + s R_L C_L) / (1 + s R_L (C_L + C_z)): the share of the second mirror's
    current that reaches the load and the next stage rather than z's own capacitance."""
    s = _s(f)
    return (1 + s * p.r_l * p.c_l) / (1 + s * p.r_l * (p.c_l + p.c_z))


def current_gain(f, p):
    """G(f) = M' N' X(f) P(f) Q(f) O(f), with M' N' = M N (1 + eps) the mirrors' DC ratios:
    Iz/Ix, Iz the current the output mirror sinks at z (the specification's current gain)."""
    return (p.m_ratio * p.n_ratio * x_loop(f, p) * mirror(f, *p.pm) * mirror(f, *p.nm)
            * output(f, p))


def gain_epsilon(p):
    """eps = M' N' / (M N) - 1, the systematic error of the two mirrors together."""
    return p.m_ratio * p.n_ratio / 100.0 - 1.0


def zin(f, p):
    """Zin(f) = 1 / (gm4' (n + A(f)) + s C_x): the x node as the read-out's own pin sees
    it (C_x without the bench's pad and cantilever, which the caller passes in p.c_x or
    not)."""
    return 1.0 / (m4_gm(p) * (p.n4 + ea_gain(f, p)) + _s(f) * p.c_x)


def transimpedance(f, p):
    """Zt(f) = |v(z)/Ix| as a complex ratio: M' N' X(f) P(f) Q(f) R_L / (1 + s R_L (C_L +
    C_z)), the second mirror's current into R_L || C_L || C_z (O(f) is part of it)."""
    s = _s(f)
    g = p.m_ratio * p.n_ratio * x_loop(f, p) * mirror(f, *p.pm) * mirror(f, *p.nm)
    return g * p.r_l / (1 + s * p.r_l * (p.c_l + p.c_z))


def noise_density(p, f=1.5e6):
    """i_n, A/rtHz at x: each block's own .noise at f, referred to x through the gain from x
    to where it enters. I1's noise moves M4's current as Ix does, so at r it meets the K
    sink's as M I1 - K (i_bias, one term: the reference's noise, common to both, cancels
    there) and is referred from r with the pmirror's own, by M' X P; the nmirror's enters
    at z, by M' N' X P Q. The error amplifier's input noise e moves x against the loop,
    and M4 carries the current that C_x takes: s C_x e A / (n + A) at the input. M4, inside
    the x loop, is not counted (it is referred to x times s C_x / (gm4' (n + A)))."""
    w = 2 * math.pi * f
    mx = abs(complex(p.m_ratio * x_loop(f, p) * mirror(f, *p.pm)))
    mxn = mx * abs(complex(p.n_ratio * mirror(f, *p.nm)))
    a = complex(ea_gain(f, p))
    ea = p.en_ea * w * p.c_x * abs(a / (p.n4 + a))
    return math.sqrt((p.in_bias ** 2 + p.in_pm ** 2) / mx ** 2 + p.in_nm ** 2 / mxn ** 2
                     + ea ** 2)


def clip_level(p):
    """+I_r/M': the input at which the second mirror's bias runs out (class A, design review
    R7); M4's own bias runs out later, at +I1."""
    return min(p.i_r / p.m_ratio, p.i1)


def harmonic_ratios(amp, p):
    """h_k(A)/h_1 for k = 2..5 of the two mirrors in cascade, referred to the input; the two
    blocks' ratios add (small distortion). A block run at A1 only: h_k = a_k (A/A1)^(k-1),
    the term a x^k of a polynomial. Run at A1 and A2 too: h_k = a_k r^(k-1) + b_k r^(k+1),
    r = A/A1, with a x^k + b x^(k+2), a_k and b_k solved from the two runs, so the growth
    of the distortion towards the clip is the block's own."""
    r = amp / p.a_dist
    r2 = p.a_dist2 / p.a_dist if p.a_dist2 else 0.0
    out = []
    for k in range(2, 6):
        hk = 0j
        for h1, h2 in ((p.h_pm, p.h_pm2), (p.h_nm, p.h_nm2)):
            if len(h1) < k - 1:
                continue
            if r2 and len(h2) >= k - 1:
                # h(A1) = a + b, h(A2) = a r2^(k-1) + b r2^(k+1)
                u, v = r2 ** (k - 1), r2 ** (k + 1)
                b = (h2[k - 2] - h1[k - 2] * u) / (v - u)
                a = h1[k - 2] - b
                hk += a * r ** (k - 1) + b * r ** (k + 1)
            else:
                hk += h1[k - 2] * r ** (k - 1)
        out.append(hk)
    return out


def waveform(amp, p, npts=4096):
    """One period of the modelled output, Ix-referred: the fundamental and the mirrors'
    harmonics, then the class-A clips: the signal cannot pass +I_r/M' (or +I1)."""
    th = 2 * math.pi * np.arange(npts) / npts
    y = amp * np.cos(th)
    for k, hk in enumerate(harmonic_ratios(amp, p), start=2):
        y = y + amp * abs(hk) * np.cos(k * th + np.angle(hk))
    return np.minimum(y, clip_level(p))


def thd_db(amp, p, nharm=9):
    """THD of the modelled output at input amplitude `amp` (A peak), harmonics 2..nharm."""
    y = waveform(amp, p)
    h = np.abs(np.fft.rfft(y))[1:nharm + 1]
    return 20 * math.log10(math.sqrt(float(np.sum(h[1:] ** 2))) / h[0])


def full_scale(p, limit_db=-40.0):
    """A_fs = min(the amplitude where the model's THD reaches -40 dB, 0.9 I_r/M'), A peak
    (design review R7: the clip bounds it, whatever the polynomial says)."""
    hi = 0.9 * clip_level(p)
    if thd_db(hi, p) <= limit_db:
        return hi
    lo = 1e-9
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if thd_db(mid, p) <= limit_db:
            lo = mid
        else:
            hi = mid
    return lo


def dynamic_range_db(p, bw=1e3):
    """DR = 20 log10((A_fs / sqrt 2) / (i_n sqrt(bw))): full scale (rms) over the input noise
    in a 1 kHz band at 1.5 MHz (noise flat across it)."""
    return 20 * math.log10((full_scale(p) / math.sqrt(2)) / (noise_density(p) * math.sqrt(bw)))


def fit_mirror(f, h, fmax=200e6):
    """(ratio, (w0, q, wz)) of a mirror's AC current transfer h(f): the ratio at the first
    point, then the normalised response fitted, in the least-squares sense over f <= fmax
    (real and imaginary parts), by mirror()."""
    f, h = np.asarray(f, float), np.asarray(h, complex)
    ratio = abs(h[0])
    hn = h / h[0]
    sel = f <= fmax

    def resid(x):
        m = mirror(f[sel], *np.exp(x)) - hn[sel]
        return np.concatenate([m.real, m.imag])

    best = None
    for w0 in (2e8, 5e8, 1.5e9):
        r = least_squares(resid, np.log([w0, 0.7, 5 * w0]), method="lm")
        if best is None or r.cost < best.cost:
            best = r
    return ratio, tuple(float(v) for v in np.exp(best.x))


def fit_ea(f, a, fmax=100e6):
    """(A0, wa, wa2, wa3, wza) of the error amplifier's AC gain a(f) = -v(out)/v(inn)
    (positive at DC: inn is the inverting input), by ea_gain() in least squares on log|a|
    and the phase over f <= fmax, the x loop's band. The zero starts at four places, from
    3 MHz to 3 GHz, and the best fit is kept: with no zero in the data it goes out of
    band; a compensation zero is found where it is. wa2 <= wa3."""
    f, a = np.asarray(f, float), np.asarray(a, complex)
    sel = f <= fmax
    a0 = abs(a[0])
    k = np.nonzero(np.abs(a) < a0 / math.sqrt(2))[0]
    wa_guess = 2 * math.pi * (f[k[0]] if k.size else f[-1])

    def resid(x):
        m = _ea(f[sel], a0, *np.exp(np.clip(x, 0.0, 30.0)))    # 1 to 1e13 rad/s
        return np.concatenate([np.log(np.abs(m)) - np.log(np.abs(a[sel])),
                               np.angle(m / a[sel])])

    best = None
    for fz in (3e6, 30e6, 300e6, 3e9):
        x0 = np.log([wa_guess, 2 * math.pi * 100e6, 2 * math.pi * 300e6, 2 * math.pi * fz])
        r = least_squares(resid, x0, method="lm")
        if best is None or r.cost < best.cost:
            best = r
    wa, wa2, wa3, wza = (float(v) for v in np.exp(np.clip(best.x, 0.0, 30.0)))
    return a0, wa, min(wa2, wa3), max(wa2, wa3), wza


def normalised_harmonics(h):
    """h_k/h_1 for k = 2.., with the phase of each referred to the fundamental's
    (h_k e^{-j k phi_1}), so that blocks measured with different time origins add."""
    h = np.asarray(h, complex)
    phi = np.angle(h[0])
    return tuple(complex(h[k] / abs(h[0]) * np.exp(-1j * (k + 1) * phi)) for k in range(1, len(h)))
