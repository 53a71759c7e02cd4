"""The oscillator mode's tracking loop, in the form of its equations: the resonator with
its softening (tobresonread.resonator), the front-end, the one-bit correlators,
osc_track's PI and AGC, its NCO.
SI units; phases in radians unless a name ends in _deg. a = x/D is the tip over the gap.

    resonator     f(V, a)  = f_law(V) (1 + kappa(V) a^2),  Q = w0 Lres / Rres
                  kappa    = -(3/4) r - (15/16) r^2,  r = k_e / (k0 - k_e)
                  Im       = eta w0 D a,  tau_r = 2 Q / w0
                  dX/dt    = -(1/tau_r + j 2 pi (f_nco - f)) X + I_ss / tau_r,
                  I_ss     = (4/pi) V_d / Rres   (the square drive's fundamental)
    path          v_c      = G_c (X + j w0 C_ft (4/pi) V_d),  |G_c| = |Zt| G,  lag psi
    comparator    E[s]     = erf(v / (sigma sqrt 2)),  R_s(k) = (2/pi) asin(rho(k))
    correlators   E[c_i]/N ~ sqrt(2/pi) (A/sigma) (2/pi) cos(phi),  E[c_q]/N ~ ... sin(phi)
                  E[c_t]/N ~ sqrt(2/pi) V_t / sigma,  var(c)/N = sum_k R_s(k) r_ref(k)
    phase path    S_phi    = 2 v_q / (f_clk g_q^2),  S_y = S_phi |H_pi(f)|^2 / (2Q)^2
    amplitude     S_a      = 2 (v_i/m_i^2 + v_t/m_t^2) / f_clk,
                  S_y      = (2 kappa a^2)^2 S_a |H_agc(f)|^2
    Allan         sigma_y^2(tau) = 2 int S_y(f) sin^4(pi f tau) / (pi f tau)^2 df
    drift         y(T)     = -(psi(T) - P) / (2Q) + kappa a(T)^2
    NCO           f        = W f_clk / 2^48   (W: 32 integer and 16 fraction bits)

The read-out's lag, transimpedance and noise at each resonance and temperature come from
its own simulation at the corner (benches/oscillator.py); osc_gain, osc_comp and osc_dac
are not built and enter as their budgets (FrontEnd). Track reproduces osc_track's words
bit for bit; simulate() runs the loop a dump at a time with that arithmetic.
"""
import json
import math
from dataclasses import dataclass, asdict

import numpy as np
from scipy.special import erf

from tobresonread.resonator import (C_FT, current_per_gap, f_law, feedthrough_rad, fold_rad,
                                     kappa, motional_resistance, q_factor, tau_r,
                                     thermal_noise)

F_CLK = 32e6
BIASES = (2.0, 5.0, 15.0)
TEMPS = (-20.0, 27.0, 85.0)
T_TRIM = 27.0
LSB_HZ = F_CLK / 2 ** 32


class OscillatorError(RuntimeError):
    """Missing or garbled read-out figures, or a loop that cannot run."""


# the front-end

@dataclass
class FrontEnd:
    """osc_gain, osc_comp and osc_dac as their budgets; the comparator's delay drift and the
    gain's lag drift are spread linearly over -20 to 85 C, both in the read-out's sense."""
    gain: float = 100.0                 # osc_gain, 40 dB
    gain_pole: float = 31.08e6          # each of two: -3 dB at 20 MHz
    gain_highpass: float = 50e3         # the AC coupling from z
    gain_noise: float = 30e-9           # V/rtHz at its input
    gain_lag_drift_deg: float = 2.0     # over -20 to 85 C
    comp_delay: float = 10e-9
    comp_delay_drift: float = 2e-9      # over -20 to 85 C
    comp_offset: float = 10e-3
    v_t: float = 5e-3                   # dither at the comparator, at 27 C
    ranges: tuple = (10e-3, 2.0e-3, 0.33e-3)   # drive full scale by rng, at tt and 27 C
    codes: int = 1023

    def gain_response(self, f):
        s = 1j * np.asarray(f, dtype=float)
        hp = s / (s + self.gain_highpass)
        return self.gain * hp / (1 + s / self.gain_pole) ** 2

    def lag_rad(self, f, temp):
        """The lag of osc_gain and the comparator at f and temp."""
        share = (temp - T_TRIM) / (TEMPS[-1] - TEMPS[0])
        gain = -np.angle(self.gain_response(f)) + math.radians(self.gain_lag_drift_deg) * share
        delay = self.comp_delay + self.comp_delay_drift * share
        return float(gain + 2 * math.pi * f * delay)


