import dataclasses
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from tobresonread import oscillator as osc
from tobresonread import resonator

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
READOUT = CASES / "oscillator_readout_tt.json"     # benches/oscillator.py at tt, schematic


# the RTL's words

def comparator_bits(cfg, segments, seed):
    """A comparator's bits for `segments` of (cycles, signal): where signal, the drive's
    own phase less 30 degrees plus noise (S/sigma 0.8); else noise alone. The phase is
    read from Track run on the same bits, so the loop sees its own drive come back."""
    gen = np.random.default_rng(seed)
    tr = osc.Track(cfg)
    for _ in range(3):
        tr.clock(0, rst_n=0)
    bits = []
    for cycles, signal in segments:
        for _ in range(cycles):
            x = gen.standard_normal()
            if signal:
                x += 0.8 * math.sin(2 * math.pi * tr.phase / 2 ** 32 - math.radians(30))
            b = int(x > 0)
            bits.append(b)
            tr.clock(b)
    return bits


def python_trace(cfg, bits):
    tr = osc.Track(cfg)
    for _ in range(3):
        tr.clock(0, rst_n=0)
    lines = []
    for k, b in enumerate(bits):
        tr.clock(b)
        lines.append(f"cycle {k} {tr.i} {tr.t} {tr.d} {tr.rng}")
        if tr.dumped:
            lines.append("dump " + " ".join(str(x) for x in (
                tr.c_i, tr.c_q, tr.c_t, tr.w, tr.integ, tr.code, tr.lock, tr.f_word,
                tr.valid, tr.amp, tr.d)))
    return lines


