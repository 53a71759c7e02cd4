"""Measurements on ngspice `wrdata` output for the tobresonread benches.

Every function works on plain numpy arrays and raises MeasureError when the
data cannot give the figure asked for, so that a bench never reports a number
computed from a broken or too-short record.

Command line (used by the thd bench's post script):

    python3 -m tobresonread.measure thd FILE F0

reads a 2-column wrdata file (time, v), prints ``thd_db = <number>`` and exits
0; on a MeasureError it prints the message on stderr and exits 1.
"""

import math
import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    """The data cannot give the requested measurement."""


# A decimal float as printf("%e") / ("%g") writes it; nothing else is accepted
# (Python's float() would also take "1_0", "infinity", " 0x..." etc.).
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
# What C printf writes for non-finite values.
_NONFINITE = re.compile(r"[+-]?(?:nan|inf|infinity)(?:\(.*\))?", re.IGNORECASE)


def read_table(path, ncols=None):
    """Read an ngspice ``wrdata`` table into an (nrows, ncols) float array.

    wrdata writes one row per sweep point: ``x y1 x y2 ...`` for real vectors,
    ``x re(y) im(y)`` per vector for complex ones (and a single x column with
    ``set wr_singlescale``).  Blank lines are skipped; a header line
    (``set wr_vecnames``) is not supported and is reported as garbled.

    Raises MeasureError on a missing or empty file, a last row without its
    newline (file cut mid-row), a non-numeric token, a row whose column count
    differs from the first row (or from `ncols`), fewer than 2 rows, NaN/inf
    values, or a first (x) column that is not strictly increasing.  Note that wrdata's default 8 significant digits can make
    adjacent transient time points equal; benches should ``set numdgt=12``.
    """
    try:
        with open(path, "r", encoding="ascii", errors="replace") as fh:
            text = fh.read()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read: {exc.strerror}") from exc
    lines = text.splitlines()
    if text.strip() and not text.endswith("\n"):
        # wrdata ends every row with a newline; a file that stops mid-row was
        # cut while being written, even if the partial row still parses
        raise MeasureError(f"{path}:{len(lines)}: last row has no newline "
                           "(truncated file)")

    rows = []
    width = ncols
    for lineno, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        values = []
        for tok in tokens:
            if _NUMBER.fullmatch(tok):
                values.append(float(tok))
            elif _NONFINITE.fullmatch(tok):
                raise MeasureError(f"{path}:{lineno}: non-finite value {tok!r}")
            else:
                raise MeasureError(f"{path}:{lineno}: non-numeric token {tok!r}")
        if width is None:
            width = len(values)
        if len(values) != width:
            raise MeasureError(
                f"{path}:{lineno}: {len(values)} columns, expected {width} "
                "(truncated or ragged row)")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: empty file")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} row, need at least 2")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):  # overflowed literals such as 1e999
        raise MeasureError(f"{path}: non-finite value in table")
    x = table[:, 0]
    bad = np.nonzero(np.diff(x) <= 0.0)[0]
    if bad.size:
        i = bad[0]
        raise MeasureError(
            f"{path}: x column not strictly increasing at row {i + 2} "
            f"({x[i]!r} -> {x[i + 1]!r})")
    return table


def read_complex(path):
    """One complex vector from a wrdata table (columns x, re, im): (x, re + j im).

    Raises MeasureError as read_table does, or if the table has not 3 columns.
    """
    table = read_table(path, 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def _check_sweep(f, y):
    f = np.asarray(f, dtype=float)
    y = np.asarray(y)
    if f.ndim != 1 or y.shape != f.shape:
        raise MeasureError("x and y must be 1-D arrays of the same length")
    if f.size < 2:
        raise MeasureError("need at least 2 points")
    if not np.all(np.diff(f) > 0.0):
        raise MeasureError("x must be strictly increasing")
    return f, y


def value_at(f, y, f0):
    """y(f0) by linear interpolation between the two nearest points.

    y may be real or complex (real and imaginary parts are interpolated
    separately).  Raises MeasureError if f0 is outside [f[0], f[-1]].
    """
    f, y = _check_sweep(f, y)
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"{f0!r} outside the sweep [{f[0]!r}, {f[-1]!r}]")
    if np.iscomplexobj(y):
        return complex(np.interp(f0, f, y.real), np.interp(f0, f, y.imag))
    return float(np.interp(f0, f, y))