@dataclass
class ReadOut:
    """The read-out at one corner from benches/oscillator.py: at each temperature (TEMPS)
    and resonance (BIASES), v(z, zret)/Ix as (re, im) in Ohm and the input noise in A/rtHz;
    at each temperature the poly's resistance (a unit like R_L) and the output noise
    density v(z, zret) on a grid."""
    corner: str
    temp: float
    zt: list
    noise: list
    r_poly: list
    noise_f: list
    noise_out: list

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, d):
        names = [f for f in cls.__dataclass_fields__]
        if sorted(d) != sorted(names):
            raise OscillatorError(f"read-out figures: fields {sorted(d)} differ from {names}")
        ro = cls(**d)
        nt, nb = len(TEMPS), len(BIASES)
        shape_ok = (len(ro.zt) == nt and all(len(r) == nb and all(len(z) == 2 for z in r)
                                             for r in ro.zt)
                    and len(ro.noise) == nt and all(len(r) == nb for r in ro.noise)
                    and len(ro.r_poly) == nt and len(ro.noise_out) == nt
                    and all(len(r) == len(ro.noise_f) for r in ro.noise_out))
        if not shape_ok:
            raise OscillatorError("read-out figures: a table has the wrong shape")
        flat = ([x for r in ro.zt for z in r for x in z] + [x for r in ro.noise for x in r]
                + list(ro.r_poly) + list(ro.noise_f) + [x for r in ro.noise_out for x in r])
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in flat):
            raise OscillatorError("read-out figures: a value is not a finite number")
        if min([x for r in ro.noise for x in r] + list(ro.r_poly) + list(ro.noise_f)) <= 0:
            raise OscillatorError("read-out figures: a noise, resistance or frequency <= 0")
        if ro.temp not in TEMPS:
            raise OscillatorError(f"read-out figures: temperature {ro.temp} is not one of {TEMPS}")
        return ro

    @classmethod
    def load(cls, path):
        try:
            with open(path, encoding="utf-8") as fh:
                d = json.load(fh)
        except OSError as exc:
            raise OscillatorError(f"{path}: read-out figures missing ({exc.strerror})") from exc
        except (json.JSONDecodeError, UnicodeDecodeError) as exc:
            raise OscillatorError(f"{path}: read-out figures garbled: {exc}") from exc
        if not isinstance(d, dict):
            raise OscillatorError(f"{path}: read-out figures garbled: not an object")
        return cls.from_dict(d)

    def at(self, temp, bias):
        """(complex Zt, input noise) at one temperature and bias."""
        k, j = TEMPS.index(temp), BIASES.index(bias)
        return complex(*self.zt[k][j]), self.noise[k][j]


# the comparator and the correlators

def comparator_noise(readout, temp, fe, lags=1024, bins=4096):
    """(sigma, rho) at the comparator's input: the read-out's output noise and osc_gain's
    own, through osc_gain; rho(k) = R(k / f_clk) / sigma^2 for k = 0..lags-1. The density
    (log-log between the bench's points, to its last) is folded about multiples of f_clk,
    as the clock samples it, and R taken by FFT."""
    k = TEMPS.index(temp)
    f_b = np.asarray(readout.noise_f, dtype=float)
    n_b = np.asarray(readout.noise_out[k], dtype=float)
    df = F_CLK / bins
    f = (np.arange(int(math.ceil(f_b[-1] / F_CLK)) * bins) + 0.5) * df
    n = np.exp(np.interp(np.log(f), np.log(f_b), np.log(n_b)))
    s = np.abs(fe.gain_response(f)) ** 2 * (n ** 2 + fe.gain_noise ** 2) * df
    folded = s.reshape(-1, bins).sum(axis=0)
    r = np.real(np.fft.fft(folded) * np.exp(-1j * math.pi * np.arange(bins) / bins))
    return math.sqrt(r[0]), r[:lags] / r[0]


def square_correlation(k, ratio):
    """r(k): the mean of a +-1 square's product with itself k clocks on, at f/f_clk = ratio."""
    u = np.mod(np.asarray(k, dtype=float) * ratio, 1.0)
    return 1 - 4 * np.minimum(u, 1 - u)


def hold_correlation(k, hold):
    """r(k) of a random +-1 sequence held `hold` clocks (the dither t)."""
    return np.maximum(0.0, 1 - np.abs(np.asarray(k, dtype=float)) / hold)


def bit_variance(rho, ref):
    """var(c)/N = sum_k R_s(k) r(k) over k = -K..K, R_s by the arcsine law."""
    rs = 2 / math.pi * np.arcsin(np.clip(rho, -1, 1))
    return float(rs[0] * ref[0] + 2 * np.sum(rs[1:] * ref[1:]))


def correlator_means(amp, phi, sigma, v_t, offset=0.0, points=256):
    """(E[c_i]/N, E[c_q]/N, E[c_t]/N) for a signal amp sin(theta + phi) at the comparator,
    the dither +-v_t, the offset and Gaussian noise sigma, against i' = sign(sin theta),
    q' = sign(cos theta) and t (exact in the mean: erf averaged over the turn and t)."""
    th = (np.arange(points) + 0.5) * 2 * math.pi / points
    x = amp * np.sin(th + phi) + offset
    scale = 1 / (sigma * math.sqrt(2))
    up, down = erf((x + v_t) * scale), erf((x - v_t) * scale)
    mean = 0.5 * (up + down)
    return (float(np.mean(mean * np.sign(np.sin(th)))),
            float(np.mean(mean * np.sign(np.cos(th)))),
            float(np.mean(0.5 * (up - down))))


