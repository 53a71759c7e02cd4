"""The long records of use case 4, from the model at each corner's parameters.

    python3 -m tobresonread.records            (make records: all three records)

1. resonance at tt, Vbias - Vref = 1..20 V: the bench resonator at V (Rres, Lres as
   (2/V)^2 with the damping and mass fixed, Cres = eta^2 / (k0 - k_e(V)), so f falls with
   V^2) behind 50 Ohm, into the read-out's x node (model.zin) and out through
   model.transimpedance; the cantilever's tip amplitude over the gap, its static
   deflection, the pull-in margin, from the mechanics (Table I and eq. (4) of the
   original paper);
2. full-scale distortion at the five corners: model.thd_db from 0.05 to 2 uA, and a few
   transistor points of the extracted top beside it (copies of benches/thd.sp at other
   amplitudes, run by `signoff sim` on a scratch configuration in build/records/);
3. dynamic range at the five corners: model.full_scale, noise_density, dynamic_range_db.

Each record writes doc/records/NAME.csv (a row a point; '#' lines name the command, the
date, the corner and each point that failed, and why) and the datasheet's PNGs
doc/records_resonance.png and doc/records_thd.png.

The parameters at a corner come from the model bench: `signoff sim
signoff/tobresonread.toml model --corner C --out build/records/model` leaves
build/records/model/spec/model/C/model_params.json. A missing or garbled file stops the
run (RecordsError, exit 1). While designing, --params FILE takes one hand-written JSON
for every corner and --docs DIR keeps the outputs out of doc/.
"""
import argparse
import csv
import datetime
import json
import math
import os
import subprocess
import sys
import tomllib
from dataclasses import fields

import numpy as np

from tobresonread import measure, model
from tobresonread.resonator import (C_CANT, C_FT, D, V_BENCH, bvd, eta, f_law, f_mech, f_static,
                                     k0, k_e, meff, pull_in_v, static_deflection, tip_m)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/tobresonread.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SCRATCH = "build/records"                  # the one run folder of these records
COMMAND = "python3 -m tobresonread.records"


class RecordsError(RuntimeError):
    """A record cannot be made: missing or garbled parameters, a failed simulation."""


# the bench's drive and the model's ends

C_PAD = 1e-12
R_SRC = 50.0                   # the driver's source resistance
DRIVE = 15.8e-3                # -26 dBm, V peak
TIP_MAX = 0.1                  # of the gap: the linear model's end (design review R6)
STATIC_MAX = 0.01              # f moved this much by the static deflection: the law's end
NEAR_PULL_IN = 0.9             # of V_PI


def response(f, v, drive, p):
    """(i_m, ix, vz) at the frequencies f: the motional current, the current into x and
    the output, for a drive of `drive` V peak behind 50 Ohm. The read-out's x node is
    model.zin with p.c_x, which holds the pad and the cantilever; the feed-through C_FT
    bridges the motional branch."""
    f = np.asarray(f, dtype=float)
    s = 2j * math.pi * f
    r, l, c = bvd(v)
    zm = r + s * l + 1.0 / (s * c)
    zres = 1.0 / (1.0 / zm + s * C_FT)
    zx = model.zin(f, p)
    ix = drive / (R_SRC + zres + zx)
    im = (drive - ix * R_SRC - ix * zx) / zm
    return im, ix, ix * model.transimpedance(f, p)


def _crossing(f, y, target, k, step):
    """f where y passes target, walking from index k by step (linear between samples)."""
    j = k
    while 0 <= j + step < len(y) and y[j + step] > target:
        j += step
    if not 0 <= j + step < len(y):
        raise RecordsError("the -3 dB point lies outside the peak's grid")
    a, b = j, j + step
    return float(f[a] + (f[b] - f[a]) * (y[a] - target) / (y[a] - y[b]))