def _log_crossing(f_a, m_a, f_b, m_b, m_target):
    """f where the segment (log f, log m) from a to b reaches m_target."""
    la, lb = math.log(f_a), math.log(f_b)
    ma, mb, mt = math.log(m_a), math.log(m_b), math.log(m_target)
    if ma == mb:
        return f_b
    return math.exp(la + (lb - la) * (mt - ma) / (mb - ma))


def bandwidth_3db(f, h, f_ref):
    """Lowest f > f_ref where |h(f)| = |h(f_ref)| / sqrt(2).

    |h(f_ref)| comes from value_at; between the two samples that bracket the
    crossing, log|h| is interpolated linearly in log f (exact for a response
    that follows a power law between samples).  Raises MeasureError if |h|
    does not fall that far inside the sweep.
    """
    f, h = _check_sweep(f, h)
    if f[0] <= 0.0:
        raise MeasureError("frequencies must be > 0 for log interpolation")
    m_ref = abs(value_at(f, h, f_ref))
    if m_ref == 0.0:
        raise MeasureError(f"|h(f_ref)| is zero at f_ref = {f_ref!r}")
    target = m_ref / math.sqrt(2.0)
    above = f > f_ref
    fa = np.concatenate(([f_ref], f[above]))
    ma = np.concatenate(([m_ref], np.abs(h[above])))
    below = np.nonzero(ma <= target)[0]
    if below.size == 0:
        raise MeasureError(
            f"|h| does not fall 3 dB below |h({f_ref:g})| before {f[-1]:g}")
    k = below[0]
    if ma[k] == 0.0:
        return float(fa[k])
    return _log_crossing(fa[k - 1], ma[k - 1], fa[k], ma[k], target)


def phase_margin(f, loop):
    """(pm_deg, ugf_hz) of a loop gain T(f) = A*beta (positive for negative feedback).

    ugf is the first downward crossing of |T| = 1, with log|T| interpolated
    linearly in log f between the bracketing samples; pm = 180 + angle T(ugf)
    in degrees, the angle being np.unwrap of the sampled phase, anchored at
    the principal value (-180, 180] of the first sample and interpolated
    linearly in log f.  The sweep must be dense enough that the phase moves
    less than 180 degrees between samples.  Raises MeasureError if |T| starts
    below 1 or never crosses 1.
    """
    f, loop = _check_sweep(f, loop)
    if f[0] <= 0.0:
        raise MeasureError("frequencies must be > 0 for log interpolation")
    mag = np.abs(loop)
    if mag[0] < 1.0:
        raise MeasureError(f"|T| = {mag[0]:g} < 1 at the first point {f[0]:g}")
    down = np.nonzero((mag[:-1] >= 1.0) & (mag[1:] < 1.0))[0]
    if down.size == 0:
        raise MeasureError(f"|T| does not cross 1 before {f[-1]:g}")
    k = down[0] + 1
    if mag[k] == 0.0:
        ugf = float(f[k])
    else:
        ugf = _log_crossing(f[k - 1], mag[k - 1], f[k], mag[k], 1.0)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    w = (math.log(ugf) - math.log(f[k - 1])) / (math.log(f[k]) - math.log(f[k - 1]))
    phase_ugf = phase[k - 1] + w * (phase[k] - phase[k - 1])
    return 180.0 + float(phase_ugf), ugf