# osc_track's configuration and words

@dataclass
class Config:
    """osc_track's configuration ports (the datasheet's port table)."""
    trim: int = 0
    dump_log: int = 15
    avg_log: int = 7
    kp: int = 31
    ki: int = 3
    w_start: int = 0
    w_lo: int = 0
    w_hi: int = 0xFFFFFFFF
    sweep_step: int = 1374
    sweep_down: int = 0
    thr_lock: int = 0
    thr_lost: int = 0
    lost_dumps: int = 7
    d_acq: int = 1023
    d_max: int = 1023
    target: int = 0
    agc_fast: int = 8
    agc_slow: int = 15
    agc_settle: int = 255
    range_sel: int = 0
    dither_log: int = 1


def _clamp(x, lo, hi):
    return lo if x < lo else hi if x > hi else x


def _signed(x, bits):
    x &= (1 << bits) - 1
    return x - (1 << bits) if x >> (bits - 1) else x


class Track:
    """osc_track's registers and arithmetic, a clock at a time (clock) or a dump at a time
    (dump, with the three sums given). Python integers stand for the RTL's words; each
    result is cut to its register's width as the RTL does."""

    def __init__(self, cfg):
        self.cfg = cfg
        self.rst_sync = 0
        self.reset()

    def reset(self):
        self.phase = self.frac = 0
        self.prbs, self.hold = 0x2A5A5A, 0
        self.s_sync = self.i_delay = self.q_delay = self.t_delay = 0
        self.tick = self.acc_i = self.acc_q = self.acc_t = 0
        self.c_i = self.c_q = self.c_t = 0
        self.dumped = 0
        self.running = self.track = 0
        self.w = self.integ = self.code = 0
        self.down = self.settle = self.lost = self.kept = 0
        self.total = self.count = self.f_word = self.valid = 0
        self.amp = self.rng = 0

    # outputs
    @property
    def i(self):
        return 1 - (self.phase >> 31)

    @property
    def t(self):
        return self.prbs & 1

    @property
    def d(self):
        return (self.code >> 20) & 0x3FF

    @property
    def lock(self):
        """Tracking, with the AGC's fast gain done."""
        return int(self.track and self.settle == self.cfg.agc_settle)

    def start(self):
        """The first cycle out of reset."""
        c = self.cfg
        self.running = 1
        self.w = c.w_start << 16
        self.code = c.d_acq << 20
        self.down = c.sweep_down
        self.kept = c.w_start

    def dump(self, c_i, c_q, c_t):
        """The loop's and the average's registers at a dump, from its three sums."""
        c = self.cfg
        w_min, w_max = c.w_lo << 16, c.w_hi << 16
        over_lock = c_i > c.thr_lock
        under_lost = c_i < c.thr_lost
        give_up = under_lost and self.lost == c.lost_dumps
        track, w = self.track, self.w

        # f_word, from the registers before this dump's update
        if not self.lock or give_up:
            self.total = self.count = self.valid = 0
        else:
            total = self.total + w
            if self.count == (1 << c.avg_log) - 1:
                self.f_word = ((total >> c.avg_log) >> 8) & ((1 << 40) - 1)
                self.total = self.count = 0
                self.valid = 1
            else:
                self.total = total
                self.count += 1
        self.amp = c_i & ((1 << 18) - 1)

        if not track:
            if over_lock:
                self.track = 1
                self.integ = w
                self.settle = self.lost = 0
                if c.d_acq > c.d_max:
                    self.code = c.d_max << 20
            else:
                step = -c.sweep_step if self.down else c.sweep_step
                n = (w >> 16) + step
                bounce = n < c.w_lo if self.down else n > c.w_hi
                if bounce:
                    n = c.w_lo if self.down else c.w_hi
                    self.down ^= 1
                self.w = (n & 0xFFFFFFFF) << 16
        elif give_up:
            self.track = 0
            self.w = self.kept << 16
            self.code = c.d_acq << 20
            self.down = c.sweep_down
        else:
            q = c_q << 20
            integ = _clamp(self.integ + (q >> c.ki), w_min, w_max)
            self.w = _clamp(integ + (q >> c.kp), w_min, w_max)
            self.integ = integ
            scaled = (c_t * c.target) >> 8
            error = _signed(c_i - scaled, 21)
            shift = c.agc_slow if self.settle == c.agc_settle else c.agc_fast
            self.code = _clamp(self.code - ((error << 20) >> shift), 0, c.d_max << 20)
            if self.settle != c.agc_settle:
                self.settle += 1
            if under_lost:
                self.lost += 1
            else:
                self.lost = 0
                self.kept = w >> 16

    def clock(self, s, rst_n=1):
        """One rising edge of clk_ref with the comparator's s (and rst_n) before it."""
        if not rst_n:
            self.rst_sync = 0
            self.reset()
            return
        rst = not (self.rst_sync >> 1)
        self.rst_sync = ((self.rst_sync << 1) | 1) & 3
        if rst:
            self.reset()
            return
        c = self.cfg

        # nco and references, from this cycle's registers
        frac_sum = self.frac + (self.w & 0xFFFF)
        phase = (self.phase + (self.w >> 16) + (frac_sum >> 16)) & 0xFFFFFFFF
        ref = ((self.phase >> 16) - c.trim) & 0xFFFF
        ref_i = 1 - (ref >> 15)
        ref_q = 1 - (((ref + 0x4000) & 0xFFFF) >> 15)

        # dither
        mask = ~(((1 << c.dither_log) & 7) - 1) & 7
        hold_end = (self.hold | mask) == 7
        t = self.prbs & 1

        # correlators
        s1 = self.s_sync >> 1

        def product(delay):
            return 1 if s1 == delay >> 1 else -1

        sum_i = self.acc_i + product(self.i_delay)
        sum_q = self.acc_q + product(self.q_delay)
        sum_t = self.acc_t + product(self.t_delay)
        dump_end = self.tick == (1 << c.dump_log) - 1

        # loop registers at a dump (from the sums of the dump before)
        if not self.running:
            self.start()
        elif self.dumped:
            self.dump(self.c_i, self.c_q, self.c_t)
        self.rng = c.range_sel

        self.phase, self.frac = phase, frac_sum & 0xFFFF
        if hold_end:
            self.prbs = ((self.prbs << 1) & 0x7FFFFF) | (((self.prbs >> 22) ^ (self.prbs >> 17)) & 1)
        self.hold = 0 if hold_end else (self.hold + 1) & 7
        self.s_sync = ((self.s_sync << 1) | s) & 3
        self.i_delay = ((self.i_delay << 1) | ref_i) & 3
        self.q_delay = ((self.q_delay << 1) | ref_q) & 3
        self.t_delay = ((self.t_delay << 1) | t) & 3
        self.dumped = int(dump_end)
        if dump_end:
            self.tick = self.acc_i = self.acc_q = self.acc_t = 0
            self.c_i, self.c_q, self.c_t = sum_i, sum_q, sum_t
        else:
            self.tick += 1
            self.acc_i, self.acc_q, self.acc_t = sum_i, sum_q, sum_t



