"""The model (tobresonread/model.py) on known cases, and the model bench's readers.

- the x loop, Zin, the transimpedance and the input noise against a nodal solution of the
  small-signal circuit, written here with numpy from the same parameters;
- the fits recover known responses;
- a known harmonic mix through the distortion polynomial: THD as the harmonics say, each
  harmonic scaling as A^(k-1);
- a sine clipped past +1 uA: the model's THD equals a clipped cosine's, and the full scale
  stays under 0.9 of the clip (design review R7);
- garbled block output into the model bench's readers fails, never a figure.
"""
import dataclasses
import json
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

with open(os.path.join(CASES, "model_params_tt.json")) as _fh:
    TT = model.Params.from_dict(json.load(_fh))


def params(**change):
    """The model bench's tt parameters (tests/cases/model_params_tt.json), changed."""
    return dataclasses.replace(TT, **change)


# the small-signal circuit

NODES = ("x", "a", "b", "g", "d", "d1", "pg", "r", "ng", "z")


def nodal(f, p, source):
    """Node voltages of the read-out's small-signal circuit at f, for one source: ("ix", A)
    into x, ("e", V) in series with the error amplifier's input, ("r", A) into r or
    ("z", A) into z. The error amplifier is three transconductance stages (x to a, a to
    b, b to g; the last with the zero); M4 takes gm4 (v_g - n v_x) + gds4 v_d out of d into x; d
    is r_d to ground, and the pmirror takes the current through it into its own input
    d1. Each mirror is its input node, a follower to its gate line and an output device
    of M times the input's transconductance (with the mirror's zero), so that its poles
    are (w0, q)."""
    s = 2j * math.pi * f
    k = {n: i for i, n in enumerate(NODES)}
    y = np.zeros((len(NODES), len(NODES)), complex)
    rhs = np.zeros(len(NODES), complex)

    def add(row, col, value):
        y[k[row], k[col]] += value

    # error amplifier: A0 = g1 R1 g2 R2 g3 R3, poles 1/(R C) of each stage
    g1, r1, r2, g3, r3 = 1e-4, 1e6, 1e5, 1e-3, 1e3
    g2 = p.a0 / (g1 * r1 * r2 * g3 * r3)
    add("a", "x", g1)
    add("a", "a", 1 / r1 + s / (r1 * p.wa))
    add("b", "a", -g2)
    add("b", "b", 1 / r2 + s / (r2 * p.wa2))
    add("g", "b", -g3 * (1 + s / p.wza))
    add("g", "g", 1 / r3 + s / (r3 * p.wa3))

    # x, M4 and d
    add("x", "x", s * p.c_x + p.n4 * p.gm4)
    add("x", "g", -p.gm4)
    add("x", "d", -p.gds4)
    add("d", "g", p.gm4)
    add("d", "x", -p.n4 * p.gm4)
    add("d", "d", p.gds4 + 1 / p.r_d)
    add("d1", "d", -1 / p.r_d)

    # the mirrors: w0^2 = gm gf / (C1 C2), q w0 = gm / C1
    def mirror(inp, line, out, ratio, w0, q, wz):
        gm = gf = 1e-4
        c1 = gm / (q * w0)
        c2 = gm * gf / (w0 ** 2 * c1)
        add(inp, inp, s * c1)
        add(inp, line, gm)
        add(line, line, s * c2 + gf)
        add(line, inp, -gf)
        add(out, line, ratio * gm * (1 + s / wz))

    mirror("d1", "pg", "r", p.m_ratio, *p.pm)
    mirror("r", "ng", "z", p.n_ratio, *p.nm)
    add("z", "z", 1 / p.r_l + s * (p.c_l + p.c_z))

    kind, value = source
    if kind == "ix":
        rhs[k["x"]] = value
    elif kind == "e":
        rhs[k["a"]] = -g1 * value
    else:
        rhs[k[kind]] = value
    return dict(zip(NODES, np.linalg.solve(y, rhs)))


def nodal_noise(f, p):
    """Input-referred noise: each block's source through the circuit to z, over |v(z)/Ix|."""
    zt = abs(nodal(f, p, ("ix", 1.0))["z"])
    total = 0.0
    for source in (("r", p.in_bias), ("r", p.in_pm), ("z", p.in_nm), ("e", p.en_ea)):
        total += abs(nodal(f, p, source)["z"]) ** 2
    return math.sqrt(total) / zt