def find_peak(v, drive, p):
    """(f_peak, q, f_lo, f_hi) of |i_m| at V, and the fine grid used: a 5 Hz grid over
    f_law(V) +- 10 kHz finds the peak, then a grid of at least 400 points a -3 dB width
    over 4 widths each side measures it (Q 8000 at 1.5 MHz is a 190 Hz width)."""
    fl = f_law(v)
    fc = np.linspace(fl - 10e3, fl + 10e3, 4001)
    yc = np.abs(response(fc, v, drive, p)[0])
    k = int(np.argmax(yc))
    if k in (0, len(fc) - 1):
        raise RecordsError(f"V = {v:g}: no peak within {fl:.0f} +- 10 kHz")
    half = yc[k] / math.sqrt(2)
    width = _crossing(fc, yc, half, k, 1) - _crossing(fc, yc, half, k, -1)
    ff = np.linspace(fc[k] - 4 * width, fc[k] + 4 * width, 3201)   # width / 400 a step
    yf = np.abs(response(ff, v, drive, p)[0])
    k = int(np.argmax(yf))
    if k in (0, len(ff) - 1):
        raise RecordsError(f"V = {v:g}: the peak left its fine grid")
    # the top by the parabola through the three largest samples (in |i|^2)
    y0, y1, y2 = yf[k - 1] ** 2, yf[k] ** 2, yf[k + 1] ** 2
    df = ff[1] - ff[0]
    fp = ff[k] + 0.5 * df * (y0 - y2) / (y0 - 2 * y1 + y2)
    half = np.abs(response([fp], v, drive, p)[0][0]) / math.sqrt(2)
    lo, hi = _crossing(ff, yf, half, k, -1), _crossing(ff, yf, half, k, 1)
    return float(fp), float(fp / (hi - lo)), lo, hi, ff


def resonance_point(v, p, drive=None):
    """One row of the resonance record at V = Vbias - Vref. drive=None applies the rule:
    -26 dBm, scaled down where it would take the tip past 0.1 of the gap (design review
    R6); a number forces that drive (V peak). Flags: pull-in (V >= V_PI), near pull-in
    (V >= 0.9 V_PI), a static deflection that moves f by more than 1 % from the
    first-order law, and a tip past 0.1 of the gap at the drive used: all past the
    linear model."""
    if p.c_x < C_PAD + C_CANT:
        raise RecordsError(f"p.c_x = {p.c_x:.3g} F holds less than the pad and the "
                           "cantilever: the model's x node must carry them")
    d = DRIVE if drive is None else float(drive)
    fp, _, _, _, _ = find_peak(v, d, p)
    tip = tip_m(response([fp], v, d, p)[0][0], v, fp)
    if drive is None and tip > TIP_MAX * D:
        d *= TIP_MAX * D / tip           # linear: the tip follows the drive
    fp, q, _, _, ff = find_peak(v, d, p)
    im = response([fp], v, d, p)[0][0]
    tip = tip_m(im, v, fp)
    vz = np.abs(response(ff, v, d, p)[2])
    vpi = pull_in_v()
    u, fs = static_deflection(v), f_static(v)
    flags = []
    if v >= vpi:
        flags.append(f"pull-in (V >= V_PI = {vpi:.3f} V)")
    elif v >= NEAR_PULL_IN * vpi:
        flags.append(f"near pull-in (V >= {NEAR_PULL_IN:g} V_PI)")
    if fs is not None and abs(fs / f_law(v) - 1) > STATIC_MAX:
        flags.append(f"static deflection {u:.3f} of the gap moves f by "
                     f"{100 * (fs / f_law(v) - 1):+.1f} %")
    if tip > TIP_MAX * D * (1 + 1e-9):
        flags.append(f"tip {tip / D:.3f} of the gap > {TIP_MAX:g}")
    return {
        "V": float(v), "drive_mv": d * 1e3, "f_peak_hz": fp, "f_law_hz": f_law(v), "q": q,
        "peak_uv": float(np.max(vz)) * 1e6, "tip_nm": tip * 1e9, "tip_over_gap": tip / D,
        "static_over_gap": u, "f_static_hz": fs, "pullin_v": vpi, "margin_v": vpi - v,
        "softening_ppm": (f_law(v) / f_mech() - 1) * 1e6,
        "flag": "; ".join(flags) or "ok",
    }


def resonance_record(p, volts=range(1, 21)):
    return [resonance_point(v, p) for v in volts]


# parameters

# the figures that the model divides by or takes as a pole, ratio or load: > 0; every
# other number (noise densities, a second distortion amplitude left at 0) only >= 0
_POSITIVE = {"m_ratio", "n_ratio", "a0", "wa", "wa2", "wa3", "wza", "gm4", "n4", "c_x",
             "r_l", "c_l", "i1", "i_r", "a_dist"}