# one bias at one corner and temperature

R_POLY_TT = 701.7      # Ohm, the poly unit at tt and 27 C (benches/oscillator.py at tt)
ZT_NOMINAL = 70e3      # the read-out's transimpedance, for the AGC's target


@dataclass
class Point:
    """The loop's plant at one bias, corner and temperature."""
    bias: float
    temp: float
    f0: float
    q: float
    kappa: float
    r_m: float
    gain: float           # |v_c / Im| at f0: |Zt| and osc_gain
    lag: float            # read-out, osc_gain and comparator at f0
    i_n: float            # the read-out's input noise at f0, A/rtHz
    i_th: float           # the resonator's own
    sigma: float          # noise at the comparator, V rms
    rho: np.ndarray       # its correlation k clocks apart
    v_t: float
    offset: float
    full_scale: tuple     # the drive's ranges at this corner and temperature

    def tip_of(self, im):
        return abs(im) / current_per_gap(self.bias)


FE = FrontEnd()


def point(readout, bias, temp, fe=FE):
    zt, i_n = readout.at(temp, bias)
    f0 = f_law(bias)
    sigma, rho = comparator_noise(readout, temp, fe)
    k = TEMPS.index(temp)
    return Point(
        bias=bias, temp=temp, f0=f0, q=q_factor(bias), kappa=kappa(bias),
        r_m=motional_resistance(bias), gain=abs(zt) * abs(complex(fe.gain_response(f0))),
        lag=-math.atan2(zt.imag, zt.real) + fe.lag_rad(f0, temp), i_n=i_n,
        i_th=thermal_noise(bias, temp), sigma=sigma, rho=rho,
        v_t=fe.v_t * readout.r_poly[k] / readout.r_poly[TEMPS.index(T_TRIM)],
        offset=fe.comp_offset,
        full_scale=tuple(x * readout.r_poly[k] / R_POLY_TT for x in fe.ranges))


def statistics(pt, amp, dither_log):
    """(m_i, g_q, m_t, v_iq, v_t) for a signal amp at the comparator in lock: the means of
    c_i/N and c_t/N, the slope of c_q/N per radian, and var(c)/N of the square references
    and of the dither. The resonator's own noise lies within the loop's band only, so it
    adds to the references' variance by its share of the density at f0 (8/pi^2 of v_iq)."""
    m_i, _, m_t = correlator_means(amp, 0.0, pt.sigma, pt.v_t, pt.offset)
    step = 1e-3
    g_q = (correlator_means(amp, step, pt.sigma, pt.v_t, pt.offset)[1]
           - correlator_means(amp, -step, pt.sigma, pt.v_t, pt.offset)[1]) / (2 * step)
    k = np.arange(len(pt.rho))
    v = bit_variance(pt.rho, square_correlation(k, pt.f0 / F_CLK))
    v *= 1 + 8 / math.pi ** 2 * (pt.i_th / pt.i_n) ** 2
    v_t = bit_variance(pt.rho, hold_correlation(k, 1 << dither_log))
    return m_i, g_q, m_t, v, v_t