FREQS = (1e4, 1e5, 1.5e6, 2e6, 10e6, 30e6)
CIRCUITS = {
    "tt": TT,
    # every zero in band, so each term of the equations shows
    "zeros": params(pm=(TT.pm[0], TT.pm[1], 2 * math.pi * 40e6),
                    nm=(TT.nm[0], TT.nm[1], 2 * math.pi * 90e6), wza=2 * math.pi * 20e6),
}


@pytest.mark.parametrize("f", FREQS)
@pytest.mark.parametrize("name", CIRCUITS)
def test_x_loop_and_zin_against_the_nodal_solution(name, f):
    p = CIRCUITS[name]
    v = nodal(f, p, ("ix", 1.0))
    assert complex(model.zin(f, p)) == pytest.approx(v["x"], rel=1e-9)
    # the share of Ix that M4 carries, out of d
    m4 = -(p.gm4 * v["g"] - p.n4 * p.gm4 * v["x"] + p.gds4 * v["d"])
    assert complex(model.x_loop(f, p)) == pytest.approx(m4, rel=1e-9)


@pytest.mark.parametrize("f", FREQS)
@pytest.mark.parametrize("name", CIRCUITS)
def test_transimpedance_and_current_gain_against_the_nodal_solution(name, f):
    p = CIRCUITS[name]
    vz = nodal(f, p, ("ix", 1.0))["z"]
    s = 2j * math.pi * f
    assert complex(model.transimpedance(f, p)) == pytest.approx(vz, rel=1e-9)
    # the current into the load and the next stage, not z's own capacitance
    assert complex(model.current_gain(f, p)) == pytest.approx(vz * (1 / p.r_l + s * p.c_l),
                                                              rel=1e-9)


@pytest.mark.parametrize("f", (1e5, 1.5e6, 2e6, 10e6))
@pytest.mark.parametrize("name", CIRCUITS)
def test_noise_against_the_nodal_solution(name, f):
    p = CIRCUITS[name]
    assert model.noise_density(p, f) == pytest.approx(nodal_noise(f, p), rel=1e-9, abs=0)


def test_each_noise_source_counts():
    # one source at a time, the others silent: the model and the circuit agree on each
    quiet = dict(in_bias=0.0, in_pm=0.0, in_nm=0.0, en_ea=0.0)
    for name in quiet:
        p = params(**{**quiet, name: getattr(TT, name)})
        assert model.noise_density(p) > 0, name
        assert model.noise_density(p) == pytest.approx(nodal_noise(1.5e6, p), rel=1e-9,
                                                       abs=0), name


def test_the_x_loop_peaks_near_its_unity_gain():
    # the loop makes M4's share of Ix rise a little over one before it falls; with no
    # capacitance at x it is exactly one
    f = np.logspace(5, 8, 301)
    x = np.abs(model.x_loop(f, TT))
    assert 1.002 < abs(complex(model.x_loop(1.5e6, TT))) < 1.05
    assert x.max() > 1.05 and x[-1] < 1
    assert np.allclose(model.x_loop(f, params(c_x=0.0)), 1.0)


# the fits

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


def test_ea_fit_recovers_three_poles_and_a_zero():
    f = np.logspace(1, 9, 161)
    w = 2 * math.pi
    p = params(a0=900.0, wa=w * 12e3, wa2=w * 20e6, wa3=w * 120e6, wza=w * 18e6)
    got = model.fit_ea(f, model.ea_gain(f, p))
    assert got == pytest.approx((900.0, p.wa, p.wa2, p.wa3, p.wza), rel=1e-3)


def test_ea_fit_puts_no_zero_in_band_where_there_is_none():
    f = np.logspace(1, 9, 161)
    s = 2j * math.pi * f
    w = 2 * math.pi
    a = 900.0 / ((1 + s / (w * 12e3)) * (1 + s / (w * 40e6)) * (1 + s / (w * 150e6)))
    a0, wa, wa2, wa3, wza = model.fit_ea(f, a)
    assert (wa, wa2, wa3) == pytest.approx((w * 12e3, w * 40e6, w * 150e6), rel=1e-3)
    assert wza > w * 10e9


# distortion, clip and full scale

def _flat(**change):
    """The tt parameters with no distortion of their own."""
    return params(**{"a_dist": 0.5e-6, "a_dist2": 0.0, "h_pm": (), "h_nm": (), "h_pm2": (),
                     "h_nm2": (), **change})