def harmonics(t, v, f0, nharm=9, periods=None):
    """Complex amplitudes h_1..h_nharm of v(t) at k*f0 (cosine phase: v = sum |h_k|
    cos(k w t + angle h_k) + mean), from the last `periods` whole periods of f0 in the
    record (default: all whole periods), ending at t[-1].

    v is resampled uniformly on that window with a cubic spline through the
    (non-uniform) samples, so the window holds exactly `periods` cycles and the FFT needs
    no taper: h_k is bin k*periods, with the time origin at the window's start. Raises
    MeasureError if the record holds less than 2 whole periods or the fundamental is
    zero, taken as |h_1| <= 1e-6 of the peak deviation of v from its mean on the window.
    """
    t, v = _check_sweep(t, v)
    v = np.asarray(v, dtype=float)
    if not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds non-finite values")
    if not f0 > 0.0:
        raise MeasureError(f"f0 must be > 0, got {f0!r}")
    if int(nharm) != nharm or nharm < 2:
        raise MeasureError(f"nharm must be an integer >= 2, got {nharm!r}")
    nharm = int(nharm)
    period = 1.0 / f0
    available = math.floor((t[-1] - t[0]) * f0 * (1.0 + 1e-9))
    if available < 2:
        raise MeasureError(
            f"record holds {available} whole period(s) of {f0:g} Hz, need 2")
    if periods is None:
        periods = available
    if int(periods) != periods or not 1 <= periods <= available:
        raise MeasureError(
            f"periods must be an integer in 1..{available}, got {periods!r}")
    periods = int(periods)

    # may sit a rounding error before t[0]; the spline extrapolates that far
    t_start = t[-1] - periods * period
    first = max(np.searchsorted(t, t_start, side="right") - 2, 0)
    n_in = t.size - first
    # at least the original sample density, and >= 8 points per period of
    # the highest harmonic so bins 1..nharm lie well below Nyquist
    n = max(n_in, 8 * nharm * periods)
    tu = t_start + np.arange(n) * (periods * period / n)
    vu = CubicSpline(t[first:], v[first:])(tu)

    spectrum = np.fft.rfft(vu) * (2.0 / n)
    h = spectrum[periods * np.arange(1, nharm + 1)]
    # "zero" = below 1e-6 (-120 dB) of the waveform's peak deviation: under
    # that, bin 1 holds only the spline's resampling error, not a fundamental
    scale = np.max(np.abs(vu - np.mean(vu)))
    if abs(h[0]) == 0.0 or abs(h[0]) <= 1e-6 * scale:
        raise MeasureError(f"fundamental at {f0:g} Hz is zero "
                           f"(h1 = {abs(h[0]):.3g}, peak deviation {scale:.3g})")
    return h


def thd_db(t, v, f0, nharm=9, periods=None):
    """THD in dB, 20*log10(sqrt(sum_{k=2..nharm} |h_k|^2) / |h_1|), of v(t), with the
    harmonics h_k of harmonics() (the same window, resampling and errors)."""
    h = np.abs(harmonics(t, v, f0, nharm, periods))
    distortion = math.sqrt(float(np.sum(h[1:] ** 2)))
    if distortion == 0.0:
        return float("-inf")
    return 20.0 * math.log10(distortion / h[0])


def echoed(text):
    """name -> float of each line 'name = number' a deck's echo wrote; other lines are skipped."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return out


def need(figs, name):
    """figs[name], which must be there and finite."""
    if name not in figs or not math.isfinite(figs[name]):
        raise MeasureError(f"no figure {name}")
    return figs[name]


def _main(argv):
    usage = "usage: python3 -m tobresonread.measure thd FILE F0"
    if len(argv) != 3 or argv[0] != "thd":
        print(usage, file=sys.stderr)
        return 2
    try:
        f0 = float(argv[2])
    except ValueError:
        print(f"measure: F0 is not a number: {argv[2]!r}", file=sys.stderr)
        return 2
    try:
        table = read_table(argv[1], ncols=2)
        value = thd_db(table[:, 0], table[:, 1], f0)
    except MeasureError as exc:
        print(f"measure: {exc}", file=sys.stderr)
        return 1
    print(f"thd_db = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(_main(sys.argv[1:]))
