"""The oscillator mode's long records (make records): Allan deviation, acquisition and drift."""
import argparse
import datetime
import math
import os
import subprocess
import sys

import numpy as np

from tobresonread import oscillator as osc
from tobresonread.records import CORNERS, ROOT, _footer, _plt, _source, write_csv

COMMAND = "python3 -m tobresonread.oscillator_records"
CONFIG = "signoff/tobresonread.toml"
SCRATCH = "build/records/oscillator"
TAUS = np.geomspace(0.01, 10, 16)
SIM_DUMPS = 200_000
OFFSETS = np.arange(-2500, 2501, 500.0)
SEEDS = (1, 2, 3)


class RecordsError(RuntimeError):
    """A record cannot be made: missing or garbled read-out figures, a failed run."""


def readouts(corners, out, run, schematic, jobs):
    """{corner: ReadOut} from the oscillator bench's run in `out` (run it first if asked)."""
    if run:
        cmd = ["signoff", "sim", CONFIG, "oscillator", "--corner", ",".join(corners),
               "--out", out, "-j", str(jobs)] + (["--schematic"] if schematic else [])
        print("records: " + " ".join(cmd), flush=True)
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            tail = "\n".join((r.stdout + r.stderr).strip().splitlines()[-8:])
            print(f"records: warning: the oscillator bench exited {r.returncode}:\n{tail}",
                  file=sys.stderr, flush=True)
    try:
        return {c: osc.ReadOut.load(os.path.join(ROOT, out, "spec", "oscillator", c,
                                                 "oscillator_readout.json"))
                for c in corners}
    except osc.OscillatorError as exc:
        raise RecordsError(str(exc)) from exc


def allan_rows(ros):
    rows = []
    for c, ro in ros.items():
        for bias in osc.BIASES:
            op = osc.OPERATING[bias]
            cfg = osc.configure(osc.point(ro, bias, osc.T_TRIM), op)
            pt = osc.point(ro, bias, ro.temp)
            for tau in TAUS:
                nz = osc.noise_paths(pt, cfg, float(tau))
                rows.append({"corner": c, "V": bias, "source": "equations", "tau_s": tau,
                             "phase_ppm": nz.allan_phase * 1e6,
                             "amplitude_ppm": nz.allan_amplitude * 1e6,
                             "allan_ppm": math.hypot(nz.allan_phase, nz.allan_amplitude) * 1e6,
                             "tip": nz.tip})
    ro = ros["tt"]
    for bias in osc.BIASES:
        pt = osc.point(ro, bias, ro.temp)
        cfg = osc.configure(pt, osc.OPERATING[bias])
        run = osc.simulate(pt, cfg, SIM_DUMPS, seed=1)
        y = run.f_nco[1000:] / pt.f0 - 1
        fell = run.lock.min() == 0
        for tau in TAUS:
            m = int(round(tau / run.dump))
            if 1 <= m <= len(y) // 8:
                rows.append({"corner": "tt", "V": bias, "source": "dump run", "tau_s": m * run.dump,
                             "phase_ppm": None, "amplitude_ppm": None,
                             "allan_ppm": osc.overlapping_allan(y, m) * 1e6,
                             "tip": float(np.mean(run.tip)), "flag": "lost lock" if fell else "ok"})
    for r in rows:
        r.setdefault("flag", "ok")
    return rows


def acquisition_rows(ro):
    rows = []
    for bias in osc.BIASES:
        op = osc.OPERATING[bias]
        pt = osc.point(ro, bias, ro.temp)
        for offset in OFFSETS:
            for seed in SEEDS:
                a = osc.acquire(pt, op, float(offset), seed)
                rows.append({"V": bias, "offset_hz": offset, "seed": seed, "lock_s": a.lock_s,
                             "settle_s": a.settle_s, "false_locks": a.false_locks,
                             "tip": a.tip,
                             "flag": "ok" if a.settle_s is not None else "not settled"})
    return rows


def drift_rows(ros):
    rows = []
    for c, ro in ros.items():
        for bias in osc.BIASES:
            y, d = osc.drift(ro, bias, osc.OPERATING[bias])
            for temp, v in zip(osc.TEMPS, y):
                rows.append({"corner": c, "V": bias, "temp_c": temp, "y_ppm": v,
                             "drift_ppm_per_c": d})
    return rows


