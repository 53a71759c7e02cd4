"""The model (tobresonread/model.py) on known cases, and the model bench's readers.

- a known two-pole response: the mirror fit recovers its w0 and q, and the current gain is
  the product of its factors;
- a known harmonic mix through the distortion polynomial: THD as the harmonics say, each
  harmonic scaling as A^(k-1);
- a sine clipped past +1 uA: the model's THD equals a clipped cosine's, and the full scale
  stays under 0.9 of the clip (design review R7);
- garbled block output into the model bench's readers fails, never a figure.
"""
import math
import os
import sys

import numpy as np
import pytest

from tobresonread import measure, model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model as bench  # noqa: E402  (benches/model.py)


def test_mirror_fit_recovers_a_known_two_pole_response():
    w0, q = 2 * math.pi * 60e6, 0.8
    f = np.logspace(4, 10, 301)
    s = 2j * math.pi * f
    h = 10.0 / (1 + s / (q * w0) + (s / w0) ** 2)
    ratio, (w0_fit, q_fit, wz_fit) = model.fit_mirror(f, h)
    assert ratio == pytest.approx(10.0, rel=1e-4)
    assert w0_fit == pytest.approx(w0, rel=1e-3)
    assert q_fit == pytest.approx(q, rel=1e-3)
    assert wz_fit > 100 * w0            # no zero in the data: the fitted one goes away


def test_current_gain_is_the_product_of_its_factors():
    p = model.Params(m_ratio=10.02, n_ratio=9.9, pm=(2e8, 0.7, 1e12), nm=(4e8, 0.8, 1e12))
    f = np.array([1e5, 1.5e6, 10e6])
    want = (10.02 * 9.9 * model.x_loop(f, p) * model.mirror(f, *p.pm) * model.mirror(f, *p.nm)
            * model.output(f, p))
    assert np.allclose(model.current_gain(f, p), want)
    # at low frequency it is the mirrors' DC ratios: M N (1 + eps)
    assert abs(model.current_gain(10.0, p)) == pytest.approx(10.02 * 9.9, rel=1e-3)
    assert model.gain_epsilon(p) == pytest.approx(10.02 * 9.9 / 100 - 1)


def test_ea_fit_recovers_two_poles():
    f = np.logspace(1, 9, 161)
    p = model.Params(a0=900.0, wa=2 * math.pi * 12e3, wa2=2 * math.pi * 80e6)
    a0, wa, wa2 = model.fit_ea(f, model.ea_gain(f, p))
    assert (a0, wa, wa2) == pytest.approx((900.0, p.wa, p.wa2), rel=1e-3)


def test_a_known_harmonic_mix_through_the_polynomial():
    h2, h3 = 0.01 * np.exp(0.3j), 0.002 * np.exp(-1.1j)
    p = model.Params(a_dist=0.5e-6, h_pm=(h2, h3), h_nm=(), i_r=1e-3, i1=1e-3)
    # at the amplitude of the run, THD is the harmonics' own
    assert model.thd_db(0.5e-6, p) == pytest.approx(20 * math.log10(math.hypot(abs(h2), abs(h3))),
                                                    abs=0.01)
    # at half the amplitude, h2 halves and h3 falls to a quarter
    want = 20 * math.log10(math.hypot(abs(h2) / 2, abs(h3) / 4))
    assert model.thd_db(0.25e-6, p) == pytest.approx(want, abs=0.01)
    # two blocks' ratios add
    q = model.Params(a_dist=0.5e-6, h_pm=(h2,), h_nm=(h2,), i_r=1e-3, i1=1e-3)
    assert model.thd_db(0.5e-6, q) == pytest.approx(20 * math.log10(2 * abs(h2)), abs=0.01)