def load_params(path, corner=None):
    """model.Params from the model bench's JSON at `path`; RecordsError if the file is
    missing, is not JSON, lacks or adds a field, holds a value that is not a finite
    number (negative, or not positive where the model divides by it), lacks a harmonic
    of a distortion run, or names another corner."""
    try:
        with open(path, encoding="utf-8") as fh:
            d = json.load(fh)
    except OSError as exc:
        raise RecordsError(f"{path}: model parameters missing ({exc.strerror}); the model "
                           f"bench writes them: signoff sim {CONFIG} model --corner "
                           f"{corner or 'C'}") from exc
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise RecordsError(f"{path}: model parameters garbled: {exc}") from exc
    if not isinstance(d, dict):
        raise RecordsError(f"{path}: model parameters garbled: not a JSON object")
    try:
        p = model.Params.from_dict(d)
    except (TypeError, KeyError, ValueError) as exc:
        raise RecordsError(f"{path}: model parameters garbled: {exc!r}") from exc

    def bad(name, why):
        return RecordsError(f"{path}: model parameters garbled: {name} {why}")

    def number(name, x, positive):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise bad(name, f"= {x!r} is not a finite number")
        if (x <= 0) if positive else (x < 0):
            raise bad(name, f"= {x!r} is out of range")

    for fl in fields(model.Params):
        x = getattr(p, fl.name)
        if fl.name == "corner":
            if not isinstance(x, str) or (corner is not None and x != corner):
                raise bad("corner", f"= {x!r}, expected {corner!r}")
        elif fl.name in ("pm", "nm"):
            if len(x) != 3:
                raise bad(fl.name, "must hold (w0, q, wz)")
            for y in x:
                number(fl.name, y, True)
        elif isinstance(x, tuple):                 # harmonics h_k/h_1, complex
            # k = 2..5 of each run; the second run's only where there is one
            want = 0 if fl.name.endswith("2") and p.a_dist2 == 0 else 4
            if len(x) != want:
                raise bad(fl.name, f"holds {len(x)} harmonics, not {want}")
            for z in x:
                if not (math.isfinite(z.real) and math.isfinite(z.imag)):
                    raise bad(fl.name, "holds a non-finite harmonic")
        elif fl.name == "extra":                   # free-form, but a table
            if not isinstance(x, dict):
                raise bad("extra", f"= {x!r} is not a table")
        else:
            number(fl.name, x, fl.name in _POSITIVE)
    return p


def bench_params(corners=CORNERS, run=True, out=f"{SCRATCH}/model", jobs=2):
    """{corner: Params} from the model bench: `signoff sim` at the corners (run=True),
    then each corner's JSON. The bench writes the JSON from its block fits before it
    compares with the whole read-out, and signoff empties the folder first: a failed run
    is reported, and the JSON judges (missing or garbled: RecordsError)."""
    if run:
        cmd = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(corners),
               "--out", out, "-j", str(jobs)]
        print("records: " + " ".join(cmd), flush=True)
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            tail = "\n".join((r.stdout + r.stderr).strip().splitlines()[-8:])
            print(f"records: warning: the model bench exited {r.returncode}:\n{tail}",
                  file=sys.stderr, flush=True)
    return {c: load_params(os.path.join(ROOT, out, "spec", "model", c, "model_params.json"),
                           c)
            for c in corners}


# distortion

MODEL_AMPS = np.geomspace(0.05e-6, 2e-6, 30)
TRANSISTOR_AMPS = (0.2e-6, 0.5e-6, 0.9e-6, 1.2e-6)
THD_DECK = "benches/thd.sp"
THD_SOURCE = "sin({idc} 0.5u 1.5meg)"