def test_a_known_harmonic_mix_through_the_polynomial():
    h2, h3 = 0.01 * np.exp(0.3j), 0.002 * np.exp(-1.1j)
    p = _flat(h_pm=(h2, h3), i_r=1e-3, i1=1e-3)
    # at the amplitude of the run, THD is the harmonics' own
    assert model.thd_db(0.5e-6, p) == pytest.approx(20 * math.log10(math.hypot(abs(h2), abs(h3))),
                                                    abs=0.01)
    # at half the amplitude, h2 halves and h3 falls to a quarter
    want = 20 * math.log10(math.hypot(abs(h2) / 2, abs(h3) / 4))
    assert model.thd_db(0.25e-6, p) == pytest.approx(want, abs=0.01)
    # two blocks' ratios add
    q = _flat(h_pm=(h2,), h_nm=(h2,), i_r=1e-3, i1=1e-3)
    assert model.thd_db(0.5e-6, q) == pytest.approx(20 * math.log10(2 * abs(h2)), abs=0.01)


def test_two_runs_give_the_polynomial_its_growth():
    # a block whose h2 is a x^2 + b x^4 terms: h2(A) = a r + b r^3 with r = A/A1
    a, b = 0.004 + 0.001j, 0.002 - 0.0005j
    a1, a2 = 0.5e-6, 0.85e-6
    r2 = a2 / a1
    p = _flat(a_dist=a1, a_dist2=a2, h_pm=(a + b,), h_pm2=(a * r2 + b * r2 ** 3,),
              i_r=1e-3, i1=1e-3)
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
    p = _flat(m_ratio=10.0, i_r=10e-6, i1=10e-6)
    assert model.clip_level(p) == pytest.approx(1e-6)
    assert model.thd_db(2e-6, p) == pytest.approx(_clipped_cosine_thd(2e-6, 1e-6), abs=0.05)
    assert model.thd_db(2e-6, p) > -20          # hard clipping: far past -40 dB
    # a clean sine under the clip: no distortion at all, so full scale is 0.9 of the clip
    assert model.thd_db(0.8e-6, p) < -200
    assert model.full_scale(p) == pytest.approx(0.9e-6)


def test_full_scale_is_the_minus_40_db_point_when_that_comes_first():
    p = _flat(m_ratio=10.0, i_r=10e-6, i1=10e-6, h_pm=(0.02 + 0j,))
    fs = model.full_scale(p)
    assert fs < 0.9e-6
    assert model.thd_db(fs, p) == pytest.approx(-40.0, abs=0.01)
    # dynamic range: the full scale's rms over the noise in 1 kHz
    assert model.dynamic_range_db(p) == pytest.approx(
        20 * math.log10(fs / math.sqrt(2) / (model.noise_density(p) * math.sqrt(1e3))),
        abs=0.01)


# the bench's readers and the parameters' file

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


def test_model_bench_errors_against_the_transistors():
    figs = {"model_bw_mhz": 22.0, "tr_bw_mhz": 20.0, "model_zin_max_kohm": 0.9,
            "tr_zin_max_kohm": 1.0, "model_in_pa": 1.0, "tr_in_pa": 10 ** (0.3 / 20)}
    assert bench.errors(figs) == pytest.approx(
        {"bw_error_pct": 10.0, "zin_error_pct": 10.0, "noise_error_db": 0.3})
    # no bandwidth of the transistors: no error printed, so its row fails
    assert "bw_error_pct" not in bench.errors({**figs, "tr_bw_mhz": None})


def test_params_survive_their_json():
    p = params(h_pm=(0.01 + 0.002j,) * 4, h_nm=(0.003 - 0.001j, 1e-4j, 0j, 0j),
               pm=(1.0, 2.0, 3.0))
    q = model.Params.from_dict(json.loads(json.dumps(p.as_dict())))
    assert q == p


def test_params_have_no_defaults():
    with pytest.raises(TypeError):
        model.Params(corner="tt")
    d = TT.as_dict()
    del d["h_nm"]
    with pytest.raises(ValueError, match="missing h_nm"):
        model.Params.from_dict(d)
    with pytest.raises(ValueError, match="unknown gain"):
        model.Params.from_dict({**TT.as_dict(), "gain": 100.0})