# the operating point and the configuration

@dataclass
class Operating:
    """A bias's operating point: the tip held at 27 C, the drive's range and the tip of the
    acquisition code on resonance (both at tt), the loop's shifts, the sweep."""
    tip: float
    range_sel: int
    acq_tip: float
    ki: int
    agc_slow: int
    window: float = 3e3           # the sweep's range, +- Hz about f_law
    sweep_rate: float = 10e3      # Hz/s
    lock_sigmas: float = 4.0      # thr_lock over the correlator's noise, sqrt(N)
    lost_sigmas: float = 0.5


OPERATING = {
    2.0: Operating(tip=0.10, range_sel=0, acq_tip=0.14, ki=3, agc_slow=13, lock_sigmas=3.0),
    5.0: Operating(tip=0.05, range_sel=1, acq_tip=0.06, ki=3, agc_slow=13, lock_sigmas=3.0),
    15.0: Operating(tip=0.026, range_sel=2, acq_tip=0.026, ki=4, agc_slow=13, lock_sigmas=3.0),
}


def word_of(f):
    """The 32-bit word of frequency f (W's integer part)."""
    return int(round(f / LSB_HZ))


def code_for(tip, bias, range_sel, fe=FE):
    """The drive code whose fundamental holds `tip` on resonance at tt and 27 C."""
    v_d = tip * current_per_gap(bias) * motional_resistance(bias) * math.pi / 4
    return int(round(v_d / fe.ranges[range_sel] * fe.codes))


def trim_of(pt):
    """P in 2^-16 turn: the path's lag less the half clock the sampling leads by and the
    feed-through's lead, so that c_q = 0 on resonance at the trim's temperature."""
    p = pt.lag - math.pi * pt.f0 / F_CLK - feedthrough_rad(pt.bias)
    return int(round(p / (2 * math.pi) * 65536)) & 0xFFFF


def target_of(bias, op, fe=FE):
    """The AGC's target, c_i/c_t in 2^-8: (2/pi) v_c / V_t at the nominal transimpedance."""
    amp = op.tip * current_per_gap(bias) * ZT_NOMINAL * abs(complex(fe.gain_response(f_law(bias))))
    return int(round(256 * 2 / math.pi * amp / fe.v_t))


def configure(pt27, op, start=None, fe=FE):
    """osc_track's configuration at a bias, trimmed at 27 C (pt27) for the part."""
    n = 1 << 15
    f0 = pt27.f0
    return Config(
        trim=trim_of(pt27), dump_log=15, avg_log=7, kp=31, ki=op.ki,
        w_start=word_of(f0 + (start or 0.0)), w_lo=word_of(f0 - op.window),
        w_hi=word_of(f0 + op.window), sweep_step=word_of(op.sweep_rate * n / F_CLK),
        sweep_down=int((start or 0.0) > 0), thr_lock=int(round(op.lock_sigmas * math.sqrt(n))),
        thr_lost=int(round(op.lost_sigmas * math.sqrt(n))), lost_dumps=7,
        d_acq=code_for(op.acq_tip, pt27.bias, op.range_sel, fe), d_max=fe.codes,
        target=target_of(pt27.bias, op, fe), agc_fast=4, agc_slow=op.agc_slow,
        agc_settle=255, range_sel=op.range_sel, dither_log=1)


# the loops, linearised about lock

def held_current(pt, target, hi=None):
    """Im that the AGC holds: E[c_i]/E[c_t] = target/256 in lock (bisection on v_c)."""
    want = target / 256
    lo, hi = 0.0, hi or 20 * pt.sigma
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        m_i, _, m_t = correlator_means(mid, 0.0, pt.sigma, pt.v_t, pt.offset)
        if m_i / m_t < want:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi) / pt.gain


def _ratio(pt, cfg):
    n = 1 << cfg.dump_log
    t = n / F_CLK
    alpha = math.exp(-t / tau_r(pt.bias))
    beta = tau_r(pt.bias) / t * (1 - alpha)
    return n, t, alpha, beta