def test_two_runs_give_the_polynomial_its_growth():
    # a block whose h2 is a x^2 + b x^4 terms: h2(A) = a r + b r^3 with r = A/A1
    a, b = 0.004 + 0.001j, 0.002 - 0.0005j
    a1, a2 = 0.5e-6, 0.85e-6
    r2 = a2 / a1
    p = model.Params(a_dist=a1, a_dist2=a2, h_pm=(a + b,), h_pm2=(a * r2 + b * r2 ** 3,),
                     h_nm=(), i_r=1e-3, i1=1e-3)
    for amp in (0.2e-6, 0.5e-6, 0.85e-6, 1.2e-6):
        r = amp / a1
        (h2, *_rest) = model.harmonic_ratios(amp, p)
        assert h2 == pytest.approx(a * r + b * r ** 3)


def _clipped_cosine_thd(amp, level, n=8192, nharm=9):
    th = 2 * math.pi * np.arange(n) / n
    y = np.minimum(amp * np.cos(th), level)
    h = np.abs(np.fft.rfft(y))[1:nharm + 1]
    return 20 * math.log10(math.sqrt(np.sum(h[1:] ** 2)) / h[0])


def test_a_sine_clipped_past_one_microamp():
    # the second mirror's bias 10 uA over M' = 10: the clip at +1 uA
    p = model.Params(m_ratio=10.0, i_r=10e-6, i1=10e-6, h_pm=(), h_nm=())
    assert model.clip_level(p) == pytest.approx(1e-6)
    assert model.thd_db(2e-6, p) == pytest.approx(_clipped_cosine_thd(2e-6, 1e-6), abs=0.05)
    assert model.thd_db(2e-6, p) > -20          # hard clipping: far past -40 dB
    # a clean sine under the clip: no distortion at all, so full scale is 0.9 of the clip
    assert model.thd_db(0.8e-6, p) < -200
    assert model.full_scale(p) == pytest.approx(0.9e-6)


def test_full_scale_is_the_minus_40_db_point_when_that_comes_first():
    p = model.Params(m_ratio=10.0, i_r=10e-6, i1=10e-6, a_dist=0.5e-6,
                     h_pm=(0.02 + 0j,), h_nm=())
    fs = model.full_scale(p)
    assert fs < 0.9e-6
    assert model.thd_db(fs, p) == pytest.approx(-40.0, abs=0.01)
    # dynamic range: the full scale's rms over the noise in 1 kHz
    p.in_pm = 10e-12                   # 1 pA/rtHz at x after M' = 10
    assert model.dynamic_range_db(p) == pytest.approx(
        20 * math.log10(fs / math.sqrt(2) / (1e-12 * math.sqrt(1e3))), abs=0.01)


def test_noise_refers_each_block_to_x():
    p = model.Params(m_ratio=10.0, n_ratio=10.0, in_bias=10e-12, in_pm=0.0, in_nm=100e-12,
                     en_ea=0.0)
    # M I1 - K at r over M, and the nmirror at z over M N: 1 pA each
    assert model.noise_density(p) == pytest.approx(math.sqrt(2) * 1e-12)


def test_model_bench_reader_refuses_garbled_block_output():
    # a figure that ngspice printed garbled is no figure: the bench stops
    figs = bench.parse_figures("i1 = 9.99955E-06\nik = 9.9996#3E-05\n")
    assert figs == {"i1": 9.99955e-06}
    with pytest.raises(bench.BenchError, match="ik"):
        bench.need(figs, "i1", "ik")
    with pytest.raises(bench.BenchError):
        bench.parse_figures("in_pm = nan\n")
    # a garbled wrdata record of a block's AC run stops it too
    with pytest.raises(measure.MeasureError):
        measure.read_complex(os.path.join(CASES, "garbled.txt"))


def test_params_survive_their_json():
    p = model.Params(h_pm=(0.01 + 0.002j,), h_nm=(0.003 - 0.001j, 1e-4j), pm=(1.0, 2.0, 3.0))
    q = model.Params.from_dict(p.as_dict())
    assert q == p