def _toml(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(v)
    if isinstance(v, str):
        return json.dumps(v)
    if isinstance(v, list):
        return "[" + ", ".join(_toml(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{" + ", ".join(f"{k} = {_toml(x)}" for k, x in v.items()) + "}"
    raise RecordsError(f"cannot write {v!r} to TOML")


def _bench_name(amp):
    return "thd_" + f"{amp * 1e6:.2f}".replace(".", "p") + "u"


def write_thd_config(amps=TRANSISTOR_AMPS, where=SCRATCH):
    """The scratch configuration for the transistor points: kind, kit and corners of the
    limits file, [library] and [spice] of signoff/tobresonread.toml (so that the decks
    simulate the same extracted top), and one bench a point, each a copy of
    benches/thd.sp with the source's amplitude changed. Returns the config's path."""
    with open(os.path.join(ROOT, CONFIG), "rb") as fh:
        cfg = tomllib.load(fh)
    with open(os.path.join(ROOT, cfg["include"]), "rb") as fh:
        lim = tomllib.load(fh)
    deck = open(os.path.join(ROOT, THD_DECK)).read()
    if deck.count(THD_SOURCE) != 1:
        raise RecordsError(f"{THD_DECK}: its source '{THD_SOURCE}' is not there once")
    os.makedirs(os.path.join(ROOT, where), exist_ok=True)
    lines = [f"# scratch configuration of {COMMAND}: the thd bench at other amplitudes",
             f"kind = {_toml(lim['kind'])}", f"kit = {_toml(lim['kit'])}"]
    for table in ("models", "library", "spice"):
        src = lim.get(table) or cfg.get(table)
        if src:
            lines.append(f"\n[{table}]")
            lines += [f"{k} = {_toml(v)}" for k, v in src.items()]
    for c in lim["corner"]:
        lines.append("\n[[corner]]")
        lines += [f"{k} = {_toml(v)}" for k, v in c.items()]
    for amp in amps:
        name = _bench_name(amp)
        path = f"{where}/{name}.sp"
        body = deck.replace(THD_SOURCE, f"sin({{idc}} {amp * 1e6:.4g}u 1.5meg)")
        title = (f"* {name}: a copy of {THD_DECK} with a {amp * 1e6:.4g} uA-peak source "
                 f"(written by {COMMAND})\n")
        with open(os.path.join(ROOT, path), "w") as fh:
            fh.write(title + body)
        lines += ["\n[[bench]]", f"name = {_toml(name)}", f"deck = {_toml(path)}"]
    path = f"{where}/thd_records.toml"
    with open(os.path.join(ROOT, path), "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return path


def transistor_thd(corners=CORNERS, amps=TRANSISTOR_AMPS, out=f"{SCRATCH}/thd", jobs=2):
    """{(corner, amp): (thd_db or None, why)} of the extracted top: the scratch benches
    run by one `signoff sim`, then tobresonread.measure.thd_db on each wrdata record
    (ten whole periods, harmonics 2..9, as benches/post.py thd)."""
    config = write_thd_config(amps)
    cmd = ["signoff", "sim", config, *[_bench_name(a) for a in amps],
           "--corner", ",".join(corners), "--out", out, "-j", str(jobs)]
    print("records: " + " ".join(cmd), flush=True)
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    return read_transistor_thd(corners, amps, out, r.returncode)


def read_transistor_thd(corners=CORNERS, amps=TRANSISTOR_AMPS, out=f"{SCRATCH}/thd", rc=0):
    """The THD of each run that transistor_thd left in `out` (None and why where the
    record is missing or too short: that point failed)."""
    res = {}
    for c in corners:
        for a in amps:
            dat = os.path.join(ROOT, out, "spec", _bench_name(a), c, "thd_z.dat")
            try:
                t = measure.read_table(dat, 2)
                res[c, a] = (measure.thd_db(t[:, 0], t[:, 1], 1.5e6, nharm=9, periods=10), "")
            except measure.MeasureError as exc:
                why = str(exc).replace(os.path.join(ROOT, ""), "")
                if rc != 0:
                    why += f" (signoff sim exit {rc})"
                res[c, a] = (None, why)
    return res


def model_thd(amp, p):
    try:
        return model.thd_db(amp, p)
    except ValueError:               # no harmonic at all: log10(0)
        return float("-inf")


# output

def _fmt(x):
    if x is None:
        return ""
    if isinstance(x, float):
        return f"{x:.6g}"
    return str(x)


def _source():
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True).stdout.strip()
        return f"git {rev}" + (" with local changes" if dirty else "") if rev else "unknown"
    except OSError:
        return "unknown"


def write_csv(path, header, columns, rows):
    """A CSV with '#' lines first (the header's lines), then one row a point."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as fh:
        for line in header:
            fh.write(f"# {line}\n")
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(columns)
        for row in rows:
            w.writerow([_fmt(row[c]) for c in columns])


RES_COLUMNS = ["V", "drive_mv", "f_peak_hz", "f_law_hz", "q", "peak_uv", "tip_nm",
               "tip_over_gap", "static_over_gap", "f_static_hz", "pullin_v", "margin_v",
               "softening_ppm", "flag"]


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _footer(fig):
    fig.text(0.995, 0.005, f"{COMMAND} (make records)", ha="right", va="bottom",
             fontsize=5.5, color="0.4")


def plot_resonance(rows, path):
    plt = _plt()
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100, sharex=True,
                                 gridspec_kw={"height_ratios": [3, 2]})
    v = np.linspace(0.5, 20.5, 201)
    ax.plot(v, [f_law(x) / 1e6 for x in v], "-", color="0.5", lw=0.8,
            label="f_mech sqrt(1 - k_e/k0)")
    vs = v[v < pull_in_v()]
    ax.plot(vs, [f_static(x) / 1e6 for x in vs], ":", color="C3", lw=1,
            label="spring at the deflected gap")
    for r in rows:
        ok = r["flag"] == "ok"
        ax.plot(r["V"], r["f_peak_hz"] / 1e6, "o", color="C0", ms=3.5,
                mfc="C0" if ok else "none")
        bx.plot(r["V"], r["peak_uv"], "o", color="C0", ms=3.5, mfc="C0" if ok else "none")
    ax.plot([], [], "o", color="C0", ms=3.5, label="record (open: flagged)")
    ax.set_ylabel("resonance (MHz)")
    ax.set_ylim(1.2, 1.52)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("Resonance vs bias, tt: drive -26 dBm, cut to hold tip <= 0.1 gap",
                 fontsize=8)
    bx.set_xlabel("Vbias - Vref (V)")
    bx.set_ylabel("peak |v(z)| (uV)")
    bx.set_xlim(0, 21)
    bx.grid(True, alpha=0.3)
    fig.tight_layout()
    _footer(fig)
    fig.savefig(path)
    plt.close(fig)


def plot_thd(model_rows, points, path):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for i, c in enumerate(CORNERS):
        mr = [r for r in model_rows if r["corner"] == c]
        if not mr:
            continue
        y = np.array([r["thd_db"] for r in mr], dtype=float)
        ax.semilogx([r["amp_ua"] for r in mr], np.maximum(y, -100), "-", color=f"C{i}",
                    lw=1, label=c)
        pr = [r for r in points if r["corner"] == c and r["thd_db"] is not None]
        ax.semilogx([r["amp_ua"] for r in pr], [r["thd_db"] for r in pr], "o",
                    color=f"C{i}", ms=4, mfc="none")
    ax.axhline(-40, color="k", ls="--", lw=0.8)
    ax.plot([], [], "ko", mfc="none", ms=4, label="extracted top")
    ax.set_xlabel("input amplitude at 1.5 MHz (uA peak)")
    ax.set_ylabel("THD (dB)")
    ax.set_ylim(-80, 0)
    ticks = [0.05, 0.1, 0.2, 0.5, 1, 2]
    ax.set_xticks(ticks, [f"{t:g}" for t in ticks])
    ax.set_xticks([], minor=True)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6.5, ncol=2, loc="upper left")
    ax.set_title("THD: model lines, extracted-top markers; -40 dB dashed", fontsize=8)
    fig.tight_layout()
    _footer(fig)
    fig.savefig(path)
    plt.close(fig)


# the records

def record_resonance(p, docs, head):
    rows = resonance_record(p)
    failed = [f"V = {r['V']:g} V: {r['flag']}" for r in rows if r["flag"] != "ok"]
    header = head + [
        "record: resonance at tt, Vbias - Vref = 1..20 V; the bench resonator at V "
        "(benches/resonator.spice), 50 Ohm source, model.zin and model.transimpedance",
        f"mechanics: Table I W L H D = 265 nm 14.5 um 580 nm 650 nm; eta(2 V) = "
        f"{eta(V_BENCH):.4g} C/m, k0 = {k0():.4g} N/m, k_e(V) = {k_e(1.0):.4g} N/m V^2, "
        f"meff = {meff():.4g} kg; f at no bias {f_mech():.1f} Hz; V_PI = {pull_in_v():.4f} V",
        "drive -26 dBm (15.8 mV peak), scaled down where the tip would pass 0.1 of the gap",
        "f_peak_hz, q: |i_motional| peak and -3 dB width; f_law_hz: f_mech sqrt(1 - k_e/k0); "
        "peak_uv: largest |v(z)|; static_over_gap, f_static_hz: the beam's rest under the "
        "bias and f with the spring at that gap; softening_ppm: f_law/f_mech - 1",
        "flagged (past the linear model, open markers): " + ("; ".join(failed) or "none"),
    ]
    write_csv(os.path.join(docs, "records", "resonance.csv"), header, RES_COLUMNS, rows)
    plot_resonance(rows, os.path.join(docs, "records_resonance.png"))
    return rows


def record_thd(params, docs, head, transistor=True, jobs=2):
    mrows, prows = [], []
    for c, p in params.items():
        fs, clip = model.full_scale(p), model.clip_level(p)
        for a in MODEL_AMPS:
            flag = ("clipped (past I_r/M')" if a > clip else
                    "past full scale" if a > fs * (1 + 1e-9) else "ok")
            mrows.append({"corner": c, "source": "model", "amp_ua": a * 1e6,
                          "thd_db": model_thd(a, p), "flag": flag})
    failed = []
    if transistor:
        for (c, a), (thd, why) in transistor_thd(tuple(params), jobs=jobs).items():
            prows.append({"corner": c, "source": "extracted", "amp_ua": a * 1e6,
                          "thd_db": thd, "flag": why or "ok"})
            if thd is None:
                failed.append(f"{c} {a * 1e6:g} uA: {why}")
    over = []
    for c in params:
        a = [r["amp_ua"] for r in mrows if r["corner"] == c and r["thd_db"] > -40]
        if a:
            over.append(f"{c} from {min(a):.3g} uA")
    header = head + [
        "record: THD at 1.5 MHz against the input amplitude, harmonics 2..9; model: "
        "model.thd_db; extracted: copies of benches/thd.sp at other amplitudes on the "
        f"extracted top (signoff sim {SCRATCH}/thd_records.toml, measure.thd_db)",
        "model above -40 dB (past full scale): " + ("; ".join(over) or "none"),
        "failed: " + ("; ".join(failed) or "none"
                      if transistor else "extracted points not run (--no-transistor)"),
    ]
    write_csv(os.path.join(docs, "records", "thd.csv"), header,
              ["corner", "source", "amp_ua", "thd_db", "flag"], mrows + prows)
    plot_thd(mrows, prows, os.path.join(docs, "records_thd.png"))
    return mrows, prows


def record_dynamic_range(params, docs, head):
    rows, failed = [], []
    for c, p in params.items():
        fs, n = model.full_scale(p), model.noise_density(p)
        row = {"corner": c, "full_scale_ua": fs * 1e6, "in_pa": n * 1e12, "dr_db": None,
               "flag": "ok"}
        if n > 0:
            row["dr_db"] = model.dynamic_range_db(p)
        else:
            row["flag"] = "no noise in the parameters"
            failed.append(f"{c}: no noise in the parameters")
        rows.append(row)
    header = head + [
        "record: dynamic range, full scale (THD -40 dB or 0.9 I_r/M') over the input "
        "noise at 1.5 MHz in 1 kHz (model.dynamic_range_db)",
        "failed: " + ("; ".join(failed) or "none"),
    ]
    write_csv(os.path.join(docs, "records", "dynamic_range.csv"), header,
              ["corner", "full_scale_ua", "in_pa", "dr_db", "flag"], rows)
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(prog=COMMAND, description=__doc__.split("\n\n")[0])
    ap.add_argument("--params", help="one hand-written params JSON for every corner "
                    "(while designing; the model bench is not run)")
    ap.add_argument("--docs", default="doc", help="where the CSVs and PNGs go")
    ap.add_argument("--no-transistor", action="store_true",
                    help="leave out the extracted top's THD points (no signoff run)")
    ap.add_argument("--jobs", type=int, default=2, help="cores for signoff sim (2)")
    args = ap.parse_args(argv)
    docs = os.path.join(ROOT, args.docs)
    cmd = " ".join([COMMAND] + (argv if argv is not None else sys.argv[1:]))
    try:
        if args.params:
            params = {}
            for c in CORNERS:
                p = load_params(args.params)
                p.corner = c
                params[c] = p
            where = f"{args.params} (one file for every corner: not a record)"
        else:
            params = bench_params(jobs=args.jobs)
            where = f"{SCRATCH}/model/spec/model/CORNER/model_params.json (the model bench)"
        head = [f"command: {cmd}" + ("  (make records)" if cmd == COMMAND else ""),
                f"date: {datetime.date.today().isoformat()}  source: {_source()}",
                f"parameters: {where}"]
        record_resonance(params["tt"], docs, head + ["corner: tt"])
        record_thd(params, docs, head + ["corners: " + " ".join(params)],
                   transistor=not args.no_transistor, jobs=args.jobs)
        record_dynamic_range(params, docs, head + ["corners: " + " ".join(params)])
    except RecordsError as exc:
        print(f"records: {exc}", file=sys.stderr)
        return 1
    print(f"records: wrote {args.docs}/records/*.csv, {args.docs}/records_*.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