def pi_loop(pt, cfg, g_q):
    """Per-dump state space of the phase loop, state (phi, integ, w) with w in Hz: the
    resonator's phase lags towards -2Q (w - f)/f0 with alpha = exp(-T/tau_r), a dump
    measures its mean (beta phi - (1 - beta) 2Q/f0 (w - f)) plus the noise n, and the PI
    adds N g_q 2^(4 - k) LSB per radian. Returns (A, b_noise, b_freq)."""
    n, _, alpha, beta = _ratio(pt, cfg)
    c = 2 * pt.q / pt.f0
    a_i = n * g_q * 2.0 ** (4 - cfg.ki) * LSB_HZ
    a_p = n * g_q * 2.0 ** (4 - cfg.kp) * LSB_HZ
    gamma = 1 - beta
    a = np.array([[alpha, 0, -(1 - alpha) * c],
                  [a_i * beta, 1, -a_i * gamma * c],
                  [(a_i + a_p) * beta, 1, -(a_i + a_p) * gamma * c]])
    return a, np.array([0, a_i, a_i + a_p]), np.array([(1 - alpha) * c, a_i * gamma * c,
                                                     (a_i + a_p) * gamma * c])


def agc_loop(pt, cfg, m_i, code):
    """Per-dump state space of the AGC, state (u, d): the amplitude's and the code's
    relative errors; a dump measures beta u + (1 - beta) d plus the noise, and the code
    moves by N m_i 2^-agc_slow / D of it. Returns (A, b_noise)."""
    n, _, alpha, beta = _ratio(pt, cfg)
    k = n * m_i * 2.0 ** -cfg.agc_slow / code
    a = np.array([[alpha, 1 - alpha], [-k * beta, 1 - k * (1 - beta)]])
    return a, np.array([0.0, -k])


def response(a, b, out, f, t):
    """|C (zI - A)^-1 b|^2 at f (dump period t), C picking state `out`."""
    if np.max(np.abs(np.linalg.eigvals(a))) >= 1:
        raise OscillatorError("the loop is unstable at this configuration")
    z = np.exp(2j * math.pi * np.asarray(f, dtype=float) * t)
    m = z[:, None, None] * np.eye(len(a)) - a
    x = np.linalg.solve(m, np.broadcast_to(b.astype(complex), (len(z), len(b)))[..., None])
    return np.abs(x[:, out, 0]) ** 2


def allan(f, s_y, tau):
    """sigma_y(tau) of a one-sided density s_y on the grid f."""
    x = math.pi * f * tau
    return math.sqrt(np.trapezoid(2 * s_y * np.sin(x) ** 4 / x ** 2, f))


def bandwidth(f, h2):
    """The -3 dB point of a low-pass |H|^2 normalised to its first point."""
    k = np.nonzero(h2 < 0.5 * h2[0])[0]
    return float(f[k[0]]) if k.size else float(f[-1])


@dataclass
class Noise:
    tip: float
    code: float
    snr: float                # v_c / sigma at the comparator
    allan_phase: float
    allan_amplitude: float
    pi_bandwidth: float
    agc_bandwidth: float
    nonlinearity: float       # 2 Q kappa a^2
    fold_deg: float           # the fold's distance from lock, in the resonator's phase
    jitter_deg: float         # the resonator's phase about lock, rms


def held_code(pt, cfg, im):
    """The code that holds Im on resonance, and Im itself once d_max clamps it."""
    code = im * pt.r_m * math.pi / 4 / pt.full_scale[cfg.range_sel] * FE.codes
    if code > cfg.d_max:
        code = float(cfg.d_max)
        im = pt.full_scale[cfg.range_sel] * code / FE.codes * 4 / math.pi / pt.r_m
    return code, im


def noise_paths(pt, cfg, tau=0.1, fe=FE):
    """Allan deviations at tau of the phase and amplitude paths at the held amplitude
    (linear about lock), the loops' bandwidths, and the fold against the phase's jitter."""
    code, im = held_code(pt, cfg, held_current(pt, cfg.target))
    amp = im * pt.gain
    m_i, g_q, m_t, v, v_t = statistics(pt, amp, cfg.dither_log)
    n, t, _, _ = _ratio(pt, cfg)
    f = np.geomspace(1e-4, 0.5 / t, 4000)
    f = np.union1d(f, np.linspace(1 / tau / 50, min(0.5 / t, 40 / tau), 20000))
    a, b_n, b_f = pi_loop(pt, cfg, g_q)
    s_n = 2 * t * v / (n * g_q ** 2)
    s_y = s_n * response(a, b_n, 2, f, t) / pt.f0 ** 2
    h_track = response(a, b_f, 2, f, t)
    jitter = math.sqrt(np.trapezoid(s_n * response(a, b_n, 0, f, t), f))
    a_a, b_a = agc_loop(pt, cfg, m_i, code)
    s_a = 2 * t * (v / (n * m_i ** 2) + v_t / (n * m_t ** 2))
    h_amp = response(a_a, b_a, 0, f, t)
    tip = pt.tip_of(im)
    s_ya = (2 * pt.kappa * tip ** 2) ** 2 * s_a * h_amp * h_track
    nl = 2 * pt.q * pt.kappa * tip ** 2
    fold = fold_rad(nl)
    return Noise(tip=tip, code=code, snr=amp / pt.sigma, allan_phase=allan(f, s_y, tau),
                 allan_amplitude=allan(f, s_ya, tau), pi_bandwidth=bandwidth(f, h_track),
                 agc_bandwidth=bandwidth(f, h_amp), nonlinearity=nl,
                 fold_deg=math.degrees(fold) if fold is not None else 90.0,
                 jitter_deg=math.degrees(jitter))