def plot(allan, acq, drift, path):
    plt = _plt()
    fig, (ax, bx, cx) = plt.subplots(1, 3, figsize=(10.5, 3.4), dpi=100)
    for i, bias in enumerate(osc.BIASES):
        eq = [r for r in allan if r["corner"] == "tt" and r["V"] == bias
              and r["source"] == "equations"]
        ax.loglog([r["tau_s"] for r in eq], [r["allan_ppm"] for r in eq], "-", color=f"C{i}",
                  lw=1, label=f"{bias:g} V")
        sim = [r for r in allan if r["V"] == bias and r["source"] == "dump run"]
        ax.loglog([r["tau_s"] for r in sim], [r["allan_ppm"] for r in sim], "o", color=f"C{i}",
                  ms=3.5, mfc="none")
        for side, mark in ((-1, "v"), (1, "^")):
            pts = [r for r in acq if r["V"] == bias and r["settle_s"] is not None
                   and r["offset_hz"] * side >= 0]
            bx.plot([r["offset_hz"] / 1e3 for r in pts], [r["settle_s"] for r in pts], mark,
                    color=f"C{i}", ms=3.5, mfc="none")
        for j, c in enumerate(CORNERS):
            pts = [r for r in drift if r["corner"] == c and r["V"] == bias]
            cx.plot([r["temp_c"] for r in pts], [r["y_ppm"] for r in pts], "-o",
                    color=f"C{i}", lw=0.8, ms=2.5, alpha=0.4 + 0.15 * j)
    ax.plot([], [], "ko", mfc="none", ms=3.5, label="dump run")
    ax.set_xlabel("tau (s)")
    ax.set_ylabel("Allan deviation (ppm)")
    ax.set_title("Word at tt: equations, dump run", fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    bx.set_xlabel("start offset from f0 (kHz)")
    bx.set_ylabel("settled within 20 ppm (s)")
    bx.set_title("Acquisition at tt, three seeds", fontsize=8)
    bx.grid(True, alpha=0.3)
    cx.set_xlabel("temperature (C)")
    cx.set_ylabel("word after trim at 27 C (ppm)")
    cx.set_title("Drift, five corners, 2 5 15 V", fontsize=8)
    cx.grid(True, alpha=0.3)
    fig.tight_layout()
    _footer(fig)
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(prog=COMMAND, description=__doc__.split("\n\n")[0])
    ap.add_argument("--docs", default="doc", help="where the CSVs and the PNG go")
    ap.add_argument("--schematic", action="store_true",
                    help="the read-out's schematic rather than its extraction")
    ap.add_argument("--readout", help="a finished oscillator bench run to read (its --out)")
    ap.add_argument("--jobs", type=int, default=2, help="cores for signoff sim (2)")
    args = ap.parse_args(argv)
    docs = os.path.join(ROOT, args.docs)
    cmd = " ".join([COMMAND] + (argv if argv is not None else sys.argv[1:]))
    try:
        ros = readouts(CORNERS, args.readout or SCRATCH, not args.readout, args.schematic,
                       args.jobs)
        netlist = "schematic" if args.schematic else "extraction"
        head = [f"command: {cmd}" + ("  (make records)" if cmd == COMMAND else ""),
                f"date: {datetime.date.today().isoformat()}  source: {_source()}",
                f"read-out: {args.readout or SCRATCH}/spec/oscillator/CORNER/"
                f"oscillator_readout.json (the oscillator bench, {netlist}"
                + (", as the run named" if args.readout else "") + ")",
                "front-end at its budgets: osc_gain 40 dB, -3 dB at 20 MHz, 30 nV/rtHz; "
                "comparator 10 ns, 10 mV; dither 5 mV; drive ranges "
                + ", ".join(f"{x * 1e3:g}" for x in osc.FE.ranges) + " mV"]
        allan = allan_rows(ros)
        write_csv(os.path.join(docs, "records", "osc_allan.csv"), head + [
            "record: Allan deviation of the NCO's frequency against tau; equations: "
            "oscillator.noise_paths at each corner; dump run: oscillator.simulate at tt, "
            f"{SIM_DUMPS} dumps of 2^15 clocks, seed 1, overlapping estimate",
            "tip: of the gap, held by the AGC at the corner's transimpedance"],
            ["corner", "V", "source", "tau_s", "phase_ppm", "amplitude_ppm", "allan_ppm", "tip",
             "flag"], allan)
        acq = acquisition_rows(ros["tt"])
        failed = [f"{r['V']:g} V {r['offset_hz']:+.0f} Hz seed {r['seed']}" for r in acq
                  if r["settle_s"] is None]
        write_csv(os.path.join(docs, "records", "osc_acquisition.csv"), head + [
            "record: from reset, the word started offset_hz from f_law, swept towards it at "
            "10 kHz/s, D at d_acq; lock_s: the last entry into lock; settle_s: the 128-dump "
            "mean of the word within 20 ppm of its final mean; tt, oscillator.acquire",
            "not settled in 6000 dumps: " + ("; ".join(failed) or "none")],
            ["V", "offset_hz", "seed", "lock_s", "settle_s", "false_locks", "tip", "flag"], acq)
        drift = drift_rows(ros)
        write_csv(os.path.join(docs, "records", "osc_drift.csv"), head + [
            "record: the word against temperature after the trim at 27 C (oscillator.drift): "
            "the lags' change and the held tip's softening; drift over -20 to 85 C"],
            ["corner", "V", "temp_c", "y_ppm", "drift_ppm_per_c"], drift)
        plot(allan, acq, drift, os.path.join(docs, "records_oscillator.png"))
    except (RecordsError, osc.OscillatorError) as exc:
        print(f"records: {exc}", file=sys.stderr)
        return 1
    print(f"records: wrote {args.docs}/records/osc_*.csv, {args.docs}/records_oscillator.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
