"""Tests of tobresonread.measure against responses with known analytic figures."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from tobresonread.measure import (MeasureError, bandwidth_3db, phase_margin,
                                  read_table, thd_db, value_at)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def write_case(name, text):
    """Write a generated input into tests/cases/ (same bytes on every run)."""
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    path.write_text(text, encoding="ascii")
    return path


def wrdata_text(columns, fmt="% .8e"):
    """Rows as ngspice wrdata prints them: ' x  y ... \\n' (%.8e, trailing space)."""
    rows = zip(*columns)
    return "".join(" " + " ".join(fmt % v for v in row) + " \n" for row in rows)


# ---------------------------------------------------------------- two-pole AC

def two_pole(f, a0, p1, p2):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


@pytest.mark.parametrize("a0, p1, p2", [(100.0, 1e4, 1e6), (10.0, 1e5, 1e5)])
def test_bandwidth_3db_two_pole(a0, p1, p2):
    f = np.logspace(1, 8, 7 * 50 + 1)          # 50 points/decade
    h = two_pole(f, a0, p1, p2)
    f_ref = 37.0                               # between sweep points
    # |H(f)|^2 = a0^2 / ((1 + u/p1^2)(1 + u/p2^2)), u = f^2.  Setting it equal to
    # |H(f_ref)|^2 / 2 gives (1 + u/p1^2)(1 + u/p2^2) = 2 d, a quadratic in u.
    d = (1 + f_ref**2 / p1**2) * (1 + f_ref**2 / p2**2)
    qa, qb, qc = 1 / (p1**2 * p2**2), 1 / p1**2 + 1 / p2**2, 1 - 2 * d
    u = (-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa)
    f3_exact = math.sqrt(u)
    f3 = bandwidth_3db(f, h, f_ref)
    # log-log interpolation over a 50/decade step: the curvature of log|H| at
    # the corner bounds the error well below 0.1 %
    assert f3 == pytest.approx(f3_exact, rel=1e-3)


def test_bandwidth_3db_not_reached():
    f = np.logspace(1, 4, 61)
    h = two_pole(f, 100.0, 1e5, 1e6)            # corner above the sweep
    with pytest.raises(MeasureError):
        bandwidth_3db(f, h, 10.0)


def loop_exact(mag, phase_deg, f_lo, f_hi):
    """UGF (root of |T| = 1) and PM = 180 + phase at UGF from the analytic T."""
    ugf = brentq(lambda x: math.log(mag(x)), f_lo, f_hi, xtol=1e-12, rtol=1e-14)
    return 180.0 + phase_deg(ugf), ugf


def test_phase_margin_two_pole():
    a0, p1, p2 = 1000.0, 1e3, 1e6
    f = np.logspace(0, 9, 9 * 40 + 1)          # 40 points/decade
    t = two_pole(f, a0, p1, p2)
    pm_exact, ugf_exact = loop_exact(
        lambda x: abs(two_pole(x, a0, p1, p2)),
        lambda x: -math.degrees(math.atan(x / p1) + math.atan(x / p2)),
        1e3, 1e9)
    pm, ugf = phase_margin(f, t)
    assert ugf == pytest.approx(ugf_exact, rel=5e-4)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert 40.0 < pm < 60.0                    # the case is the intended one


def test_phase_margin_unwraps_past_minus_180():
    # three coincident poles: the phase passes -180 deg before the UGF, where
    # np.angle wraps to +180; only an unwrapped phase gives the negative PM
    a0, p = 100.0, 1e4
    f = np.logspace(1, 8, 7 * 40 + 1)

    def t3(x):
        return a0 / (1 + 1j * x / p) ** 3

    pm_exact, ugf_exact = loop_exact(
        lambda x: abs(t3(x)), lambda x: -3 * math.degrees(math.atan(x / p)),
        p, 1e8)
    pm, ugf = phase_margin(f, t3(f))
    assert ugf == pytest.approx(ugf_exact, rel=5e-4)
    assert pm == pytest.approx(pm_exact, abs=0.05)
    assert pm < 0.0


def test_phase_margin_errors():
    f = np.logspace(0, 6, 121)
    with pytest.raises(MeasureError, match="< 1"):
        phase_margin(f, two_pole(f, 0.5, 1e3, 1e5))         # starts below 1
    with pytest.raises(MeasureError, match="does not cross"):
        phase_margin(f, two_pole(f, 1e6, 1e5, 1e7))         # UGF above sweep


# ----------------------------------------------------------------------- THD

F0 = 1e3
AMPS = [1.0, 0.03, 0.01, 0.003, 0.001]         # a1..a5
PHASES = [0.0, 0.7, -1.1, 2.0, 0.3]


def harmonic_mix(t, amps, phases=PHASES, f0=F0, dc=0.2):
    return dc + sum(a * np.sin(2 * np.pi * (k + 1) * f0 * t + ph)
                    for k, (a, ph) in enumerate(zip(amps, phases)))


def thd_exact(amps):
    return 20 * math.log10(math.sqrt(sum(a * a for a in amps[1:])) / amps[0])


def jittered_time(n_periods, per_period, seed, f0=F0):
    """Strictly increasing, non-uniform time points over n_periods of f0."""
    rng = np.random.default_rng(seed)
    n = int(round(n_periods * per_period))
    step = 1.0 / (f0 * per_period)
    t = np.arange(n + 1) * step
    t[1:-1] += rng.uniform(-0.45, 0.45, n - 1) * step
    t[-1] = n_periods / f0                     # non-integer number of periods
    return t


@pytest.mark.parametrize("amps", [AMPS, [1.0, 1e-3, 3e-4, 1e-4, 3e-5]])
def test_thd_harmonic_mix_nonuniform(amps):
    t = jittered_time(10.37, 200, seed=1)
    v = harmonic_mix(t, amps)
    # leading start-up part that the end-anchored window must skip
    v = v + 0.5 * np.exp(-t * F0 / 0.3)
    got = thd_db(t, v, F0, periods=8)
    assert got == pytest.approx(thd_exact(amps), abs=0.2)


def test_thd_default_periods_and_nharm():
    t = jittered_time(7.6, 150, seed=2)
    v = harmonic_mix(t, AMPS)
    assert thd_db(t, v, F0) == pytest.approx(thd_exact(AMPS), abs=0.2)
    # nharm=3 keeps only a2 and a3
    assert thd_db(t, v, F0, nharm=3) == pytest.approx(thd_exact(AMPS[:3]), abs=0.2)


def test_thd_errors():
    t = jittered_time(1.9, 200, seed=3)
    with pytest.raises(MeasureError, match="whole period"):
        thd_db(t, harmonic_mix(t, AMPS), F0)
    t = jittered_time(5.5, 200, seed=4)
    with pytest.raises(MeasureError, match="fundamental"):
        thd_db(t, np.sin(2 * np.pi * 2 * F0 * t), F0)       # no fundamental
    with pytest.raises(MeasureError, match="fundamental"):
        thd_db(t, np.zeros_like(t), F0)
    with pytest.raises(MeasureError):
        thd_db(t, harmonic_mix(t, AMPS), F0, periods=6)     # only 5 whole


# ------------------------------------------------------------ table reading

def sine_columns(seed=5):
    t = jittered_time(6.3, 48, seed=seed)
    return t, harmonic_mix(t, AMPS)


def test_read_table_wrdata_format():
    t, v = sine_columns()
    path = write_case("sine_4col.txt", wrdata_text([t, v, t, 2 * v]))
    table = read_table(path)
    assert table.shape == (t.size, 4)
    np.testing.assert_allclose(table[:, 0], t, rtol=1e-8)
    np.testing.assert_allclose(table[:, 3], 2 * v, rtol=1e-8, atol=1e-8)
    with pytest.raises(MeasureError, match="columns"):
        read_table(path, ncols=2)


def test_read_table_garbled_token():
    t, v = sine_columns()
    lines = wrdata_text([t, v]).splitlines(keepends=True)
    lines[40] = lines[40].replace("e-", "e#", 1)     # one corrupted number
    path = write_case("garbled.txt", "".join(lines))
    with pytest.raises(MeasureError, match="non-numeric"):
        read_table(path)


def test_read_table_truncated():
    t, v = sine_columns()
    text = wrdata_text([t, v, t, 2 * v])
    # cut the last row in the middle of its second field
    last = text.rstrip("\n").rfind("\n") + 1
    cut = last + len(text[last:].split()[0]) + 6
    path = write_case("truncated.txt", text[:cut])
    with pytest.raises(MeasureError, match="truncated"):
        read_table(path)
    # a 2-column file cut inside its last number still parses as 2 columns;
    # the missing newline is what shows the cut
    text2 = wrdata_text([t, v])
    path2 = write_case("truncated_2col.txt", text2[:len(text2) - 8])
    assert len(path2.read_text().splitlines()[-1].split()) == 2
    with pytest.raises(MeasureError, match="truncated"):
        read_table(path2)


def test_read_table_ragged_row():
    t, v = sine_columns()
    lines = wrdata_text([t, v, t, 2 * v]).splitlines(keepends=True)
    lines[10] = " ".join(lines[10].split()[:3]) + " \n"
    path = write_case("ragged.txt", "".join(lines))
    with pytest.raises(MeasureError, match="3 columns, expected 4"):
        read_table(path)


@pytest.mark.parametrize("name, text, match", [
    ("empty.txt", "", "empty"),
    ("blank.txt", "\n  \n", "empty"),
    ("one_row.txt", " 0.0 1.0 \n", "at least 2"),
    ("nan.txt", " 0.0 1.0 \n 1.0 nan \n 2.0 1.0 \n", "non-finite"),
    ("inf.txt", " 0.0 1.0 \n 1.0 -inf \n 2.0 1.0 \n", "non-finite"),
    ("overflow.txt", " 0.0 1.0 \n 1.0 1e999 \n 2.0 1.0 \n", "non-finite"),
    ("repeated_x.txt", " 0.0 1.0 \n 1.0 2.0 \n 1.0 3.0 \n", "strictly"),
    ("decreasing_x.txt", " 0.0 1.0 \n 2.0 2.0 \n 1.0 3.0 \n", "strictly"),
    ("header.txt", " time v(out) \n 0.0 1.0 \n 1.0 2.0 \n", "non-numeric"),
])
def test_read_table_bad_inputs(name, text, match):
    path = write_case(name, text)
    with pytest.raises(MeasureError, match=match):
        read_table(path)


def test_read_table_missing_file():
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(CASES / "does_not_exist.txt")


# ----------------------------------------------------------------- value_at

def test_value_at():
    f = np.array([1.0, 2.0, 4.0])
    y = np.array([1 + 1j, 3 - 1j, 5 + 0j])
    assert value_at(f, y, 1.5) == pytest.approx(2 + 0j)
    assert value_at(f, y.real, 3.0) == pytest.approx(4.0)
    assert value_at(f, y.real, 4.0) == pytest.approx(5.0)
    for f0 in (0.999, 4.001):
        with pytest.raises(MeasureError, match="outside"):
            value_at(f, y, f0)


# ---------------------------------------------------------------------- CLI

def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "tobresonread.measure", *args],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_cli_thd_clean():
    t, v = sine_columns()
    path = write_case("sine_2col.txt", wrdata_text([t, v]))
    res = run_cli("thd", str(path), str(F0))
    assert res.returncode == 0, res.stderr
    lines = res.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("thd_db = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(thd_exact(AMPS), abs=0.2)


@pytest.mark.parametrize("name", ["garbled.txt", "truncated_2col.txt"])
def test_cli_thd_bad_file(name):
    test_read_table_garbled_token()            # (re)write the case files
    test_read_table_truncated()
    res = run_cli("thd", str(CASES / name), str(F0))
    assert res.returncode == 1
    assert "thd_db =" not in res.stdout
    assert res.stderr.strip()