def rtl_trace(cfg, bits, name, tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp are needed to compare the RTL's words"
    path = CASES / f"{name}.txt"
    path.write_text("\n".join(str(b) for b in bits) + "\n")
    params = {f.name.upper(): getattr(cfg, f.name) for f in dataclasses.fields(cfg)}
    params.update(BITS=f'"{path}"', CYCLES=len(bits))
    out = tmp_path / "words.vvp"
    cmd = [iverilog, "-g2012", "-o", str(out), "-s", "osc_track_words"]
    cmd += [f"-Posc_track_words.{k}={v}" for k, v in params.items()]
    cmd += [str(ROOT / "rtl" / "osc_track.sv"), str(ROOT / "tests" / "osc_track_words.sv")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=600)
    assert r.returncode == 0, r.stdout + r.stderr
    return [ln for ln in r.stdout.splitlines() if ln.startswith(("cycle ", "dump "))]


# a sweep that bounces, a lock with d_acq over d_max, the PI into its clamps, the fast
# and the slow AGC, f_word's average, then the signal gone: lost, back to the sweep
SWEEP_LOCK_LOSE = osc.Config(
    trim=0x0800, dump_log=6, avg_log=2, kp=0, ki=2, w_start=201_300_000,
    w_lo=201_299_750, w_hi=201_300_250, sweep_step=100, sweep_down=0, thr_lock=16,
    thr_lost=8, lost_dumps=3, d_acq=800, d_max=600, target=300, agc_fast=2, agc_slow=6,
    agc_settle=5, range_sel=2, dither_log=2)

# short dumps, no average, the dither every clock, the loop's shifts at their largest
SHORT_DUMPS = osc.Config(
    trim=0xF000, dump_log=3, avg_log=0, kp=31, ki=31, w_start=0x0C000000,
    w_lo=0x0B000000, w_hi=0x0D000000, sweep_step=0xFFFF, sweep_down=1, thr_lock=2,
    thr_lost=1, lost_dumps=0, d_acq=7, d_max=1023, target=1023, agc_fast=0, agc_slow=31,
    agc_settle=255, range_sel=1, dither_log=0)


@pytest.mark.parametrize("name, cfg, segments", [
    ("osc_track_bits_sweep_lock_lose", SWEEP_LOCK_LOSE, [(600, False), (2400, True),
                                                         (1100, False)]),
    ("osc_track_bits_short_dumps", SHORT_DUMPS, [(300, False), (900, True), (300, False)]),
])
def test_rtl_and_python_words_agree(name, cfg, segments, tmp_path):
    bits = comparator_bits(cfg, segments, seed=11)
    mine = python_trace(cfg, bits)
    rtl = rtl_trace(cfg, bits, name, tmp_path)
    assert len(rtl) == len(mine)
    for a, b in zip(rtl, mine):
        assert a == b
    dumps = [ln.split() for ln in mine if ln.startswith("dump")]
    assert len(dumps) >= 40
    if cfg is SWEEP_LOCK_LOSE:
        # every stage ran: sweep, lock, a valid f_word, the PI at a clamp, loss
        lock = [int(d[7]) for d in dumps]
        assert lock[0] == 0 and 1 in lock and lock[-1] == 0
        assert any(int(d[9]) for d in dumps)
        words = {int(d[4]) >> 16 for d in dumps}
        assert {cfg.w_lo, cfg.w_hi} <= words


def test_python_words_follow_the_datasheet_on_one_dump():
    """One dump by hand from the datasheet's arithmetic: the PI and the AGC."""
    cfg = dataclasses.replace(SWEEP_LOCK_LOSE, kp=4, ki=8, agc_fast=3, agc_settle=9,
                              w_lo=0, w_hi=0xFFFFFFFF)
    tr = osc.Track(cfg)
    tr.start()
    tr.track, tr.integ, tr.w, tr.code = 1, 1000 << 16, 1000 << 16, 100 << 20
    tr.dump(c_i=40, c_q=-7, c_t=30)
    integ = (1000 << 16) + ((-7 << 20) >> 8)
    assert tr.integ == integ
    assert tr.w == integ + ((-7 << 20) >> 4)
    error = 40 - ((30 * 300) >> 8)
    assert tr.code == (100 << 20) - ((error << 20) >> 3)


# the resonator

def free_frequency(v, tip):
    """The free oscillation's frequency at amplitude `tip` (of the gap), by integrating
    m x'' = -k0 x + eps0 H L V^2 / (2 (D - x)^2) about its rest and timing a period."""
    m, k0 = resonator.meff(), resonator.k0()
    c = resonator.EPS0 * resonator.H * resonator.L * v ** 2 / 2
    u = resonator.static_deflection(v) * resonator.D

    def rhs(_, y):
        return [y[1], (-k0 * (u + y[0]) + c / (resonator.D - u - y[0]) ** 2) / m]

    t_end = 3 / resonator.f_law(v)
    sol = solve_ivp(rhs, (0, t_end), [tip * resonator.D, 0.0], rtol=1e-11, atol=1e-20,
                    dense_output=True, max_step=t_end / 3000)
    t = np.linspace(0, t_end, 300001)
    x = sol.sol(t)[0]
    down = np.nonzero((x[:-1] > 0) & (x[1:] <= 0))[0]
    up = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return 1 / (t[up[1]] - t[up[0]]), 1 / (t[down[1]] - t[down[0]])


def test_kappa_against_the_plate_force_integrated():
    # the free oscillation about the beam's deflected rest, at two tips, against kappa at
    # the deflected gap (referred to the drawn gap); the model's own is the drawn gap's
    v = 15.0
    u = resonator.static_deflection(v)
    f1 = np.mean(free_frequency(v, 0.01))
    f2 = np.mean(free_frequency(v, 0.04))
    k_run = (f2 / f1 - 1) / (0.04 ** 2 - 0.01 ** 2)
    assert k_run == pytest.approx(resonator.kappa(v, resonator.D * (1 - u)) / (1 - u) ** 2, rel=0.03)
    assert resonator.kappa(v) == pytest.approx(-0.19, abs=0.01)
    assert resonator.kappa(2.0) == pytest.approx(-0.0022, abs=0.0003)


def test_q_current_and_feedthrough():
    assert resonator.q_factor(2.0) == pytest.approx(7789, rel=1e-3)
    assert resonator.q_factor(15.0) / resonator.q_factor(2.0) == pytest.approx(
        resonator.f_law(15.0) / resonator.f_law(2.0), rel=1e-9)
    # 0.054 nA per volt at 0.05 gap and 1.5 MHz
    assert 0.05 * resonator.current_per_gap(2.0) == pytest.approx(0.108e-9, rel=0.01)
    assert math.degrees(resonator.feedthrough_rad(2.0)) == pytest.approx(5.9, abs=0.1)


def test_fold_where_the_response_turns_over():
    assert resonator.fold_rad(0.5) is None
    for a in (-2.0, -5.0, -13.0):
        u = math.tan(resonator.fold_rad(a))
        x = lambda w: w + a / (1 + w * w)            # noqa: E731
        h = 1e-6
        assert (x(-u + h) - x(-u - h)) / (2 * h) == pytest.approx(0, abs=1e-5)


# the one-bit correlators

def test_correlator_means_and_variance_against_samples():
    gen = np.random.default_rng(3)
    n, ratio, amp, sigma, v_t, phi = 400_000, 1.5 / 32, 0.3, 1.0, 0.2, 0.4
    k = np.arange(n)
    th = 2 * math.pi * ratio * k
    t = np.repeat(gen.choice([-1.0, 1.0], n // 2), 2)
    # noise with the next sample's correlation -0.3, as the read-out's is (about -0.11)
    w = gen.standard_normal(n + 1)
    noise = (w[1:] - 0.3 * w[:-1]) / math.sqrt(1.09)
    s = np.sign(amp * np.sin(th + phi) + v_t * t + 0.05 + sigma * noise)
    refs = (np.sign(np.sin(th)), np.sign(np.cos(th)), t)
    m_i, m_q, m_t = osc.correlator_means(amp, phi, sigma, v_t, 0.05)
    for ref, m in zip(refs, (m_i, m_q, m_t)):
        assert np.mean(s * ref) == pytest.approx(m, abs=4 / math.sqrt(n))
    rho = np.zeros(64)
    rho[0], rho[1] = 1.0, -0.3 / 1.09
    # variance of 400 dumps of 1000 samples, against N sum_k R_s(k) r(k)
    for ref, corr in ((refs[0], osc.square_correlation(np.arange(64), ratio)),
                      (refs[2], osc.hold_correlation(np.arange(64), 2))):
        noise_only = np.sign(sigma * noise)
        c = (noise_only * ref).reshape(-1, 1000).sum(axis=1)
        assert np.var(c) / 1000 == pytest.approx(osc.bit_variance(rho, corr), rel=0.15)


def test_small_signal_gains():
    m_i, m_q, m_t = osc.correlator_means(0.01, 0.0, 1.0, 0.01)
    assert m_i == pytest.approx(math.sqrt(2 / math.pi) * 0.01 * 2 / math.pi, rel=1e-3)
    assert m_t == pytest.approx(math.sqrt(2 / math.pi) * 0.01, rel=1e-3)
    assert abs(m_q) < 1e-9


# the loop

def test_allan_of_white_frequency_noise():
    gen = np.random.default_rng(5)
    t, h0 = 1e-3, 2e-12          # white FM of one-sided density h0, a sample a dump
    y = gen.standard_normal(400_000) * math.sqrt(h0 / (2 * t))
    assert osc.overlapping_allan(y, 100) == pytest.approx(math.sqrt(h0 / 0.2), rel=0.05)
    f = np.linspace(1e-3, 0.5 / t, 200_000)
    assert osc.allan(f, np.full_like(f, h0), 0.1) == pytest.approx(math.sqrt(h0 / 0.2),
                                                                   rel=0.02)


@pytest.fixture(scope="module")
def readout():
    return osc.ReadOut.load(READOUT)


@pytest.mark.parametrize("bias", [2.0, 15.0])
def test_equations_agree_with_the_loop_run_a_dump_at_a_time(readout, bias):
    op = osc.OPERATING[bias]
    pt = osc.point(readout, bias, 27.0)
    cfg = osc.configure(pt, op)
    nz = osc.noise_paths(pt, cfg)
    run = osc.simulate(pt, cfg, 30000, seed=2)
    assert run.lock.min() == 1
    y = run.f_nco[1000:] / pt.f0 - 1
    sim = osc.overlapping_allan(y, int(round(0.1 / run.dump)))
    assert sim == pytest.approx(math.hypot(nz.allan_phase, nz.allan_amplitude), rel=0.2)
    # the word sits at the resonance that the held tip softens
    assert np.mean(y) == pytest.approx(pt.kappa * nz.tip ** 2, abs=3 * sim)


def test_past_the_fold_the_loop_falls_out():
    ro = osc.ReadOut.load(READOUT)
    op = dataclasses.replace(osc.OPERATING[15.0], tip=0.07)
    pt = osc.point(ro, 15.0, 27.0)
    cfg = dataclasses.replace(osc.configure(pt, op), range_sel=0)
    nz = osc.noise_paths(pt, cfg)
    assert nz.fold_deg < 3 * nz.jitter_deg
    run = osc.simulate(pt, cfg, 6000, seed=1)
    assert run.lock.min() == 0 or run.tip.min() < 0.5 * nz.tip


def test_acquisition_locks_and_keeps_the_tip_small(readout):
    for bias in (2.0, 15.0):
        pt = osc.point(readout, bias, 27.0)
        acq = osc.acquire(pt, osc.OPERATING[bias], 2e3, seed=4)
        assert acq.lock_s is not None and acq.lock_s < 1.0
        assert acq.tip < 0.2


def test_drift_follows_the_lags(readout):
    op = osc.OPERATING[2.0]
    y, d = osc.drift(readout, 2.0, op)
    pts = [osc.point(readout, 2.0, temp) for temp in osc.TEMPS]
    # at 2 V the softening is small: the lock follows the lag, -dpsi / 2Q
    dpsi = pts[-1].lag - pts[0].lag
    assert y[-1] - y[0] == pytest.approx(-1e6 * dpsi / (2 * pts[0].q), rel=0.05)
    assert d == pytest.approx((max(y) - min(y)) / 105)


# the read-out's figures

def test_readout_loader_refuses_garbled_files(tmp_path):
    good = json.loads(READOUT.read_text())
    osc.ReadOut.from_dict(good)
    with pytest.raises(osc.OscillatorError):
        osc.ReadOut.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(osc.OscillatorError):
        osc.ReadOut.load(tmp_path / "bad.json")
    for change in ({"noise": good["noise"][:2]}, {"r_poly": [1.0, -2.0, 3.0]},
                   {"temp": 30.0}, {"zt": [[[1.0, float("nan")]] * 3] * 3}):
        with pytest.raises(osc.OscillatorError):
            osc.ReadOut.from_dict({**good, **change})
    extra = dict(good, extra=1)
    with pytest.raises(osc.OscillatorError):
        osc.ReadOut.from_dict(extra)