# drift over temperature after the trim at 27 C

def drift(readout, bias, op, fe=FE):
    """(y(T) in ppm for T in TEMPS, ppm/C over the range): the lock's detuning
    -tan(psi(T) - psi(27))/(2Q) and the held tip's kappa a(T)^2, against 27 C."""
    target = target_of(bias, op, fe)
    pts = [point(readout, bias, temp, fe) for temp in TEMPS]
    ref = pts[TEMPS.index(T_TRIM)]
    a_ref = ref.tip_of(held_current(ref, target))
    y = []
    for pt in pts:
        a = pt.tip_of(held_current(pt, target))
        y.append(1e6 * (-math.tan(pt.lag - ref.lag) / (2 * pt.q)
                        + pt.kappa * (a ** 2 - a_ref ** 2)))
    return y, (max(y) - min(y)) / (TEMPS[-1] - TEMPS[0])


# the loop a dump at a time, with osc_track's arithmetic

@dataclass
class Run:
    """A run's record, a row a dump: NCO and resonator frequency (Hz), tip, code, lock,
    and f_word's value and validity."""
    f_nco: np.ndarray
    f_res: np.ndarray
    tip: np.ndarray
    code: np.ndarray
    lock: np.ndarray
    f_word: np.ndarray
    valid: np.ndarray
    dump: float


def _parity(x, n):
    """x rounded to the nearest integer of n's parity within [-n, n] (a sum of n +-1)."""
    k = int(round((x - n) / 2))
    return max(-n, min(n, 2 * k + n))


def simulate(pt, cfg, dumps, seed, steady=True, substeps=8):
    """The loop at dump level. The envelope X of the motional current follows the drive's
    fundamental with the detuning from f(V, a); a dump's sums are drawn about their means
    (correlator_means on the dump's mean envelope, the feed-through added) with variance
    N v; the sums go through Track.dump. steady=True starts in lock with the resonator at
    the held amplitude (the AGC settled); else from reset, the sweep first."""
    gen = np.random.default_rng(seed)
    n, t, _, _ = _ratio(pt, cfg)
    m_i, _, m_t, v, v_t = statistics(pt, held_current(pt, cfg.target) * pt.gain, cfg.dither_log)
    sd, sd_t = math.sqrt(n * v), math.sqrt(n * v_t)
    tr = Track(cfg)
    tr.start()
    i_gap = current_per_gap(pt.bias)
    phi0 = -pt.lag + math.pi * pt.f0 / F_CLK + cfg.trim * 2 * math.pi / 65536
    w_ft = 2 * math.pi * pt.f0 * C_FT
    x = 0j
    if steady:
        code, im = held_code(pt, cfg, held_current(pt, cfg.target))
        x = complex(im)
        f_res = pt.f0 * (1 + pt.kappa * (im / i_gap) ** 2)
        tr.track = 1
        tr.w = tr.integ = int(round(f_res / F_CLK * 2 ** 48))
        tr.code = int(code * 2 ** 20)
        tr.settle = cfg.agc_settle
        tr.kept = tr.w >> 16
    h = t / substeps
    rec = {k: np.empty(dumps) for k in ("f_nco", "f_res", "tip", "code", "lock", "f_word",
                                         "valid")}
    for k in range(dumps):
        f_nco = tr.w * F_CLK / 2 ** 48
        v_d = pt.full_scale[cfg.range_sel] * tr.d / FE.codes
        i_ss = 4 / math.pi * v_d / pt.r_m
        mean = 0j
        for _ in range(substeps):
            f_res = pt.f0 * (1 + pt.kappa * (abs(x) / i_gap) ** 2)
            lam = -1 / tau_r(pt.bias) - 2j * math.pi * (f_nco - f_res)
            xs = i_ss / (1 + 2j * math.pi * (f_nco - f_res) * tau_r(pt.bias))
            e = np.exp(lam * h)
            mean += xs + (x - xs) * (e - 1) / (lam * h)
            x = xs + (x - xs) * e
        mean /= substeps
        sig = mean + 1j * w_ft * 4 / math.pi * v_d
        mi, mq, mt = correlator_means(abs(sig) * pt.gain, np.angle(sig) + phi0, pt.sigma,
                                      pt.v_t, pt.offset, points=64)
        c_i = _parity(n * mi + sd * gen.standard_normal(), n)
        c_q = _parity(n * mq + sd * gen.standard_normal(), n)
        c_t = _parity(n * mt + sd_t * gen.standard_normal(), n)
        rec["f_nco"][k], rec["f_res"][k] = f_nco, f_res
        rec["tip"][k], rec["code"][k] = abs(mean) / i_gap, tr.d
        tr.dump(c_i, c_q, c_t)
        rec["lock"][k], rec["f_word"][k] = tr.lock, tr.f_word * F_CLK / 2 ** 40
        rec["valid"][k] = tr.valid
    return Run(dump=t, **rec)


def overlapping_allan(y, m):
    """Overlapping Allan deviation of the fractional frequencies y (one a dump) at m dumps."""
    x = np.concatenate([[0.0], np.cumsum(y)])
    d = x[2 * m:] - 2 * x[m:-m] + x[:-2 * m]
    return math.sqrt(np.mean(d ** 2) / (2 * m * m))


def settled(run, f_final, ppm, window=128):
    """The first dump from which the word's mean over `window` dumps stays within ppm of
    f_final, in lock; None if it never does."""
    y = np.convolve(run.f_nco, np.ones(window) / window, mode="valid")
    bad = (np.abs(y / f_final - 1) > ppm * 1e-6) | (run.lock[window - 1:] == 0)
    k = np.nonzero(bad)[0]
    if k.size == 0:
        return 0
    if k[-1] == len(y) - 1:
        return None
    return int(k[-1] + window)


@dataclass
class Acquisition:
    offset: float
    lock_s: float             # the last entry into lock (None: never locked)
    settle_s: float           # the word's 128-dump mean within 20 ppm of its final mean
    false_locks: int
    tip: float                # largest over the run


def acquire(pt, op, offset, seed, dumps=6000, fe=FE, pt27=None):
    """A start from reset with the word `offset` Hz from f_law, the sweep towards it."""
    cfg = configure(pt27 or pt, op, start=offset, fe=fe)
    run = simulate(pt, cfg, dumps, seed, steady=False)
    lock = run.lock.astype(int)
    entries = np.nonzero(np.diff(np.concatenate([[0], lock])) == 1)[0]
    lock_s = settle_s = None
    if lock[-1] and entries.size:
        lock_s = entries[-1] * run.dump
        tail = run.f_nco[-dumps // 4:]
        k = settled(run, float(np.mean(tail)), SETTLE_PPM)
        settle_s = None if k is None else k * run.dump
    return Acquisition(offset=offset, lock_s=lock_s, settle_s=settle_s,
                       false_locks=max(0, int(entries.size) - 1), tip=float(np.max(run.tip)))


# at a corner

SETTLE_PPM = 20.0
ALLAN_TAU = 0.1
ALLAN_DUMPS = 40000
ACQ_OFFSETS = (-2e3, 2e3)


def corner_figures(readout, fe=FE, seed=1):
    """The bench's figures at the read-out's corner: name -> value."""
    out = {}
    worst_drift, worst_tip, worst_fold = 0.0, 0.0, math.inf
    for bias in BIASES:
        op = OPERATING[bias]
        tag = f"{bias:g}v"
        pt27 = point(readout, bias, T_TRIM, fe)
        pt = point(readout, bias, readout.temp, fe)
        cfg = configure(pt27, op, fe=fe)
        nz = noise_paths(pt, cfg, ALLAN_TAU, fe)
        _, d = drift(readout, bias, op, fe)
        worst_drift = max(worst_drift, d)
        worst_fold = min(worst_fold, nz.fold_deg / nz.jitter_deg)
        out.update({
            f"lag_{tag}_deg": -math.degrees(np.angle(readout.at(readout.temp, bias)[0])),
            f"in_{tag}_pa": pt.i_n * 1e12, f"sigma_{tag}_mv": pt.sigma * 1e3,
            f"tip_{tag}": nz.tip, f"code_{tag}": nz.code, f"snr_{tag}": nz.snr,
            f"pi_bw_{tag}_hz": nz.pi_bandwidth, f"agc_bw_{tag}_hz": nz.agc_bandwidth,
            f"nonlinearity_{tag}": nz.nonlinearity, f"fold_{tag}_deg": nz.fold_deg,
            f"jitter_{tag}_deg": nz.jitter_deg,
            f"allan_phase_{tag}_ppm": nz.allan_phase * 1e6,
            f"allan_amp_{tag}_ppm": nz.allan_amplitude * 1e6, f"drift_{tag}_ppm_per_c": d,
        })
        if bias in (2.0, 15.0):
            run = simulate(pt, cfg, ALLAN_DUMPS, seed)
            y = run.f_nco[1000:] / pt.f0 - 1
            out[f"allan_{tag}_ppm"] = overlapping_allan(y, int(round(ALLAN_TAU / run.dump))) * 1e6
        for offset in ACQ_OFFSETS:
            acq = acquire(pt, op, offset, seed, pt27=pt27, fe=fe)
            worst_tip = max(worst_tip, acq.tip)
            side = "up" if offset < 0 else "down"
            out[f"acq_{tag}_{side}_s"] = math.inf if acq.lock_s is None else acq.lock_s
            out[f"settle_{tag}_{side}_s"] = math.inf if acq.settle_s is None else acq.settle_s
    out["drift_ppm_per_c"] = worst_drift
    out["sweep_tip_gap"] = worst_tip
    out["fold_sigmas"] = worst_fold
    return out
